/* NOR2xp33_ASAP7_75t_R at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 60dc68fdfba4d00451707cbd17ef14020830a06de72dcf12eb36a8095492a946
 */
library (opal_ring_NOR2xp33_ASAP7_75t_R_tt) {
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
  cell (NOR2xp33_ASAP7_75t_R) {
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
      capacitance : 0.308563;
      rise_capacitance : 0.300347;
      fall_capacitance : 0.308563;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.330823;
      rise_capacitance : 0.330823;
      fall_capacitance : 0.278583;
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
          "10.4969, 14.0332, 20.3734, 31.825, 52.5524, 90.0909, 158.084, 281.236", \
          "11.2242, 14.7689, 21.1169, 32.5878, 53.3214, 90.865, 158.861, 282.019", \
          "12.157, 15.8992, 22.2777, 33.7681, 54.5056, 92.0578, 160.058, 283.22", \
          "13.2241, 17.2622, 24.0467, 35.5724, 56.3417, 93.8989, 161.898, 285.068", \
          "14.5615, 18.869, 26.1587, 38.3164, 59.1485, 96.7408, 164.781, 287.963", \
          "16.3823, 20.9189, 28.695, 41.7728, 63.4873, 101.164, 169.25, 292.48", \
          "18.9969, 23.773, 31.9653, 45.9119, 69.2933, 108.072, 176.267, 299.55", \
          "22.2847, 27.8068, 36.5147, 51.2279, 76.2049, 117.886, 187.272, 310.701", \
          "24.1702, 30.2158, 39.542, 54.5942, 80.2937, 123.456, 194.897, 318.487", \
          "26.192, 32.8566, 42.9612, 58.6205, 84.9877, 129.577, 203.717, 328.232", \
          "28.3374, 35.7594, 46.8088, 63.5037, 90.4762, 136.423, 213.256, 340.425", \
          "30.5926, 38.8538, 51.0485, 69.1021, 97.0267, 144.206, 223.672, 355.352" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.2952, 13.3471, 18.8136, 28.6446, 46.4003, 78.5366, 136.728, 242.141", \
          "11.3343, 14.3908, 19.8735, 29.702, 47.4648, 79.608, 137.803, 243.216", \
          "12.8209, 16.0754, 21.5519, 31.4039, 49.1817, 81.3185, 139.521, 244.932", \
          "14.4813, 18.2593, 24.2404, 34.1191, 51.9068, 84.0568, 142.261, 247.678", \
          "16.4014, 20.6953, 27.6103, 38.3935, 56.2299, 88.3966, 146.619, 252.041", \
          "18.8459, 23.5921, 31.4228, 43.8731, 63.0554, 95.2844, 153.525, 258.953", \
          "22.2957, 27.3896, 35.9946, 50.0607, 72.2225, 106.178, 164.474, 269.926", \
          "27.2477, 32.8367, 42.0173, 57.4775, 82.5483, 121.662, 181.816, 287.34", \
          "30.2667, 36.3716, 45.9276, 61.9575, 88.3645, 130.161, 193.91, 299.56", \
          "33.6721, 40.3963, 50.6976, 67.205, 94.8224, 139.228, 207.817, 314.921", \
          "37.5949, 44.9687, 56.2316, 73.488, 102.166, 149.027, 222.487, 334.201", \
          "41.9506, 50.1486, 62.5689, 81.1212, 110.709, 159.828, 238.066, 357.858" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.1685, 22.6231, 36.0388, 60.4723, 104.847, 185.24, 330.828, 594.565", \
          "15.4985, 22.9134, 36.2309, 60.527, 104.875, 185.235, 330.834, 594.539", \
          "16.1281, 23.4591, 36.7208, 60.8512, 104.859, 185.241, 330.833, 594.525", \
          "17.2352, 24.4375, 37.613, 61.6206, 105.31, 185.25, 330.822, 594.543", \
          "18.2442, 26.0544, 39.2275, 62.9987, 106.485, 185.859, 330.795, 594.567", \
          "19.6104, 27.6617, 41.6412, 65.4796, 108.779, 187.605, 331.544, 594.551", \
          "21.681, 29.8551, 44.3741, 69.3779, 112.611, 191.126, 334.083, 595.256", \
          "25.4378, 33.4992, 48.1057, 74.0084, 118.864, 197.165, 339.496, 598.864", \
          "28.1581, 36.1628, 50.6369, 76.9009, 122.721, 201.472, 343.618, 602.279", \
          "31.4954, 39.5608, 53.9512, 80.2563, 126.879, 207.083, 349.014, 607.001", \
          "35.4566, 43.8843, 58.2327, 84.4922, 131.612, 213.729, 355.769, 613.494", \
          "40.206, 49.065, 63.9283, 89.7256, 137.106, 220.797, 364.527, 621.9" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "13.3852, 19.31, 30.1851, 49.9816, 85.872, 150.818, 268.464, 481.615", \
          "13.9183, 19.7681, 30.4844, 50.0323, 85.8589, 150.782, 268.46, 481.612", \
          "15.0008, 20.7487, 31.2622, 50.5614, 85.9304, 150.817, 268.434, 481.606", \
          "16.7251, 22.4976, 32.8725, 51.8272, 86.6857, 150.854, 268.488, 481.605", \
          "18.4176, 24.9841, 35.6536, 54.4568, 88.706, 151.864, 268.439, 481.622", \
          "20.3831, 27.5166, 39.5027, 58.8628, 92.8111, 154.935, 269.712, 481.609", \
          "22.9579, 30.5539, 43.6174, 65.195, 99.7767, 161.331, 274.255, 482.847", \
          "27.0169, 34.7296, 48.4907, 72.0074, 110.158, 172.397, 283.997, 489.245", \
          "29.8282, 37.5753, 51.4834, 75.7581, 115.811, 180.173, 291.622, 495.332", \
          "33.3165, 41.1754, 55.1571, 79.8847, 121.68, 189.333, 301.421, 503.997", \
          "37.4241, 45.6968, 59.7527, 84.8036, 128.064, 199.209, 313.861, 515.694", \
          "42.2859, 51.2338, 65.4472, 90.7597, 135.084, 209.455, 328.806, 531.163" \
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
          "10.6671, 14.2512, 20.6245, 32.099, 52.8429, 90.3829, 158.373, 281.518", \
          "11.5601, 15.1681, 21.5691, 33.065, 53.8034, 91.3553, 159.352, 282.501", \
          "12.8093, 16.6421, 23.0892, 34.6012, 55.3621, 92.9173, 160.916, 284.071", \
          "14.0714, 18.5343, 25.4861, 37.0388, 57.8302, 95.3914, 163.407, 286.569", \
          "15.5416, 20.5427, 28.5361, 40.9101, 61.7505, 99.347, 167.363, 290.538", \
          "17.491, 22.9115, 31.8439, 46.0276, 67.9586, 105.599, 173.647, 296.845", \
          "20.3494, 26.052, 35.7513, 51.6228, 76.6517, 115.523, 183.632, 306.844", \
          "24.0501, 30.5981, 40.8745, 58.1551, 86.2555, 130.225, 199.432, 322.705", \
          "26.152, 33.3358, 44.2042, 62.0472, 91.537, 138.36, 210.46, 333.841", \
          "28.4607, 36.3661, 48.2072, 66.5875, 97.3226, 146.9, 223.879, 347.857", \
          "30.9072, 39.6716, 52.6419, 71.9989, 103.812, 155.985, 238.134, 365.466", \
          "33.5388, 43.2294, 57.5548, 78.534, 111.29, 165.824, 253.044, 387.458" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.75034, 12.8462, 18.3234, 28.1665, 45.9223, 78.0573, 136.244, 241.659", \
          "10.7518, 13.8757, 19.4005, 29.2444, 47.0044, 79.1536, 137.349, 242.765", \
          "12.0572, 15.5177, 21.0527, 30.9403, 48.734, 80.8812, 139.083, 244.498", \
          "13.4321, 17.4675, 23.6832, 33.6276, 51.4464, 83.614, 141.834, 247.257", \
          "15.0464, 19.6178, 26.8201, 37.8507, 55.7411, 87.9463, 146.186, 251.619", \
          "17.2124, 22.2115, 30.3417, 43.1031, 62.5238, 94.8076, 153.08, 258.525", \
          "20.4453, 25.7218, 34.6045, 49.0099, 71.4888, 105.656, 164.002, 269.488", \
          "24.8991, 30.9019, 40.3405, 56.1151, 81.5454, 120.972, 181.306, 286.875", \
          "27.5664, 34.1578, 44.1259, 60.4447, 87.2084, 129.349, 193.373, 299.079", \
          "30.6391, 37.8836, 48.7391, 65.5467, 93.513, 138.284, 207.179, 314.421", \
          "34.0616, 42.1034, 53.9927, 71.6976, 100.7, 147.935, 221.735, 333.676", \
          "37.9582, 46.9042, 60.0049, 79.1893, 109.092, 158.585, 237.186, 357.275" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "15.1241, 22.5611, 36.056, 60.4916, 104.857, 185.242, 330.831, 594.565", \
          "15.6496, 22.9847, 36.2305, 60.5294, 104.867, 185.224, 330.833, 594.547", \
          "16.782, 23.8328, 36.9444, 60.8789, 104.847, 185.243, 330.831, 594.526", \
          "18.5766, 25.5984, 38.4314, 62.0277, 105.442, 185.226, 330.792, 594.559", \
          "20.0496, 28.1981, 41.0887, 64.4815, 107.25, 185.943, 330.835, 594.564", \
          "21.7663, 30.4634, 45.0964, 68.6489, 111.037, 188.642, 331.56, 594.561", \
          "24.5751, 33.4844, 49.0035, 74.8857, 117.555, 194.474, 335.409, 595.174", \
          "28.998, 38.0004, 54.0192, 81.6587, 127.553, 204.843, 344.296, 600.443", \
          "32.1765, 41.1064, 57.1707, 85.5172, 133.349, 212.063, 351.329, 605.851", \
          "35.8486, 45.1549, 61.1998, 89.9493, 139.429, 220.739, 360.555, 613.682", \
          "40.0281, 50.0297, 66.1157, 95.2093, 145.963, 230.875, 372.146, 624.562", \
          "44.9226, 55.616, 72.5216, 101.587, 153.406, 241.43, 386.136, 638.942" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.6325, 17.5476, 28.5136, 48.3302, 84.1552, 149.056, 266.665, 479.796", \
          "12.1903, 17.9992, 28.7354, 48.3378, 84.1033, 149.056, 266.67, 479.791", \
          "13.2576, 18.9627, 29.4624, 48.7511, 84.1689, 149.088, 266.695, 479.814", \
          "14.9614, 20.7447, 31.0409, 49.9848, 84.8435, 149.09, 266.723, 479.781", \
          "16.3825, 23.1731, 33.8486, 52.5771, 86.8306, 150.008, 266.697, 479.822", \
          "18.1629, 25.4395, 37.6362, 57.0303, 90.9151, 153.086, 267.886, 479.785", \
          "20.7259, 28.3033, 41.4592, 63.1894, 97.9277, 159.384, 272.359, 481", \
          "24.8646, 32.4569, 46.2659, 69.7739, 108.176, 170.483, 282.04, 487.279", \
          "27.7428, 35.3957, 49.2233, 73.4, 113.668, 178.222, 289.631, 493.376", \
          "31.1497, 39.0218, 52.8692, 77.6342, 119.52, 187.421, 299.44, 501.995", \
          "35.178, 43.6018, 57.5196, 82.5325, 125.749, 197.192, 311.873, 513.708", \
          "39.8241, 49.0136, 63.306, 88.423, 132.749, 207.232, 326.878, 529.162" \
          );
        }
      }
    }
  }
}
