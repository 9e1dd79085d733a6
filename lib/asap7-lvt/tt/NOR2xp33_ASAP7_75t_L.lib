/* NOR2xp33_ASAP7_75t_L at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 2d5c7de885153cd7266a1460e3cd7e90c3ace8333d9c48cc206d8ffe2f176e0f
 */
library (opal_ring_NOR2xp33_ASAP7_75t_L_tt) {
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
      "0, 0.293939, 0.528612, 0.735724, 0.927155, 1.10906, 1.28553, 1.45974, 1.63411, 1.81064, 1.99141, 2.17915, 2.37737, 2.59036, 2.82448, 3.09624, 3.44495, 7.61227", \
      "0, 0.466599, 0.839119, 1.16789, 1.47177, 1.76052, 2.04065, 2.31719, 2.59399, 2.8742, 3.16116, 3.45919, 3.77384, 4.11194, 4.48357, 4.91497, 5.46852, 12.0837", \
      "0, 0.74068, 1.33202, 1.85391, 2.33628, 2.79466, 3.23933, 3.6783, 4.1177, 4.56252, 5.01803, 5.49112, 5.9906, 6.5273, 7.11723, 7.80204, 8.68074, 19.1817", \
      "0, 1.17576, 2.11445, 2.9429, 3.70862, 4.43624, 5.14212, 5.83895, 6.53644, 7.24254, 7.96563, 8.7166, 9.50948, 10.3614, 11.2979, 12.385, 13.7798, 30.4491", \
      "0, 1.8664, 3.35648, 4.67156, 5.88707, 7.04209, 8.1626, 9.26875, 10.3759, 11.4968, 12.6447, 13.8367, 15.0954, 16.4478, 17.9343, 19.6599, 21.8741, 48.3349", \
      "0, 2.96272, 5.32808, 7.41563, 9.34514, 11.1786, 12.9573, 14.7132, 16.4708, 18.2501, 20.0721, 21.9645, 23.9624, 26.1092, 28.4689, 31.2081, 34.723, 76.7269", \
      "0, 4.70302, 8.45779, 11.7716, 14.8345, 17.745, 20.5685, 23.3558, 26.1457, 28.9702, 31.8625, 34.8664, 38.0379, 41.4458, 45.1916, 49.5398, 55.1193, 121.796", \
      "0, 7.46559, 13.4259, 18.6862, 23.5483, 28.1684, 32.6504, 37.075, 41.5038, 45.9873, 50.5786, 55.347, 60.3814, 65.791, 71.7372, 78.6396, 87.4964, 193.34", \
      "0, 9.40605, 16.9156, 23.5432, 29.669, 35.4899, 41.1369, 46.7116, 52.2915, 57.9403, 63.725, 69.7328, 76.0758, 82.8915, 90.3832, 99.0797, 110.239, 243.593", \
      "0, 11.8509, 21.3123, 29.6625, 37.3805, 44.7145, 51.8293, 58.8529, 65.8831, 73.0002, 80.2885, 87.8579, 95.8495, 104.437, 113.876, 124.833, 138.892, 306.908", \
      "0, 14.9312, 26.8518, 37.3724, 47.0965, 56.3367, 65.3008, 74.15, 83.0076, 91.9745, 101.157, 110.694, 120.763, 131.582, 143.474, 157.279, 174.993, 386.679", \
      "0, 18.8121, 33.8312, 47.0863, 59.3379, 70.9798, 82.2738, 93.4231, 104.583, 115.881, 127.45, 139.466, 152.152, 165.783, 180.766, 198.159, 220.477, 487.185" \
    );
  }
  cell (NOR2xp33_ASAP7_75t_L) {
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
      capacitance : 0.327705;
      rise_capacitance : 0.317317;
      fall_capacitance : 0.327705;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.350272;
      rise_capacitance : 0.350272;
      fall_capacitance : 0.294734;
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
          "8.46183, 11.274, 16.3187, 25.4015, 41.8445, 71.5929, 125.462, 223.06", \
          "9.00903, 11.8436, 16.9237, 26.0059, 42.4544, 72.1966, 126.081, 223.672", \
          "9.56758, 12.6367, 17.7761, 26.8947, 43.3579, 73.1249, 127.005, 224.624", \
          "10.223, 13.4775, 19.0095, 28.2705, 44.7655, 74.5433, 128.436, 226.052", \
          "11.1189, 14.5108, 20.3435, 30.2407, 46.9109, 76.7302, 130.643, 228.265", \
          "12.3474, 15.9406, 22.0401, 32.478, 50.1073, 80.117, 134.104, 231.754", \
          "13.8478, 17.883, 24.3802, 35.2962, 53.9494, 85.3899, 139.521, 237.228", \
          "15.6572, 20.2813, 27.5608, 39.1613, 58.6801, 91.9926, 148.005, 245.867", \
          "16.6789, 21.6545, 29.4274, 41.6526, 61.5957, 95.765, 153.508, 251.902", \
          "17.7766, 23.1736, 31.5167, 44.4738, 65.0811, 99.9998, 159.444, 259.458", \
          "18.9474, 24.7849, 33.7823, 47.6026, 69.2547, 104.871, 165.883, 268.756", \
          "20.1435, 26.5252, 36.2792, 51.0932, 73.9666, 110.611, 173.059, 279.003" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.57801, 11.1204, 15.688, 23.8921, 38.6681, 65.4453, 113.92, 201.729", \
          "9.39189, 11.9596, 16.5224, 24.74, 39.5343, 66.2951, 114.779, 202.583", \
          "10.3776, 13.2322, 17.8671, 26.0821, 40.898, 67.6811, 116.157, 203.96", \
          "11.4837, 14.6783, 19.8855, 28.2521, 43.0801, 69.8705, 118.358, 206.167", \
          "12.8594, 16.3473, 22.1557, 31.4948, 46.5283, 73.3426, 121.837, 209.654", \
          "14.7999, 18.4898, 24.797, 35.2099, 51.8287, 78.8349, 127.369, 215.206", \
          "17.4118, 21.5118, 28.2129, 39.5296, 58.0929, 87.4742, 136.132, 223.991", \
          "20.7675, 25.4848, 33.0193, 45.077, 65.2983, 98.219, 149.953, 237.921", \
          "22.7786, 27.8895, 35.9706, 48.6383, 69.5241, 104.076, 159.025, 247.691", \
          "25.0782, 30.5887, 39.2976, 52.8389, 74.3985, 110.433, 168.578, 259.957", \
          "27.6652, 33.6425, 43.06, 57.607, 80.1803, 117.48, 178.679, 275.17", \
          "30.5995, 37.1157, 47.2766, 62.971, 87.0688, 125.524, 189.513, 291.868" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.8045, 18.945, 30.0864, 50.3796, 87.1946, 153.887, 274.777, 493.748", \
          "13.1218, 19.2381, 30.2698, 50.4572, 87.1873, 153.913, 274.759, 493.747", \
          "13.7395, 19.7425, 30.7505, 50.8139, 87.3196, 153.913, 274.762, 493.707", \
          "14.6686, 20.6972, 31.5626, 51.5048, 87.8462, 154.062, 274.766, 493.693", \
          "15.7101, 22.0622, 33.0771, 52.7697, 88.9494, 154.832, 274.878, 493.692", \
          "17.3629, 23.7343, 35.2203, 55.1292, 90.8621, 156.489, 275.918, 493.789", \
          "20.2501, 26.5404, 38.0574, 58.624, 94.4587, 159.464, 278.462, 495.132", \
          "24.7482, 31.176, 42.604, 63.366, 100.333, 164.935, 283.172, 498.815", \
          "27.856, 34.4319, 45.8624, 66.5028, 103.862, 169.121, 286.704, 501.888", \
          "31.4718, 38.2764, 49.9153, 70.5213, 108.024, 174.479, 291.478, 506.1", \
          "35.8406, 42.8494, 54.8625, 75.6182, 113.09, 180.339, 297.936, 511.487", \
          "41.0075, 48.436, 60.9406, 81.9797, 119.529, 187.313, 306.436, 518.862" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.8383, 16.8988, 26.1994, 43.1566, 73.9283, 129.618, 230.519, 413.386", \
          "12.3966, 17.3933, 26.5208, 43.2977, 73.8667, 129.633, 230.556, 413.372", \
          "13.3197, 18.2685, 27.314, 43.8383, 74.1405, 129.58, 230.522, 413.363", \
          "14.648, 19.7404, 28.7248, 45.0839, 74.9119, 129.814, 230.557, 413.329", \
          "16.1523, 21.7027, 31.0761, 47.3041, 76.9345, 131.075, 230.766, 413.386", \
          "18.2513, 24.062, 34.1428, 51.0118, 80.4314, 134.061, 232.385, 413.451", \
          "21.5309, 27.3588, 37.8863, 56.0921, 86.2274, 139.577, 236.855, 415.576", \
          "26.4993, 32.5824, 43.1905, 62.1754, 94.6569, 148.734, 245.455, 422.141", \
          "29.8326, 36.1209, 46.9158, 66.0995, 99.4098, 155.168, 251.773, 427.681", \
          "33.7453, 40.3668, 51.4387, 70.7268, 104.792, 162.656, 259.85, 435.287", \
          "38.3966, 45.4215, 57.027, 76.4984, 111.088, 170.78, 270.067, 445.248", \
          "43.9416, 51.6199, 63.8831, 83.7907, 118.569, 179.703, 282.755, 457.887" \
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
          "8.53326, 11.3937, 16.4862, 25.5897, 42.046, 71.799, 125.666, 223.26", \
          "9.27238, 12.1518, 17.2776, 26.3837, 42.8621, 72.6074, 126.495, 224.089", \
          "10.0244, 13.3219, 18.5109, 27.6844, 44.1598, 73.9323, 127.814, 225.428", \
          "10.8738, 14.5303, 20.4079, 29.7358, 46.2243, 76.0204, 129.912, 227.527", \
          "12.0009, 15.9262, 22.447, 32.8402, 49.5213, 79.3324, 133.267, 230.873", \
          "13.6538, 17.7917, 24.804, 36.3368, 54.6395, 84.6033, 138.562, 236.203", \
          "15.7393, 20.427, 27.8675, 40.3342, 60.7296, 92.8771, 146.956, 244.628", \
          "18.3263, 23.7337, 32.1602, 45.4261, 67.5883, 103.565, 160.188, 258.005", \
          "19.8382, 25.6783, 34.7272, 48.6967, 71.5545, 109.292, 169.176, 267.376", \
          "21.491, 27.8122, 37.554, 52.509, 76.1, 115.428, 178.767, 279.14", \
          "23.3188, 30.1872, 40.7123, 56.7638, 81.4457, 122.148, 188.782, 293.785", \
          "25.3238, 32.7727, 44.1785, 61.4714, 87.8062, 129.734, 199.411, 310.699" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.08012, 10.6871, 15.3014, 23.5173, 38.3059, 65.0813, 113.558, 201.373", \
          "8.86024, 11.4937, 16.1005, 24.3617, 39.1763, 65.9517, 114.441, 202.247", \
          "9.63475, 12.6749, 17.4244, 25.6938, 40.539, 67.3389, 115.822, 203.631", \
          "10.5296, 13.9197, 19.3354, 27.8175, 42.6986, 69.5198, 118.025, 205.844", \
          "11.7062, 15.371, 21.4071, 30.9652, 46.1066, 72.9717, 121.496, 209.327", \
          "13.4296, 17.3087, 23.8195, 34.4794, 51.328, 78.4332, 127.008, 214.871", \
          "15.6497, 20.0605, 27.0208, 38.5728, 57.3965, 87.0081, 135.736, 223.637", \
          "18.448, 23.5945, 31.5143, 43.8843, 64.3739, 97.5648, 149.51, 237.535", \
          "20.12, 25.6854, 34.2298, 47.3243, 68.4745, 103.311, 158.511, 247.289", \
          "21.9443, 28.0059, 37.2667, 51.3161, 73.2172, 109.548, 167.968, 259.529", \
          "23.958, 30.6263, 40.6772, 55.8244, 78.8531, 116.461, 177.96, 274.699", \
          "26.241, 33.4589, 44.4427, 60.8519, 85.5318, 124.356, 188.67, 291.303" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.8513, 18.934, 30.0677, 50.3776, 87.19, 153.88, 274.779, 493.748", \
          "13.3979, 19.4146, 30.2991, 50.4228, 87.1751, 153.915, 274.768, 493.746", \
          "14.4219, 20.2979, 31.1492, 50.9571, 87.2836, 153.895, 274.778, 493.69", \
          "15.9382, 21.8886, 32.4804, 52.1755, 88.0496, 153.983, 274.755, 493.716", \
          "17.2018, 23.9775, 34.9851, 54.398, 89.9623, 155.101, 274.846, 493.734", \
          "19.1763, 26.1095, 38.1764, 58.0932, 93.3887, 158.006, 276.304, 493.741", \
          "22.3807, 29.366, 41.857, 63.2956, 99.1179, 163.383, 280.514, 495.394", \
          "27.1572, 34.4298, 46.9698, 69.4251, 107.729, 172.246, 288.874, 501.505", \
          "30.2094, 37.9004, 50.5837, 73.2418, 112.558, 178.616, 295.051, 506.952", \
          "33.8353, 41.9348, 55.2135, 77.9316, 118.011, 186.355, 302.887, 514.309", \
          "38.0777, 46.7268, 60.6632, 83.6419, 124.398, 194.709, 312.859, 524.016", \
          "43.3375, 52.4816, 67.1951, 90.8626, 131.951, 203.858, 325.279, 536.392" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.1078, 15.1528, 24.4584, 41.4427, 72.199, 127.901, 228.761, 411.594", \
          "10.6568, 15.6408, 24.7674, 41.4882, 72.2094, 127.873, 228.805, 411.591", \
          "11.6206, 16.5138, 25.5283, 42.0537, 72.3291, 127.878, 228.786, 411.585", \
          "12.78, 18.0163, 26.9407, 43.2605, 73.1722, 128.08, 228.766, 411.561", \
          "14.1123, 19.7855, 29.3046, 45.4914, 75.0706, 129.278, 228.958, 411.596", \
          "16.131, 21.9856, 32.2017, 49.2251, 78.5353, 132.228, 230.582, 411.633", \
          "19.3747, 25.225, 35.7659, 54.0788, 84.3765, 137.702, 234.949, 413.721", \
          "24.1602, 30.3865, 41.0091, 60.1216, 92.6322, 146.805, 243.567, 420.228", \
          "27.368, 33.8149, 44.7227, 63.8639, 97.3719, 153.274, 249.857, 425.787", \
          "31.0966, 37.9837, 49.2065, 68.4358, 102.584, 160.656, 257.885, 433.32", \
          "35.5103, 42.9583, 54.721, 74.2794, 108.898, 168.678, 268.181, 443.319", \
          "40.8378, 48.8721, 61.4681, 81.5437, 116.267, 177.539, 280.816, 455.976" \
          );
        }
      }
    }
  }
}
