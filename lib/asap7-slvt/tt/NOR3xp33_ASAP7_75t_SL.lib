/* NOR3xp33_ASAP7_75t_SL at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : e6b048560cb170af90d9afcba789676a0ce9b64e95254e162e24c3062045a655
 */
library (opal_ring_NOR3xp33_ASAP7_75t_SL_tt) {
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
  cell (NOR3xp33_ASAP7_75t_SL) {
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
      capacitance : 0.58019;
      rise_capacitance : 0.58019;
      fall_capacitance : 0.398956;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.516008;
      rise_capacitance : 0.516008;
      fall_capacitance : 0.42369;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.510165;
      rise_capacitance : 0.510165;
      fall_capacitance : 0.489674;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A * !B * !C)";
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
          "8.54122, 10.9461, 15.1959, 22.7323, 36.2195, 60.5371, 104.515, 184.179", \
          "9.06419, 11.4558, 15.7142, 23.2598, 36.7828, 61.1181, 105.112, 184.78", \
          "9.57913, 12.2782, 16.6083, 24.178, 37.7184, 62.0719, 106.071, 185.762", \
          "10.3326, 13.1418, 17.9355, 25.7163, 39.2586, 63.62, 107.642, 187.323", \
          "11.5782, 14.4368, 19.456, 27.9507, 41.8082, 66.1533, 110.154, 189.806", \
          "13.534, 16.5139, 21.6244, 30.5399, 45.5526, 70.2659, 114.246, 193.864", \
          "16.3499, 19.589, 24.9875, 34.1424, 50.0094, 76.5747, 120.838, 200.359", \
          "20.3481, 23.9777, 29.8922, 39.5884, 55.9763, 84.25, 131.285, 210.894", \
          "22.9181, 26.8142, 33.0589, 43.1808, 59.9163, 88.828, 137.614, 218.352", \
          "25.9906, 30.1515, 36.8466, 47.4974, 64.8034, 94.1656, 144.524, 227.688", \
          "29.6176, 34.1275, 41.3041, 52.588, 70.6551, 100.578, 152.243, 238.752", \
          "33.9242, 38.8264, 46.5556, 58.6556, 77.6565, 108.436, 161.109, 250.677" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.25114, 6.42677, 8.49034, 12.1742, 18.7799, 30.7284, 52.2807, 91.3039", \
          "5.61778, 6.97898, 9.16101, 12.8436, 19.4954, 31.42, 52.9841, 91.9962", \
          "6.03777, 7.5131, 9.97161, 13.937, 20.5716, 32.5175, 54.0799, 93.1013", \
          "6.58624, 8.15159, 10.8079, 15.2111, 22.3014, 34.2638, 55.8422, 94.8857", \
          "7.20557, 8.97738, 11.8334, 16.5921, 24.4474, 36.9975, 58.6074, 97.653", \
          "7.79256, 9.86431, 13.1326, 18.2699, 26.7683, 40.6796, 62.9904, 102.096", \
          "8.21679, 10.6762, 14.5109, 20.3993, 29.5529, 44.6634, 69.2753, 109.055", \
          "8.25594, 11.1862, 15.7396, 22.6661, 33.1193, 49.3692, 76.1972, 119.665", \
          "8.02818, 11.2222, 16.1949, 23.7477, 35.0548, 52.2365, 80.0087, 125.595", \
          "7.55483, 11.0251, 16.4919, 24.7247, 37.0266, 55.4098, 84.1939, 131.783", \
          "6.68197, 10.5567, 16.5133, 25.5068, 38.9109, 58.7717, 88.964, 138.343", \
          "5.47119, 9.62534, 16.1626, 26.0433, 40.6812, 62.2214, 94.4475, 145.493" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.4602, 20.5573, 30.0866, 47.5739, 79.1713, 136.45, 240.188, 428.04", \
          "15.9223, 21.0617, 30.3988, 47.6785, 79.1758, 136.468, 240.182, 428.021", \
          "16.7962, 21.8581, 31.1978, 48.2499, 79.3964, 136.423, 240.184, 428.062", \
          "18.4802, 23.3216, 32.4387, 49.2753, 80.2525, 136.728, 240.146, 428.056", \
          "19.6335, 25.3624, 34.685, 51.2732, 81.962, 137.95, 240.485, 428.071", \
          "21.5981, 27.2909, 37.4203, 54.5445, 84.8715, 140.613, 242.289, 428.278", \
          "25.2501, 30.7433, 40.8499, 58.8651, 89.8778, 145.149, 246.245, 430.701", \
          "31.1258, 36.6675, 46.6703, 64.6935, 96.9696, 152.818, 253.359, 436.666", \
          "34.9575, 40.798, 50.8579, 68.8461, 101.314, 158.237, 258.593, 441.496", \
          "39.8404, 45.8043, 56.0686, 74.1273, 106.609, 164.423, 265.224, 447.724", \
          "45.9289, 52.1148, 62.6504, 80.7781, 113.311, 171.633, 273.696, 455.917", \
          "53.3559, 59.7694, 70.5324, 89.1632, 121.723, 180.288, 284.156, 466.461" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.28715, 8.5486, 12.7044, 20.3058, 34.254, 59.6744, 105.676, 188.918", \
          "6.83669, 9.05883, 13.1646, 20.6839, 34.4828, 59.6508, 105.676, 188.935", \
          "7.51488, 9.96204, 13.9684, 21.4216, 35.0623, 59.9999, 105.661, 188.936", \
          "8.40121, 10.9265, 15.3364, 22.7269, 36.2175, 60.9015, 106.11, 188.809", \
          "9.9584, 12.4455, 16.9903, 24.9131, 38.2949, 62.7398, 107.437, 189.403", \
          "12.5877, 15.097, 19.5668, 27.7035, 41.8383, 65.9993, 110.288, 191.407", \
          "16.587, 19.2959, 23.9097, 31.9551, 46.4995, 71.7769, 115.465, 195.728", \
          "22.5699, 25.6479, 30.6724, 38.9371, 53.4327, 79.6113, 124.529, 203.724", \
          "26.642, 29.9308, 35.2064, 43.8254, 58.3979, 84.7068, 130.622, 209.795", \
          "31.4634, 35.125, 40.7506, 49.8108, 64.6289, 90.8132, 137.649, 217.865", \
          "37.4201, 41.3615, 47.4992, 57.0624, 72.4832, 98.7464, 145.901, 227.998", \
          "44.6666, 48.9853, 55.7706, 66.0532, 82.1464, 108.703, 156.062, 239.822" \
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
          "9.4283, 11.7849, 15.9852, 23.4501, 36.9197, 61.2227, 105.179, 184.849", \
          "9.75449, 12.1086, 16.327, 23.8267, 37.3121, 61.6247, 105.613, 185.27", \
          "10.0437, 12.6114, 16.8787, 24.4183, 37.9236, 62.254, 106.235, 185.918", \
          "10.4616, 13.0804, 17.6396, 25.3552, 38.8691, 63.2296, 107.242, 186.913", \
          "11.2799, 13.9237, 18.5738, 26.6767, 40.449, 64.8105, 108.811, 188.481", \
          "12.6887, 15.4253, 20.1041, 28.4012, 42.767, 67.3797, 111.371, 191.039", \
          "14.8693, 17.7778, 22.675, 31.0482, 45.7818, 71.3888, 115.582, 195.15", \
          "18.0106, 21.2329, 26.526, 35.3178, 50.2487, 76.5762, 122.294, 201.852", \
          "20.0259, 23.4426, 29.05, 38.1828, 53.4004, 79.9092, 126.423, 206.702", \
          "22.359, 26.0588, 32.004, 41.5765, 57.2793, 84.0162, 131.147, 212.842", \
          "25.0863, 29.0886, 35.4662, 45.6241, 61.9275, 89.0974, 136.729, 219.915", \
          "28.2973, 32.6088, 39.5296, 50.3412, 67.4704, 95.4428, 143.438, 227.952" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.73624, 6.89018, 8.93495, 12.6113, 19.22, 31.1787, 52.7573, 91.8114", \
          "6.20306, 7.4932, 9.60902, 13.2869, 19.9185, 31.8623, 53.4458, 92.5033", \
          "6.7023, 8.1139, 10.4892, 14.3727, 21.0057, 32.9442, 54.5351, 93.5985", \
          "7.32587, 8.83851, 11.4203, 15.7324, 22.7349, 34.6972, 56.2864, 95.3652", \
          "8.12984, 9.78952, 12.5405, 17.2104, 24.9598, 37.4395, 59.0491, 98.129", \
          "9.00849, 10.9121, 14.0055, 18.9971, 27.3893, 41.1896, 63.4506, 102.577", \
          "9.87356, 12.1042, 15.6837, 21.3323, 30.308, 45.2855, 69.7888, 109.539", \
          "10.5923, 13.2057, 17.4228, 23.9903, 34.1191, 50.152, 76.8317, 120.199", \
          "10.8159, 13.6761, 18.2268, 25.3453, 36.2732, 53.1254, 80.7259, 126.185", \
          "10.9016, 14.0057, 18.9813, 26.7318, 38.5146, 56.4913, 85.0216, 132.448", \
          "10.8248, 14.1631, 19.5584, 28.0136, 40.8066, 60.128, 89.933, 139.103", \
          "10.496, 14.1389, 20.0057, 29.1612, 43.0783, 63.9371, 95.6423, 146.386" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.4212, 20.6392, 30.119, 47.6154, 79.2018, 136.465, 240.186, 428.052", \
          "15.8229, 20.9383, 30.4235, 47.7293, 79.2014, 136.47, 240.176, 428.032", \
          "16.4684, 21.4922, 30.9317, 48.1489, 79.4192, 136.431, 240.185, 428.064", \
          "17.7785, 22.6827, 31.8056, 48.7987, 80.024, 136.747, 240.134, 428.05", \
          "18.9814, 24.3461, 33.5508, 50.1251, 81.0556, 137.597, 240.484, 428.068", \
          "21.1316, 26.4004, 35.8219, 52.7909, 83.0859, 139.149, 241.674, 428.382", \
          "25.1082, 30.1175, 39.399, 56.4035, 86.9274, 142.16, 244.072, 430.014", \
          "31.3745, 36.3262, 45.3937, 62.1512, 92.9441, 147.872, 248.58, 433.595", \
          "35.6492, 40.7096, 49.7159, 66.2753, 96.8999, 152.36, 252.236, 436.461", \
          "40.9063, 46.0357, 55.1455, 71.5421, 102.024, 157.586, 257.204, 440.373", \
          "47.3679, 52.7216, 61.9025, 78.3865, 108.563, 164.055, 263.998, 445.921", \
          "55.5498, 60.8703, 70.3391, 87.0171, 116.9, 172.162, 272.567, 453.406" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.6277, 9.9198, 14.1069, 21.734, 35.7243, 61.2277, 107.427, 191.058", \
          "8.15256, 10.4134, 14.5523, 22.122, 35.9729, 61.2478, 107.433, 191.043", \
          "8.99926, 11.3185, 15.3728, 22.8651, 36.5377, 61.5665, 107.449, 191.051", \
          "10.0428, 12.4978, 16.8048, 24.1791, 37.7315, 62.5234, 107.838, 191.024", \
          "11.6999, 14.1786, 18.6329, 26.4537, 39.8417, 64.3257, 109.223, 191.617", \
          "14.5221, 16.9682, 21.3989, 29.4207, 43.4695, 67.6824, 112.161, 193.481", \
          "18.8378, 21.4249, 25.881, 33.8445, 48.2959, 73.4249, 117.288, 197.888", \
          "25.363, 28.2177, 32.9925, 41.0502, 55.4665, 81.5159, 126.411, 205.797", \
          "29.8296, 32.8502, 37.8197, 46.1236, 60.5051, 86.6269, 132.496, 211.874", \
          "35.1658, 38.4962, 43.7492, 52.3824, 66.9452, 93.0408, 139.737, 220.113", \
          "41.7744, 45.352, 50.9883, 60.086, 75.0026, 101.089, 148.205, 230.187", \
          "49.931, 53.759, 59.9436, 69.6235, 85.0694, 111.187, 158.399, 242.135" \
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
          "9.71199, 12.0806, 16.2691, 23.7505, 37.2075, 61.518, 105.485, 185.155", \
          "9.9434, 12.3086, 16.5144, 24.027, 37.5031, 61.8208, 105.819, 185.479", \
          "10.1526, 12.6322, 16.8616, 24.4011, 37.9092, 62.244, 106.231, 185.918", \
          "10.3891, 12.8834, 17.3067, 24.9335, 38.4396, 62.8162, 106.835, 186.51", \
          "10.8325, 13.3334, 17.7939, 25.6676, 39.3207, 63.6604, 107.68, 187.35", \
          "11.6194, 14.1812, 18.6429, 26.5535, 40.5759, 65.0733, 109.02, 188.65", \
          "12.8805, 15.5857, 20.2006, 28.1436, 42.2494, 67.2488, 111.27, 190.761", \
          "14.7392, 17.7011, 22.6384, 30.8777, 45.0262, 70.2505, 115.081, 194.417", \
          "15.9054, 19.0598, 24.22, 32.7436, 47.1121, 72.3088, 117.453, 197.183", \
          "17.2412, 20.5883, 26.0836, 34.98, 49.6688, 74.9604, 120.261, 200.758", \
          "18.745, 22.3392, 28.1869, 37.562, 52.7729, 78.4142, 123.685, 204.843", \
          "20.406, 24.3102, 30.5586, 40.5547, 56.4649, 82.6491, 128.045, 209.6" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.03193, 7.23234, 9.33895, 13.0591, 19.7338, 31.7108, 53.3191, 92.3777", \
          "6.56661, 7.86489, 9.99529, 13.7338, 20.3949, 32.385, 53.9922, 93.0705", \
          "7.1351, 8.55656, 10.9341, 14.8086, 21.4879, 33.449, 55.0741, 94.1552", \
          "7.82813, 9.35489, 11.94, 16.2363, 23.2157, 35.2057, 56.8117, 95.9023", \
          "8.76103, 10.3971, 13.1428, 17.7969, 25.5071, 37.9552, 59.5693, 98.6613", \
          "9.86741, 11.7146, 14.7414, 19.6816, 28.0288, 41.7649, 63.9891, 103.114", \
          "11.1067, 13.2329, 16.6846, 22.1922, 31.0678, 45.9625, 70.3829, 110.08", \
          "12.4288, 14.9007, 18.8942, 25.2144, 35.1095, 50.98, 77.5352, 120.793", \
          "13.1159, 15.7588, 20.074, 26.8924, 37.4721, 54.0654, 81.5099, 126.836", \
          "13.7858, 16.6453, 21.2902, 28.6402, 40.0179, 57.6289, 85.9169, 133.173", \
          "14.4337, 17.5154, 22.5235, 30.4464, 42.7087, 61.5545, 90.984, 139.926", \
          "15.0735, 18.372, 23.7714, 32.3094, 45.5729, 65.7728, 96.929, 147.349" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.2813, 20.5804, 30.1311, 47.6209, 79.2099, 136.468, 240.183, 428.056", \
          "15.5848, 20.7568, 30.2943, 47.6727, 79.2065, 136.47, 240.173, 428.037", \
          "16.014, 21.0937, 30.6042, 47.9289, 79.3307, 136.43, 240.185, 428.064", \
          "16.8793, 21.9749, 31.1732, 48.3383, 79.7086, 136.634, 240.147, 428.042", \
          "17.8959, 23.0941, 32.4402, 49.288, 80.3631, 137.211, 240.414, 428.056", \
          "19.9912, 25.0327, 34.3879, 51.2567, 81.7975, 138.244, 241.224, 428.347", \
          "23.9765, 28.7702, 37.6403, 54.3751, 84.8735, 140.385, 242.782, 429.393", \
          "30.7907, 35.3339, 43.8313, 59.9324, 90.1057, 144.993, 246.003, 431.81", \
          "35.6339, 40.062, 48.3818, 64.0929, 93.9215, 148.831, 248.849, 433.776", \
          "41.6215, 46.0509, 54.2725, 69.6887, 98.8457, 153.516, 252.92, 436.604", \
          "49.0857, 53.513, 61.6922, 76.7579, 105.467, 159.594, 258.787, 440.778", \
          "58.4717, 62.8245, 71.0101, 86.0218, 114.071, 167.336, 266.343, 446.871" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.04122, 11.333, 15.4861, 23.1153, 37.0799, 62.5456, 108.693, 192.374", \
          "9.5629, 11.8225, 15.9642, 23.5019, 37.3062, 62.5335, 108.705, 192.339", \
          "10.4916, 12.7365, 16.7936, 24.2628, 37.9286, 62.904, 108.749, 192.352", \
          "11.6519, 14.0501, 18.2839, 25.5971, 39.1047, 63.8363, 109.166, 192.39", \
          "13.4276, 15.886, 20.2732, 27.9628, 41.2483, 65.7224, 110.653, 192.985", \
          "16.3692, 18.7865, 23.1697, 31.0904, 44.9741, 69.0603, 113.534, 194.913", \
          "21.0512, 23.5093, 27.8438, 35.7256, 50.0202, 74.9457, 118.651, 199.329", \
          "28.2294, 30.8263, 35.3594, 43.1785, 57.4165, 83.1541, 127.865, 207.239", \
          "33.1356, 35.8825, 40.5069, 48.4799, 62.6068, 88.5502, 134.035, 213.4", \
          "39.1191, 42.091, 46.9034, 55.0997, 69.2604, 95.0445, 141.426, 221.602", \
          "46.6273, 49.7128, 54.8437, 63.287, 77.6729, 103.323, 150.107, 231.706", \
          "55.8605, 59.2035, 64.6839, 73.5506, 88.2545, 113.809, 160.389, 243.79" \
          );
        }
      }
    }
  }
}
