/* NAND3xp33_ASAP7_75t_L at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : c43e3cec7419fbf9df524c681dff010f328274048dc490388de2e63eabca10df
 */
library (opal_ring_NAND3xp33_ASAP7_75t_L_tt) {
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
  cell (NAND3xp33_ASAP7_75t_L) {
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
      capacitance : 0.514243;
      rise_capacitance : 0.409243;
      fall_capacitance : 0.514243;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.448113;
      rise_capacitance : 0.418004;
      fall_capacitance : 0.448113;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.476647;
      rise_capacitance : 0.476647;
      fall_capacitance : 0.444634;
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
          "6.71189, 8.27163, 11.0247, 15.9181, 24.6949, 40.5017, 69.0945, 120.875", \
          "7.43546, 9.14609, 11.9168, 16.8424, 25.6232, 41.4266, 70.0367, 121.821", \
          "8.16866, 10.1324, 13.2816, 18.2574, 27.0805, 42.8912, 71.4929, 123.298", \
          "9.06389, 11.2297, 14.7896, 20.4226, 29.3616, 45.238, 73.8386, 125.651", \
          "10.3002, 12.6145, 16.5135, 22.8868, 32.8832, 48.9139, 77.5817, 129.397", \
          "12.0585, 14.6029, 18.7344, 25.7198, 36.9901, 54.6186, 83.4252, 135.283", \
          "14.3165, 17.2661, 21.9217, 29.3462, 41.7368, 61.6445, 92.6058, 144.609", \
          "17.2198, 20.6946, 26.1182, 34.5084, 47.7473, 69.7008, 104.782, 159.284", \
          "18.977, 22.7407, 28.6428, 37.6855, 51.5926, 74.3891, 111.42, 169.326", \
          "20.944, 25.0909, 31.5062, 41.3048, 56.1926, 79.744, 118.587, 180.205", \
          "23.1708, 27.7298, 34.7293, 45.3922, 61.4305, 86.0269, 126.497, 191.71", \
          "25.7153, 30.6957, 38.4183, 50.0219, 67.398, 93.5582, 135.42, 204.044" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "7.99257, 10.0683, 13.7504, 20.3391, 32.1148, 53.4602, 92.0598, 161.976", \
          "8.62817, 10.7356, 14.4395, 21.05, 32.8652, 54.1859, 92.7943, 162.703", \
          "9.19484, 11.6374, 15.5582, 22.1717, 34.024, 55.3824, 93.9923, 163.929", \
          "9.89678, 12.5442, 16.949, 24.0138, 35.9178, 57.288, 95.9105, 165.852", \
          "10.8713, 13.6693, 18.4393, 26.3053, 38.8794, 60.3153, 98.964, 168.909", \
          "12.2643, 15.2624, 20.2871, 28.8149, 42.7888, 65.0969, 103.791, 173.756", \
          "13.9636, 17.3772, 22.8717, 31.8717, 47.0649, 71.7925, 111.478, 181.489", \
          "15.9765, 19.916, 26.1943, 36.0892, 52.188, 79.1883, 122.854, 193.723", \
          "17.095, 21.3512, 28.104, 38.6567, 55.3371, 83.29, 129.132, 202.292", \
          "18.2762, 22.9043, 30.1889, 41.5175, 59.1062, 87.8538, 135.735, 212.676", \
          "19.5376, 24.539, 32.431, 44.6275, 63.4012, 93.0652, 142.787, 223.721", \
          "20.8222, 26.2764, 34.8435, 48.0171, 68.1486, 99.2248, 150.517, 235.264" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.52102, 11.7262, 17.4981, 28.2805, 47.7027, 83.0748, 147.053, 263.041", \
          "9.14095, 12.2573, 18.0151, 28.5841, 47.8097, 83.0357, 147.069, 263.014", \
          "10.2631, 13.2869, 18.8898, 29.3299, 48.325, 83.1061, 147.105, 263.04", \
          "11.287, 14.8336, 20.5115, 30.8081, 49.5169, 83.9861, 147.233, 263.052", \
          "12.6492, 16.3914, 22.8181, 33.3791, 51.8385, 85.9238, 148.375, 263.132", \
          "14.6711, 18.5507, 25.4133, 37.0626, 55.8309, 89.5118, 151.372, 264.796", \
          "18.0255, 21.8934, 28.929, 41.1708, 61.8327, 95.723, 156.99, 269.197", \
          "22.7897, 27.1208, 34.2827, 46.9291, 68.9987, 105.673, 166.616, 277.775", \
          "25.8933, 30.4544, 37.9708, 50.7578, 73.2859, 111.372, 173.704, 284.366", \
          "29.6001, 34.5433, 42.4974, 55.522, 78.3312, 117.697, 182.65, 292.945", \
          "33.9873, 39.2824, 47.8391, 61.4045, 84.4282, 124.784, 192.578, 304.009", \
          "39.2412, 45.0769, 54.1255, 68.6705, 91.9767, 133.092, 203.444, 318.258" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.608, 16.9047, 24.7701, 39.2099, 65.3974, 112.853, 198.801, 354.489", \
          "13.1392, 17.3819, 25.1369, 39.3768, 65.3785, 112.8, 198.77, 354.438", \
          "14.0351, 18.2425, 25.9153, 39.9621, 65.7079, 112.831, 198.784, 354.481", \
          "15.1274, 19.6332, 27.2465, 41.1714, 66.6651, 113.308, 198.804, 354.492", \
          "16.0136, 20.872, 29.3784, 43.2856, 68.6266, 114.796, 199.37, 354.492", \
          "17.7411, 22.6, 31.2829, 46.4875, 71.8193, 117.809, 201.537, 355.065", \
          "20.8641, 25.5819, 34.2285, 49.7504, 76.7948, 122.891, 206.148, 358.125", \
          "25.3251, 30.4973, 39.1214, 54.6607, 82.5015, 130.625, 214.265, 365.258", \
          "28.2498, 33.6226, 42.6703, 58.1651, 86.1789, 135.305, 219.786, 370.804", \
          "31.8596, 37.4389, 46.8825, 62.5718, 90.5843, 140.4, 226.609, 378.004", \
          "36.1788, 42.0702, 51.9014, 68.177, 96.162, 146.53, 234.584, 386.89", \
          "41.4349, 47.6211, 57.966, 74.8907, 103.269, 153.769, 243.311, 397.788" \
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
          "7.45418, 8.98242, 11.6936, 16.5526, 25.3045, 41.136, 69.7606, 121.604", \
          "8.27698, 9.85041, 12.5799, 17.4701, 26.2404, 42.0549, 70.6789, 122.533", \
          "9.17109, 11.0007, 13.9869, 18.8964, 27.6952, 43.5173, 72.1445, 124.005", \
          "10.216, 12.2602, 15.6544, 21.1215, 29.9982, 45.8517, 74.4882, 126.352", \
          "11.5866, 13.7976, 17.5587, 23.7409, 33.5606, 49.5393, 78.2252, 130.09", \
          "13.5729, 15.9235, 19.9442, 26.7451, 37.8268, 55.2841, 84.0785, 135.987", \
          "16.2116, 18.9072, 23.3099, 30.5638, 42.75, 62.4708, 93.2754, 145.318", \
          "19.6644, 22.8064, 27.8845, 35.9274, 48.9638, 70.7077, 105.596, 160.006", \
          "21.7728, 25.1777, 30.6484, 39.2934, 52.8886, 75.4845, 112.32, 170.071", \
          "24.22, 27.8901, 33.8501, 43.152, 57.6264, 80.9505, 119.576, 181.03", \
          "26.988, 31.033, 37.4607, 47.5312, 63.0808, 87.3385, 127.592, 192.622", \
          "30.1956, 34.6035, 41.6243, 52.554, 69.3176, 95.0018, 136.632, 205.046" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.5605, 10.601, 14.2293, 20.8098, 32.5693, 53.8936, 92.4868, 162.402", \
          "8.97723, 11.0517, 14.7102, 21.2875, 33.083, 54.3838, 92.9889, 162.893", \
          "9.34609, 11.6012, 15.4305, 22.0098, 33.8364, 55.1759, 93.7695, 163.702", \
          "9.87065, 12.2125, 16.2596, 23.1667, 35.026, 56.3759, 95.009, 164.937", \
          "10.6477, 13.0748, 17.2949, 24.5484, 36.8678, 58.2717, 96.9187, 166.88", \
          "11.7134, 14.3422, 18.7071, 26.2652, 39.2151, 61.2327, 99.9474, 169.923", \
          "12.9759, 15.9481, 20.7627, 28.6383, 42.1704, 65.2902, 104.69, 174.728", \
          "14.3707, 17.8318, 23.3337, 32.0215, 46.1277, 70.2936, 111.602, 182.329", \
          "15.0935, 18.8568, 24.7861, 34.053, 48.7154, 73.328, 115.618, 187.636", \
          "15.8249, 19.898, 26.3217, 36.2651, 51.7427, 76.9064, 120.125, 193.907", \
          "16.5455, 20.9694, 27.9418, 38.668, 55.1554, 81.1584, 125.246, 200.783", \
          "17.2038, 22.0241, 29.5961, 41.2171, 58.8734, 86.258, 131.181, 208.452" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "10.0219, 13.2364, 19.1063, 29.738, 49.3353, 84.8212, 149.038, 265.466", \
          "10.5959, 13.7358, 19.4961, 30.0969, 49.4332, 84.8336, 149.087, 265.457", \
          "11.6426, 14.733, 20.442, 30.8087, 49.9533, 84.9583, 149.066, 265.403", \
          "12.9133, 16.354, 22.0734, 32.3514, 51.2344, 85.7608, 149.218, 265.382", \
          "14.383, 18.0847, 24.4737, 34.8214, 53.5508, 87.7364, 150.347, 265.591", \
          "16.5042, 20.4022, 27.2238, 38.6043, 57.4595, 91.2952, 153.371, 267.181", \
          "19.8196, 23.7292, 30.8579, 43.0912, 63.5991, 97.4357, 159.02, 271.607", \
          "24.8134, 29.0674, 36.1991, 48.8746, 70.7959, 107.471, 168.564, 280.271", \
          "28.094, 32.5363, 39.8889, 52.5871, 75.2131, 113.331, 175.626, 286.858", \
          "31.886, 36.6228, 44.5343, 57.43, 80.2055, 119.65, 184.649, 295.34", \
          "36.5633, 41.6482, 49.9299, 63.3136, 86.3201, 126.865, 194.663, 306.435", \
          "41.9643, 47.5031, 56.3332, 70.656, 94.0135, 135.08, 205.54, 320.667" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.5611, 16.9026, 24.7902, 39.2378, 65.37, 112.84, 198.802, 354.487", \
          "12.8965, 17.2129, 25.0546, 39.3998, 65.4012, 112.802, 198.764, 354.443", \
          "13.4972, 17.719, 25.5041, 39.7523, 65.7027, 112.847, 198.789, 354.478", \
          "14.2696, 18.6581, 26.2855, 40.4034, 66.206, 113.185, 198.797, 354.49", \
          "15.0647, 19.5615, 27.7203, 41.6184, 67.2131, 114.007, 199.286, 354.475", \
          "16.6228, 21.0743, 29.1987, 43.7428, 69.0732, 115.622, 200.464, 354.998", \
          "19.5342, 23.84, 31.7702, 46.2944, 72.3462, 118.458, 202.794, 356.657", \
          "24.0516, 28.4988, 36.3409, 50.5688, 76.7535, 123.525, 207.171, 360.358", \
          "27.0553, 31.6508, 39.6798, 53.8114, 79.7909, 126.821, 210.454, 363.176", \
          "30.8607, 35.4944, 43.6232, 57.912, 83.6351, 130.81, 214.944, 366.947", \
          "35.2723, 40.1515, 48.5741, 63.098, 88.7742, 135.701, 220.56, 372.087", \
          "40.5554, 45.8741, 54.495, 69.4545, 95.2097, 141.913, 226.966, 378.883" \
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
          "8.0676, 9.61523, 12.3631, 17.2728, 26.0393, 41.8916, 70.5336, 122.387", \
          "8.94387, 10.4984, 13.2512, 18.1613, 26.9619, 42.8038, 71.4276, 123.301", \
          "9.98767, 11.7662, 14.677, 19.5938, 28.4117, 44.2629, 72.9036, 124.766", \
          "11.1857, 13.1803, 16.4997, 21.8689, 30.7316, 46.5827, 75.2447, 127.108", \
          "12.6965, 14.8713, 18.5576, 24.6333, 34.3357, 50.2794, 78.974, 130.838", \
          "14.8443, 17.1327, 21.098, 27.802, 38.7467, 56.0612, 84.8364, 136.749", \
          "17.8114, 20.3696, 24.6114, 31.7836, 43.8359, 63.3999, 94.0581, 146.085", \
          "21.7418, 24.6834, 29.5198, 37.3299, 50.2274, 71.8052, 106.511, 160.795", \
          "24.178, 27.3491, 32.5387, 40.8757, 54.2484, 76.6699, 113.318, 170.892", \
          "27.0062, 30.4159, 36.0099, 44.9646, 59.0926, 82.2346, 120.666, 181.924", \
          "30.3261, 33.9903, 40.0278, 49.6354, 64.761, 88.7281, 128.775, 193.6", \
          "34.184, 38.1872, 44.6668, 55.0326, 71.2703, 96.5242, 137.935, 206.111" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.81035, 10.8536, 14.4909, 21.0608, 32.8244, 54.141, 92.734, 162.651", \
          "9.12707, 11.1844, 14.8405, 21.4165, 33.213, 54.51, 93.1184, 163.022", \
          "9.41558, 11.579, 15.3302, 21.9041, 33.7275, 55.0643, 93.654, 163.587", \
          "9.78623, 11.9956, 15.8692, 22.635, 34.4674, 55.8146, 94.4525, 164.376", \
          "10.2885, 12.5244, 16.4839, 23.4311, 35.5627, 56.9249, 95.5807, 165.516", \
          "10.9191, 13.2816, 17.3098, 24.4175, 36.8618, 58.6149, 97.2613, 167.234", \
          "11.5901, 14.169, 18.4816, 25.7612, 38.4775, 60.8053, 99.922, 169.888", \
          "12.1799, 15.1338, 19.9186, 27.7021, 40.7556, 63.5658, 103.681, 174.085", \
          "12.3718, 15.5709, 20.6695, 28.8407, 42.2849, 65.3037, 105.864, 177.071", \
          "12.4276, 15.9264, 21.4325, 30.0906, 44.0429, 67.4124, 108.368, 180.476", \
          "12.3338, 16.1491, 22.1199, 31.4043, 45.994, 69.9776, 111.288, 184.224", \
          "12.0574, 16.185, 22.7059, 32.6892, 48.1504, 72.947, 114.787, 188.459" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "11.604, 14.7782, 20.611, 31.3363, 50.8379, 86.2073, 150.536, 266.947", \
          "12.1764, 15.2746, 21.102, 31.6177, 50.8502, 86.266, 150.535, 266.948", \
          "13.1629, 16.2869, 21.9795, 32.4238, 51.4187, 86.4281, 150.471, 266.921", \
          "14.6317, 17.8729, 23.4854, 33.8102, 52.6718, 87.1849, 150.641, 266.908", \
          "16.2612, 19.8639, 25.978, 36.4177, 54.9849, 89.1666, 151.85, 267.094", \
          "18.4548, 22.288, 28.8859, 40.2917, 58.997, 92.8357, 154.802, 268.636", \
          "21.8394, 25.6944, 32.6685, 44.7259, 65.1915, 98.9843, 160.476, 273.081", \
          "27.044, 31.071, 38.1299, 50.7051, 72.6214, 108.956, 170.133, 281.813", \
          "30.3901, 34.7345, 41.9712, 54.6162, 76.9724, 114.944, 177.201, 288.397", \
          "34.4161, 38.9707, 46.6548, 59.4001, 82.1486, 121.405, 186.162, 296.825", \
          "39.2746, 44.1634, 52.2165, 65.2984, 88.2909, 128.58, 196.302, 307.958", \
          "45.0676, 50.2963, 58.8761, 72.747, 95.7591, 136.852, 207.136, 322.227" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "12.4697, 16.8339, 24.7765, 39.2403, 65.3588, 112.832, 198.801, 354.485", \
          "12.6454, 17.0009, 24.9026, 39.322, 65.405, 112.808, 198.759, 354.446", \
          "13.0294, 17.3, 25.1588, 39.5083, 65.5872, 112.849, 198.791, 354.476", \
          "13.5131, 17.8688, 25.6027, 39.8495, 65.8681, 113.052, 198.787, 354.485", \
          "14.0215, 18.4859, 26.4764, 40.6225, 66.4084, 113.55, 199.075, 354.447", \
          "15.1801, 19.4895, 27.5032, 41.931, 67.5902, 114.347, 199.785, 354.778", \
          "17.4282, 21.6454, 29.353, 43.6648, 69.6113, 116.123, 201.105, 355.862", \
          "21.3662, 25.4839, 33.039, 46.8764, 72.6463, 119.474, 203.68, 357.859", \
          "24.1438, 28.3207, 35.8866, 49.4691, 74.8802, 121.662, 205.833, 359.457", \
          "27.7947, 31.8969, 39.4118, 53.0042, 77.9794, 124.455, 208.823, 361.73", \
          "32.2878, 36.5028, 43.9305, 57.5403, 82.1306, 128.056, 212.515, 364.862", \
          "37.7151, 42.0194, 49.6794, 63.1417, 87.5899, 133.032, 217.111, 369.401" \
          );
        }
      }
    }
  }
}
