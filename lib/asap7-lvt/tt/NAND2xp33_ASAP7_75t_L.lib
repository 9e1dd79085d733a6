/* NAND2xp33_ASAP7_75t_L at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : c56e5158911bed07c81312a2252d6429da3d545c14f2024878155ea4528c9949
 */
library (opal_ring_NAND2xp33_ASAP7_75t_L_tt) {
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
  cell (NAND2xp33_ASAP7_75t_L) {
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
      capacitance : 0.346028;
      rise_capacitance : 0.346028;
      fall_capacitance : 0.299857;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.331189;
      rise_capacitance : 0.331189;
      fall_capacitance : 0.320342;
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
          "9.80869, 12.8205, 18.1867, 27.8104, 45.2352, 76.7759, 133.888, 237.331", \
          "10.6754, 13.691, 19.0748, 28.7254, 46.1554, 77.695, 134.808, 238.249", \
          "11.9076, 15.0913, 20.5047, 30.171, 47.6086, 79.1619, 136.284, 239.733", \
          "13.2867, 16.9156, 22.7614, 32.4625, 49.9363, 81.4888, 138.621, 242.075", \
          "14.9843, 18.9966, 25.61, 36.1037, 53.6166, 85.2093, 142.348, 245.804", \
          "17.329, 21.6242, 28.8956, 40.76, 59.4228, 91.0787, 148.249, 251.732", \
          "20.7646, 25.3153, 33.0764, 46.1331, 67.2561, 100.357, 157.602, 261.115", \
          "25.4854, 30.6279, 38.9654, 52.9209, 76.2467, 113.604, 172.383, 275.982", \
          "28.453, 33.9737, 42.8415, 57.2056, 81.4576, 120.941, 182.701, 286.41", \
          "31.9521, 37.8626, 47.343, 62.3785, 87.4042, 128.864, 194.64, 299.535", \
          "36.0833, 42.4646, 52.6112, 68.6104, 94.3637, 137.595, 207.294, 315.988", \
          "40.99, 47.8421, 58.7437, 75.8389, 102.698, 147.443, 220.85, 336.243" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.6793, 8.80695, 12.6497, 19.5982, 32.0905, 54.7324, 95.7338, 170.014", \
          "7.04778, 9.28177, 13.1308, 20.0835, 32.5818, 55.2194, 96.2365, 170.534", \
          "7.44762, 9.7998, 13.846, 20.8001, 33.3322, 55.9742, 96.9852, 171.29", \
          "7.97599, 10.4254, 14.6534, 21.9231, 34.4724, 57.1414, 98.1634, 172.459", \
          "8.70364, 11.255, 15.6658, 23.2808, 36.2335, 58.9357, 99.9796, 174.299", \
          "9.54912, 12.3949, 17.0164, 24.9248, 38.5297, 61.7356, 102.817, 177.176", \
          "10.392, 13.6966, 18.8623, 27.152, 41.3334, 65.6653, 107.316, 181.7", \
          "10.9998, 14.9711, 20.9883, 30.2097, 45.0401, 70.4251, 113.942, 188.852", \
          "11.1133, 15.4827, 22.0522, 31.9573, 47.4192, 73.2804, 117.769, 193.818", \
          "11.0096, 15.8697, 23.0822, 33.8059, 50.1384, 76.5896, 122.043, 199.859", \
          "10.6452, 15.9872, 23.9451, 35.6478, 53.1272, 80.4928, 126.84, 206.451", \
          "9.90356, 15.7941, 24.6171, 37.4548, 56.2844, 85.1016, 132.353, 213.706" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "14.717, 21.2073, 32.9983, 54.4036, 93.3838, 164.016, 291.866, 523.411", \
          "15.2491, 21.653, 33.2805, 54.5225, 93.4301, 164.006, 291.821, 523.371", \
          "16.2707, 22.5098, 34.0363, 55.0059, 93.4827, 163.996, 291.834, 523.377", \
          "17.933, 24.0628, 35.5063, 56.1711, 94.2578, 164.091, 291.869, 523.39", \
          "19.8951, 26.7889, 37.9044, 58.5015, 96.0577, 165.09, 291.887, 523.378", \
          "22.1937, 29.6724, 41.9219, 62.3867, 99.6579, 167.88, 293.145, 523.414", \
          "25.3383, 33.254, 46.5044, 68.71, 105.721, 173.381, 297.2, 524.739", \
          "30.1229, 38.1566, 52.2987, 76.2861, 115.758, 182.861, 305.713, 530.552", \
          "33.2536, 41.4974, 55.737, 80.5221, 121.937, 189.838, 312.162, 535.838", \
          "36.9273, 45.5629, 60.0202, 85.4414, 128.558, 198.694, 320.556, 543.345", \
          "41.2676, 50.4181, 65.4367, 91.2287, 135.708, 209.341, 331.405, 553.434", \
          "46.4847, 56.1641, 71.8539, 98.0143, 143.736, 220.652, 345.383, 566.568" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.51081, 14.032, 22.2433, 37.1991, 64.4293, 113.733, 203.032, 364.845", \
          "9.79391, 14.2613, 22.4557, 37.3633, 64.4403, 113.71, 203.007, 364.791", \
          "10.2994, 14.7283, 22.8285, 37.6743, 64.6508, 113.689, 203.005, 364.784", \
          "10.8384, 15.4862, 23.5429, 38.2375, 65.1702, 114.059, 203.006, 364.794", \
          "11.7221, 16.4074, 24.7405, 39.4211, 66.0844, 114.745, 203.39, 364.847", \
          "13.3605, 17.9282, 26.2851, 41.3214, 67.8096, 116.211, 204.487, 365.261", \
          "16.1201, 20.6558, 28.8527, 43.9364, 70.8136, 118.781, 206.687, 366.737", \
          "20.3275, 25.0623, 33.291, 48.0741, 75.2347, 123.581, 210.613, 370.089", \
          "23.2428, 28.0637, 36.5129, 51.2008, 78.2073, 126.972, 213.709, 372.656", \
          "26.779, 31.8137, 40.3624, 55.1918, 82.0256, 130.873, 218.012, 376.067", \
          "31.0267, 36.3465, 45.1824, 60.3602, 86.8776, 135.605, 223.576, 380.865", \
          "36.127, 41.7397, 51.0671, 66.5303, 93.2169, 141.753, 229.907, 387.41" \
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
          "9.10096, 12.2105, 17.6556, 27.3352, 44.7881, 76.3441, 133.465, 236.912", \
          "9.89208, 13.0186, 18.5061, 28.2214, 45.6997, 77.2678, 134.394, 237.848", \
          "10.9099, 14.3529, 19.8698, 29.6348, 47.1262, 78.7242, 135.872, 239.336", \
          "12.0217, 15.9141, 22.0465, 31.8691, 49.4275, 81.0374, 138.196, 241.672", \
          "13.4676, 17.7141, 24.63, 35.4255, 53.0396, 84.7151, 141.903, 245.397", \
          "15.6155, 20.0819, 27.6295, 39.8166, 58.7779, 90.5299, 147.775, 251.305", \
          "18.6945, 23.5592, 31.5295, 44.9004, 66.3629, 99.7352, 157.076, 260.65", \
          "22.8652, 28.4315, 37.1733, 51.3849, 75.0551, 112.772, 171.788, 275.476", \
          "25.4829, 31.4697, 40.8077, 55.5246, 80.1092, 119.966, 182.056, 285.866", \
          "28.5263, 35.0096, 45.0383, 60.5493, 85.8921, 127.736, 193.873, 298.96", \
          "32.1269, 39.1259, 49.9282, 66.5246, 92.6777, 136.292, 206.385, 315.366", \
          "36.3365, 43.9478, 55.6285, 73.4274, 100.823, 145.962, 219.784, 335.541" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.87901, 9.03397, 12.8951, 19.8496, 32.3507, 54.9994, 96.0025, 170.289", \
          "7.49145, 9.80088, 13.6722, 20.6361, 33.1442, 55.7899, 96.8213, 171.117", \
          "8.08565, 10.7202, 14.9194, 21.8963, 34.4182, 57.0932, 98.1083, 172.404", \
          "8.79378, 11.6861, 16.4039, 23.8959, 36.4518, 59.1232, 100.158, 174.448", \
          "9.75383, 12.8419, 18.0075, 26.4152, 39.6492, 62.3616, 103.401, 177.713", \
          "10.9515, 14.4095, 19.9257, 29.1336, 43.9862, 67.483, 108.558, 182.87", \
          "12.229, 16.2768, 22.4913, 32.3387, 48.679, 74.867, 116.706, 191.074", \
          "13.4744, 18.287, 25.5759, 36.589, 54.1216, 83.0471, 129.124, 204.054", \
          "14.0166, 19.2877, 27.2261, 39.1033, 57.361, 87.5023, 136.156, 213.111", \
          "14.4532, 20.2185, 28.9001, 41.8042, 61.1496, 92.3605, 143.483, 224.372", \
          "14.7015, 21.0357, 30.5568, 44.6161, 65.4626, 97.7895, 151.212, 236.809", \
          "14.7121, 21.6761, 32.1033, 47.4824, 70.0988, 104.051, 159.533, 249.719" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.7149, 19.147, 30.9363, 52.4663, 91.3896, 161.916, 289.737, 521.262", \
          "13.2596, 19.5797, 31.1736, 52.4187, 91.3915, 161.911, 289.745, 521.199", \
          "14.3331, 20.52, 31.9286, 52.9036, 91.3932, 161.952, 289.74, 521.244", \
          "16.0764, 22.2166, 33.3491, 54.1147, 92.1264, 161.956, 289.758, 521.217", \
          "17.7196, 24.6975, 35.9874, 56.3358, 93.9592, 162.903, 289.75, 521.249", \
          "19.8822, 27.368, 39.9509, 60.2851, 97.4966, 165.667, 290.951, 521.256", \
          "22.9268, 30.8366, 44.3298, 66.6118, 103.525, 171.196, 294.993, 522.492", \
          "27.7889, 35.7189, 49.8774, 74.02, 113.738, 180.7, 303.442, 528.26", \
          "30.8367, 39.122, 53.4216, 78.2702, 119.81, 187.64, 309.962, 533.602", \
          "34.3844, 43.2013, 57.7058, 83.188, 126.285, 196.633, 318.336, 541.096", \
          "38.7175, 48.0491, 63.0785, 88.8549, 133.435, 207.143, 329.146, 551.171", \
          "43.82, 53.8239, 69.7541, 95.8263, 141.502, 218.421, 343.222, 564.286" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.65799, 14.1123, 22.235, 37.1919, 64.4387, 113.729, 203.025, 364.845", \
          "10.2146, 14.6257, 22.6759, 37.4303, 64.4446, 113.686, 203.025, 364.772", \
          "11.1752, 15.5169, 23.5061, 38.0675, 64.8188, 113.723, 203.004, 364.783", \
          "11.9588, 16.8929, 24.8764, 39.3408, 65.7827, 114.195, 203.051, 364.798", \
          "13.1168, 18.1698, 26.9857, 41.5418, 67.7899, 115.676, 203.559, 364.79", \
          "15.1228, 20.1441, 29.2032, 44.8928, 71.2082, 118.812, 205.677, 365.193", \
          "18.4189, 23.3955, 32.4526, 48.6835, 76.5487, 124.135, 210.457, 368.187", \
          "23.023, 28.5723, 37.7468, 54.0771, 83.1003, 132.7, 218.919, 375.382", \
          "26.0642, 31.8733, 41.5229, 57.7773, 87.186, 138.052, 225.019, 381.233", \
          "29.7411, 35.94, 45.9277, 62.4518, 91.9588, 143.88, 232.422, 388.78", \
          "34.0927, 40.7332, 51.2753, 68.4368, 97.8946, 150.594, 241.41, 398.32", \
          "39.3062, 46.5247, 57.7836, 75.6996, 105.356, 158.471, 251.444, 410.156" \
          );
        }
      }
    }
  }
}
