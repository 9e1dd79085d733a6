/* AOI21xp33_ASAP7_75t_SL at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 48aa707d69ba4ee56570480a10ed0666e02acd4e892307ae87e8361fa5221ea3
 */
library (opal_ring_AOI21xp33_ASAP7_75t_SL_tt) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_operating_conditions : "PVT_0P7V_25C";
  operating_conditions ("PVT_0P7V_25C") {
    process : 1;
    voltage : 0.7;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  lu_table_template (opal_delay_12x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
    index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
  }
  lu_table_template (opal_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
  }
  normalized_driver_waveform (opal_driver_template) {
    driver_waveform_name : "opal_driver";
    index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
    values ( \
      "0, 0.34315, 0.602175, 0.821821, 1.02111, 1.20967, 1.39294, 1.57431, 1.75628, 1.94132, 2.13215, 2.33231, 2.5463, 2.77969, 3.04109, 3.34752, 3.73946, 7.46489", \
      "0, 0.544717, 0.955893, 1.30456, 1.62091, 1.92023, 2.21116, 2.49907, 2.78792, 3.08166, 3.38458, 3.70232, 4.04199, 4.41248, 4.82742, 5.31386, 5.93603, 11.8498", \
      "0, 0.864685, 1.51739, 2.07086, 2.57303, 3.04818, 3.51, 3.96702, 4.42555, 4.89182, 5.37269, 5.87706, 6.41627, 7.00438, 7.66305, 8.43522, 9.42286, 18.8103", \
      "0, 1.3726, 2.4087, 3.28728, 4.08443, 4.83869, 5.57178, 6.29726, 7.02512, 7.76529, 8.52861, 9.32925, 10.1852, 11.1188, 12.1643, 13.3901, 14.9579, 29.8595", \
      "0, 2.17887, 3.82357, 5.21824, 6.48362, 7.68094, 8.84464, 9.99627, 11.1517, 12.3266, 13.5383, 14.8093, 16.168, 17.6499, 19.3097, 21.2554, 23.7441, 47.3991", \
      "0, 3.45874, 6.06954, 8.28344, 10.2921, 12.1927, 14.04, 15.8681, 17.7022, 19.5673, 21.4908, 23.5082, 25.6651, 28.0175, 30.6522, 33.7409, 37.6914, 75.2413", \
      "0, 5.49041, 9.6348, 13.1491, 16.3377, 19.3548, 22.2871, 25.189, 28.1005, 31.0611, 34.1144, 37.317, 40.7408, 44.475, 48.6574, 53.5603, 59.8314, 119.438", \
      "0, 8.71548, 15.2943, 20.873, 25.9345, 30.7238, 35.3786, 39.9851, 44.6067, 49.3065, 54.1533, 59.2371, 64.6719, 70.5997, 77.2387, 85.0217, 94.9765, 189.596", \
      "0, 10.9808, 19.2696, 26.2983, 32.6754, 38.7095, 44.5742, 50.378, 56.201, 62.1223, 68.2289, 74.634, 81.4815, 88.9501, 97.3147, 107.121, 119.663, 238.876", \
      "0, 13.835, 24.2782, 33.1338, 41.1684, 48.7709, 56.16, 63.4724, 70.8088, 78.2692, 85.963, 94.033, 102.66, 112.07, 122.609, 134.964, 150.766, 300.965", \
      "0, 17.431, 30.5886, 41.7459, 51.869, 61.4475, 70.7571, 79.9702, 89.2135, 98.613, 108.307, 118.474, 129.344, 141.199, 154.477, 170.043, 189.953, 379.193", \
      "0, 21.9616, 38.5392, 52.5966, 65.3508, 77.419, 89.1484, 100.756, 112.402, 124.245, 136.458, 149.268, 162.963, 177.9, 194.629, 214.241, 239.326, 477.753" \
    );
  }
  cell (AOI21xp33_ASAP7_75t_SL) {
    area : 0.0729;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.403931;
      rise_capacitance : 0.403931;
      fall_capacitance : 0.389799;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.417035;
      rise_capacitance : 0.392127;
      fall_capacitance : 0.417035;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.493174;
      rise_capacitance : 0.493174;
      fall_capacitance : 0.399189;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A1 * !B) + (!A2 * !B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.21931, 10.5795, 14.8147, 22.4823, 36.2758, 61.235, 106.477, 188.407", \
          "8.60664, 10.9717, 15.2116, 22.886, 36.6839, 61.6656, 106.888, 188.84", \
          "9.01723, 11.5357, 15.8495, 23.5154, 37.3214, 62.3119, 107.547, 189.474", \
          "9.57353, 12.1827, 16.7287, 24.5177, 38.3361, 63.3218, 108.542, 190.467", \
          "10.4728, 13.1121, 17.7978, 25.9671, 39.9701, 64.9367, 110.159, 192.07", \
          "11.8712, 14.6184, 19.3627, 27.7454, 42.3716, 67.5368, 112.724, 194.622", \
          "13.9179, 16.8513, 21.8274, 30.3344, 45.3764, 71.5524, 116.871, 198.686", \
          "16.8042, 20.0449, 25.4205, 34.3634, 49.6589, 76.6513, 123.503, 205.285", \
          "18.6356, 22.0827, 27.7403, 37.0294, 52.5859, 79.8212, 127.569, 209.989", \
          "20.7677, 24.4703, 30.4537, 40.1694, 56.1941, 83.6411, 132.121, 215.951", \
          "23.2884, 27.2534, 33.6588, 43.8989, 60.5103, 88.375, 137.397, 222.953", \
          "26.2761, 30.5067, 37.3754, 48.2407, 65.6192, 94.2426, 143.655, 230.687" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.48275, 8.32501, 11.6339, 17.6019, 28.3953, 47.8867, 83.2109, 147.147", \
          "6.69872, 8.61369, 11.933, 17.9104, 28.6983, 48.2042, 83.5122, 147.461", \
          "6.94892, 8.92697, 12.3807, 18.38, 29.1751, 48.6967, 83.9798, 147.921", \
          "7.31015, 9.34144, 12.9016, 19.1057, 29.919, 49.448, 84.7576, 148.711", \
          "7.80838, 9.93754, 13.5882, 19.9825, 31.1313, 50.66, 85.9833, 149.924", \
          "8.38027, 10.6992, 14.5652, 21.1246, 32.6236, 52.632, 87.907, 151.857", \
          "8.93474, 11.5387, 15.7864, 22.7465, 34.5417, 55.1916, 91.0598, 154.95", \
          "9.31211, 12.288, 17.1033, 24.7602, 37.2082, 58.3989, 95.481, 159.948", \
          "9.35528, 12.5706, 17.7042, 25.8412, 38.8381, 60.3957, 97.9996, 163.481", \
          "9.25108, 12.7043, 18.2313, 26.9355, 40.6046, 62.8034, 100.853, 167.401", \
          "8.95419, 12.6467, 18.6072, 27.9254, 42.4603, 65.5387, 104.162, 171.726", \
          "8.3608, 12.3581, 18.7601, 28.7975, 44.3065, 68.5722, 108.096, 176.538" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.7457, 19.0779, 28.8224, 46.581, 78.794, 137.183, 242.88, 434.437", \
          "14.0504, 19.3863, 29.0658, 46.6694, 78.7976, 137.145, 242.931, 434.476", \
          "14.6346, 19.85, 29.4943, 46.9849, 78.9883, 137.142, 242.899, 434.45", \
          "15.6453, 20.8738, 30.265, 47.6898, 79.5039, 137.443, 242.923, 434.428", \
          "17.1593, 22.4506, 31.8859, 48.9218, 80.5278, 138.226, 243.216, 434.431", \
          "19.7092, 24.9223, 34.375, 51.4884, 82.4882, 139.761, 244.351, 434.726", \
          "24.2293, 29.1892, 38.4336, 55.5142, 86.3709, 142.74, 246.669, 436.268", \
          "31.517, 36.3603, 45.3044, 62.0406, 92.9079, 148.613, 251.125, 439.808", \
          "36.5979, 41.4592, 50.2567, 66.7683, 97.5177, 153.249, 254.84, 442.635", \
          "42.8726, 47.9187, 56.7402, 72.9005, 103.233, 159.14, 260.032, 446.571", \
          "50.7365, 55.8451, 64.7492, 80.7115, 110.619, 166.439, 267.161, 452.085", \
          "60.5396, 65.8041, 74.9394, 90.8774, 120.22, 175.523, 276.636, 459.864" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.7325, 14.7797, 22.1449, 35.5647, 59.9808, 104.249, 184.422, 329.594", \
          "10.9954, 15.0138, 22.3382, 35.7202, 60.0618, 104.261, 184.415, 329.633", \
          "11.5887, 15.5042, 22.7296, 36.0239, 60.2801, 104.344, 184.416, 329.617", \
          "12.4107, 16.3912, 23.5297, 36.6243, 60.7079, 104.638, 184.49, 329.605", \
          "13.8299, 17.7462, 24.9324, 37.8764, 61.6379, 105.352, 184.912, 329.578", \
          "16.4074, 20.1479, 27.1648, 40.1059, 63.5616, 106.731, 185.95, 330.172", \
          "20.7167, 24.3489, 31.0417, 43.7005, 67.0891, 109.605, 187.998, 331.715", \
          "27.5365, 31.1669, 37.7473, 49.8582, 72.8271, 115.151, 192.303, 334.791", \
          "32.2157, 35.9978, 42.539, 54.5548, 77.0535, 119.155, 195.88, 337.343", \
          "38.0495, 41.9343, 48.5709, 60.4813, 82.5433, 124.235, 200.783, 341.175", \
          "45.2945, 49.25, 56.165, 68.0888, 89.8028, 130.873, 207.137, 346.505", \
          "54.3625, 58.4044, 65.5487, 77.7484, 99.2933, 139.484, 215.245, 353.959" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.86437, 10.316, 14.6252, 22.3449, 36.1698, 61.1497, 106.403, 188.34", \
          "8.18014, 10.6468, 14.9789, 22.7121, 36.5589, 61.5722, 106.813, 188.774", \
          "8.44898, 11.1029, 15.5565, 23.2976, 37.1682, 62.2039, 107.465, 189.407", \
          "8.88407, 11.6119, 16.3158, 24.25, 38.1437, 63.1874, 108.446, 190.392", \
          "9.65098, 12.4099, 17.2383, 25.5798, 39.7264, 64.7643, 110.038, 191.981", \
          "10.755, 13.6854, 18.6095, 27.1897, 41.9983, 67.3094, 112.566, 194.51", \
          "12.278, 15.4844, 20.7467, 29.5317, 44.8042, 71.1945, 116.652, 198.538", \
          "14.2602, 17.8793, 23.6987, 33.0774, 48.7507, 76.0431, 123.158, 205.073", \
          "15.4276, 19.3237, 25.496, 35.3429, 51.4238, 79.0343, 127.093, 209.725", \
          "16.7351, 20.9126, 27.5399, 37.9492, 54.6189, 82.5956, 131.477, 215.61", \
          "18.1525, 22.6908, 29.8232, 40.9058, 58.3811, 86.971, 136.508, 222.454", \
          "19.7014, 24.653, 32.343, 44.2326, 62.6909, 92.2908, 142.419, 229.973" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.88837, 8.75231, 12.0776, 18.0524, 28.8532, 48.3526, 83.6649, 147.612", \
          "7.41385, 9.36787, 12.7088, 18.693, 29.4842, 48.9932, 84.3018, 148.255", \
          "7.93479, 10.1089, 13.7113, 19.7167, 30.5196, 50.0482, 85.3499, 149.3", \
          "8.59008, 10.9201, 14.8564, 21.3381, 32.1776, 51.7113, 87.0084, 150.966", \
          "9.52124, 11.9666, 16.1615, 23.2268, 34.7795, 54.3597, 89.6647, 153.609", \
          "10.7023, 13.4066, 17.8549, 25.3832, 38.0083, 58.5287, 93.8881, 157.833", \
          "12.1403, 15.1934, 20.1429, 28.1471, 41.6315, 64.1063, 100.566, 164.552", \
          "13.843, 17.3362, 22.9547, 31.8667, 46.1717, 70.2701, 110.131, 175.206", \
          "14.7894, 18.5492, 24.5558, 34.0418, 49.0658, 73.7865, 115.291, 182.609", \
          "15.808, 19.8481, 26.301, 36.4374, 52.3171, 77.8094, 120.771, 191.303", \
          "16.8898, 21.2464, 28.1834, 39.0392, 55.9426, 82.5622, 126.737, 200.361", \
          "18.0297, 22.7233, 30.1974, 41.8668, 59.9106, 88.0268, 133.444, 209.88" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.1752, 17.5201, 27.2098, 45.0108, 77.23, 135.591, 241.299, 432.836", \
          "12.5105, 17.7827, 27.4538, 45.0858, 77.1894, 135.581, 241.325, 432.854", \
          "13.1723, 18.2698, 27.8416, 45.4585, 77.3546, 135.562, 241.312, 432.812", \
          "14.1642, 19.3796, 28.7509, 46.0776, 77.8974, 135.853, 241.302, 432.828", \
          "15.5146, 20.8249, 30.3733, 47.4169, 78.9194, 136.637, 241.615, 432.833", \
          "17.9484, 23.1723, 32.8152, 49.9875, 80.9144, 138.169, 242.735, 433.126", \
          "22.2816, 27.2253, 36.5871, 53.8941, 84.822, 141.124, 245.091, 434.672", \
          "29.1113, 34.1159, 43.0896, 59.9708, 91.2044, 147.01, 249.557, 438.177", \
          "33.7757, 38.8373, 47.8881, 64.4879, 95.5123, 151.635, 253.26, 441.038", \
          "39.485, 44.8465, 53.928, 70.3155, 101.054, 157.394, 258.403, 444.956", \
          "46.6041, 52.0337, 61.43, 77.919, 108.199, 164.397, 265.486, 450.519", \
          "55.4437, 61.0621, 70.8243, 87.4663, 117.345, 173.199, 274.887, 458.263" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.8848, 14.8762, 22.1826, 35.5221, 59.9944, 104.266, 184.41, 329.582", \
          "11.386, 15.364, 22.5995, 35.8297, 60.0124, 104.244, 184.391, 329.624", \
          "12.331, 16.1783, 23.3513, 36.4587, 60.4174, 104.309, 184.44, 329.585", \
          "13.4179, 17.6583, 24.6752, 37.6353, 61.4246, 104.894, 184.41, 329.638", \
          "15.0456, 19.247, 26.8205, 39.7613, 63.2981, 106.417, 185.207, 329.638", \
          "17.8642, 21.9515, 29.4935, 43.0419, 66.5781, 109.317, 187.466, 330.447", \
          "22.4407, 26.5092, 33.8622, 47.4611, 71.8178, 114.453, 191.961, 333.697", \
          "29.439, 33.7265, 41.1571, 54.5082, 79.036, 122.69, 199.834, 340.549", \
          "34.2603, 38.721, 46.3618, 59.5625, 83.9645, 128.089, 205.631, 345.854", \
          "40.1766, 44.8561, 52.6461, 66.0781, 90.2675, 134.507, 212.923, 352.817", \
          "47.4919, 52.4124, 60.5762, 74.2917, 98.2833, 142.432, 221.859, 361.913", \
          "56.4289, 61.8044, 70.459, 84.4522, 108.589, 152.433, 232.308, 373.413" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2&!A1";
        sdf_cond : "A2 == 1'b0 && A1 == 1'b0";
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.14504, 7.99228, 11.2817, 17.1139, 27.6031, 46.4966, 80.7032, 142.617", \
          "6.64009, 8.67892, 11.9668, 17.8308, 28.291, 47.2272, 81.4135, 143.376", \
          "7.1866, 9.42049, 13.0734, 18.9473, 29.4552, 48.3915, 82.6106, 144.552", \
          "8.00206, 10.3465, 14.3205, 20.7842, 31.3315, 50.2628, 84.4758, 146.428", \
          "9.27898, 11.7024, 15.8786, 22.937, 34.2918, 53.2329, 87.4575, 149.419", \
          "11.0784, 13.7355, 18.1061, 25.5621, 38.021, 58.0009, 92.2636, 154.189", \
          "13.5981, 16.5791, 21.3856, 29.1972, 42.4673, 64.4871, 99.857, 161.79", \
          "17.102, 20.5337, 25.9527, 34.5299, 48.457, 72.0867, 110.985, 173.955", \
          "19.3329, 23.0487, 28.873, 37.9529, 52.4232, 76.6338, 117.201, 182.421", \
          "21.9774, 26.027, 32.2708, 41.9549, 57.1697, 81.9726, 124.01, 192.598", \
          "25.1008, 29.5036, 36.2767, 46.6734, 62.7557, 88.4012, 131.637, 203.441", \
          "28.8283, 33.6187, 41.0175, 52.1857, 69.3116, 96.2093, 140.47, 215.107" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "4.3498, 5.59908, 7.6421, 11.3024, 17.8949, 29.8294, 51.3938, 90.4367", \
          "4.63741, 6.03172, 8.29717, 11.9774, 18.5815, 30.5158, 52.0689, 91.144", \
          "4.99503, 6.49739, 8.99203, 13.0287, 19.6584, 31.5957, 53.181, 92.2352", \
          "5.46637, 7.08923, 9.77012, 14.2139, 21.3686, 33.3311, 54.9276, 94", \
          "5.96456, 7.82387, 10.7506, 15.5288, 23.4203, 36.0579, 57.6861, 96.7706", \
          "6.42084, 8.5831, 11.9459, 17.1611, 25.6753, 39.6607, 62.0341, 101.199", \
          "6.71148, 9.26248, 13.1955, 19.1831, 28.4071, 43.5537, 68.2673, 108.147", \
          "6.61131, 9.64384, 14.3041, 21.307, 31.8571, 48.1656, 75.0668, 118.645", \
          "6.33237, 9.61608, 14.7167, 22.3378, 33.7067, 50.9758, 78.795, 124.5", \
          "5.77079, 9.41956, 14.9439, 23.2351, 35.6029, 54.0545, 82.9017, 130.596", \
          "4.92941, 8.91149, 14.9397, 24.0095, 37.4141, 57.3004, 87.5799, 137.049", \
          "3.64766, 7.96507, 14.6034, 24.5116, 39.1184, 60.6492, 92.9178, 144.059" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.33186, 13.3221, 20.5458, 33.9227, 58.2767, 102.557, 182.674, 327.907", \
          "9.96085, 13.7909, 20.9644, 34.2103, 58.3454, 102.557, 182.724, 327.891", \
          "11.0854, 14.8481, 21.902, 34.9378, 58.7913, 102.625, 182.663, 327.843", \
          "12.1163, 16.4551, 23.3713, 36.1508, 59.8699, 103.282, 182.753, 327.842", \
          "13.5383, 18.0148, 25.702, 38.5339, 61.9455, 104.922, 183.599, 327.877", \
          "15.9871, 20.4442, 28.3869, 42.2605, 65.485, 107.976, 186.059, 328.921", \
          "19.836, 24.3399, 32.3513, 46.6299, 71.232, 113.422, 190.84, 332.366", \
          "25.5409, 30.3397, 38.5857, 53.056, 78.6795, 122.46, 199.205, 339.682", \
          "29.3233, 34.3856, 42.9236, 57.4265, 83.3047, 128.418, 205.374, 345.25", \
          "34.0154, 39.3641, 48.1604, 63.0267, 89.0804, 135.043, 213.352, 352.684", \
          "39.7222, 45.3537, 54.585, 69.8521, 96.1115, 142.685, 223.149, 362.42", \
          "46.7566, 52.7383, 62.4952, 78.3527, 104.842, 152.037, 234.373, 374.785" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.49821, 7.74569, 11.8853, 19.4599, 33.3269, 58.75, 104.776, 188.257", \
          "6.08706, 8.28571, 12.3689, 19.8843, 33.6242, 58.7533, 104.767, 188.227", \
          "6.68987, 9.15009, 13.2408, 20.6353, 34.2615, 59.1883, 104.844, 188.266", \
          "7.64033, 10.1647, 14.5856, 22.0092, 35.4365, 60.1662, 105.31, 188.134", \
          "9.3308, 11.7715, 16.2657, 24.1976, 37.6161, 61.9942, 106.739, 188.697", \
          "11.911, 14.4936, 18.8988, 26.9762, 41.1469, 65.3454, 109.629, 190.95", \
          "15.7329, 18.5578, 23.1913, 31.2474, 45.8052, 71.1821, 114.762, 195.292", \
          "21.4567, 24.6134, 29.7178, 38.1071, 52.6773, 78.9232, 123.866, 203.132", \
          "25.1909, 28.7259, 34.1014, 42.8689, 57.4873, 83.9106, 130.006, 209.306", \
          "29.7891, 33.5725, 39.3663, 48.5908, 63.5591, 89.9311, 136.905, 217.321", \
          "35.353, 39.4358, 45.8578, 55.5129, 71.1575, 97.6493, 144.974, 227.406", \
          "42.1131, 46.6892, 53.6017, 64.1213, 80.4316, 107.203, 154.855, 238.88" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2&A1";
        sdf_cond : "A2 == 1'b0 && A1 == 1'b1";
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.65771, 11.1011, 15.4353, 23.1631, 37.0254, 62.0202, 107.3, 189.243", \
          "9.25576, 11.6994, 16.049, 23.798, 37.6688, 62.6956, 107.951, 189.928", \
          "9.96552, 12.6783, 17.0576, 24.8232, 38.7114, 63.742, 109.032, 191", \
          "10.8597, 13.7487, 18.6142, 26.5181, 40.4098, 65.4578, 110.745, 192.717", \
          "12.2484, 15.2361, 20.3976, 29.0759, 43.1959, 68.2138, 113.492, 195.474", \
          "14.414, 17.4967, 22.8377, 32.0813, 47.4422, 72.7042, 117.946, 199.871", \
          "17.5393, 20.896, 26.5074, 36.0912, 52.5461, 79.7338, 125.109, 206.97", \
          "22.0198, 25.766, 31.9138, 42.0031, 59.1733, 88.4782, 136.537, 218.358", \
          "24.9078, 28.9391, 35.4279, 45.9735, 63.473, 93.5981, 143.788, 226.454", \
          "28.363, 32.6995, 39.6133, 50.7076, 68.7309, 99.4994, 151.611, 236.631", \
          "32.5114, 37.1709, 44.6141, 56.3387, 75.1701, 106.501, 160.258, 249.065", \
          "37.4634, 42.5322, 50.5291, 63.0409, 82.8224, 114.993, 170.084, 262.571" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "4.641, 5.87947, 7.94107, 11.6079, 18.2014, 30.1414, 51.6958, 90.7459", \
          "4.96845, 6.36469, 8.60905, 12.2886, 18.8938, 30.8314, 52.3716, 91.4458", \
          "5.35642, 6.86797, 9.34726, 13.3508, 19.9776, 31.9018, 53.4953, 92.5467", \
          "5.87205, 7.47903, 10.1543, 14.5692, 21.6813, 33.637, 55.2427, 94.305", \
          "6.40609, 8.23646, 11.1369, 15.9054, 23.7661, 36.3652, 57.9998, 97.0737", \
          "6.86718, 8.99984, 12.333, 17.5239, 26.0295, 39.9882, 62.3356, 101.502", \
          "7.0904, 9.60061, 13.5141, 19.5006, 28.7264, 43.8752, 68.5712, 108.437", \
          "6.79471, 9.77789, 14.4349, 21.4717, 32.0662, 48.4166, 75.3425, 118.915", \
          "6.32848, 9.5649, 14.6652, 22.348, 33.8047, 51.1507, 79.0265, 124.753", \
          "5.51129, 9.09852, 14.6426, 23.0226, 35.5261, 54.1121, 83.0577, 130.809", \
          "4.2853, 8.1952, 14.2854, 23.4781, 37.0762, 57.1719, 87.6139, 137.189", \
          "2.51848, 6.74133, 13.4542, 23.4858, 38.3787, 60.2353, 92.764, 144.079" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.8173, 19.1108, 28.7985, 46.5559, 78.7638, 137.178, 242.896, 434.418", \
          "14.3064, 19.5651, 29.1766, 46.6738, 78.802, 137.152, 242.928, 434.473", \
          "15.232, 20.3681, 29.8783, 47.244, 78.9907, 137.18, 242.894, 434.467", \
          "16.8356, 21.8636, 31.1784, 48.3167, 79.8437, 137.415, 242.931, 434.446", \
          "18.0952, 23.8885, 33.4578, 50.3585, 81.5881, 138.669, 243.192, 434.463", \
          "20.3072, 26.1367, 36.4776, 53.8486, 84.6816, 141.401, 244.916, 434.693", \
          "23.9077, 29.7314, 40.2289, 58.6119, 89.9928, 146.145, 249.011, 436.999", \
          "29.5911, 35.5141, 46.0086, 64.8251, 97.8013, 154.308, 256.502, 443.119", \
          "33.3338, 39.5505, 50.1683, 68.8965, 102.401, 160.173, 261.985, 448.088", \
          "38.074, 44.4852, 55.2198, 74.1827, 107.983, 167.018, 269.215, 454.609", \
          "43.8194, 50.5299, 61.6221, 80.7921, 114.731, 174.863, 278.256, 463.242", \
          "50.9714, 57.9238, 69.4603, 88.9136, 123.157, 183.9, 289.709, 474.435" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.38759, 8.6435, 12.7854, 20.3564, 34.2509, 59.6839, 105.667, 189.143", \
          "6.97053, 9.15034, 13.2693, 20.7754, 34.5103, 59.6946, 105.72, 189.139", \
          "7.68353, 10.1016, 14.1169, 21.5219, 35.1416, 60.0357, 105.764, 189.148", \
          "8.69572, 11.1599, 15.5176, 22.8806, 36.3138, 61.0178, 106.237, 189.076", \
          "10.4003, 12.8124, 17.2714, 25.1213, 38.4779, 62.8434, 107.62, 189.63", \
          "13.1405, 15.5833, 19.9531, 27.9735, 42.075, 66.246, 110.452, 191.818", \
          "17.208, 19.8439, 24.3534, 32.3128, 46.8211, 72.078, 115.62, 196.158", \
          "23.2505, 26.1824, 31.0594, 39.2877, 53.7504, 79.8849, 124.819, 203.98", \
          "27.2137, 30.4215, 35.547, 44.14, 58.6211, 84.9428, 130.974, 210.255", \
          "32.0088, 35.4935, 41.0544, 49.9739, 64.7994, 91.0183, 137.968, 218.31", \
          "37.9131, 41.6353, 47.6959, 57.1152, 72.5375, 98.8741, 146.167, 228.413", \
          "44.9819, 49.1299, 55.6451, 65.8268, 81.9241, 108.574, 156.119, 240.012" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!A1";
        sdf_cond : "A2 == 1'b1 && A1 == 1'b0";
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.6063, 10.0834, 14.4248, 22.1733, 36.0237, 61.0248, 106.29, 188.241", \
          "8.19271, 10.6637, 15.0121, 22.7758, 36.6508, 61.6856, 106.941, 188.919", \
          "8.75028, 11.5532, 16.0351, 23.808, 37.6969, 62.7432, 108.026, 189.986", \
          "9.59527, 12.5395, 17.4975, 25.4904, 39.4083, 64.4566, 109.727, 191.701", \
          "10.9638, 13.9758, 19.208, 27.9828, 42.172, 67.2178, 112.494, 194.465", \
          "13.0367, 16.2208, 21.5968, 30.9013, 46.3752, 71.699, 116.93, 198.871", \
          "16.0213, 19.5095, 25.2296, 34.8568, 51.3887, 78.6995, 124.105, 205.966", \
          "20.2927, 24.2205, 30.5255, 40.7382, 57.9522, 87.3435, 135.528, 217.354", \
          "23.0531, 27.283, 33.958, 44.6419, 62.2225, 92.4164, 142.727, 225.442", \
          "26.3808, 30.915, 38.0623, 49.3334, 67.4694, 98.2947, 150.499, 235.631", \
          "30.339, 35.2614, 42.9421, 54.8792, 73.8597, 105.269, 159.106, 248.032", \
          "35.1002, 40.4569, 48.7324, 61.5069, 81.4628, 113.738, 168.891, 261.483" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "4.40861, 5.64819, 7.68847, 11.3467, 17.9369, 29.8702, 51.4313, 90.4725", \
          "4.70534, 6.09318, 8.35025, 12.0255, 18.6268, 30.5592, 52.1083, 91.1806", \
          "5.06226, 6.56356, 9.05242, 13.0801, 19.7064, 31.6391, 53.2232, 92.2741", \
          "5.51735, 7.14488, 9.82854, 14.2685, 21.4151, 33.3747, 54.9703, 94.0385", \
          "5.96348, 7.84443, 10.7866, 15.5738, 23.4656, 36.0988, 57.7255, 96.8081", \
          "6.29839, 8.50995, 11.9187, 17.167, 25.6996, 39.6924, 62.0667, 101.233", \
          "6.35325, 8.98592, 13.0138, 19.0854, 28.3683, 43.5491, 68.2807, 108.169", \
          "5.8409, 8.9959, 13.7934, 20.9646, 31.6609, 48.0633, 75.0217, 118.634", \
          "5.24162, 8.69346, 13.9574, 21.791, 33.3642, 50.7824, 78.6915, 124.455", \
          "4.29502, 8.09687, 13.8583, 22.4059, 35.034, 53.7169, 82.7077, 130.495", \
          "2.92244, 7.0424, 13.3682, 22.7774, 36.541, 56.7437, 87.2534, 136.861", \
          "0.984305, 5.46809, 12.4398, 22.6882, 37.7689, 59.7676, 92.3805, 143.735" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.2978, 17.5874, 27.2336, 45.0042, 77.2297, 135.588, 241.302, 432.838", \
          "12.8832, 18.0556, 27.5929, 45.1007, 77.1943, 135.578, 241.327, 432.854", \
          "13.8249, 18.9231, 28.3744, 45.6733, 77.4138, 135.541, 241.301, 432.824", \
          "15.234, 20.4751, 29.6837, 46.8903, 78.3175, 135.845, 241.325, 432.794", \
          "16.5556, 22.2918, 32.0608, 48.9155, 80.1101, 137.118, 241.615, 432.813", \
          "18.7243, 24.5347, 34.889, 52.4292, 83.2365, 139.848, 243.346, 433.067", \
          "22.4085, 28.1586, 38.5896, 57.077, 88.4834, 144.694, 247.509, 435.429", \
          "28.0205, 34.0254, 44.4718, 63.176, 96.1989, 152.861, 254.989, 441.552", \
          "31.8624, 38.0497, 48.5828, 67.4333, 100.879, 158.674, 260.499, 446.505", \
          "36.5233, 42.876, 53.8102, 72.6737, 106.398, 165.544, 267.654, 453.029", \
          "42.2318, 48.8306, 60.211, 79.1616, 113.122, 173.305, 276.753, 461.68", \
          "49.2676, 56.2865, 67.8687, 87.4305, 121.55, 182.367, 288.186, 472.92" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.47437, 7.72706, 11.871, 19.449, 33.3243, 58.7516, 104.771, 188.254", \
          "6.05451, 8.25966, 12.353, 19.8693, 33.6145, 58.7516, 104.768, 188.225", \
          "6.63274, 9.1056, 13.206, 20.6143, 34.2475, 59.1809, 104.844, 188.262", \
          "7.57203, 10.0952, 14.5405, 21.9748, 35.4174, 60.1518, 105.306, 188.133", \
          "9.2344, 11.697, 16.2044, 24.1594, 37.5878, 61.977, 106.724, 188.692", \
          "11.7925, 14.4024, 18.8272, 26.9286, 41.1156, 65.3259, 109.613, 190.938", \
          "15.6537, 18.4753, 23.1341, 31.2039, 45.7787, 71.169, 114.749, 195.28", \
          "21.3463, 24.5508, 29.6701, 38.0969, 52.6944, 78.9405, 123.874, 203.132", \
          "25.1445, 28.652, 34.0774, 42.8674, 57.53, 83.9447, 130.046, 209.319", \
          "29.7282, 33.5244, 39.456, 48.6676, 63.6883, 90.0276, 136.966, 217.361", \
          "35.3974, 39.4803, 45.9192, 55.7065, 71.3611, 97.7827, 145.087, 227.492", \
          "42.2378, 46.7514, 53.6841, 64.2424, 80.6061, 107.456, 155.01, 238.992" \
          );
        }
      }
    }
  }
}
