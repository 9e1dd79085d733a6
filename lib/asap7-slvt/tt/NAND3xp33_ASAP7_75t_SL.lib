/* NAND3xp33_ASAP7_75t_SL at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 99cb020fc3e5809d6aa438c7008686f1160fc1f8e3234847297a1dd5a908c7ac
 */
library (opal_ring_NAND3xp33_ASAP7_75t_SL_tt) {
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
  cell (NAND3xp33_ASAP7_75t_SL) {
    area : 0.0729;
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
      capacitance : 0.543671;
      rise_capacitance : 0.431924;
      fall_capacitance : 0.543671;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.477868;
      rise_capacitance : 0.446623;
      fall_capacitance : 0.477868;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.509257;
      rise_capacitance : 0.509257;
      fall_capacitance : 0.472948;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B) + (!C)";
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
          "5.81256, 7.17377, 9.59957, 13.8861, 21.5925, 35.4177, 60.477, 105.812", \
          "6.30507, 7.84842, 10.3041, 14.6213, 22.3043, 36.1537, 61.2174, 106.523", \
          "6.84214, 8.53127, 11.3087, 15.7395, 23.4775, 37.3352, 62.3886, 107.73", \
          "7.56848, 9.36644, 12.3973, 17.3624, 25.2958, 39.1781, 64.2371, 109.58", \
          "8.6196, 10.5394, 13.742, 19.1503, 27.9882, 42.1217, 67.2213, 112.564", \
          "9.97553, 12.1487, 15.6523, 21.3734, 31.0056, 46.6046, 71.9379, 117.263", \
          "11.7097, 14.2221, 18.2019, 24.4931, 34.7037, 51.7577, 79.2827, 124.784", \
          "13.8938, 16.846, 21.4648, 28.6438, 39.8245, 58.0061, 88.2307, 136.667", \
          "15.185, 18.3962, 23.4062, 31.1384, 43.03, 61.8535, 93.24, 144.255", \
          "16.6471, 20.1202, 25.595, 33.9385, 46.6858, 66.4151, 98.8035, 152.259", \
          "18.2395, 22.0694, 28.002, 37.0751, 50.7989, 71.7752, 105.171, 160.856", \
          "20.0205, 24.2314, 30.71, 40.6028, 55.4458, 77.8685, 112.674, 170.319" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.76449, 8.53724, 11.6785, 17.2842, 27.331, 45.4484, 78.2386, 137.612", \
          "7.17783, 9.08426, 12.2336, 17.8319, 27.9265, 46.0593, 78.8306, 138.229", \
          "7.53526, 9.62991, 13.1317, 18.789, 28.8596, 47.0207, 79.8073, 139.178", \
          "8.06938, 10.2634, 14.0161, 20.2474, 30.3933, 48.5503, 81.3767, 140.756", \
          "8.89499, 11.1858, 15.1067, 21.7767, 32.8177, 51.0548, 83.8524, 143.248", \
          "9.94707, 12.4782, 16.6404, 23.6395, 35.5204, 54.9674, 87.8728, 147.207", \
          "11.2384, 14.0878, 18.7026, 26.1774, 38.6713, 59.7507, 94.1547, 153.608", \
          "12.7412, 16.014, 21.2537, 29.5653, 42.8709, 65.1854, 102.556, 163.674", \
          "13.5696, 17.0817, 22.7022, 31.5433, 45.5361, 68.3937, 107.075, 170.585", \
          "14.4082, 18.2284, 24.2752, 33.726, 48.5403, 72.1466, 111.963, 178.158", \
          "15.288, 19.4124, 25.9374, 36.0945, 51.8367, 76.6267, 117.384, 186.108", \
          "16.1668, 20.6465, 27.7154, 38.6516, 55.4904, 81.6472, 123.625, 194.56" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.68465, 10.5262, 15.669, 25.1917, 42.454, 73.8855, 130.978, 234.244", \
          "8.27263, 11.0162, 16.1057, 25.5321, 42.6021, 73.8888, 130.979, 234.155", \
          "9.24776, 12.0081, 16.9656, 26.2087, 43.1837, 74.1354, 130.975, 234.212", \
          "10.2229, 13.3544, 18.5231, 27.5503, 44.3414, 74.9518, 131.246, 234.243", \
          "11.8111, 14.9866, 20.6007, 30.0084, 46.4255, 76.7948, 132.492, 234.55", \
          "14.5724, 17.6939, 23.3998, 33.4411, 50.2623, 80.0075, 135.179, 236.326", \
          "18.941, 22.1954, 27.8008, 38.0119, 55.9372, 85.9782, 140.177, 240.383", \
          "25.6232, 29.136, 35.0786, 45.1821, 63.4407, 95.2863, 149.378, 248.1", \
          "30.0382, 33.8278, 40.0149, 50.3797, 68.6698, 101.169, 156.302, 254.046", \
          "35.4494, 39.6228, 46.1578, 56.8367, 75.0876, 107.899, 164.696, 262.201", \
          "42.1133, 46.5801, 53.5879, 64.7268, 83.2606, 116.187, 174.367, 272.823", \
          "50.2882, 55.0937, 62.6893, 74.5648, 93.6006, 126.537, 185.654, 286.793" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.5779, 15.3811, 22.383, 35.1831, 58.5658, 100.886, 177.67, 316.63", \
          "12.0834, 15.8643, 22.7712, 35.4518, 58.5713, 100.924, 177.649, 316.664", \
          "13.0206, 16.6681, 23.5341, 36.0742, 59.0082, 100.943, 177.649, 316.603", \
          "14.0403, 18.2162, 24.8307, 37.2457, 60.0067, 101.619, 177.725, 316.659", \
          "15.2559, 19.4015, 26.8823, 39.2851, 61.8393, 103.13, 178.545, 316.595", \
          "17.7697, 21.7309, 29.0613, 42.3358, 65.0067, 105.977, 180.829, 317.693", \
          "21.887, 25.887, 32.9912, 46.1043, 69.7661, 110.779, 185.261, 321.007", \
          "28.1274, 32.3881, 39.6736, 52.5172, 76.1275, 118.462, 192.817, 327.887", \
          "32.3281, 36.7596, 44.3078, 57.1768, 80.6134, 123.145, 198.132, 333.042", \
          "37.5467, 42.1596, 49.9602, 63.1116, 86.4561, 128.954, 204.803, 339.697", \
          "43.9814, 48.8265, 56.9009, 70.4518, 93.8552, 136.167, 212.776, 348.097", \
          "51.8084, 56.9902, 65.4623, 79.5962, 103.212, 145.397, 222.072, 358.589" \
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
          "6.46201, 7.80003, 10.1881, 14.4571, 22.1203, 35.9746, 61.0493, 106.449", \
          "7.05948, 8.49806, 10.8822, 15.1773, 22.8232, 36.7032, 61.7864, 107.164", \
          "7.70473, 9.29782, 11.9627, 16.3092, 24.0118, 37.8768, 62.9535, 108.358", \
          "8.53455, 10.2487, 13.1688, 18.0061, 25.8579, 39.7318, 64.7921, 110.193", \
          "9.75657, 11.5465, 14.6534, 19.935, 28.612, 42.6955, 67.7911, 113.184", \
          "11.4286, 13.4112, 16.7188, 22.3133, 31.7787, 47.2287, 72.5194, 117.883", \
          "13.6726, 15.9174, 19.6184, 25.6313, 35.658, 52.5417, 79.9114, 125.431", \
          "16.663, 19.2419, 23.4772, 30.2304, 41.0372, 58.9864, 89.0226, 137.334", \
          "18.5078, 21.3148, 25.8518, 33.0622, 44.489, 62.9831, 94.1409, 145.001", \
          "20.6405, 23.6778, 28.5812, 36.3404, 48.4919, 67.7363, 99.8533, 153.103", \
          "23.1315, 26.4164, 31.7282, 40.0775, 53.0657, 73.4116, 106.411, 161.83", \
          "26.0403, 29.6031, 35.3688, 44.3908, 58.3539, 79.9436, 114.153, 171.455" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.22502, 8.97347, 12.0844, 17.6762, 27.6842, 45.8074, 78.5888, 137.953", \
          "7.42462, 9.26455, 12.3851, 17.9646, 28.038, 46.1575, 78.9229, 138.315", \
          "7.5914, 9.50975, 12.8465, 18.4727, 28.5389, 46.6765, 79.4559, 138.832", \
          "7.90107, 9.86899, 13.2903, 19.2222, 29.3674, 47.515, 80.3229, 139.7", \
          "8.39234, 10.4501, 13.9447, 20.0702, 30.6638, 48.8567, 81.6716, 141.016", \
          "9.01177, 11.2456, 14.9641, 21.2273, 32.1556, 51.0019, 83.8085, 143.216", \
          "9.71025, 12.2031, 16.2852, 22.9543, 34.1444, 53.6474, 87.299, 146.644", \
          "10.3892, 13.2273, 17.8321, 25.1824, 37.0675, 57.0754, 91.9396, 152.226", \
          "10.6552, 13.7118, 18.6306, 26.4407, 38.8767, 59.2963, 94.6659, 156.031", \
          "10.8144, 14.1197, 19.4031, 27.7506, 40.8605, 61.9944, 97.811, 160.249", \
          "10.8567, 14.4006, 20.1176, 29.0636, 43.0117, 65.0397, 101.475, 164.924", \
          "10.6682, 14.5148, 20.6857, 30.3191, 45.2256, 68.4502, 105.941, 170.192" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.27535, 12.1204, 17.3119, 26.8471, 44.2394, 75.8191, 132.981, 236.655", \
          "9.81098, 12.625, 17.7467, 27.1345, 44.4113, 75.8138, 133.053, 236.684", \
          "10.8138, 13.5325, 18.5788, 27.9349, 44.8851, 76.0539, 133.056, 236.731", \
          "12.0459, 15.041, 20.1366, 29.2029, 45.9929, 76.887, 133.249, 236.641", \
          "13.7989, 16.936, 22.3684, 31.7245, 48.0784, 78.5946, 134.61, 237.032", \
          "16.6775, 19.7727, 25.4075, 35.2602, 52.0753, 81.8637, 137.326, 238.78", \
          "21.3231, 24.4477, 30.0133, 40.1478, 57.7966, 87.7709, 142.34, 242.818", \
          "28.4958, 31.8059, 37.5582, 47.5512, 65.7457, 97.4173, 151.472, 250.546", \
          "33.3529, 36.8579, 42.8235, 52.8216, 70.9359, 103.243, 158.449, 256.479", \
          "39.1922, 43.0609, 49.2387, 59.5675, 77.5404, 110.305, 166.976, 264.595", \
          "46.5018, 50.5985, 57.1032, 67.855, 86.0401, 118.825, 176.805, 275.397", \
          "55.4595, 59.8497, 66.9012, 78.2268, 96.6263, 129.227, 188.086, 289.252" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.4972, 15.3875, 22.3846, 35.2261, 58.545, 100.904, 177.672, 316.62", \
          "11.8476, 15.6778, 22.6494, 35.4408, 58.6138, 100.926, 177.652, 316.664", \
          "12.5654, 16.2231, 23.1124, 35.7908, 58.9365, 100.969, 177.638, 316.614", \
          "13.3698, 17.3476, 23.9825, 36.4519, 59.4706, 101.444, 177.776, 316.667", \
          "14.6279, 18.4727, 25.5055, 37.89, 60.4379, 102.2, 178.316, 316.685", \
          "17.1307, 20.7366, 27.5586, 40.1586, 62.6451, 103.745, 179.497, 317.412", \
          "21.3338, 24.8719, 31.3352, 43.5836, 66.2245, 106.857, 181.793, 319.136", \
          "27.8258, 31.4158, 37.8928, 49.6444, 71.7721, 112.576, 186.386, 322.602", \
          "32.325, 35.9374, 42.4307, 54.1706, 75.9768, 116.422, 190.192, 325.391", \
          "37.7049, 41.487, 48.1667, 59.9993, 81.4328, 121.534, 195.257, 329.534", \
          "44.3688, 48.2948, 55.2388, 67.1405, 88.487, 128.052, 201.482, 335.231", \
          "52.5621, 56.6813, 63.9585, 76.145, 97.554, 136.662, 209.601, 342.933" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.99309, 8.3509, 10.7647, 15.0717, 22.7338, 36.6274, 61.6982, 107.105", \
          "7.66025, 9.05722, 11.4708, 15.7768, 23.465, 37.347, 62.432, 107.824", \
          "8.40894, 9.97267, 12.5923, 16.9169, 24.6243, 38.5099, 63.5938, 109.004", \
          "9.34594, 11.0362, 13.908, 18.6818, 26.4925, 40.3736, 65.42, 110.824", \
          "10.6943, 12.4534, 15.514, 20.7239, 29.3083, 43.3554, 68.4319, 113.821", \
          "12.6468, 14.5334, 17.7297, 23.2431, 32.5986, 47.9303, 73.1704, 118.538", \
          "15.3609, 17.4482, 20.9465, 26.7587, 36.6586, 53.3896, 80.6112, 126.096", \
          "19.1519, 21.5007, 25.4019, 31.8116, 42.2954, 60.0476, 89.8753, 138.031", \
          "21.5912, 24.0883, 28.2519, 35.0235, 46.0116, 64.1806, 95.1017, 145.771", \
          "24.5023, 27.1788, 31.6059, 38.7963, 50.3732, 69.1521, 100.967, 153.973", \
          "27.9482, 30.8501, 35.5859, 43.2381, 55.4861, 75.1696, 107.731, 162.832", \
          "32.0949, 35.2102, 40.3219, 48.4931, 61.5075, 82.2122, 115.769, 172.632" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.42835, 9.17751, 12.29, 17.8876, 27.8843, 46.0166, 78.7967, 138.157", \
          "7.53897, 9.33494, 12.4544, 18.0371, 28.1082, 46.2263, 78.9924, 138.384", \
          "7.5918, 9.42837, 12.6739, 18.271, 28.3451, 46.4745, 79.2537, 138.635", \
          "7.66782, 9.52907, 12.8097, 18.5888, 28.6851, 46.8326, 79.6304, 139.009", \
          "7.76148, 9.67459, 12.9712, 18.8352, 29.1765, 47.307, 80.1359, 139.488", \
          "7.7964, 9.82191, 13.2636, 19.1799, 29.6527, 48.158, 80.9363, 140.275", \
          "7.64196, 9.8761, 13.5718, 19.7455, 30.3183, 49.0901, 82.2976, 141.556", \
          "7.07832, 9.58339, 13.6796, 20.3616, 31.3931, 50.3196, 84.0255, 143.74", \
          "6.5466, 9.19883, 13.5526, 20.571, 31.9934, 51.2215, 85.0425, 145.261", \
          "5.73115, 8.58417, 13.2136, 20.6429, 32.5728, 52.2562, 86.2481, 146.851", \
          "4.56082, 7.61469, 12.5713, 20.4986, 33.05, 53.3847, 87.7349, 148.669", \
          "2.89347, 6.19144, 11.5382, 19.971, 33.2778, 54.5135, 89.6032, 150.735" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.9414, 13.7859, 18.9886, 28.4963, 45.8025, 77.3666, 134.558, 238.17", \
          "11.4532, 14.2895, 19.4265, 28.8527, 45.9323, 77.3748, 134.56, 238.286", \
          "12.4929, 15.1858, 20.1714, 29.5033, 46.5425, 77.5971, 134.572, 238.297", \
          "13.9037, 16.8364, 21.7724, 30.8692, 47.6785, 78.4872, 134.887, 238.207", \
          "15.8774, 18.9209, 24.2121, 33.2956, 49.7903, 80.2552, 136.158, 238.579", \
          "18.8893, 21.9105, 27.4768, 37.1811, 53.6567, 83.539, 138.904, 240.316", \
          "23.9051, 26.8804, 32.3096, 42.1725, 59.7211, 89.5177, 143.941, 244.414", \
          "31.616, 34.7467, 40.1495, 49.9378, 67.8564, 99.2627, 153.057, 252.097", \
          "36.9714, 40.1252, 45.7627, 55.5701, 73.3817, 105.349, 160.11, 258.171", \
          "43.4516, 46.9451, 52.6303, 62.4435, 80.2057, 112.444, 168.809, 266.238", \
          "51.4952, 55.1804, 61.2344, 71.2837, 88.9548, 121.219, 178.805, 277.108", \
          "61.6042, 65.5066, 71.9505, 82.2753, 100.006, 132.146, 190.432, 291.016" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.3822, 15.2755, 22.3252, 35.2159, 58.5311, 100.914, 177.673, 316.614", \
          "11.5762, 15.4486, 22.4699, 35.3282, 58.5876, 100.928, 177.653, 316.663", \
          "12.0515, 15.7894, 22.7481, 35.5155, 58.7813, 100.945, 177.631, 316.619", \
          "12.6306, 16.4969, 23.3251, 35.8791, 59.0498, 101.228, 177.741, 316.667", \
          "13.5776, 17.3728, 24.3277, 36.8289, 59.6917, 101.675, 178.043, 316.711", \
          "15.7184, 19.2523, 25.9763, 38.4425, 61.1137, 102.607, 178.675, 317.116", \
          "19.65, 22.9688, 29.2848, 41.2192, 63.7261, 104.694, 180.09, 318.135", \
          "26.2774, 29.4327, 35.4289, 46.6635, 68.2861, 108.956, 183.275, 320.192", \
          "30.9002, 34.0973, 39.9326, 50.994, 71.9825, 112.059, 186.024, 321.988", \
          "36.6513, 39.8464, 45.6454, 56.4644, 76.9813, 116.264, 189.764, 324.869", \
          "43.776, 46.9261, 52.8836, 63.6409, 83.6133, 121.925, 194.748, 328.853", \
          "52.7104, 55.8019, 61.7386, 72.5706, 92.3169, 129.717, 201.432, 334.73" \
          );
        }
      }
    }
  }
}
