/* AOI21xp33_ASAP7_75t_R at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : f05310fa5a10fcc23e66b9ae587ef31084a65ea1df6b3e41d73bcbd0ef14c1f8
 */
library (opal_ring_AOI21xp33_ASAP7_75t_R_tt) {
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
      "0, 0.249473, 0.461855, 0.654571, 0.835243, 1.00796, 1.17537, 1.33955, 1.50247, 1.66596, 1.83161, 2.00098, 2.17615, 2.36081, 2.56231, 2.79609, 3.09162, 7.83209", \
      "0, 0.396014, 0.733149, 1.03907, 1.32586, 1.60004, 1.86579, 2.1264, 2.38502, 2.64454, 2.90751, 3.17635, 3.45442, 3.74754, 4.06742, 4.43851, 4.90764, 12.4327", \
      "0, 0.628633, 1.1638, 1.64942, 2.10468, 2.53991, 2.96175, 3.37544, 3.78598, 4.19795, 4.61538, 5.04214, 5.48355, 5.94886, 6.45663, 7.0457, 7.79039, 19.7356", \
      "0, 0.997892, 1.84742, 2.61828, 3.34097, 4.03185, 4.70148, 5.35818, 6.00986, 6.66383, 7.32646, 8.0039, 8.70459, 9.44322, 10.2493, 11.1844, 12.3665, 31.3284", \
      "0, 1.58406, 2.9326, 4.15627, 5.30346, 6.40017, 7.46314, 8.50559, 9.54006, 10.5782, 11.63, 12.7054, 13.8177, 14.9902, 16.2697, 17.7541, 19.6306, 49.7307", \
      "0, 2.51453, 4.65521, 6.59766, 8.41872, 10.1596, 11.847, 13.5018, 15.1439, 16.7918, 18.4615, 20.1686, 21.9342, 23.7954, 25.8265, 28.1828, 31.1616, 78.9425", \
      "0, 3.99157, 7.38968, 10.4731, 13.3639, 16.1274, 18.8059, 21.4327, 24.0395, 26.6553, 29.3058, 32.0156, 34.8183, 37.7729, 40.997, 44.7374, 49.4659, 125.313", \
      "0, 6.33622, 11.7304, 16.6251, 21.2138, 25.6007, 29.8526, 34.0223, 38.1603, 42.3127, 46.5201, 50.8216, 55.2707, 59.9607, 65.0787, 71.0162, 78.5223, 198.923", \
      "0, 7.98314, 14.7794, 20.9463, 26.7278, 32.2548, 37.6119, 42.8655, 48.0789, 53.3106, 58.6116, 64.0312, 69.6367, 75.5458, 81.994, 89.4748, 98.9318, 250.627", \
      "0, 10.0581, 18.6208, 26.3907, 33.6749, 40.6385, 47.388, 54.0071, 60.5756, 67.1672, 73.846, 80.6743, 87.7367, 95.1817, 103.306, 112.731, 124.646, 315.77", \
      "0, 12.6724, 23.4608, 33.2501, 42.4277, 51.2014, 59.7051, 68.0447, 76.3205, 84.6254, 93.0402, 101.643, 110.541, 119.921, 130.157, 142.032, 157.045, 397.845", \
      "0, 15.9663, 29.5587, 41.8925, 53.4555, 64.5097, 75.2237, 85.7309, 96.1578, 106.621, 117.223, 128.062, 139.273, 151.092, 163.988, 178.95, 197.864, 501.254" \
    );
  }
  cell (AOI21xp33_ASAP7_75t_R) {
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
      capacitance : 0.358414;
      rise_capacitance : 0.358414;
      fall_capacitance : 0.347887;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.36706;
      rise_capacitance : 0.350332;
      fall_capacitance : 0.36706;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45621;
      rise_capacitance : 0.45621;
      fall_capacitance : 0.351243;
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
          "12.0434, 15.5617, 21.9283, 33.3854, 54.1074, 91.6558, 159.654, 282.822", \
          "12.7602, 16.2976, 22.6659, 34.1319, 54.8572, 92.4097, 160.41, 283.58", \
          "13.808, 17.4245, 23.8076, 35.2907, 56.0373, 93.5828, 161.591, 284.753", \
          "15.0155, 18.9295, 25.561, 37.0703, 57.8495, 95.4133, 163.425, 286.6", \
          "16.4939, 20.6806, 27.8389, 39.8263, 60.6512, 98.2463, 166.283, 289.467", \
          "18.4448, 22.8849, 30.5244, 43.4322, 64.993, 102.667, 170.75, 293.977", \
          "21.247, 25.8799, 33.9419, 47.738, 70.9405, 109.583, 177.764, 301.049", \
          "25.0713, 30.2194, 38.6733, 53.2334, 78.0211, 119.506, 188.774, 312.2", \
          "27.3518, 32.9084, 41.8265, 56.6935, 82.218, 125.169, 196.415, 319.993", \
          "29.9189, 35.9642, 45.5224, 60.8452, 87.0228, 131.395, 205.328, 329.749", \
          "32.7779, 39.3965, 49.7502, 65.8943, 92.6505, 138.358, 214.956, 341.952", \
          "35.974, 43.2554, 54.5199, 71.8489, 99.3602, 146.291, 225.5, 356.951" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.41259, 12.0879, 16.8956, 25.5648, 41.2305, 69.578, 120.913, 213.885", \
          "10.0364, 12.7239, 17.5409, 26.2197, 41.8882, 70.2439, 121.579, 214.548", \
          "10.8194, 13.6583, 18.5382, 27.2428, 42.922, 71.2792, 122.613, 215.585", \
          "11.8049, 14.8105, 19.9692, 28.796, 44.5001, 72.8773, 124.231, 217.208", \
          "13.115, 16.2871, 21.7484, 31.0715, 46.9755, 75.3833, 126.746, 219.765", \
          "14.9828, 18.3013, 24.056, 33.9227, 50.6814, 79.3096, 130.724, 223.756", \
          "17.6847, 21.2273, 27.2269, 37.6101, 55.3544, 85.3779, 136.989, 230.056", \
          "21.2262, 25.317, 31.861, 42.6943, 61.3672, 93.1682, 146.82, 240.038", \
          "23.3335, 27.8131, 34.8389, 46.0418, 65.1412, 97.8129, 153.042, 246.996", \
          "25.6652, 30.6006, 38.2445, 50.1143, 69.6041, 103.105, 159.949, 255.748", \
          "28.2314, 33.721, 42.1032, 54.8721, 74.9851, 109.265, 167.702, 266.283", \
          "31.0505, 37.1652, 46.4528, 60.3353, 81.5471, 116.529, 176.507, 277.988" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "17.7949, 25.2049, 38.7378, 63.1835, 107.588, 187.992, 333.674, 597.497", \
          "18.153, 25.4644, 38.876, 63.2073, 107.588, 188.001, 333.693, 597.496", \
          "18.7288, 25.9735, 39.3411, 63.4984, 107.632, 188.002, 333.686, 597.529", \
          "19.7433, 27.0125, 40.2147, 64.2681, 108.067, 188.038, 333.695, 597.507", \
          "21.0052, 28.5913, 41.7677, 65.6242, 109.215, 188.627, 333.659, 597.497", \
          "22.4401, 30.4399, 44.2474, 68.0742, 111.458, 190.359, 334.377, 597.503", \
          "24.5859, 32.8181, 47.1618, 72.0352, 115.23, 193.847, 336.922, 598.229", \
          "28.1504, 36.339, 50.9953, 76.8176, 121.511, 199.889, 342.309, 601.782", \
          "30.8016, 38.8778, 53.4873, 79.6555, 125.396, 204.159, 346.445, 605.166", \
          "34.1169, 42.211, 56.7462, 83.0713, 129.63, 209.776, 351.759, 609.939", \
          "37.9407, 46.4398, 60.879, 87.2143, 134.392, 216.404, 358.579, 616.397", \
          "42.4799, 51.2741, 66.1579, 92.3582, 139.828, 223.56, 367.269, 624.815" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.3461, 18.7395, 28.5438, 46.4062, 78.8452, 137.533, 243.897, 436.478", \
          "13.6458, 18.9874, 28.7654, 46.5048, 78.8184, 137.533, 243.887, 436.464", \
          "14.1631, 19.4776, 29.18, 46.8628, 78.9996, 137.553, 243.879, 436.437", \
          "14.8596, 20.2937, 29.9359, 47.5097, 79.5042, 137.71, 243.85, 436.497", \
          "15.6886, 21.3446, 31.2143, 48.717, 80.5733, 138.491, 244.091, 436.489", \
          "16.8349, 22.6412, 32.8763, 50.7448, 82.469, 140.096, 245.103, 436.537", \
          "18.8145, 24.5964, 34.9988, 53.4744, 85.6766, 143.142, 247.593, 437.983", \
          "22.2717, 27.9255, 38.2514, 57.0187, 90.3007, 148.195, 252.317, 441.666", \
          "24.7767, 30.4169, 40.6636, 59.3674, 92.9684, 151.788, 255.75, 444.78", \
          "27.69, 33.6202, 43.7537, 62.3142, 96.1526, 155.867, 260.214, 448.914", \
          "31.2051, 37.4384, 47.8012, 66.2471, 99.9253, 160.356, 265.99, 454.404", \
          "35.5408, 41.9676, 52.7501, 71.1956, 104.761, 165.584, 272.897, 461.428" \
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
          "11.7201, 15.2973, 21.7026, 33.1865, 53.9234, 91.4794, 159.482, 282.652", \
          "12.3733, 15.9907, 22.415, 33.926, 54.6758, 92.2426, 160.25, 283.426", \
          "13.2835, 17.0394, 23.5096, 35.0588, 55.8431, 93.4137, 161.435, 284.605", \
          "14.2605, 18.3729, 25.1929, 36.7924, 57.6298, 95.2298, 163.265, 286.453", \
          "15.5119, 19.8977, 27.2787, 39.4754, 60.386, 98.0384, 166.109, 289.314", \
          "17.2531, 21.866, 29.7313, 42.8917, 64.658, 102.415, 170.552, 293.811", \
          "19.8882, 24.6618, 32.9338, 46.9687, 70.4298, 109.271, 177.528, 300.861", \
          "23.3544, 28.7782, 37.4658, 52.2417, 77.2976, 119.039, 188.483, 311.977", \
          "25.4106, 31.3015, 40.5365, 55.6042, 81.379, 124.603, 196.087, 319.747", \
          "27.7245, 34.1392, 44.0587, 59.6475, 86.0712, 130.717, 204.912, 329.474", \
          "30.2744, 37.3443, 48.1109, 64.6196, 91.5896, 137.572, 214.442, 341.642", \
          "33.1241, 40.8995, 52.6503, 70.405, 98.204, 145.388, 224.878, 356.586" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.90561, 12.5955, 17.4133, 26.0892, 41.7668, 70.1136, 121.446, 214.419", \
          "10.8465, 13.5489, 18.3812, 27.0659, 42.7448, 71.0971, 122.437, 215.407", \
          "12.1216, 15.0674, 19.9257, 28.6265, 44.3191, 72.6782, 124.014, 216.987", \
          "13.4982, 16.8712, 22.3083, 31.1106, 46.8167, 75.1856, 126.531, 219.515", \
          "15.1072, 18.8878, 25.0791, 34.9232, 50.7836, 79.1754, 130.526, 223.51", \
          "17.2046, 21.3212, 28.2112, 39.391, 56.9652, 85.5006, 136.872, 229.862", \
          "20.2447, 24.5904, 32.0391, 44.4463, 64.414, 95.4936, 146.939, 239.944", \
          "24.3197, 29.3043, 37.2369, 50.6335, 72.8161, 108.199, 162.867, 255.952", \
          "26.7242, 32.1852, 40.6861, 54.4639, 77.6097, 115.075, 173.516, 267.185", \
          "29.4142, 35.4041, 44.6662, 59.0081, 83.001, 122.432, 184.771, 281.33", \
          "32.3858, 38.986, 49.1516, 64.5264, 89.23, 130.46, 196.616, 298.968", \
          "35.6682, 42.9726, 54.1551, 70.9317, 96.5959, 139.418, 209.212, 318.606" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "16.2795, 23.6867, 37.1978, 61.7044, 106.056, 186.46, 332.11, 595.88", \
          "16.5992, 23.9832, 37.2918, 61.6877, 106.059, 186.453, 332.118, 595.879", \
          "17.2059, 24.5348, 37.753, 61.9481, 106.092, 186.451, 332.116, 595.921", \
          "18.4001, 25.5244, 38.7204, 62.6814, 106.527, 186.477, 332.118, 595.91", \
          "19.5166, 27.1861, 40.2464, 64.1376, 107.619, 187.067, 332.088, 595.901", \
          "20.9245, 28.9308, 42.8017, 66.6249, 109.915, 188.792, 332.8, 595.908", \
          "23.0587, 31.168, 45.6485, 70.6041, 113.742, 192.247, 335.313, 596.616", \
          "26.7533, 34.7039, 49.3735, 75.2943, 120.106, 198.332, 340.705, 600.132", \
          "29.4451, 37.3954, 51.8899, 78.1115, 123.901, 202.635, 344.836, 603.511", \
          "32.7414, 40.7577, 55.1901, 81.4219, 128, 208.301, 350.163, 608.283", \
          "36.6004, 45.0887, 59.2794, 85.568, 132.798, 214.859, 356.997, 614.751", \
          "41.1164, 50.0027, 64.7851, 90.8084, 138.249, 221.953, 365.708, 623.187" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.4042, 18.7448, 28.507, 46.3933, 78.8425, 137.55, 243.895, 436.486", \
          "13.9541, 19.2064, 28.8056, 46.4885, 78.8434, 137.52, 243.898, 436.479", \
          "14.9624, 20.156, 29.6432, 47.0448, 78.9719, 137.573, 243.898, 436.469", \
          "16.4374, 21.7759, 31.1978, 48.3804, 79.8354, 137.737, 243.892, 436.486", \
          "17.658, 23.6973, 33.7387, 50.8713, 81.9658, 138.974, 243.956, 436.443", \
          "19.2931, 25.6789, 36.671, 54.8219, 85.9065, 142.219, 245.707, 436.512", \
          "21.7387, 28.3243, 39.8757, 59.6286, 92.2343, 148.436, 250.588, 438.599", \
          "25.8295, 32.353, 44.1202, 64.9566, 100.262, 158.6, 260.228, 445.613", \
          "28.7676, 35.2075, 47.0384, 68.198, 104.634, 165.058, 267.445, 451.929", \
          "31.989, 38.9288, 50.6737, 71.906, 109.297, 172.219, 276.531, 460.477", \
          "35.9033, 43.3256, 55.2413, 76.5445, 114.568, 179.661, 287.146, 471.868", \
          "40.4438, 48.3635, 61.1651, 82.3779, 120.734, 187.638, 299.365, 486.37" \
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
          "9.081, 11.7663, 16.5666, 25.0633, 40.4501, 68.2419, 118.567, 209.721", \
          "10.0418, 12.7529, 17.5732, 26.1131, 41.5015, 69.2972, 119.629, 210.79", \
          "11.1557, 14.2912, 19.1696, 27.7664, 43.1669, 70.9924, 121.345, 212.51", \
          "12.3571, 15.9497, 21.6068, 30.3644, 45.8385, 73.6818, 124.05, 215.205", \
          "13.8372, 17.8299, 24.3042, 34.3537, 50.0435, 77.9527, 128.343, 219.533", \
          "15.8893, 20.184, 27.3546, 38.8486, 56.5676, 84.7012, 135.141, 226.36", \
          "18.9232, 23.4657, 31.165, 43.9489, 64.266, 95.3007, 145.916, 237.209", \
          "22.8026, 28.1817, 36.4587, 50.2411, 72.9201, 108.647, 162.883, 254.367", \
          "25.0812, 31.0195, 39.9902, 54.1603, 77.8629, 115.839, 174.183, 266.377", \
          "27.6256, 34.1555, 43.9906, 58.832, 83.4228, 123.522, 186.101, 281.459", \
          "30.4242, 37.6797, 48.5194, 64.5167, 89.8513, 131.886, 198.606, 300.226", \
          "33.5415, 41.5525, 53.5426, 71.0736, 97.4599, 141.206, 211.878, 321.144" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.2038, 7.75056, 10.4892, 15.4155, 24.3106, 40.3899, 69.5081, 122.246", \
          "6.94616, 8.74597, 11.5597, 16.498, 25.398, 41.4796, 70.6003, 123.34", \
          "7.75762, 9.84028, 13.1134, 18.2141, 27.1187, 43.2087, 72.3358, 125.074", \
          "8.73186, 11.08, 14.8433, 20.713, 29.8414, 45.9431, 75.0813, 127.829", \
          "10.0501, 12.611, 16.8269, 23.5535, 33.949, 50.2752, 79.4302, 132.189", \
          "11.9919, 14.7275, 19.3069, 26.8225, 38.7398, 57.0151, 86.3167, 139.099", \
          "14.509, 17.772, 22.7282, 30.887, 44.2256, 65.2286, 97.182, 150.052", \
          "17.6423, 21.6533, 27.5992, 36.4571, 50.9735, 74.5568, 111.402, 167.361", \
          "19.4544, 23.949, 30.5405, 40.1507, 55.1456, 79.8872, 119.144, 179.16", \
          "21.4578, 26.4672, 33.8074, 44.3952, 60.085, 85.8666, 127.443, 191.886", \
          "23.6246, 29.249, 37.4591, 49.1987, 66.0579, 92.7503, 136.485, 205.325", \
          "25.9823, 32.2929, 41.4904, 54.5647, 73.1249, 100.838, 146.546, 219.653" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.1689, 17.7169, 27.8198, 46.1858, 79.4733, 139.806, 249.215, 447.337", \
          "12.8763, 18.2464, 28.1541, 46.2023, 79.4848, 139.832, 249.199, 447.33", \
          "14.0559, 19.3234, 29.034, 46.7839, 79.5882, 139.849, 249.219, 447.302", \
          "15.7467, 21.2714, 30.8206, 48.3507, 80.5892, 139.988, 249.219, 447.334", \
          "17.1369, 23.5007, 33.8254, 51.1102, 82.9332, 141.444, 249.335, 447.289", \
          "19.0392, 25.8289, 37.3101, 55.665, 87.2707, 144.98, 251.283, 447.353", \
          "21.7841, 28.8672, 41.0941, 61.4695, 94.3307, 151.776, 256.565, 449.795", \
          "26.1086, 33.2165, 45.8819, 67.7613, 104.097, 163.012, 267.128, 457.531", \
          "29.1424, 36.2634, 49.0651, 71.4348, 109.335, 170.548, 274.964, 464.367", \
          "32.4498, 40.1364, 52.9436, 75.6715, 114.794, 179.29, 284.93, 473.717", \
          "36.309, 44.5753, 57.7439, 80.795, 120.962, 188.359, 297.049, 486.017", \
          "40.6331, 49.7568, 63.8315, 86.9648, 127.965, 197.848, 311.638, 501.736" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.80328, 9.69783, 15.007, 24.7716, 42.7402, 75.3702, 134.371, 241.242", \
          "7.51447, 10.3338, 15.5619, 25.1654, 42.8801, 75.3447, 134.35, 241.236", \
          "8.41635, 11.4692, 16.6235, 26.091, 43.4879, 75.4778, 134.366, 241.239", \
          "9.16491, 12.6939, 18.3846, 27.7553, 44.9299, 76.4227, 134.531, 241.189", \
          "10.198, 13.9462, 20.2998, 30.5428, 47.586, 78.7123, 135.836, 241.369", \
          "11.7767, 15.6371, 22.3862, 33.7361, 51.9643, 82.9373, 139.132, 243.082", \
          "14.467, 18.2644, 25.1644, 37.3065, 57.6216, 89.9181, 145.801, 248.046", \
          "18.5172, 22.5538, 29.3746, 41.8924, 63.581, 99.4777, 156.906, 258.161", \
          "21.0228, 25.4586, 32.3822, 44.8697, 67.1239, 104.519, 164.379, 265.893", \
          "23.9793, 28.8107, 36.2597, 48.6539, 71.1512, 109.903, 173.002, 275.616", \
          "27.5669, 32.7288, 40.7965, 53.3772, 75.9198, 115.68, 181.926, 288.028", \
          "31.7124, 37.4315, 46.179, 59.5933, 81.9888, 122.526, 191.369, 302.483" \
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
          "12.8716, 16.4971, 22.9413, 34.457, 55.2296, 92.7915, 160.801, 283.968", \
          "13.7123, 17.3589, 23.8372, 35.3757, 56.181, 93.7524, 161.777, 284.945", \
          "15.1072, 18.7723, 25.2789, 36.8702, 57.6971, 95.2996, 163.326, 286.511", \
          "16.6167, 20.8706, 27.6162, 39.262, 60.1279, 97.7558, 165.8, 288.996", \
          "18.3426, 23.1247, 30.8898, 43.0626, 63.9914, 101.665, 169.738, 292.951", \
          "20.5337, 25.7554, 34.4464, 48.378, 70.1325, 107.87, 175.991, 299.233", \
          "23.6354, 29.1704, 38.6286, 54.227, 78.9837, 117.715, 185.915, 309.192", \
          "28.1086, 34.0706, 44.0752, 61.0664, 88.8573, 132.532, 201.666, 325.011", \
          "30.8046, 37.2682, 47.5998, 65.1473, 94.3094, 140.805, 212.685, 336.129", \
          "33.7859, 40.8547, 51.8927, 69.8993, 100.279, 149.504, 226.163, 350.126", \
          "37.1452, 44.8642, 56.8697, 75.5645, 106.999, 158.775, 240.564, 367.721", \
          "40.8329, 49.3583, 62.4961, 82.4438, 114.761, 168.847, 255.655, 389.72" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.28448, 7.84388, 10.5978, 15.5586, 24.5108, 40.65, 69.793, 122.531", \
          "7.05748, 8.85877, 11.6766, 16.6488, 25.603, 41.7439, 70.8897, 123.628", \
          "7.90024, 9.9841, 13.2531, 18.3622, 27.3242, 43.4749, 72.627, 125.365", \
          "8.90028, 11.2543, 15.023, 20.8956, 30.0505, 46.212, 75.3752, 128.123", \
          "10.2232, 12.8098, 17.0438, 23.7852, 34.1918, 50.5491, 79.7264, 132.486", \
          "12.1805, 14.9309, 19.5536, 27.1062, 39.0413, 57.3083, 86.6166, 139.397", \
          "14.7382, 18.0108, 22.9862, 31.2064, 44.5903, 65.5808, 97.4836, 150.352", \
          "17.9342, 21.9474, 27.9046, 36.8023, 51.3887, 74.9676, 111.756, 167.661", \
          "19.7997, 24.2798, 30.8784, 40.5075, 55.5726, 80.3216, 119.525, 179.474", \
          "21.8453, 26.8568, 34.1971, 44.7967, 60.5277, 86.3252, 127.85, 192.225", \
          "24.0959, 29.6982, 37.8997, 49.6472, 66.5135, 93.2252, 136.916, 205.691", \
          "26.5438, 32.8298, 42.0031, 55.0648, 73.6098, 101.322, 146.998, 220.044" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "17.7135, 25.2231, 38.7526, 63.2328, 107.616, 188.023, 333.656, 597.513", \
          "18.1746, 25.4897, 38.8145, 63.2389, 107.619, 188.029, 333.684, 597.515", \
          "19.1338, 26.3669, 39.4503, 63.4628, 107.59, 188.031, 333.651, 597.522", \
          "20.9645, 28.0132, 40.9251, 64.5489, 108.057, 188.01, 333.666, 597.489", \
          "22.9443, 30.7719, 43.5563, 66.9086, 109.781, 188.632, 333.695, 597.513", \
          "24.8956, 33.4999, 47.7402, 71.1364, 113.493, 191.24, 334.342, 597.529", \
          "27.5827, 36.4789, 51.9575, 77.4963, 120.082, 197.02, 338.149, 598.057", \
          "31.6613, 40.7523, 56.9746, 84.5435, 130.142, 207.352, 346.978, 603.27", \
          "34.4819, 43.7349, 60.0725, 88.4368, 136.082, 214.628, 353.976, 608.618", \
          "38.1496, 47.2653, 63.8588, 92.7781, 142.214, 223.288, 363.124, 616.465", \
          "42.0009, 51.8796, 68.4915, 97.9143, 148.815, 233.586, 374.711, 627.217", \
          "46.7651, 57.3021, 74.1075, 104.005, 156.07, 244.211, 388.784, 641.614" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.78273, 10.6783, 15.992, 25.748, 43.6684, 76.3489, 135.335, 242.19", \
          "8.46286, 11.3154, 16.528, 26.1366, 43.8232, 76.3464, 135.335, 242.184", \
          "9.49276, 12.4273, 17.5861, 27.0535, 44.4659, 76.5083, 135.341, 242.186", \
          "10.373, 13.7695, 19.3436, 28.7126, 45.8828, 77.4408, 135.51, 242.185", \
          "11.4847, 15.1237, 21.3612, 31.4967, 48.519, 79.5951, 136.818, 242.298", \
          "13.1512, 16.9011, 23.5535, 34.8034, 52.933, 83.8307, 140.14, 244.025", \
          "15.8958, 19.5822, 26.4163, 38.4614, 58.639, 90.8562, 146.684, 248.985", \
          "20.2473, 23.9857, 30.7481, 43.1097, 64.7848, 100.472, 157.813, 259.055", \
          "22.9758, 27.1263, 33.7532, 46.137, 68.2274, 105.594, 165.379, 266.794", \
          "26.1779, 30.6222, 37.7224, 50.0332, 72.4589, 110.944, 174.043, 276.606", \
          "30.0518, 34.8091, 42.4578, 54.8137, 77.2838, 116.938, 182.923, 288.952", \
          "34.5886, 39.8006, 48.026, 61.0582, 83.3209, 123.659, 192.452, 303.423" \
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
          "11.4816, 15.1226, 21.5727, 33.0947, 53.8539, 91.4192, 159.423, 282.588", \
          "12.3042, 15.9779, 22.4616, 34.0182, 54.798, 92.3816, 160.395, 283.567", \
          "13.56, 17.3776, 23.9067, 35.4994, 56.3275, 93.9175, 161.951, 285.124", \
          "14.852, 19.2869, 26.2277, 37.8773, 58.7413, 96.3807, 164.426, 287.617", \
          "16.3876, 21.3296, 29.3034, 41.6719, 62.6008, 100.281, 168.361, 291.562", \
          "18.4357, 23.7784, 32.6479, 46.8072, 68.7459, 106.481, 174.603, 297.853", \
          "21.4479, 27.0531, 36.6489, 52.4468, 77.4474, 116.337, 184.536, 307.805", \
          "25.5848, 31.8666, 41.9596, 59.1005, 87.1104, 131.041, 200.283, 323.634", \
          "28.025, 34.8512, 45.4353, 63.1067, 92.4648, 139.208, 211.295, 334.752", \
          "30.7588, 38.2386, 49.6582, 67.7896, 98.342, 147.802, 224.721, 348.744", \
          "33.7916, 41.985, 54.4383, 73.4056, 104.981, 156.971, 239.018, 366.334", \
          "37.1798, 46.2044, 59.8342, 80.2348, 112.675, 166.949, 254.004, 388.328" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.24578, 7.79148, 10.5284, 15.4535, 24.3477, 40.4262, 69.5441, 122.282", \
          "7.00547, 8.79765, 11.6055, 16.5414, 25.4394, 41.5199, 70.64, 123.379", \
          "7.83209, 9.9073, 13.1696, 18.2615, 27.1642, 43.2522, 72.3783, 125.116", \
          "8.81705, 11.1616, 14.9146, 20.7708, 29.8908, 45.9897, 75.1262, 127.873", \
          "10.136, 12.7016, 16.9123, 23.6259, 34.0063, 50.3251, 79.4774, 132.235", \
          "12.0716, 14.8152, 19.4002, 26.9088, 38.811, 57.0704, 86.3665, 139.146", \
          "14.5752, 17.8494, 22.8167, 30.981, 44.3103, 65.2973, 97.2349, 150.101", \
          "17.6811, 21.7103, 27.6743, 36.5455, 51.066, 74.6384, 111.467, 167.412", \
          "19.4717, 23.9889, 30.6041, 40.2312, 55.2373, 79.9737, 119.215, 179.215", \
          "21.4455, 26.4832, 33.8525, 44.4655, 60.1713, 85.9557, 127.52, 191.947", \
          "23.5694, 29.2309, 37.4787, 49.2523, 66.1333, 92.8384, 136.567, 205.392", \
          "25.8652, 32.2267, 41.4733, 54.5937, 73.187, 100.92, 146.63, 219.725" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "16.2883, 23.6958, 37.1843, 61.7092, 106.059, 186.462, 332.111, 595.878", \
          "16.8065, 24.0678, 37.2886, 61.6819, 106.053, 186.448, 332.118, 595.882", \
          "17.8599, 24.9788, 38.0303, 61.9675, 106.098, 186.449, 332.111, 595.922", \
          "19.7253, 26.7251, 39.5558, 63.1813, 106.589, 186.487, 332.116, 595.895", \
          "21.404, 29.4505, 42.2805, 65.6057, 108.385, 187.106, 332.113, 595.879", \
          "23.2448, 31.8956, 46.2943, 69.7726, 112.147, 189.787, 332.805, 595.909", \
          "25.9726, 34.9021, 50.3635, 76.1082, 118.75, 195.636, 336.635, 596.448", \
          "30.1273, 39.1704, 55.291, 82.9901, 128.707, 205.996, 345.507, 601.724", \
          "33.0439, 42.1849, 58.4643, 86.8128, 134.602, 213.23, 352.546, 607.124", \
          "36.5474, 45.807, 62.2548, 91.2289, 140.678, 221.916, 361.727, 614.942", \
          "40.4223, 50.4271, 66.7903, 96.2106, 147.153, 232.05, 373.314, 625.773", \
          "44.8353, 55.6394, 72.7348, 102.388, 154.446, 242.664, 387.334, 640.159" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.7871, 9.68017, 14.9988, 24.7685, 42.7398, 75.3714, 134.371, 241.242", \
          "7.48726, 10.3078, 15.5406, 25.151, 42.8753, 75.347, 134.351, 241.236", \
          "8.38798, 11.4394, 16.5976, 26.0682, 43.4778, 75.4773, 134.367, 241.238", \
          "9.12151, 12.6609, 18.3483, 27.7279, 44.9109, 76.4144, 134.529, 241.19", \
          "10.1469, 13.8948, 20.2508, 30.5068, 47.5512, 78.6886, 135.827, 241.365", \
          "11.6866, 15.556, 22.3136, 33.697, 51.9228, 82.9054, 139.116, 243.071", \
          "14.3666, 18.1539, 25.0853, 37.2431, 57.5775, 89.8814, 145.77, 248.029", \
          "18.4401, 22.4581, 29.2824, 41.8097, 63.5172, 99.429, 156.869, 258.13", \
          "20.9741, 25.3841, 32.2855, 44.7734, 67.0381, 104.465, 164.337, 265.86", \
          "23.9658, 28.7636, 36.1697, 48.5579, 71.0758, 109.836, 172.959, 275.583", \
          "27.6048, 32.7281, 40.7433, 53.2909, 75.8178, 115.613, 181.871, 287.991", \
          "31.8355, 37.4968, 46.1799, 59.529, 81.8848, 122.438, 191.306, 302.435" \
          );
        }
      }
    }
  }
}
