/* NAND2xp33_ASAP7_75t_SL at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : b2374aefe5d3ef14186e3ea2e1f20e85f68bea6b3239f4067833d6d10349f252
 */
library (opal_ring_NAND2xp33_ASAP7_75t_SL_tt) {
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
  cell (NAND2xp33_ASAP7_75t_SL) {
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
      capacitance : 0.364511;
      rise_capacitance : 0.364511;
      fall_capacitance : 0.316927;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.349295;
      rise_capacitance : 0.349295;
      fall_capacitance : 0.339635;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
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
          "8.50524, 11.1289, 15.8405, 24.2832, 39.5188, 67.1373, 117.142, 207.71", \
          "9.20415, 11.829, 16.5307, 25.0009, 40.2506, 67.8717, 117.875, 208.439", \
          "10.1188, 12.9705, 17.7009, 26.1555, 41.4055, 69.037, 119.041, 209.601", \
          "11.2311, 14.3428, 19.5204, 28.0463, 43.2985, 70.9076, 120.902, 211.462", \
          "12.8055, 16.0868, 21.7213, 30.9953, 46.3194, 73.8985, 123.895, 214.428", \
          "15.2156, 18.5998, 24.5224, 34.5964, 51.0947, 78.7101, 128.648, 219.179", \
          "18.7367, 22.3899, 28.5354, 39.1669, 57.1529, 86.3948, 136.269, 226.755", \
          "23.8329, 27.8877, 34.5645, 45.6297, 64.6929, 96.7124, 148.524, 238.85", \
          "27.1775, 31.4836, 38.5313, 50.0274, 69.4383, 102.619, 156.943, 247.433", \
          "31.1863, 35.8141, 43.2541, 55.2871, 75.1578, 109.295, 166.124, 258.259", \
          "36.0246, 41.0084, 48.9408, 61.6327, 82.1933, 117.052, 176.133, 271.988", \
          "41.9108, 47.2478, 55.7768, 69.2069, 90.7223, 126.3, 187.305, 287.881" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.66424, 7.50527, 10.8269, 16.8001, 27.5867, 47.0432, 82.3613, 146.31", \
          "5.82326, 7.7866, 11.1199, 17.1087, 27.9025, 47.3678, 82.6777, 146.612", \
          "6.00586, 8.03373, 11.55, 17.574, 28.3774, 47.8802, 83.1802, 147.124", \
          "6.24722, 8.33219, 11.9693, 18.2676, 29.1237, 48.6051, 83.9375, 147.859", \
          "6.46556, 8.72777, 12.4855, 19.0063, 30.2453, 49.8071, 85.1174, 149.063", \
          "6.53984, 9.07896, 13.1558, 19.8898, 31.5394, 51.702, 87.0081, 150.954", \
          "6.22528, 9.16593, 13.7673, 21.0514, 33.0884, 53.9719, 90.0204, 153.965", \
          "5.15853, 8.61525, 13.9609, 22.173, 35.1135, 56.6637, 94.0487, 158.782", \
          "4.15756, 7.93258, 13.7416, 22.5504, 36.1815, 58.2579, 96.2704, 162.11", \
          "2.71713, 6.83393, 13.1523, 22.6921, 37.1887, 60.1255, 98.7201, 165.745", \
          "0.734247, 5.18807, 12.0999, 22.4624, 37.9961, 62.0461, 101.437, 169.607", \
          "-2.0033, 2.87622, 10.3804, 21.6565, 38.4559, 63.9351, 104.563, 173.806" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.5807, 19.3191, 29.794, 48.8391, 83.506, 146.33, 260.129, 466.204", \
          "14.0706, 19.7549, 30.1152, 48.9522, 83.5131, 146.3, 260.129, 466.186", \
          "14.9827, 20.5039, 30.7772, 49.4675, 83.6914, 146.301, 260.12, 466.253", \
          "16.591, 22.0237, 32.0684, 50.5929, 84.4718, 146.492, 260.133, 466.239", \
          "18.5257, 24.4425, 34.4392, 52.6256, 86.1702, 147.639, 260.24, 466.234", \
          "21.2315, 27.4209, 38.1681, 56.2806, 89.2794, 150.246, 261.774, 466.262", \
          "25.4593, 31.7383, 42.8581, 62.1401, 94.9422, 155.019, 265.692, 468.144", \
          "32.112, 38.4076, 49.8392, 69.9015, 104.452, 163.755, 273.081, 473.833", \
          "36.5902, 43.2065, 54.4961, 74.8502, 110.253, 170.29, 278.755, 478.635", \
          "42.0701, 49.0818, 60.483, 80.9426, 117.026, 178.85, 286.454, 485.201", \
          "48.9803, 56.0524, 68.0287, 88.4668, 125.088, 188.66, 296.633, 493.885", \
          "57.2191, 64.8516, 77.2512, 97.9608, 134.822, 199.817, 310.031, 505.723" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.62673, 12.6733, 20.0611, 33.4541, 57.8247, 102.043, 182.085, 327.21", \
          "8.94309, 12.931, 20.2605, 33.6198, 57.8862, 102.05, 182.149, 327.224", \
          "9.52767, 13.4698, 20.6554, 33.9191, 58.1281, 102.095, 182.14, 327.171", \
          "10.2009, 14.2623, 21.4961, 34.523, 58.5752, 102.46, 182.213, 327.205", \
          "11.5076, 15.4712, 22.7535, 35.7989, 59.5139, 103.132, 182.596, 327.209", \
          "13.853, 17.6584, 24.7459, 37.8395, 61.4554, 104.486, 183.673, 327.786", \
          "17.5699, 21.3963, 28.3075, 41.1063, 64.7738, 107.382, 185.689, 329.354", \
          "23.4058, 27.3591, 34.2521, 46.7837, 70.0191, 112.701, 189.983, 332.396", \
          "27.3448, 31.4282, 38.4446, 50.9743, 73.8951, 116.423, 193.429, 334.988", \
          "32.1372, 36.3723, 43.7098, 56.2142, 78.8977, 121.064, 198.122, 338.687", \
          "37.9471, 42.461, 50.0101, 62.8995, 85.4593, 127.257, 204.177, 343.868", \
          "45.0009, 49.9027, 57.7919, 71.0675, 93.8273, 135.012, 211.753, 351.11" \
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
          "7.83676, 10.5838, 15.3588, 23.8767, 39.1647, 66.8055, 116.823, 207.397", \
          "8.50565, 11.2162, 16.0152, 24.5714, 39.8812, 67.533, 117.558, 208.133", \
          "9.19627, 12.2534, 17.1254, 25.6679, 41.0093, 68.6838, 118.718, 209.298", \
          "10.104, 13.401, 18.8303, 27.514, 42.8442, 70.5273, 120.566, 211.147", \
          "11.4836, 14.9391, 20.7931, 30.324, 45.806, 73.4754, 123.529, 214.103", \
          "13.5906, 17.2044, 23.3382, 33.6856, 50.4736, 78.2177, 128.241, 218.828", \
          "16.5817, 20.5743, 27.0488, 37.9564, 56.2697, 85.8092, 135.794, 226.358", \
          "20.79, 25.3242, 32.5123, 44.0261, 63.461, 95.8526, 147.948, 238.394", \
          "23.4808, 28.3815, 36.0228, 48.113, 67.962, 101.573, 156.264, 246.926", \
          "26.6965, 31.9706, 40.1559, 52.9243, 73.3927, 108.007, 165.277, 257.689", \
          "30.4907, 36.2236, 45.0633, 58.6471, 80.0336, 115.464, 175.069, 271.339", \
          "35.0113, 41.2953, 50.817, 65.3726, 87.9338, 124.303, 185.95, 287.046" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.87612, 7.74413, 11.0809, 17.0742, 27.8584, 47.3276, 82.6405, 146.593", \
          "6.2396, 8.34666, 11.7011, 17.7067, 28.4937, 47.9807, 83.2923, 147.215", \
          "6.60269, 8.89829, 12.6564, 18.7117, 29.5079, 49.0301, 84.3325, 148.279", \
          "7.08036, 9.51569, 13.6098, 20.2834, 31.1536, 50.6848, 85.9885, 149.925", \
          "7.65832, 10.3284, 14.6712, 21.9495, 33.7242, 53.306, 88.6245, 152.575", \
          "8.19324, 11.2407, 16.0291, 23.7781, 36.6662, 57.4002, 92.7807, 156.763", \
          "8.55757, 12.0905, 17.566, 26.0539, 39.8551, 62.6463, 99.3506, 163.388", \
          "8.49634, 12.6473, 19.016, 28.7154, 43.6862, 68.2375, 108.527, 173.895", \
          "8.17128, 12.6987, 19.6089, 30.0585, 45.9771, 71.3281, 113.376, 181.132", \
          "7.58533, 12.5007, 20.009, 31.3158, 48.3681, 74.7634, 118.396, 189.519", \
          "6.61544, 11.9648, 20.1535, 32.4144, 50.7477, 78.6962, 123.738, 198.135", \
          "5.14365, 11.0045, 19.8978, 33.2199, 53.0473, 82.8816, 129.575, 207.014" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.4091, 17.1544, 27.546, 46.6675, 81.3626, 144.128, 257.93, 463.966", \
          "11.9422, 17.603, 27.8825, 46.7617, 81.336, 144.165, 257.907, 463.983", \
          "12.9287, 18.3783, 28.6142, 47.2601, 81.4703, 144.171, 257.886, 464.017", \
          "14.4559, 19.9265, 29.9005, 48.3877, 82.256, 144.337, 257.916, 464.022", \
          "16.078, 22.2141, 32.4247, 50.3576, 83.9617, 145.424, 258.059, 463.987", \
          "18.6188, 24.9357, 35.9418, 54.1242, 87.0807, 147.964, 259.547, 464.057", \
          "22.7322, 29.0765, 40.4278, 59.9403, 92.7579, 152.807, 263.413, 465.91", \
          "29.087, 35.5936, 47.0416, 67.3435, 102.194, 161.496, 270.767, 471.564", \
          "33.3705, 40.1283, 51.6471, 72.0996, 107.931, 168.137, 276.534, 476.353", \
          "38.5675, 45.712, 57.4653, 78.0594, 114.566, 176.597, 284.184, 482.914", \
          "44.9352, 52.3555, 64.757, 85.4913, 122.403, 186.292, 294.438, 491.64", \
          "52.6603, 60.6602, 73.609, 94.6961, 132.015, 197.376, 307.843, 503.431" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.83872, 12.818, 20.0969, 33.4371, 57.8369, 102.033, 182.08, 327.203", \
          "9.39059, 13.3177, 20.5316, 33.7264, 57.8889, 102.033, 182.153, 327.231", \
          "10.389, 14.2142, 21.3243, 34.4058, 58.3312, 102.108, 182.106, 327.17", \
          "11.1497, 15.5158, 22.7033, 35.6216, 59.3372, 102.625, 182.137, 327.237", \
          "12.6383, 16.9344, 24.6734, 37.7617, 61.2298, 104.204, 182.966, 327.239", \
          "15.273, 19.4389, 27.1408, 40.936, 64.5226, 107.173, 185.235, 328.07", \
          "19.23, 23.6718, 31.2404, 45.0525, 69.7172, 112.317, 189.763, 331.418", \
          "25.2495, 29.9555, 37.8931, 51.6362, 76.4826, 120.521, 197.75, 338.32", \
          "29.2135, 34.2921, 42.458, 56.3105, 81.1435, 125.735, 203.47, 343.551", \
          "34.0928, 39.4981, 48.0048, 62.3148, 87.0484, 131.825, 210.68, 350.65", \
          "40.0238, 45.7924, 54.8244, 69.5169, 94.5545, 139.441, 219.45, 359.705", \
          "47.3776, 53.4627, 63.1886, 78.5145, 104.026, 148.838, 229.546, 371.202" \
          );
        }
      }
    }
  }
}
