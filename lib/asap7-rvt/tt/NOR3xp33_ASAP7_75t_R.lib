/* NOR3xp33_ASAP7_75t_R at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 720ddebd6af05191e382b23977ae7d55c891f7bad6be1ce6c31ac70d2b747bee
 */
library (opal_ring_NOR3xp33_ASAP7_75t_R_tt) {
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
  cell (NOR3xp33_ASAP7_75t_R) {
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
      capacitance : 0.536048;
      rise_capacitance : 0.536048;
      fall_capacitance : 0.355843;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.458989;
      rise_capacitance : 0.458989;
      fall_capacitance : 0.376102;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.453997;
      rise_capacitance : 0.453997;
      fall_capacitance : 0.428038;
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
          "13.1889, 16.8276, 23.2546, 34.7535, 55.5001, 92.9861, 160.839, 283.746", \
          "13.8663, 17.5283, 24.024, 35.5575, 56.3134, 93.8244, 161.691, 284.602", \
          "15.0645, 18.7387, 25.2744, 36.8562, 57.6534, 95.1884, 163.072, 285.988", \
          "16.2926, 20.5491, 27.3202, 38.9702, 59.8141, 97.382, 165.296, 288.226", \
          "17.7347, 22.436, 30.1495, 42.3639, 63.2753, 100.886, 168.834, 291.787", \
          "19.6304, 24.6826, 33.1871, 46.994, 68.8072, 106.472, 174.465, 297.454", \
          "22.4027, 27.6922, 36.818, 52.0511, 76.5858, 115.38, 183.416, 306.446", \
          "26.305, 32.1163, 41.6545, 58.0331, 85.1838, 128.532, 197.68, 320.743", \
          "28.5931, 34.8601, 44.8232, 61.6447, 89.9414, 135.76, 207.662, 330.814", \
          "31.1068, 37.9371, 48.6673, 65.8915, 95.1929, 143.361, 219.652, 343.497", \
          "33.8839, 41.3367, 52.9636, 70.9983, 101.145, 151.476, 232.278, 359.447", \
          "36.9316, 45.084, 57.7768, 77.1757, 108.079, 160.33, 245.488, 379.376" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.20014, 8.76347, 11.5337, 16.4749, 25.3697, 41.4581, 70.5859, 123.311", \
          "8.11525, 9.82126, 12.6069, 17.5673, 26.4913, 42.5746, 71.69, 124.416", \
          "9.06537, 11.0727, 14.2479, 19.2711, 28.2208, 44.3176, 73.4458, 126.162", \
          "10.1458, 12.4387, 16.1183, 21.8743, 30.9373, 47.0654, 76.2008, 128.943", \
          "11.5228, 14.0568, 18.2216, 24.8523, 35.112, 51.3977, 80.5611, 133.314", \
          "13.5058, 16.2105, 20.7733, 28.233, 40.0315, 58.1562, 87.4249, 140.233", \
          "16.2685, 19.3519, 24.221, 32.3688, 45.6328, 66.499, 98.2925, 151.179", \
          "19.759, 23.5136, 29.2203, 37.9688, 52.4614, 75.9518, 112.655, 168.469", \
          "21.8316, 25.9765, 32.2742, 41.6667, 56.6547, 81.3288, 120.463, 180.304", \
          "24.12, 28.7431, 35.7297, 46.0305, 61.616, 87.3552, 128.819, 193.102", \
          "26.6688, 31.8093, 39.5964, 50.9789, 67.6117, 94.2771, 137.923, 206.613", \
          "29.4475, 35.2565, 43.9005, 56.5254, 74.7962, 102.406, 148.043, 221.024" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "20.3311, 27.8141, 41.2723, 65.5097, 109.49, 189.177, 333.553, 595.067", \
          "20.7824, 28.0575, 41.2625, 65.5268, 109.498, 189.192, 333.549, 595.067", \
          "21.7688, 28.8629, 41.8604, 65.6863, 109.504, 189.174, 333.545, 595.055", \
          "23.445, 30.3252, 43.1985, 66.7374, 109.919, 189.154, 333.554, 595.033", \
          "25.3365, 32.9362, 45.6999, 68.9215, 111.525, 189.77, 333.56, 595.026", \
          "26.7609, 35.2139, 49.4495, 72.7623, 114.995, 192.234, 334.229, 595.046", \
          "29.1918, 37.872, 52.8767, 78.4975, 120.997, 197.618, 337.808, 595.683", \
          "33.2104, 41.9165, 57.3528, 84.3064, 129.908, 207.08, 345.997, 600.634", \
          "36.0144, 44.725, 60.2667, 87.7652, 134.915, 213.547, 352.468, 605.668", \
          "39.5846, 48.2993, 63.9268, 91.7551, 140.147, 221.258, 360.863, 612.97", \
          "43.3402, 52.7898, 68.3823, 96.5032, 145.93, 230.005, 371.309, 622.943", \
          "47.7978, 57.8752, 74.1336, 102.324, 152.472, 239.052, 383.755, 636.186" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.82134, 10.7462, 16.1147, 25.9447, 43.9683, 76.5209, 135.411, 242.179", \
          "8.48592, 11.3359, 16.5811, 26.2457, 44.0051, 76.5328, 135.416, 242.206", \
          "9.57121, 12.4261, 17.5839, 27.0894, 44.4891, 76.5687, 135.344, 242.211", \
          "10.4825, 13.8748, 19.3395, 28.7184, 45.9059, 77.3823, 135.545, 242.128", \
          "11.5005, 15.1823, 21.4436, 31.479, 48.5049, 79.5819, 136.684, 242.133", \
          "13.0124, 16.8463, 23.579, 34.8328, 52.9445, 83.7079, 140.092, 243.919", \
          "15.5883, 19.3686, 26.3186, 38.455, 58.5305, 90.7709, 146.49, 248.802", \
          "19.6719, 23.5504, 30.4363, 42.9928, 64.6471, 100.379, 157.632, 258.865", \
          "22.3529, 26.4931, 33.4049, 45.9191, 68.1357, 105.513, 165.321, 266.555", \
          "25.4606, 30.0191, 37.1735, 49.6548, 72.2638, 110.955, 173.969, 276.431", \
          "29.1217, 34.063, 41.8292, 54.3751, 76.9319, 116.786, 182.86, 288.686", \
          "33.6029, 38.8257, 47.2874, 60.3623, 82.9436, 123.462, 192.193, 303.268" \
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
          "14.1817, 17.7296, 24.1251, 35.576, 56.2877, 93.7676, 161.632, 284.552", \
          "14.8024, 18.393, 24.7929, 36.2713, 56.9917, 94.4771, 162.353, 285.275", \
          "15.7708, 19.3891, 25.8279, 37.3265, 58.0748, 95.5888, 163.468, 286.392", \
          "16.7796, 20.7755, 27.4404, 39.0074, 59.79, 97.3208, 165.221, 288.155", \
          "18.088, 22.3186, 29.5351, 41.5916, 62.4439, 100.022, 167.958, 290.907", \
          "19.8533, 24.3028, 31.9665, 44.9285, 66.5628, 104.229, 172.218, 295.226", \
          "22.4162, 27.0547, 35.1219, 48.9139, 72.1306, 110.827, 178.927, 302.001", \
          "25.8951, 31.0641, 39.4916, 54.0302, 78.779, 120.22, 189.465, 312.689", \
          "27.9091, 33.489, 42.4147, 57.2612, 82.7162, 125.571, 196.791, 320.164", \
          "30.1214, 36.2133, 45.8257, 61.1395, 87.2308, 131.468, 205.236, 329.525", \
          "32.5472, 39.2244, 49.6551, 65.862, 92.5169, 138.05, 214.4, 341.247", \
          "35.2243, 42.5615, 53.9272, 71.3679, 98.8304, 145.556, 224.438, 355.581" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.81859, 9.36348, 12.1237, 17.0693, 25.9934, 42.0938, 71.2358, 123.994", \
          "8.82197, 10.4225, 13.1921, 18.1468, 27.0751, 43.1731, 72.3209, 125.075", \
          "9.95267, 11.8272, 14.8659, 19.8597, 28.7987, 44.9085, 74.0534, 126.809", \
          "11.2211, 13.3738, 16.8953, 22.4958, 31.51, 47.6445, 76.7939, 129.567", \
          "12.7736, 15.1796, 19.1765, 25.6283, 35.7329, 51.978, 81.1532, 133.931", \
          "14.9015, 17.5042, 21.9148, 29.1854, 40.8051, 58.763, 88.0259, 140.85", \
          "17.9888, 20.8231, 25.5365, 33.5095, 46.5739, 67.2527, 98.8962, 151.797", \
          "21.9943, 25.4062, 30.7614, 39.2905, 53.5889, 76.8772, 113.392, 169.1", \
          "24.3752, 28.1439, 34.0269, 43.0704, 57.8768, 82.3409, 121.276, 180.957", \
          "27.0315, 31.2195, 37.7313, 47.5955, 62.9306, 88.4618, 129.719, 193.824", \
          "30.0043, 34.6631, 41.8732, 52.7601, 69.012, 95.479, 138.911, 207.41", \
          "33.3012, 38.4941, 46.5671, 58.6069, 76.3308, 103.702, 149.123, 221.907" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "20.4728, 27.816, 41.2372, 65.5297, 109.504, 189.19, 333.557, 595.064", \
          "20.7997, 28.0671, 41.2502, 65.5294, 109.478, 189.194, 333.555, 595.068", \
          "21.4035, 28.6362, 41.7695, 65.7117, 109.509, 189.164, 333.55, 595.059", \
          "22.5728, 29.5938, 42.6709, 66.5154, 109.939, 189.156, 333.555, 595.035", \
          "24.0491, 31.4027, 44.2897, 67.8719, 111.076, 189.786, 333.557, 595.026", \
          "25.1742, 33.1739, 46.8987, 70.3233, 113.259, 191.466, 334.237, 595.069", \
          "27.2639, 35.2943, 49.5239, 74.3038, 117.05, 194.878, 336.679, 595.749", \
          "30.9021, 38.7812, 53.2163, 78.7189, 123.226, 200.775, 341.912, 599.204", \
          "33.5749, 41.4434, 55.6538, 81.4455, 126.754, 205.002, 346.006, 602.474", \
          "37.0703, 44.8583, 59.0803, 84.8113, 130.731, 210.443, 351.227, 607.123", \
          "40.996, 49.1908, 63.2648, 88.9226, 135.296, 216.61, 357.855, 613.43", \
          "45.6313, 54.3106, 68.7697, 94.1768, 140.691, 223.296, 366.259, 621.672" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.09297, 12.0333, 17.4069, 27.254, 45.283, 77.9164, 137.102, 244.184", \
          "9.7042, 12.61, 17.8845, 27.5736, 45.3843, 77.9979, 136.995, 244.18", \
          "10.8014, 13.6763, 18.8761, 28.4095, 45.9366, 78.0142, 137.073, 244.181", \
          "11.9309, 15.2065, 20.6286, 30.0602, 47.3065, 78.9655, 137.264, 244.167", \
          "13.0947, 16.7243, 22.8567, 32.8375, 49.9126, 81.0945, 138.38, 244.18", \
          "14.6782, 18.5114, 25.1761, 36.3418, 54.342, 85.3255, 141.836, 245.879", \
          "17.1741, 21.0603, 28.0291, 40.0944, 60.1446, 92.3427, 148.291, 250.786", \
          "21.3099, 25.1832, 32.1358, 44.7171, 66.4398, 101.996, 159.312, 260.844", \
          "24.0785, 28.1153, 35.1199, 47.7084, 69.9628, 107.216, 167.026, 268.531", \
          "27.2976, 31.6265, 38.7928, 51.4064, 74.0289, 112.75, 175.728, 278.488", \
          "31.0311, 35.8625, 43.5148, 56.1485, 78.8854, 118.66, 184.732, 290.664", \
          "35.5039, 40.7023, 48.9663, 62.0504, 84.7993, 125.421, 194.202, 305.202" \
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
          "14.4483, 17.9918, 24.3909, 35.8462, 56.5573, 94.0445, 161.921, 284.853", \
          "14.9962, 18.5832, 24.9816, 36.4639, 57.1884, 94.679, 162.567, 285.502", \
          "15.8055, 19.4104, 25.8462, 37.3438, 58.0953, 95.6164, 163.506, 286.445", \
          "16.7053, 20.555, 27.1284, 38.6791, 59.4604, 97.0002, 164.911, 287.861", \
          "17.8768, 21.8431, 28.7733, 40.6669, 61.4946, 99.0708, 167.013, 289.974", \
          "19.4384, 23.5467, 30.7273, 43.171, 64.5592, 102.189, 170.168, 293.18", \
          "21.6727, 25.8588, 33.2524, 46.1853, 68.5597, 106.961, 175.008, 298.064", \
          "24.5746, 29.1658, 36.8272, 50.1566, 73.4082, 113.567, 182.52, 305.665", \
          "26.249, 31.1378, 39.2055, 52.7254, 76.368, 117.361, 187.726, 310.961", \
          "28.0835, 33.3431, 41.885, 55.855, 79.8357, 121.615, 193.567, 317.589", \
          "30.0495, 35.7967, 44.9422, 59.6223, 83.9969, 126.48, 199.971, 325.928", \
          "32.1872, 38.4625, 48.3523, 63.9267, 89.0571, 132.18, 207.116, 335.909" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.22468, 9.83439, 12.6723, 17.7029, 26.6964, 42.8521, 72.0273, 124.811", \
          "9.27655, 10.8885, 13.725, 18.7557, 27.7431, 43.9031, 73.094, 125.879", \
          "10.5503, 12.4056, 15.4143, 20.4587, 29.4566, 45.6213, 74.803, 127.592", \
          "11.9791, 14.1084, 17.5854, 23.1258, 32.1636, 48.3447, 77.5285, 130.326", \
          "13.6966, 16.0769, 20.0268, 26.4089, 36.4242, 52.6778, 81.886, 134.684", \
          "15.9716, 18.5647, 22.9355, 30.1337, 41.6463, 59.4907, 88.7689, 141.602", \
          "19.2793, 22.0222, 26.72, 34.6264, 47.5861, 68.1325, 99.6398, 152.55", \
          "23.6991, 26.9449, 32.1258, 40.5684, 54.7739, 77.9186, 114.274, 169.871", \
          "26.3491, 29.9219, 35.5807, 44.4207, 59.1451, 83.4716, 122.239, 181.754", \
          "29.3265, 33.2579, 39.5024, 49.0964, 64.2799, 89.68, 130.773, 194.697", \
          "32.6438, 37.0323, 43.9134, 54.4355, 70.4391, 96.7845, 140.05, 208.362", \
          "36.3634, 41.2202, 48.8752, 60.5049, 77.8747, 105.092, 150.35, 222.946" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "20.4658, 27.8365, 41.2169, 65.5309, 109.506, 189.192, 333.557, 595.062", \
          "20.6461, 27.9557, 41.2466, 65.5257, 109.471, 189.193, 333.556, 595.068", \
          "21.0224, 28.3205, 41.5539, 65.626, 109.509, 189.163, 333.55, 595.059", \
          "21.8258, 28.885, 42.1452, 66.1452, 109.799, 189.167, 333.557, 595.04", \
          "22.7948, 30.188, 43.1478, 67.0491, 110.541, 189.615, 333.549, 595.043", \
          "23.8017, 31.3858, 44.9657, 68.6494, 111.939, 190.696, 334.068, 595.071", \
          "25.2631, 33.041, 46.9219, 71.3842, 114.411, 192.937, 335.764, 595.617", \
          "28.0187, 35.668, 49.6461, 74.6496, 118.756, 196.815, 339.168, 598.048", \
          "30.2682, 37.7772, 51.5193, 76.7128, 121.356, 199.699, 341.828, 600.27", \
          "33.2103, 40.6474, 54.2544, 79.2212, 124.266, 203.631, 345.261, 603.304", \
          "36.7363, 44.3407, 57.7168, 82.5708, 127.709, 208.146, 349.751, 607.409", \
          "41.0952, 48.8271, 62.4487, 86.867, 131.926, 213.02, 355.777, 612.825" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.385, 13.3287, 18.6897, 28.5248, 46.5659, 79.1891, 138.334, 245.423", \
          "11.0034, 13.8929, 19.1755, 28.8417, 46.6406, 79.1837, 138.293, 245.4", \
          "12.0965, 14.9519, 20.163, 29.6892, 47.1636, 79.324, 138.337, 245.398", \
          "13.3495, 16.5971, 21.9086, 31.3339, 48.5726, 80.2506, 138.509, 245.43", \
          "14.6641, 18.2272, 24.2592, 34.1114, 51.2015, 82.4022, 139.69, 245.466", \
          "16.299, 20.14, 26.7071, 37.7388, 55.6257, 86.5963, 143.082, 247.084", \
          "18.792, 22.7154, 29.648, 41.6274, 61.505, 93.5814, 149.58, 251.999", \
          "22.8755, 26.8017, 33.7923, 46.3438, 67.9388, 103.435, 160.654, 262.129", \
          "25.7371, 29.675, 36.7429, 49.3494, 71.5438, 108.598, 168.269, 269.84", \
          "29.0267, 33.2803, 40.3929, 53.0231, 75.7201, 114.205, 177.044, 279.753", \
          "32.9264, 37.588, 45.0799, 57.7477, 80.4922, 120.17, 186.15, 291.894", \
          "37.4945, 42.5592, 50.6405, 63.5981, 86.4572, 126.985, 195.727, 306.46" \
          );
        }
      }
    }
  }
}
