/* AOI21xp33_ASAP7_75t_L at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 8f50fd557f41172a67b9c46b1de11e81e7c8f73f147bc83df71513dc0cf470ec
 */
library (opal_ring_AOI21xp33_ASAP7_75t_L_tt) {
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
  cell (AOI21xp33_ASAP7_75t_L) {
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
      capacitance : 0.381724;
      rise_capacitance : 0.381724;
      fall_capacitance : 0.36904;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.391978;
      rise_capacitance : 0.371308;
      fall_capacitance : 0.391978;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.474489;
      rise_capacitance : 0.474489;
      fall_capacitance : 0.374814;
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
          "9.76254, 12.5638, 17.6131, 26.7092, 43.1359, 72.8783, 126.763, 224.356", \
          "10.3096, 13.1216, 18.1765, 27.2929, 43.7248, 73.4762, 127.355, 224.957", \
          "10.9938, 13.9625, 19.0447, 28.1692, 44.6182, 74.3817, 128.282, 225.874", \
          "11.7732, 14.9166, 20.3303, 29.5385, 46.0058, 75.7927, 129.689, 227.309", \
          "12.7937, 16.0918, 21.8073, 31.5617, 48.1677, 77.9751, 131.902, 229.525", \
          "14.2985, 17.709, 23.6801, 33.9807, 51.4568, 81.3881, 135.348, 233.021", \
          "16.3956, 20.0948, 26.3025, 37.0225, 55.4875, 86.7444, 140.822, 238.512", \
          "19.2843, 23.3788, 30.1354, 41.3207, 60.5645, 93.6175, 149.408, 247.211", \
          "21.1131, 25.4604, 32.5639, 44.2047, 63.7577, 97.5852, 155.054, 253.294", \
          "23.2647, 27.8717, 35.3923, 47.5517, 67.5909, 102.106, 161.175, 260.93", \
          "25.7488, 30.7061, 38.6742, 51.4859, 72.2765, 107.352, 167.905, 270.398", \
          "28.6372, 33.9828, 42.4896, 56.0413, 77.7753, 113.608, 175.467, 280.918" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.59001, 9.73145, 13.5779, 20.5072, 33.0356, 55.694, 96.7027, 171.004", \
          "7.98777, 10.1773, 14.0282, 20.9748, 33.4975, 56.1717, 97.1818, 171.493", \
          "8.44406, 10.7461, 14.7255, 21.6812, 34.2346, 56.9024, 97.9115, 172.21", \
          "9.03797, 11.4402, 15.6069, 22.7827, 35.3567, 58.0374, 99.0759, 173.391", \
          "9.88428, 12.3714, 16.7096, 24.218, 37.109, 59.8386, 100.896, 175.214", \
          "11.0223, 13.6971, 18.1987, 26.0082, 39.5079, 62.6469, 103.744, 178.1", \
          "12.4148, 15.4159, 20.3092, 28.4333, 42.4696, 66.6846, 108.261, 182.621", \
          "14.0011, 17.4721, 23.0093, 31.8479, 46.4431, 71.6418, 115.002, 189.843", \
          "14.8291, 18.6063, 24.5581, 33.9272, 48.9912, 74.6449, 118.949, 194.848", \
          "15.6759, 19.7756, 26.2163, 36.2255, 52.0261, 78.1542, 123.362, 200.989", \
          "16.5085, 20.961, 27.9666, 38.747, 55.4656, 82.3278, 128.369, 207.712", \
          "17.2774, 22.1434, 29.7715, 41.4402, 59.2747, 87.3494, 134.161, 215.167" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.2236, 21.3829, 32.4923, 52.8923, 89.7131, 156.461, 277.44, 496.503", \
          "15.5525, 21.6497, 32.786, 52.9534, 89.7361, 156.468, 277.451, 496.506", \
          "16.0694, 22.1181, 33.2108, 53.2202, 89.8453, 156.484, 277.423, 496.514", \
          "17.0735, 23.0672, 33.9918, 53.9361, 90.3557, 156.629, 277.408, 496.466", \
          "18.2008, 24.5292, 35.4869, 55.1508, 91.3907, 157.393, 277.579, 496.463", \
          "19.8462, 26.3134, 37.6871, 57.4394, 93.3681, 158.992, 278.573, 496.554", \
          "22.6575, 29.0039, 40.6011, 61.0545, 96.8647, 162.042, 281.082, 497.869", \
          "27.1541, 33.5217, 44.9132, 65.8034, 102.608, 167.383, 285.72, 501.506", \
          "30.2275, 36.6586, 48.0612, 68.8356, 106.165, 171.482, 289.216, 504.641", \
          "33.865, 40.5072, 52.0483, 72.7323, 110.343, 176.674, 293.917, 508.774", \
          "38.3002, 45.2042, 56.9867, 77.7311, 115.331, 182.627, 300.287, 514.164", \
          "43.5323, 50.7691, 62.9414, 83.8979, 121.51, 189.494, 308.617, 521.429" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.583, 16.0984, 24.3459, 39.3045, 66.5611, 115.93, 205.288, 367.235", \
          "11.8423, 16.3507, 24.5337, 39.4601, 66.5704, 115.931, 205.314, 367.16", \
          "12.3195, 16.7476, 24.9053, 39.7795, 66.8168, 115.919, 205.313, 367.233", \
          "12.9753, 17.5463, 25.5899, 40.3435, 67.2953, 116.228, 205.335, 367.178", \
          "13.9426, 18.5478, 26.8043, 41.4315, 68.1743, 116.959, 205.681, 367.176", \
          "15.6205, 20.1647, 28.4571, 43.3339, 69.8711, 118.347, 206.769, 367.638", \
          "18.4957, 22.9463, 31.0941, 46.0608, 72.9081, 120.963, 208.893, 369.125", \
          "23.0096, 27.5755, 35.5772, 50.3613, 77.3775, 125.704, 212.863, 372.408", \
          "26.0631, 30.6914, 38.9024, 53.4498, 80.3569, 129.071, 215.979, 374.983", \
          "29.8344, 34.5842, 42.9065, 57.4674, 84.2059, 133.022, 220.18, 378.434", \
          "34.4097, 39.3713, 47.8604, 62.6311, 89.1105, 137.852, 225.702, 383.18", \
          "39.8152, 45.0988, 54.0359, 69.094, 95.4621, 143.937, 232.101, 389.657" \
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
          "9.41554, 12.2961, 17.408, 26.5442, 42.9937, 72.7493, 126.643, 224.241", \
          "9.88191, 12.7973, 17.9185, 27.1039, 43.5753, 73.3475, 127.239, 224.849", \
          "10.399, 13.5359, 18.7372, 27.9347, 44.4417, 74.2419, 128.165, 225.769", \
          "10.9994, 14.3112, 19.9102, 29.2454, 45.7979, 75.6336, 129.562, 227.2", \
          "11.8741, 15.3177, 21.2184, 31.1745, 47.9057, 77.7791, 131.753, 229.406", \
          "13.2261, 16.7835, 22.9034, 33.4169, 51.099, 81.1456, 135.17, 232.881", \
          "15.0564, 18.9604, 25.3727, 36.2838, 54.9533, 86.4229, 140.596, 238.344", \
          "17.5176, 21.8981, 28.9441, 40.3845, 59.8318, 93.1225, 149.117, 247", \
          "19.0457, 23.7157, 31.1625, 43.1334, 62.9218, 96.99, 154.687, 253.058", \
          "20.7721, 25.7963, 33.7466, 46.2919, 66.6356, 101.399, 160.719, 260.66", \
          "22.7216, 28.1679, 36.6611, 49.9628, 71.1685, 106.518, 167.338, 270.072", \
          "24.9486, 30.8421, 40.0125, 54.1787, 76.4269, 112.63, 174.778, 280.493" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.01593, 10.1713, 14.0291, 20.9651, 33.5017, 56.1631, 97.184, 171.477", \
          "8.75281, 10.9392, 14.8108, 21.7591, 34.3045, 56.9742, 97.9798, 172.299", \
          "9.53008, 12.019, 16.0505, 23.0262, 35.5749, 58.2447, 99.2728, 173.568", \
          "10.4206, 13.1749, 17.7196, 25.0233, 37.5992, 60.2964, 101.319, 175.631", \
          "11.5627, 14.5311, 19.5334, 27.7226, 40.8002, 63.539, 104.569, 178.872", \
          "13.1656, 16.3225, 21.6802, 30.6775, 45.3022, 68.6457, 109.728, 184.046", \
          "15.1723, 18.7676, 24.5502, 34.1747, 50.2566, 76.197, 117.901, 192.253", \
          "17.601, 21.7605, 28.3859, 38.8173, 56.0626, 84.6776, 130.454, 205.282", \
          "18.9844, 23.4791, 30.6037, 41.7552, 59.5386, 89.3301, 137.647, 214.377", \
          "20.486, 25.355, 33.0511, 45.0167, 63.6287, 94.4356, 145.173, 225.718", \
          "22.1143, 27.3935, 35.7229, 48.6075, 68.4657, 100.199, 153.158, 238.336", \
          "23.8706, 29.6026, 38.6375, 52.5595, 73.8495, 106.898, 161.819, 251.495" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.7399, 19.8658, 31.0462, 51.3743, 88.1716, 154.936, 275.881, 494.918", \
          "14.0746, 20.1507, 31.2571, 51.3585, 88.1936, 154.93, 275.883, 494.92", \
          "14.672, 20.6766, 31.6233, 51.7497, 88.2993, 154.957, 275.87, 494.923", \
          "15.6738, 21.5751, 32.48, 52.4667, 88.8037, 155.034, 275.854, 494.888", \
          "16.6948, 23.0302, 34.0335, 53.7154, 89.894, 155.832, 275.985, 494.875", \
          "18.3309, 24.7654, 36.2504, 56.0469, 91.8345, 157.468, 277.01, 494.928", \
          "21.1889, 27.426, 39.0305, 59.6249, 95.3709, 160.496, 279.51, 496.277", \
          "25.6657, 32.0021, 43.3812, 64.213, 101.198, 165.834, 284.176, 499.899", \
          "28.6706, 35.1031, 46.5653, 67.3107, 104.667, 170.019, 287.682, 503.028", \
          "32.2983, 38.9296, 50.4905, 71.1859, 108.859, 175.262, 292.392, 507.191", \
          "36.5739, 43.533, 55.5204, 76.1446, 113.746, 181.143, 298.8, 512.58", \
          "41.7467, 49.0324, 61.3761, 82.3913, 119.951, 187.955, 307.188, 519.865" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.7006, 16.1627, 24.3308, 39.2804, 66.5428, 115.939, 205.28, 367.234", \
          "12.2442, 16.6451, 24.7227, 39.4944, 66.5733, 115.901, 205.293, 367.184", \
          "13.134, 17.5198, 25.5123, 40.1198, 66.8901, 115.939, 205.283, 367.231", \
          "14.2277, 18.9049, 26.8824, 41.3984, 67.8772, 116.397, 205.284, 367.198", \
          "15.453, 20.3893, 29.0244, 43.5454, 69.8468, 117.849, 205.77, 367.225", \
          "17.4167, 22.4564, 31.4, 46.8842, 73.2717, 120.953, 207.912, 367.616", \
          "20.7458, 25.7125, 34.711, 50.8298, 78.5419, 126.3, 212.696, 370.545", \
          "25.688, 30.9816, 39.9275, 56.2365, 85.1726, 134.697, 221.146, 377.735", \
          "28.9294, 34.4792, 43.641, 59.9228, 89.1743, 140.079, 227.134, 383.485", \
          "32.8777, 38.6494, 48.2638, 64.577, 94.0061, 145.97, 234.516, 391.037", \
          "37.6452, 43.7262, 53.8171, 70.4823, 99.9048, 152.576, 243.425, 400.519", \
          "43.329, 49.9871, 60.4722, 77.8745, 107.38, 160.486, 253.476, 412.361" \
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
          "7.2933, 9.48004, 13.3238, 20.2046, 32.5184, 54.7795, 95.067, 168.018", \
          "8.01438, 10.2848, 14.1654, 21.0603, 33.3749, 55.6691, 95.9623, 168.928", \
          "8.71892, 11.3643, 15.4927, 22.4278, 34.7927, 57.0864, 97.3963, 170.369", \
          "9.60755, 12.5042, 17.2258, 24.6, 37.0211, 59.3371, 99.6612, 172.665", \
          "10.8756, 13.9454, 19.128, 27.5085, 40.5341, 62.9104, 103.277, 176.285", \
          "12.7299, 16.0013, 21.5058, 30.7157, 45.4676, 68.5813, 108.99, 182.048", \
          "15.177, 18.9091, 24.8327, 34.6639, 50.9787, 76.9322, 118.035, 191.182", \
          "18.4378, 22.7387, 29.5019, 40.0884, 57.6169, 86.4806, 131.983, 205.596", \
          "20.4665, 25.1007, 32.3611, 43.6472, 61.6714, 91.8009, 140.092, 215.684", \
          "22.8205, 27.8211, 35.6484, 47.7114, 66.502, 97.7168, 148.643, 228.253", \
          "25.5493, 30.9979, 39.4179, 52.3832, 72.3291, 104.454, 157.802, 242.518", \
          "28.7405, 34.658, 43.7713, 57.725, 79.0518, 112.36, 167.837, 257.476" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.07714, 6.42263, 8.71779, 12.8286, 20.2398, 33.6486, 57.9117, 101.894", \
          "5.52689, 7.08854, 9.55563, 13.6883, 21.1085, 34.516, 58.7896, 102.754", \
          "6.04689, 7.78632, 10.5988, 15.0282, 22.48, 35.8967, 60.1772, 104.149", \
          "6.7337, 8.615, 11.7325, 16.7508, 24.6292, 38.0816, 62.376, 106.36", \
          "7.66254, 9.72906, 13.0872, 18.6412, 27.5392, 41.5244, 65.8405, 109.835", \
          "8.73763, 11.1656, 14.9048, 20.8888, 30.7531, 46.4608, 71.3464, 115.354", \
          "9.92624, 12.8178, 17.217, 23.8719, 34.5254, 51.9921, 79.6293, 124.075", \
          "11.1388, 14.619, 19.8848, 27.7154, 39.451, 58.3928, 89.2458, 137.726", \
          "11.7078, 15.5359, 21.3118, 29.867, 42.5391, 62.1686, 94.4947, 145.955", \
          "12.2071, 16.4301, 22.7875, 32.164, 45.9174, 66.547, 100.2, 154.581", \
          "12.6052, 17.2581, 24.2605, 34.5639, 49.5827, 71.7077, 106.55, 163.675", \
          "12.8441, 17.9753, 25.7013, 37.0428, 53.4983, 77.47, 113.812, 173.469" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.3984, 14.9102, 23.2922, 38.5104, 66.3756, 116.686, 207.93, 373.306", \
          "11.0841, 15.5134, 23.7263, 38.737, 66.3175, 116.717, 207.955, 373.309", \
          "12.2041, 16.5324, 24.5797, 39.4711, 66.7089, 116.705, 207.994, 373.31", \
          "13.434, 18.2502, 26.2331, 40.8427, 67.8123, 117.199, 207.994, 373.24", \
          "14.7158, 19.9512, 28.7956, 43.3629, 70.0217, 118.832, 208.47, 373.296", \
          "16.6944, 22.1229, 31.6386, 47.3022, 73.7953, 122.233, 210.838, 373.785", \
          "19.6854, 25.1818, 35.0688, 51.9756, 79.9945, 128.123, 216.037, 376.979", \
          "23.9343, 29.9242, 39.948, 57.7345, 87.8931, 137.734, 225.292, 384.791", \
          "26.6903, 33.0148, 43.3161, 61.1946, 92.324, 144.249, 231.922, 391.077", \
          "29.9253, 36.5356, 47.4202, 65.5905, 97.4369, 151.275, 240.392, 399.215", \
          "33.7699, 40.8031, 52.3617, 70.9618, 103.245, 158.779, 251.016, 409.681", \
          "38.2362, 45.7896, 58.0164, 77.4648, 110.219, 167.254, 263.082, 423.079" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.97028, 8.43854, 12.9933, 21.3492, 36.6554, 64.6915, 115.246, 206.964", \
          "6.59565, 9.02211, 13.5192, 21.7722, 36.9091, 64.6498, 115.287, 207.087", \
          "7.18465, 9.93415, 14.4221, 22.6016, 37.5275, 65.0339, 115.25, 207.029", \
          "8.0034, 10.888, 15.8354, 24.0166, 38.8498, 65.9487, 115.671, 207.041", \
          "9.24275, 12.1962, 17.4469, 26.3041, 41.0798, 67.9741, 117.153, 207.376", \
          "11.3672, 14.3029, 19.6048, 28.986, 44.8185, 71.5206, 120.233, 209.419", \
          "14.4108, 17.5804, 22.9562, 32.5707, 49.3831, 77.4885, 125.832, 214.113", \
          "18.7278, 22.3935, 28.2333, 37.958, 55.3421, 85.3789, 135.22, 222.86", \
          "21.5724, 25.4731, 31.7209, 41.6984, 59.1343, 89.8581, 141.523, 229.266", \
          "25.0373, 29.1917, 35.8501, 46.3647, 63.8859, 95.0274, 148.562, 237.539", \
          "29.0105, 33.6351, 40.7967, 51.9837, 69.8989, 101.227, 156.109, 247.926", \
          "33.7152, 38.9594, 46.7745, 58.6245, 77.4228, 108.966, 164.8, 259.943" \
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
          "10.3073, 13.2034, 18.3481, 27.5236, 44.01, 73.7906, 127.691, 225.293", \
          "11.0029, 13.9223, 19.0948, 28.292, 44.7855, 74.5977, 128.507, 226.12", \
          "11.9987, 15.1001, 20.2923, 29.529, 46.0666, 75.8882, 129.813, 227.438", \
          "13.0428, 16.5312, 22.239, 31.5225, 48.0994, 77.9379, 131.887, 229.538", \
          "14.4087, 18.1762, 24.4842, 34.698, 51.3514, 81.2311, 135.212, 232.861", \
          "16.4089, 20.3512, 27.1441, 38.4312, 56.5057, 86.4658, 140.485, 238.174", \
          "19.3163, 23.5574, 30.6503, 42.8223, 62.8955, 94.7816, 148.889, 246.587", \
          "23.2331, 28.0177, 35.7708, 48.5438, 70.2766, 105.838, 162.199, 260.007", \
          "25.7049, 30.787, 39.0133, 52.2614, 74.6312, 111.867, 171.327, 269.429", \
          "28.5808, 34.0379, 42.8093, 56.7826, 79.6857, 118.407, 181.199, 281.264", \
          "31.9759, 37.82, 47.1731, 62.0195, 85.7106, 125.691, 191.623, 296.068", \
          "35.9562, 42.236, 52.2858, 68.1089, 93.0344, 134.034, 202.819, 313.357" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.26101, 6.60816, 8.94471, 13.1022, 20.5295, 33.939, 58.2054, 102.184", \
          "5.75422, 7.32004, 9.79488, 13.9654, 21.4017, 34.8115, 59.0806, 103.051", \
          "6.30912, 8.06454, 10.8904, 15.3142, 22.7775, 36.1927, 60.4778, 104.443", \
          "7.01884, 8.93288, 12.0742, 17.0817, 24.9292, 38.3834, 62.6783, 106.658", \
          "8.00067, 10.0756, 13.4684, 19.0179, 27.8765, 41.8257, 66.1438, 110.131", \
          "9.15906, 11.5803, 15.3092, 21.2988, 31.1309, 46.7891, 71.6501, 115.65", \
          "10.4377, 13.3008, 17.6723, 24.2888, 34.9297, 52.3588, 79.9462, 124.37", \
          "11.7092, 15.1347, 20.3586, 28.1506, 39.8519, 58.7797, 89.5969, 138.028", \
          "12.2774, 16.0422, 21.7684, 30.293, 42.935, 62.5534, 94.8551, 146.273", \
          "12.7458, 16.8896, 23.2063, 32.5618, 46.2947, 66.917, 100.561, 154.911", \
          "13.0792, 17.6453, 24.5989, 34.8958, 49.9247, 72.0487, 106.901, 164.009", \
          "13.1864, 18.2226, 25.903, 37.265, 53.762, 77.7685, 114.136, 173.797" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.2275, 21.2954, 32.5234, 52.8748, 89.7353, 156.489, 277.423, 496.491", \
          "15.7663, 21.7744, 32.7042, 52.8881, 89.7374, 156.498, 277.441, 496.491", \
          "16.7329, 22.641, 33.4962, 53.3737, 89.7484, 156.487, 277.428, 496.498", \
          "18.3448, 24.1458, 34.8308, 54.56, 90.5083, 156.57, 277.449, 496.484", \
          "19.8078, 26.5176, 37.2697, 56.7177, 92.3684, 157.6, 277.464, 496.511", \
          "21.6719, 28.6764, 40.6167, 60.3733, 95.7995, 160.378, 278.878, 496.504", \
          "24.4459, 31.5933, 44.1796, 65.7026, 101.432, 165.732, 283.03, 498.122", \
          "28.7827, 36.0485, 48.8836, 71.5602, 109.991, 174.589, 291.291, 504.165", \
          "31.5683, 39.1649, 52.0555, 75.1724, 114.632, 180.741, 297.42, 509.472", \
          "34.7743, 42.8095, 56.139, 79.3377, 119.809, 188.339, 305.195, 516.822", \
          "38.6594, 47.0377, 60.926, 84.4227, 125.802, 196.475, 314.951, 526.423", \
          "43.3485, 52.1209, 66.6858, 90.728, 132.636, 205.247, 327.1, 538.66" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.88635, 9.36594, 13.9172, 22.2694, 37.5993, 65.5759, 116.203, 207.927", \
          "7.4968, 9.9359, 14.4357, 22.6865, 37.7996, 65.5951, 116.165, 207.974", \
          "8.21769, 10.8757, 15.335, 23.5067, 38.4654, 65.9121, 116.225, 207.976", \
          "9.08874, 11.9083, 16.8007, 24.9161, 39.7457, 66.8637, 116.645, 207.907", \
          "10.3912, 13.2957, 18.4431, 27.2304, 41.9668, 68.9104, 117.998, 208.325", \
          "12.5834, 15.4092, 20.6957, 29.9855, 45.7372, 72.3654, 121.114, 210.365", \
          "15.9051, 18.8958, 24.1141, 33.6474, 50.3391, 78.3791, 126.661, 215.064", \
          "20.6029, 23.9841, 29.5673, 39.129, 56.3274, 86.3585, 136.098, 223.695", \
          "23.6492, 27.2595, 33.2153, 42.9694, 60.1809, 90.8336, 142.485, 230.104", \
          "27.4316, 31.2428, 37.5391, 47.8048, 65.14, 96.1795, 149.514, 238.467", \
          "31.7062, 36.0311, 42.7656, 53.5725, 71.1528, 102.475, 157.078, 248.807", \
          "36.8814, 41.6533, 49.019, 60.4756, 78.9383, 110.223, 165.976, 260.933" \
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
          "9.11413, 12.0425, 17.2037, 26.3795, 42.8545, 72.6243, 126.525, 224.126", \
          "9.79941, 12.744, 17.9069, 27.1368, 43.6414, 73.4358, 127.338, 224.951", \
          "10.6103, 13.8999, 19.1116, 28.3603, 44.9008, 74.7243, 128.657, 226.269", \
          "11.5232, 15.1329, 21.0017, 30.3655, 46.9286, 76.7822, 130.726, 228.38", \
          "12.8071, 16.6572, 23.1016, 33.4807, 50.1815, 80.0776, 134.056, 231.696", \
          "14.7662, 18.7493, 25.627, 37.0672, 55.3154, 85.3123, 139.329, 237.016", \
          "17.4661, 21.8633, 29.0457, 41.3215, 61.5565, 93.6078, 147.728, 245.433", \
          "21.1374, 26.1064, 34.0646, 46.9559, 68.797, 104.532, 161.028, 258.844", \
          "23.4427, 28.7597, 37.2189, 50.6374, 73.1057, 110.489, 170.13, 268.265", \
          "26.1656, 31.8708, 40.8876, 55.1011, 78.1173, 116.958, 179.928, 280.107", \
          "29.38, 35.491, 45.1414, 60.2403, 84.1046, 124.185, 190.277, 294.904", \
          "33.1324, 39.7554, 50.1108, 66.2216, 91.384, 132.484, 201.408, 312.122" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.12899, 6.4679, 8.76067, 12.8694, 20.279, 33.687, 57.949, 101.931", \
          "5.59318, 7.14675, 9.60392, 13.7333, 21.1518, 34.5578, 58.8297, 102.794", \
          "6.12342, 7.8569, 10.6598, 15.0781, 22.5262, 35.9409, 60.2206, 104.191", \
          "6.81151, 8.6931, 11.8043, 16.8117, 24.6793, 38.1288, 62.4213, 106.404", \
          "7.73197, 9.80228, 13.1632, 18.7111, 27.5979, 41.5736, 65.8864, 109.879", \
          "8.77547, 11.2207, 14.9698, 20.9593, 30.8184, 46.5155, 71.3946, 115.399", \
          "9.88688, 12.8166, 17.2495, 23.9237, 34.5865, 52.0504, 79.6791, 124.12", \
          "10.9405, 14.4903, 19.8256, 27.7141, 39.483, 58.4402, 89.2947, 137.769", \
          "11.383, 15.298, 21.1713, 29.8111, 42.5404, 62.1995, 94.537, 145.997", \
          "11.7119, 16.0447, 22.5254, 32.0224, 45.868, 66.5497, 100.228, 154.618", \
          "11.885, 16.6719, 23.8296, 34.296, 49.4519, 71.665, 106.552, 163.699", \
          "11.8235, 17.1118, 25.0361, 36.589, 53.2431, 77.3535, 113.773, 173.471" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.8047, 19.8812, 31.0542, 51.3678, 88.1789, 154.94, 275.882, 494.919", \
          "14.4033, 20.3615, 31.3285, 51.349, 88.1965, 154.927, 275.883, 494.919", \
          "15.4216, 21.2557, 32.0619, 51.8828, 88.2778, 154.947, 275.86, 494.921", \
          "17.0763, 22.8366, 33.5327, 53.0587, 89.0773, 155.031, 275.85, 494.864", \
          "18.2762, 25.0286, 35.8896, 55.3491, 90.9408, 156.099, 275.929, 494.898", \
          "20.0684, 27.0539, 39.2042, 58.9943, 94.3667, 158.959, 277.339, 494.923", \
          "22.8498, 30.0474, 42.6593, 64.1524, 99.9647, 164.321, 281.547, 496.547", \
          "27.1648, 34.4375, 47.3886, 69.9686, 108.456, 173.148, 289.833, 502.613", \
          "29.8224, 37.5353, 50.5368, 73.579, 113.158, 179.331, 295.924, 507.988", \
          "32.9746, 41.091, 54.4437, 77.7291, 118.302, 186.88, 303.743, 515.328", \
          "36.8591, 45.2767, 59.3054, 82.7599, 124.221, 194.902, 313.45, 524.889", \
          "41.4426, 50.2893, 65.0894, 89.1456, 131.016, 203.623, 325.599, 537.181" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.95323, 8.42119, 12.9802, 21.3442, 36.6531, 64.6911, 115.243, 206.966", \
          "6.56657, 8.99555, 13.497, 21.7604, 36.9038, 64.6521, 115.284, 207.086", \
          "7.13982, 9.89541, 14.3966, 22.5809, 37.5179, 65.0269, 115.253, 207.03", \
          "7.93897, 10.8435, 15.804, 23.9871, 38.8309, 65.9319, 115.668, 207.039", \
          "9.1647, 12.1318, 17.3812, 26.2649, 41.0554, 67.9583, 117.137, 207.371", \
          "11.2747, 14.2069, 19.5325, 28.9247, 44.7794, 71.4932, 120.211, 209.409", \
          "14.3539, 17.5151, 22.886, 32.5088, 49.3342, 77.4535, 125.807, 214.095", \
          "18.7444, 22.3964, 28.2136, 37.9148, 55.2937, 85.3408, 135.191, 222.838", \
          "21.6277, 25.5515, 31.7438, 41.6918, 59.1045, 89.8241, 141.495, 229.243", \
          "25.1781, 29.3623, 35.9451, 46.4243, 63.8868, 95.0099, 148.537, 237.519", \
          "29.2037, 33.9375, 41.0401, 52.1225, 69.9747, 101.241, 156.101, 247.909", \
          "34.1512, 39.329, 47.1109, 58.9138, 77.6125, 109.057, 164.824, 259.94" \
          );
        }
      }
    }
  }
}
