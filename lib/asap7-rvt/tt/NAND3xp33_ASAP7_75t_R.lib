/* NAND3xp33_ASAP7_75t_R at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 1c21953a49c1ac1e097a385dd3fd0b0d0795a1f4e25739b9ce2aa23226fbde3c
 */
library (opal_ring_NAND3xp33_ASAP7_75t_R_tt) {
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
  cell (NAND3xp33_ASAP7_75t_R) {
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
      capacitance : 0.483858;
      rise_capacitance : 0.386164;
      fall_capacitance : 0.483858;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.418986;
      rise_capacitance : 0.391046;
      fall_capacitance : 0.418986;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.442813;
      rise_capacitance : 0.442813;
      fall_capacitance : 0.416604;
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
          "8.10674, 9.98359, 13.2865, 19.1637, 29.7443, 48.8531, 83.4531, 146.105", \
          "9.14661, 11.0651, 14.3831, 20.2858, 30.88, 50.0198, 84.612, 147.265", \
          "10.2398, 12.5539, 16.1244, 22.0721, 32.6973, 51.8236, 86.4319, 149.077", \
          "11.458, 14.1309, 18.3638, 24.8495, 35.5051, 54.6895, 89.2988, 151.955", \
          "12.9571, 15.9403, 20.7855, 28.3923, 39.9455, 59.1794, 93.8465, 156.512", \
          "15.057, 18.2549, 23.6365, 32.3189, 45.8125, 66.2516, 100.998, 163.719", \
          "18.1357, 21.5935, 27.3386, 36.9494, 52.3565, 76.1389, 112.27, 175.127", \
          "22.0934, 26.2798, 32.7021, 42.9962, 60.0612, 87.2649, 128.933, 193.108", \
          "24.4504, 29.0917, 36.1476, 46.889, 64.6505, 93.4553, 138.224, 205.633", \
          "27.067, 32.2267, 40.0422, 51.6333, 69.9893, 100.251, 148.077, 220.768", \
          "29.9684, 35.7471, 44.4039, 57.1744, 76.3177, 107.896, 158.651, 236.913", \
          "33.2243, 39.6246, 49.3026, 63.4485, 83.9909, 116.691, 170.177, 253.993" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.1437, 12.7499, 17.4165, 25.7563, 40.7632, 67.9561, 117.173, 206.302", \
          "10.9494, 13.5832, 18.2638, 26.6316, 41.6687, 68.8599, 118.083, 207.222", \
          "12.0232, 14.941, 19.6508, 28.0532, 43.1099, 70.3126, 119.547, 208.698", \
          "13.1315, 16.434, 21.7839, 30.3042, 45.42, 72.6469, 121.884, 211.05", \
          "14.4704, 18.1202, 24.1344, 33.7533, 49.0845, 76.3425, 125.606, 214.784", \
          "16.3054, 20.2123, 26.8156, 37.6136, 54.7138, 82.2368, 131.522, 220.719", \
          "19.0334, 23.1394, 30.177, 42.0176, 61.2359, 91.4572, 140.926, 230.127", \
          "22.5339, 27.3353, 34.8899, 47.5145, 68.6241, 102.659, 155.795, 245.089", \
          "24.5623, 29.8151, 37.9972, 50.9695, 72.8766, 108.723, 165.305, 255.6", \
          "26.7969, 32.5551, 41.4726, 55.1375, 77.717, 115.234, 175.255, 268.825", \
          "29.2332, 35.5902, 45.355, 60.1464, 83.3731, 122.389, 185.738, 285.035", \
          "31.89, 38.8809, 49.6275, 65.7632, 90.1318, 130.441, 196.918, 302.436" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.90688, 13.6914, 20.6218, 33.2822, 56.2548, 97.9755, 173.594, 310.455", \
          "10.5339, 14.2515, 21.058, 33.5063, 56.2653, 98.0345, 173.566, 310.439", \
          "11.8384, 15.4075, 22.0565, 34.1883, 56.723, 98.0373, 173.559, 310.52", \
          "13.2818, 17.3568, 23.9046, 35.9309, 57.9679, 98.6592, 173.613, 310.521", \
          "14.686, 19.2734, 26.8848, 38.8972, 60.6267, 100.69, 174.474, 310.53", \
          "16.5171, 21.4086, 29.815, 43.4182, 65.2293, 104.81, 177.532, 311.51", \
          "19.2968, 24.3861, 33.2171, 48.3562, 72.6056, 112.14, 183.914, 315.956", \
          "23.8366, 28.883, 38.0334, 54.0108, 80.9142, 123.779, 195.419, 325.766", \
          "26.9087, 32.0802, 41.2182, 57.491, 85.4683, 130.973, 203.712, 333.541", \
          "30.3604, 36.084, 45.2391, 61.7034, 90.4122, 138.238, 214.006, 343.825", \
          "34.3062, 40.5588, 50.2811, 66.8806, 96.1722, 145.968, 226.292, 356.828", \
          "38.9654, 45.8059, 56.431, 73.0822, 102.84, 154.347, 239.051, 373.334" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "14.5934, 19.8064, 29.3817, 46.7415, 78.1426, 134.993, 238.057, 424.723", \
          "15.1114, 20.2267, 29.5978, 46.7089, 78.1195, 135.006, 238.047, 424.695", \
          "16.0985, 21.0964, 30.3451, 47.238, 78.226, 135.02, 238.071, 424.758", \
          "17.6851, 22.6713, 31.8257, 48.4653, 79.0419, 135.199, 238.073, 424.757", \
          "18.4219, 24.4491, 34.2653, 50.8518, 81.0311, 136.376, 238.244, 424.759", \
          "19.7967, 25.9985, 36.7184, 54.5979, 84.8314, 139.527, 239.943, 424.806", \
          "22.2178, 28.3723, 39.4448, 58.6838, 90.6934, 145.468, 244.698, 427.06", \
          "26.264, 32.3093, 43.4232, 63.3052, 97.5572, 154.8, 253.95, 434.07", \
          "28.9987, 35.1797, 46.2189, 66.2693, 101.335, 160.597, 260.751, 440.068", \
          "32.1564, 38.8179, 49.8016, 69.8219, 105.477, 166.607, 268.954, 448.309", \
          "35.8345, 42.9353, 54.4373, 74.3433, 110.382, 173.075, 278.509, 459.078", \
          "40.146, 47.7214, 60.0966, 80.0046, 116.185, 180.103, 289.103, 472.551" \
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
          "8.92863, 10.7586, 14.0224, 19.9048, 30.4766, 49.6113, 84.2275, 146.949", \
          "10.0075, 11.8508, 15.1356, 21.0257, 31.6074, 50.7427, 85.3751, 148.086", \
          "11.344, 13.4716, 16.8853, 22.7829, 33.4072, 52.5321, 87.1804, 149.872", \
          "12.802, 15.2808, 19.2962, 25.5936, 36.2265, 55.4064, 90.0297, 152.755", \
          "14.5282, 17.3335, 21.9528, 29.321, 40.6781, 59.9065, 94.5831, 157.297", \
          "16.8106, 19.8777, 25.0476, 33.4748, 46.7198, 66.985, 101.734, 164.515", \
          "20.1567, 23.393, 28.983, 38.3565, 53.4924, 77.0209, 113.029, 175.914", \
          "24.6651, 28.4708, 34.5265, 44.6305, 61.4474, 88.3687, 129.796, 193.904", \
          "27.3442, 31.5715, 38.1803, 48.6332, 66.1583, 94.6786, 139.187, 206.436", \
          "30.3751, 35.0394, 42.3248, 53.4661, 71.6063, 101.599, 149.154, 221.629", \
          "33.7263, 38.9355, 47.0174, 59.235, 78.0554, 109.369, 159.845, 237.87", \
          "37.4895, 43.3038, 52.2583, 65.7665, 85.819, 118.284, 171.495, 255.055" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.8293, 13.4009, 18.0254, 26.3341, 41.3366, 68.5149, 117.726, 206.852", \
          "11.4489, 14.0402, 18.6719, 27.0051, 42.0132, 69.1946, 118.409, 207.544", \
          "12.2092, 14.999, 19.6793, 28.0379, 43.0641, 70.2478, 119.472, 208.617", \
          "13.1196, 16.0742, 21.1369, 29.6294, 44.7099, 71.9147, 121.148, 210.304", \
          "14.3626, 17.4803, 22.8383, 31.9174, 47.2466, 74.4964, 123.761, 212.939", \
          "16.1396, 19.4036, 25.0625, 34.7102, 50.9647, 78.529, 127.842, 217.05", \
          "18.7259, 22.1982, 28.1148, 38.3055, 55.5871, 84.6653, 134.273, 223.539", \
          "21.9996, 26.0732, 32.5636, 43.2377, 61.5199, 92.4301, 144.308, 233.782", \
          "23.8707, 28.3547, 35.3773, 46.4538, 65.1979, 97.0398, 150.533, 240.95", \
          "25.8851, 30.8593, 38.5537, 50.3879, 69.544, 102.291, 157.456, 249.912", \
          "28.0374, 33.5847, 42.0678, 54.8922, 74.7735, 108.352, 165.213, 260.537", \
          "30.3247, 36.5112, 45.9434, 59.9891, 81.1523, 115.48, 173.984, 272.3" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.3339, 15.1417, 22.1217, 34.8083, 57.8997, 99.7142, 175.463, 312.817", \
          "11.9381, 15.6319, 22.5414, 35.0177, 57.9057, 99.7229, 175.529, 312.801", \
          "13.1558, 16.755, 23.4456, 35.7995, 58.2706, 99.7204, 175.527, 312.803", \
          "14.8136, 18.7044, 25.3883, 37.4331, 59.6502, 100.471, 175.51, 312.783", \
          "16.3781, 20.902, 28.2905, 40.386, 62.3105, 102.42, 176.472, 312.834", \
          "18.3415, 23.1906, 31.4975, 44.9914, 66.9412, 106.634, 179.547, 313.836", \
          "21.1323, 26.2665, 35.1834, 50.0806, 74.1396, 113.908, 185.976, 318.25", \
          "25.497, 30.6958, 39.846, 55.9602, 82.7696, 125.528, 197.426, 328.161", \
          "28.5983, 33.7837, 43.0998, 59.4958, 87.3885, 132.717, 205.68, 335.953", \
          "32.1628, 37.6451, 47.0811, 63.5704, 92.4718, 140.175, 215.874, 346.175", \
          "36.314, 42.3946, 51.9929, 68.7226, 98.1945, 148.06, 228.182, 359.208", \
          "41.0202, 47.6427, 58.1915, 75.0365, 104.902, 156.518, 241.128, 375.635" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "14.5963, 19.803, 29.3716, 46.735, 78.1352, 134.973, 238.066, 424.71", \
          "14.9509, 20.1315, 29.5968, 46.7418, 78.1305, 134.997, 238.054, 424.698", \
          "15.5147, 20.6194, 30.0524, 47.1454, 78.267, 135.019, 238.07, 424.758", \
          "16.5443, 21.6099, 30.8702, 47.8743, 78.8331, 135.226, 238.075, 424.749", \
          "17.1214, 22.7085, 32.3814, 49.1682, 79.9775, 136.025, 238.26, 424.73", \
          "18.1592, 23.8272, 33.9293, 51.4608, 82.0032, 137.786, 239.409, 424.923", \
          "20.0656, 25.7193, 35.9209, 54.0773, 85.4555, 140.929, 242.072, 426.398", \
          "23.5203, 29.0686, 39.1901, 57.5102, 89.9266, 146.349, 247.096, 430.353", \
          "25.9785, 31.6086, 41.6025, 59.9256, 92.6183, 150.01, 250.824, 433.698", \
          "28.9205, 34.7928, 44.8409, 62.9469, 95.8067, 153.954, 255.512, 438.103", \
          "32.5278, 38.6903, 48.9833, 66.9927, 99.7024, 158.468, 261.488, 444.03", \
          "36.8482, 43.2974, 54.1704, 72.1979, 104.757, 163.787, 268.226, 451.446" \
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
          "9.63204, 11.5, 14.8194, 20.7468, 31.367, 50.5282, 85.1583, 147.902", \
          "10.7177, 12.5911, 15.9123, 21.8493, 32.4772, 51.6247, 86.2911, 149.017", \
          "12.2392, 14.2991, 17.6696, 23.6146, 34.2523, 53.4178, 88.0821, 150.791", \
          "13.9191, 16.3152, 20.2208, 26.4228, 37.0928, 56.2803, 90.9179, 153.667", \
          "15.8779, 18.6011, 23.0971, 30.3151, 41.5524, 60.789, 95.4724, 158.209", \
          "18.3568, 21.3687, 26.4243, 34.6942, 47.7539, 67.8847, 102.635, 165.425", \
          "21.8602, 25.0656, 30.5796, 39.8071, 54.7465, 78.0623, 113.955, 176.817", \
          "26.8115, 30.4278, 36.3032, 46.3042, 62.937, 89.6277, 130.82, 194.821", \
          "29.8106, 33.7627, 40.1056, 50.4022, 67.7636, 96.0549, 140.317, 207.37", \
          "33.1528, 37.5393, 44.4882, 55.3248, 73.3253, 103.093, 150.395, 222.624", \
          "36.9385, 41.7599, 49.4636, 61.2665, 79.8708, 110.98, 161.201, 238.966", \
          "41.1404, 46.55, 55.022, 68.05, 87.7317, 120.008, 172.972, 256.259" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.1235, 13.6928, 18.3163, 26.6237, 41.633, 68.8079, 118.019, 207.147", \
          "11.6317, 14.2188, 18.8497, 27.1823, 42.1871, 69.3702, 118.584, 207.72", \
          "12.2652, 14.9692, 19.6301, 27.985, 43.0088, 70.1913, 119.415, 208.559", \
          "13.0414, 15.8386, 20.7346, 29.1647, 44.2304, 71.4238, 120.659, 209.811", \
          "14.1206, 16.9938, 22.0414, 30.816, 46.0324, 73.2731, 122.525, 211.689", \
          "15.6495, 18.5785, 23.7622, 32.8135, 48.601, 76.0494, 125.323, 214.519", \
          "17.8004, 20.8838, 26.1738, 35.5065, 51.7782, 80.1385, 129.642, 218.865", \
          "20.5878, 24.0286, 29.7314, 39.3153, 56.0615, 85.3556, 136.277, 225.657", \
          "22.2159, 25.9192, 31.9543, 41.873, 58.8417, 88.5743, 140.348, 230.425", \
          "23.9678, 28.0441, 34.5103, 44.9219, 62.2081, 92.3511, 144.972, 236.373", \
          "25.8401, 30.3499, 37.4167, 48.4864, 66.3364, 96.8498, 150.293, 243.249", \
          "27.7365, 32.8304, 40.6178, 52.5312, 71.2915, 102.309, 156.511, 251" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.8525, 16.5979, 23.5233, 36.1464, 59.2957, 101.14, 176.901, 314.264", \
          "13.4349, 17.1831, 23.9625, 36.413, 59.3036, 101.064, 176.939, 314.256", \
          "14.6059, 18.2602, 25.0041, 37.2512, 59.7404, 101.119, 176.943, 314.198", \
          "16.4051, 20.154, 26.7405, 38.8588, 61.085, 101.9, 176.874, 314.164", \
          "18.1141, 22.5011, 29.7026, 41.7707, 63.6906, 103.903, 177.901, 314.245", \
          "20.2266, 24.9948, 33.1781, 46.4654, 68.3456, 108.052, 180.968, 315.262", \
          "22.9904, 28.0948, 36.8828, 51.7377, 75.599, 115.368, 187.425, 319.737", \
          "27.2084, 32.5107, 41.745, 57.6866, 84.3038, 126.971, 198.898, 329.603", \
          "30.2478, 35.513, 44.9454, 61.2232, 89.0211, 134.259, 207.157, 337.414", \
          "34.0661, 39.334, 48.6821, 65.4379, 94.1388, 141.807, 217.373, 347.599", \
          "38.1627, 44.1625, 53.6481, 70.5465, 99.929, 149.74, 229.723, 360.7", \
          "43.0558, 49.5124, 59.8024, 76.6959, 106.681, 158.241, 242.753, 377.057" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "14.5093, 19.8018, 29.3681, 46.7251, 78.1274, 134.96, 238.069, 424.702", \
          "14.7375, 19.9556, 29.493, 46.7338, 78.1353, 134.992, 238.058, 424.703", \
          "15.0713, 20.2348, 29.7538, 46.9579, 78.2167, 135.02, 238.07, 424.757", \
          "15.677, 20.844, 30.2195, 47.3811, 78.5596, 135.148, 238.073, 424.741", \
          "16.1189, 21.5454, 31.1265, 48.0965, 79.1742, 135.639, 238.181, 424.698", \
          "16.7766, 22.2616, 32.0771, 49.4837, 80.3007, 136.589, 238.907, 424.847", \
          "18.0129, 23.4522, 33.3835, 51.1168, 82.4303, 138.416, 240.474, 425.886", \
          "20.5191, 25.8133, 35.5654, 53.3759, 85.2948, 141.669, 243.327, 428.224", \
          "22.428, 27.7877, 37.3539, 55.0017, 87.0113, 143.986, 245.43, 430.132", \
          "24.8369, 30.2634, 39.8686, 57.2021, 89.2336, 146.55, 248.289, 432.652", \
          "27.9188, 33.4926, 43.1462, 60.3263, 91.9017, 149.455, 252.102, 435.942", \
          "31.6786, 37.4823, 47.4209, 64.5293, 95.6406, 153.104, 256.515, 440.349" \
          );
        }
      }
    }
  }
}
