/* NAND2xp33_ASAP7_75t_R at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : afd0879e872591a951b2528cde76540c10761f9fd200ff3c815623362094753d
 */
library (opal_ring_NAND2xp33_ASAP7_75t_R_tt) {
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
  cell (NAND2xp33_ASAP7_75t_R) {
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
      capacitance : 0.323979;
      rise_capacitance : 0.323979;
      fall_capacitance : 0.282765;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.310607;
      rise_capacitance : 0.310607;
      fall_capacitance : 0.299516;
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
          "11.8212, 15.4367, 21.9125, 33.5671, 54.6506, 92.8164, 161.937, 287.129", \
          "12.8911, 16.5112, 22.9971, 34.6829, 55.7714, 93.9384, 163.061, 288.247", \
          "14.5612, 18.2497, 24.7627, 36.4593, 57.5601, 95.7319, 164.853, 290.057", \
          "16.52, 20.8055, 27.553, 39.2633, 60.3873, 98.5851, 167.718, 292.922", \
          "18.7389, 23.6801, 31.5251, 43.714, 64.8916, 103.105, 172.258, 297.489", \
          "21.4683, 26.9972, 36.0065, 50.1429, 71.9942, 110.281, 179.464, 304.698", \
          "25.1834, 31.1849, 41.2357, 57.4456, 82.563, 121.598, 190.874, 316.151", \
          "30.5932, 36.9862, 47.8624, 65.947, 94.8006, 139.003, 208.897, 334.293", \
          "33.9754, 40.8523, 52.0465, 70.9337, 101.563, 149.154, 221.474, 346.993", \
          "37.8441, 45.3507, 57.0739, 76.6618, 108.944, 159.898, 237.181, 362.978", \
          "42.2015, 50.4953, 63.1959, 83.3887, 117.164, 171.381, 254.737, 383.011", \
          "47.1547, 56.297, 70.2497, 91.4421, 126.535, 183.819, 273.287, 408.139" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.32653, 10.981, 15.7874, 24.4321, 40.0707, 68.4032, 119.72, 212.688", \
          "8.95371, 11.6497, 16.4506, 25.1144, 40.7569, 69.0903, 120.413, 213.368", \
          "9.66143, 12.5564, 17.4791, 26.16, 41.8026, 70.1522, 121.477, 214.445", \
          "10.5687, 13.64, 18.889, 27.7339, 43.4275, 71.781, 123.118, 216.101", \
          "11.8063, 15.0265, 20.5795, 29.9864, 45.9148, 74.2981, 125.651, 218.66", \
          "13.5897, 16.9579, 22.7894, 32.7358, 49.5889, 78.2464, 129.636, 222.662", \
          "16.0382, 19.7692, 25.855, 36.3187, 54.162, 84.2758, 135.911, 228.978", \
          "19.0893, 23.5139, 30.3304, 41.291, 60.0661, 91.9665, 145.737, 238.953", \
          "20.8121, 25.7101, 33.1084, 44.5497, 63.7537, 96.5378, 151.892, 245.917", \
          "22.6496, 28.1457, 36.2762, 48.511, 68.1494, 101.766, 158.74, 254.652", \
          "24.5722, 30.7543, 39.7896, 53.0504, 73.4411, 107.849, 166.427, 265.144", \
          "26.4917, 33.5312, 43.6405, 58.2077, 79.8758, 115.018, 175.151, 276.764" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "16.8525, 24.5295, 38.4811, 63.8735, 109.877, 193.205, 344.152, 617.58", \
          "17.3927, 24.8596, 38.664, 63.8465, 109.845, 193.202, 344.146, 617.572", \
          "18.4939, 25.8927, 39.3894, 64.1733, 109.847, 193.219, 344.19, 617.598", \
          "20.4476, 27.7385, 41.0296, 65.4661, 110.412, 193.223, 344.178, 617.568", \
          "22.8471, 30.7379, 43.9043, 68.0252, 112.294, 193.884, 344.175, 617.576", \
          "25.3544, 34.3172, 48.6263, 72.5831, 116.296, 196.666, 344.85, 617.612", \
          "28.5175, 38.2643, 54.3131, 80.0379, 123.604, 202.865, 348.791, 618.096", \
          "32.8583, 43.1256, 60.5269, 89.4021, 135.297, 214.264, 358.193, 623.355", \
          "35.7959, 46.1663, 64.1343, 94.3745, 143.026, 222.519, 365.785, 629.015", \
          "39.5143, 50.0282, 68.3049, 99.6898, 151.135, 232.887, 375.889, 637.286", \
          "44.2324, 54.7333, 73.3789, 105.67, 159.596, 245.556, 388.939, 648.942", \
          "49.4394, 60.5685, 79.3918, 112.349, 168.532, 259.699, 405.426, 664.632" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.1083, 16.474, 26.2842, 44.1256, 76.5402, 135.134, 241.41, 433.892", \
          "11.3803, 16.7489, 26.4985, 44.2325, 76.5407, 135.174, 241.452, 433.919", \
          "11.9897, 17.2479, 26.9539, 44.5902, 76.6542, 135.182, 241.437, 433.911", \
          "12.5513, 18.1164, 27.7028, 45.2839, 77.2385, 135.392, 241.455, 433.931", \
          "13.2564, 18.9882, 29.0572, 46.4958, 78.2981, 136.111, 241.631, 433.943", \
          "14.3191, 20.1721, 30.5575, 48.5804, 80.1683, 137.737, 242.688, 434.072", \
          "16.2331, 22.0572, 32.5234, 51.2002, 83.4846, 140.792, 245.183, 435.411", \
          "19.6252, 25.3778, 35.7047, 54.6169, 87.8913, 145.829, 249.857, 439.068", \
          "21.9545, 27.8761, 38.1682, 56.908, 90.5801, 149.478, 253.346, 442.219", \
          "24.8011, 31.0144, 41.2979, 59.846, 93.719, 153.495, 257.769, 446.342", \
          "28.2354, 34.7125, 45.3308, 63.7058, 97.4974, 157.952, 263.602, 451.816", \
          "32.6261, 39.284, 50.3735, 68.7981, 102.328, 163.12, 270.415, 458.79" \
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
          "11.0479, 14.7488, 21.2966, 32.9839, 54.0826, 92.2563, 161.381, 286.576", \
          "12.0622, 15.7976, 22.3696, 34.0932, 55.208, 93.3962, 162.526, 287.718", \
          "13.5755, 17.4606, 24.0615, 35.8442, 56.9913, 95.187, 164.323, 289.541", \
          "15.1815, 19.7993, 26.8011, 38.6114, 59.8005, 98.0367, 167.186, 292.406", \
          "17.025, 22.3121, 30.5342, 42.9936, 64.2473, 102.53, 171.721, 296.97", \
          "19.4156, 25.252, 34.6529, 49.1886, 71.2851, 109.662, 178.902, 304.165", \
          "22.8675, 29.1021, 39.4984, 56.1361, 81.6678, 120.915, 190.272, 315.596", \
          "27.8763, 34.6356, 45.778, 64.2527, 93.5625, 138.176, 208.237, 333.707", \
          "30.94, 38.3166, 49.8167, 69.0548, 100.135, 148.171, 220.779, 346.384", \
          "34.3664, 42.5008, 54.7164, 74.6049, 107.321, 158.742, 236.423, 362.334", \
          "38.279, 47.2856, 60.6359, 81.1799, 115.347, 170.039, 253.834, 382.338", \
          "42.6508, 52.6431, 67.3611, 89.0951, 124.537, 182.28, 272.218, 407.423" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.54122, 11.2265, 16.0464, 24.6994, 40.3506, 68.6837, 120.006, 212.972", \
          "9.48112, 12.1822, 17.0086, 25.6828, 41.3371, 69.6783, 121.005, 213.965", \
          "10.477, 13.6138, 18.5558, 27.2434, 42.9196, 71.2604, 122.593, 215.559", \
          "11.5945, 15.1655, 20.8378, 29.73, 45.4139, 73.7709, 125.102, 218.083", \
          "12.9651, 16.9276, 23.3491, 33.4523, 49.3937, 77.7552, 129.11, 222.086", \
          "14.8562, 19.1242, 26.2252, 37.6613, 55.5076, 84.0968, 135.449, 228.448", \
          "17.5502, 22.1783, 29.8102, 42.4561, 62.7012, 94.0601, 145.52, 238.53", \
          "20.8596, 26.4105, 34.7652, 48.3831, 70.8304, 106.511, 161.453, 254.531", \
          "22.7456, 28.8802, 38.0024, 52.0616, 75.4757, 113.241, 172.002, 265.769", \
          "24.762, 31.5849, 41.6084, 56.4602, 80.7193, 120.453, 183.121, 279.894", \
          "26.9348, 34.5243, 45.6199, 61.7594, 86.7864, 128.327, 194.823, 297.506", \
          "29.1723, 37.642, 49.9868, 67.7207, 93.9581, 137.108, 207.266, 317.003" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "14.8303, 22.5309, 36.5281, 61.883, 107.851, 191.202, 342.099, 615.481", \
          "15.3853, 22.9171, 36.6456, 61.9022, 107.897, 191.202, 342.103, 615.457", \
          "16.5276, 23.83, 37.3407, 62.1568, 107.898, 191.162, 342.107, 615.491", \
          "18.5867, 25.6963, 38.9206, 63.3197, 108.271, 191.209, 342.083, 615.464", \
          "20.8181, 28.8698, 41.9281, 65.8844, 110.114, 191.76, 342.122, 615.478", \
          "23.0888, 32.2077, 46.7082, 70.5584, 114.142, 194.477, 342.683, 615.481", \
          "26.0721, 35.8357, 52.0132, 78.0481, 121.447, 200.661, 346.554, 615.959", \
          "30.407, 40.6505, 58.0429, 87.1254, 133.23, 212.058, 355.927, 621.127", \
          "33.4746, 43.6606, 61.6069, 91.9789, 140.941, 220.317, 363.487, 626.716", \
          "37.3168, 47.6486, 65.7884, 97.2519, 148.914, 230.709, 373.605, 634.993", \
          "41.9148, 52.4792, 70.9107, 103.147, 157.24, 243.478, 386.699, 646.641", \
          "46.837, 58.3899, 76.9674, 109.869, 166.115, 257.427, 403.213, 662.313" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.188, 16.5064, 26.2367, 44.1391, 76.5463, 135.145, 241.419, 433.899", \
          "11.7804, 17.0142, 26.6116, 44.2368, 76.5196, 135.154, 241.454, 433.929", \
          "12.8532, 18.0003, 27.4628, 44.8775, 76.7246, 135.145, 241.452, 433.885", \
          "13.9917, 19.6714, 29.0597, 46.2072, 77.5455, 135.281, 241.434, 433.893", \
          "15.0039, 21.2401, 31.6135, 48.7023, 79.7451, 136.633, 241.565, 433.927", \
          "16.5068, 23.0135, 34.2184, 52.7068, 83.7136, 139.877, 243.33, 433.939", \
          "19.0731, 25.5947, 37.237, 57.2633, 90.0466, 146.196, 248.164, 436.058", \
          "23.3922, 29.7602, 41.4687, 62.4149, 97.8845, 156.264, 257.829, 443.194", \
          "26.1591, 32.7885, 44.4738, 65.5729, 102.149, 162.793, 265.159, 449.439", \
          "29.4518, 36.5505, 48.1659, 69.3777, 106.718, 169.846, 274.14, 458.034", \
          "33.3269, 40.9567, 53.0347, 74.1291, 112.017, 177.15, 284.801, 469.384", \
          "37.9455, 46.1681, 59.0714, 80.0524, 118.214, 185.073, 297.046, 483.909" \
          );
        }
      }
    }
  }
}
