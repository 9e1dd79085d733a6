/* NOR2xp33_ASAP7_75t_SL at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 77339d69f63a2f837bf3cab52c5a147d1f608a705e4cab4e220e6f465cb1c547
 */
library (opal_ring_NOR2xp33_ASAP7_75t_SL_tt) {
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
  cell (NOR2xp33_ASAP7_75t_SL) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.347558;
      rise_capacitance : 0.33313;
      fall_capacitance : 0.347558;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.366888;
      rise_capacitance : 0.366888;
      fall_capacitance : 0.312415;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A * !B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.10175, 9.47648, 13.7348, 21.3905, 35.1748, 60.1399, 105.374, 187.289", \
          "7.43059, 9.87062, 14.1139, 21.8119, 35.6071, 60.5648, 105.814, 187.744", \
          "7.72823, 10.325, 14.746, 22.4226, 36.2502, 61.2302, 106.465, 188.385", \
          "8.13169, 10.8315, 15.4934, 23.3921, 37.2444, 62.234, 107.462, 189.397", \
          "8.73767, 11.5274, 16.3432, 24.6666, 38.7854, 63.7885, 109.035, 190.961", \
          "9.50904, 12.5257, 17.5245, 26.1371, 40.9443, 66.2918, 111.532, 193.481", \
          "10.4439, 13.7957, 19.2143, 28.1384, 43.5088, 69.9864, 115.511, 197.445", \
          "11.4437, 15.2745, 21.3301, 30.9877, 46.888, 74.3892, 121.713, 203.753", \
          "11.9308, 16.042, 22.5163, 32.6904, 49.1413, 77.033, 125.368, 208.23", \
          "12.3465, 16.8219, 23.7611, 34.5698, 51.6942, 80.0988, 129.363, 213.859", \
          "12.6649, 17.5157, 25.0095, 36.5623, 54.5877, 83.7797, 133.804, 220.261", \
          "12.8456, 18.0993, 26.2598, 38.673, 57.774, 88.1147, 138.923, 227.146" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.52813, 9.78961, 13.8497, 21.1366, 34.2684, 58.0447, 101.124, 179.111", \
          "8.16349, 10.4509, 14.5184, 21.8044, 34.9542, 58.7406, 101.793, 179.808", \
          "8.85369, 11.4145, 15.6025, 22.9064, 36.0404, 59.8335, 102.893, 180.902", \
          "9.69453, 12.4726, 17.1091, 24.6456, 37.7936, 61.582, 104.651, 182.651", \
          "10.8695, 13.7879, 18.7965, 27.1193, 40.6054, 64.3879, 107.44, 185.438", \
          "12.5141, 15.655, 20.9114, 29.8953, 44.701, 68.8405, 111.899, 189.862", \
          "14.6898, 18.1889, 23.8971, 33.3509, 49.3946, 75.6662, 118.996, 196.936", \
          "17.5492, 21.5199, 27.9092, 38.1843, 55.116, 83.6929, 130.166, 208.222", \
          "19.3067, 23.5546, 30.3768, 41.2162, 58.6889, 88.2126, 136.928, 216.144", \
          "21.3199, 25.9084, 33.1773, 44.6934, 62.9996, 93.2798, 144.073, 226.11", \
          "23.6573, 28.5761, 36.3883, 48.673, 67.978, 99.1484, 151.776, 237.913", \
          "26.3895, 31.6598, 40.0803, 53.2286, 73.703, 106.146, 160.301, 250.351" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.3537, 16.6478, 26.3878, 44.0979, 76.2782, 134.657, 240.308, 431.7", \
          "11.6791, 16.9094, 26.6013, 44.2134, 76.3276, 134.655, 240.293, 431.731", \
          "12.3691, 17.4507, 27.0089, 44.6092, 76.5382, 134.661, 240.333, 431.711", \
          "13.2486, 18.5806, 27.8566, 45.2878, 77.0298, 134.941, 240.327, 431.712", \
          "14.5673, 19.9805, 29.5559, 46.5465, 78.0825, 135.678, 240.588, 431.763", \
          "17.0398, 22.2496, 31.8868, 49.1218, 80.063, 137.225, 241.769, 432.019", \
          "21.1055, 26.1675, 35.5494, 52.8592, 83.9246, 140.289, 244.142, 433.627", \
          "27.4692, 32.5481, 41.7366, 58.7028, 90.1091, 146.044, 248.63, 437.155", \
          "31.8223, 37.1091, 46.3593, 63.0509, 94.2739, 150.623, 252.317, 439.998", \
          "37.0434, 42.472, 51.8342, 68.5738, 99.535, 156.145, 257.418, 443.926", \
          "43.5465, 49.2188, 58.9436, 75.716, 106.233, 162.862, 264.342, 449.501", \
          "51.5256, 57.4107, 67.418, 84.5153, 114.893, 171.169, 273.478, 457.204" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.1079, 15.6853, 24.1016, 39.446, 67.4172, 118.025, 209.713, 375.811", \
          "11.6246, 16.1679, 24.4557, 39.6458, 67.4029, 118.048, 209.694, 375.765", \
          "12.5341, 16.9611, 25.2065, 40.2352, 67.7213, 118.047, 209.723, 375.833", \
          "13.853, 18.4655, 26.5148, 41.3828, 68.6012, 118.383, 209.745, 375.787", \
          "15.6369, 20.4411, 28.8286, 43.4522, 70.3928, 119.705, 210.113, 375.813", \
          "18.3994, 23.2705, 31.9596, 47.1075, 73.6232, 122.452, 211.86, 376.097", \
          "22.9396, 27.7422, 36.481, 52.2068, 79.3526, 127.371, 216.122, 378.532", \
          "29.8981, 34.8942, 43.6424, 59.4362, 87.6841, 136.217, 223.816, 384.83", \
          "34.6137, 39.8096, 48.6858, 64.3992, 92.9102, 142.624, 229.658, 389.828", \
          "40.3596, 45.8941, 55.0218, 70.7565, 99.3825, 149.958, 237.493, 396.618", \
          "47.4116, 53.3034, 62.9033, 78.8378, 107.218, 158.568, 247.567, 405.734", \
          "56.071, 62.4179, 72.4469, 88.9058, 117.359, 168.847, 259.74, 417.784" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.15105, 9.56811, 13.8564, 21.5414, 35.3416, 60.3156, 105.551, 187.472", \
          "7.69257, 10.1858, 14.4826, 22.1911, 35.9988, 60.9801, 106.225, 188.163", \
          "8.16663, 11.0088, 15.516, 23.2065, 37.0613, 62.0677, 107.309, 189.236", \
          "8.82452, 11.8446, 16.8723, 24.9142, 38.7796, 63.7784, 109.031, 190.968", \
          "9.83995, 12.974, 18.3554, 27.2525, 41.4896, 66.5325, 111.784, 193.715", \
          "11.1878, 14.6244, 20.2401, 29.7895, 45.4555, 70.896, 116.15, 198.074", \
          "12.9372, 16.7904, 22.9465, 32.9632, 49.8899, 77.5521, 123.129, 205.059", \
          "15.1428, 19.5692, 26.4953, 37.4393, 55.2785, 85.305, 134.055, 216.146", \
          "16.414, 21.2094, 28.6406, 40.1984, 58.6442, 89.6426, 140.717, 223.937", \
          "17.8155, 23.015, 31.0139, 43.3315, 62.6764, 94.4695, 147.696, 233.669", \
          "19.3517, 24.999, 33.6696, 46.8654, 67.2758, 100.039, 155.179, 245.315", \
          "21.0078, 27.2055, 36.6015, 50.7968, 72.5301, 106.636, 163.387, 257.596" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.07661, 9.39839, 13.5086, 20.8221, 33.9787, 57.7718, 100.855, 178.842", \
          "7.64536, 10.0361, 14.1516, 21.4782, 34.6623, 58.4698, 101.536, 179.554", \
          "8.17509, 10.8908, 15.2028, 22.5689, 35.7347, 59.5584, 102.633, 180.656", \
          "8.85253, 11.7795, 16.5883, 24.2591, 37.4681, 61.2904, 104.388, 182.403", \
          "9.85844, 12.9119, 18.1001, 26.6172, 40.2341, 64.0752, 107.163, 185.184", \
          "11.1651, 14.5447, 20.0088, 29.2074, 44.2188, 68.488, 111.594, 189.593", \
          "12.8131, 16.6516, 22.6972, 32.4251, 48.7153, 75.2119, 118.649, 196.637", \
          "14.8394, 19.2608, 26.1533, 36.8924, 54.161, 83.0257, 129.739, 207.886", \
          "15.9712, 20.7902, 28.1894, 39.6178, 57.5414, 87.3979, 136.399, 215.776", \
          "17.2357, 22.4386, 30.4198, 42.6639, 61.5874, 92.2819, 143.414, 225.693", \
          "18.5281, 24.2189, 32.9041, 46.0599, 66.1566, 97.9041, 150.946, 237.402", \
          "19.9903, 26.1799, 35.5502, 49.7716, 71.3061, 104.57, 159.245, 249.693" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.4652, 16.7081, 26.3647, 44.0867, 76.2879, 134.656, 240.312, 431.704", \
          "11.9969, 17.1916, 26.7751, 44.2344, 76.3223, 134.658, 240.306, 431.737", \
          "13.0569, 18.106, 27.4991, 44.8855, 76.5823, 134.654, 240.328, 431.698", \
          "14.3688, 19.6884, 28.9131, 45.9932, 77.4734, 134.946, 240.337, 431.709", \
          "15.7313, 21.5485, 31.3156, 48.1306, 79.287, 136.273, 240.672, 431.727", \
          "18.2777, 23.9923, 34.2559, 51.7864, 82.4467, 139.007, 242.469, 432.001", \
          "22.3931, 28.1399, 38.3132, 56.6513, 87.9882, 143.941, 246.665, 434.381", \
          "28.6404, 34.6817, 44.9946, 63.3247, 96.144, 152.47, 254.278, 440.661", \
          "32.8485, 39.0652, 49.5801, 67.9914, 101.102, 158.653, 260.074, 445.716", \
          "38.019, 44.585, 55.4484, 73.8732, 107.126, 165.869, 267.576, 452.434", \
          "44.1976, 51.181, 62.4543, 81.3615, 114.634, 174.111, 277.124, 461.333", \
          "51.7872, 59.1995, 71.3004, 90.6815, 124.082, 183.994, 289.139, 473.061" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.27076, 13.8485, 22.2372, 37.6731, 65.6238, 116.146, 207.878, 373.954", \
          "9.77366, 14.2986, 22.5831, 37.7924, 65.6239, 116.2, 207.836, 373.916", \
          "10.7149, 15.1242, 23.3225, 38.3547, 65.8596, 116.184, 207.828, 373.936", \
          "11.8043, 16.5965, 24.6052, 39.4944, 66.6911, 116.494, 207.883, 373.889", \
          "13.371, 18.3113, 26.9306, 41.4886, 68.4768, 117.765, 208.231, 373.902", \
          "16.014, 20.8964, 29.7566, 45.1305, 71.6418, 120.488, 209.983, 374.143", \
          "20.3041, 25.2405, 34.1077, 49.9728, 77.291, 125.449, 214.169, 376.627", \
          "26.7985, 32.0318, 41.0134, 57.0004, 85.3928, 134.223, 221.808, 382.827", \
          "31.0971, 36.6391, 45.8419, 61.796, 90.5311, 140.535, 227.633, 387.86", \
          "36.259, 42.2711, 51.8683, 67.9461, 96.7814, 147.769, 235.482, 394.657", \
          "42.5843, 49.0895, 59.2292, 75.8022, 104.555, 156.177, 245.549, 403.733", \
          "50.3222, 57.3044, 68.1898, 85.3965, 114.384, 166.333, 257.626, 415.814" \
          );
        }
      }
    }
  }
}
