/* NOR3xp33_ASAP7_75t_L at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : bd4f09fd5f478b8097db5b194195e11c55518002375fcfdb649db037d27bf078
 */
library (opal_ring_NOR3xp33_ASAP7_75t_L_tt) {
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
  cell (NOR3xp33_ASAP7_75t_L) {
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
      capacitance : 0.558319;
      rise_capacitance : 0.558319;
      fall_capacitance : 0.376;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48827;
      rise_capacitance : 0.48827;
      fall_capacitance : 0.398843;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.482879;
      rise_capacitance : 0.482879;
      fall_capacitance : 0.45783;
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
          "10.3294, 13.2101, 18.3137, 27.3716, 43.6169, 72.9448, 126.057, 222.22", \
          "10.9005, 13.797, 18.9401, 28.0195, 44.2871, 73.6636, 126.784, 222.959", \
          "11.7102, 14.8406, 19.9719, 29.1025, 45.4293, 74.8074, 127.952, 224.134", \
          "12.5433, 15.9989, 21.707, 30.8794, 47.2376, 76.664, 129.833, 226.013", \
          "13.7065, 17.3699, 23.5637, 33.7092, 50.1853, 79.6454, 132.825, 229.039", \
          "15.5053, 19.2787, 25.8464, 36.894, 54.8276, 84.4092, 137.621, 233.863", \
          "18.062, 22.1572, 28.9643, 40.7154, 60.3385, 91.9578, 145.268, 241.52", \
          "21.4965, 26.0757, 33.5566, 45.8222, 66.7982, 101.602, 157.417, 253.738", \
          "23.6415, 28.5139, 36.4372, 49.1979, 70.6709, 106.872, 165.556, 262.333", \
          "26.1395, 31.3487, 39.7621, 53.2461, 75.2161, 112.635, 174.182, 273.171", \
          "29.0648, 34.6439, 43.6235, 57.9016, 80.686, 119.103, 183.331, 286.654", \
          "32.4602, 38.5006, 48.0946, 63.2698, 87.3039, 126.587, 193.192, 301.84" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "5.99186, 7.30408, 9.62254, 13.7548, 21.216, 34.6119, 58.8727, 102.811", \
          "6.56811, 8.07889, 10.4715, 14.6271, 22.0892, 35.491, 59.7558, 103.69", \
          "7.17612, 8.87327, 11.627, 15.9759, 23.4465, 36.8849, 61.1463, 105.106", \
          "7.92063, 9.77676, 12.8517, 17.8034, 25.5976, 39.0483, 63.3577, 107.313", \
          "8.9551, 10.9307, 14.2709, 19.7881, 28.6125, 42.5042, 66.8355, 110.817", \
          "10.2074, 12.5023, 16.1276, 22.0949, 31.9108, 47.5246, 72.3192, 116.317", \
          "11.6343, 14.3643, 18.5963, 25.1228, 35.7538, 53.1482, 80.6719, 125.059", \
          "13.1731, 16.4564, 21.5131, 29.1473, 40.7363, 59.6423, 90.3976, 138.739", \
          "13.9576, 17.5694, 23.0842, 31.421, 43.9052, 63.4716, 95.7095, 147.039", \
          "14.703, 18.6637, 24.7771, 33.9019, 47.4164, 67.9074, 101.476, 155.718", \
          "15.3592, 19.7688, 26.4688, 36.4937, 51.2457, 73.1605, 107.901, 164.903", \
          "15.9036, 20.7197, 28.176, 39.2279, 55.3774, 79.0822, 115.257, 174.774" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "17.2732, 23.308, 34.3479, 54.3894, 90.7517, 156.501, 275.738, 491.661", \
          "17.7638, 23.7279, 34.5594, 54.4205, 90.7079, 156.526, 275.741, 491.646", \
          "18.7002, 24.509, 35.2304, 54.8524, 90.7947, 156.516, 275.749, 491.658", \
          "20.2318, 25.9755, 36.5564, 55.9948, 91.4911, 156.619, 275.716, 491.667", \
          "21.551, 28.2873, 38.7735, 58.0546, 93.2135, 157.651, 275.785, 491.661", \
          "23.1471, 29.9161, 41.8731, 61.4021, 96.4228, 160.317, 277.216, 491.661", \
          "25.6968, 32.6917, 44.8079, 66.1279, 101.635, 165.324, 281.211, 493.364", \
          "30.1115, 37.0644, 49.332, 71.284, 109.276, 173.464, 288.949, 499.18", \
          "32.7797, 40.0298, 52.4022, 74.5375, 113.329, 179.111, 294.644, 504.268", \
          "36.0387, 43.6149, 56.3623, 78.5473, 117.918, 185.859, 301.808, 511.142", \
          "39.9304, 47.7947, 61.0946, 83.5351, 123.341, 192.791, 310.638, 520.142", \
          "44.6851, 52.8702, 66.8029, 89.7754, 129.853, 200.473, 321.53, 531.5" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.84402, 9.35232, 13.9224, 22.3146, 37.7458, 65.6676, 116.243, 207.847", \
          "7.44013, 9.88455, 14.4002, 22.6721, 37.8382, 65.6745, 116.215, 207.876", \
          "8.18106, 10.8246, 15.2832, 23.4533, 38.4642, 65.8839, 116.194, 207.846", \
          "8.95372, 11.8272, 16.7465, 24.8638, 39.6828, 66.8149, 116.55, 207.81", \
          "10.1159, 13.1015, 18.295, 27.1594, 41.9269, 68.8175, 117.965, 208.142", \
          "12.1314, 15.0808, 20.4146, 29.8178, 45.6034, 72.2775, 120.904, 210.183", \
          "15.2914, 18.3955, 23.6767, 33.3457, 50.1298, 78.1641, 126.568, 214.729", \
          "19.8862, 23.3869, 29.0203, 38.6433, 56.0829, 86.0843, 135.827, 223.557", \
          "22.8834, 26.5949, 32.6478, 42.4379, 59.7698, 90.5802, 142.206, 229.753", \
          "26.4766, 30.5028, 36.913, 47.1619, 64.5891, 95.7305, 149.157, 238.091", \
          "30.8662, 35.2314, 42.0291, 52.9037, 70.643, 101.942, 156.745, 248.356", \
          "36.0323, 40.8008, 48.2968, 59.8474, 78.2532, 109.672, 165.453, 260.395" \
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
          "11.3154, 14.134, 19.1742, 28.1538, 44.3777, 73.6996, 126.807, 222.975", \
          "11.7791, 14.6157, 19.6606, 28.6995, 44.9253, 74.26, 127.383, 223.558", \
          "12.3857, 15.3748, 20.4559, 29.4989, 45.7853, 75.1359, 128.264, 224.441", \
          "12.9779, 16.1792, 21.6532, 30.7744, 47.091, 76.4793, 129.635, 225.812", \
          "13.8433, 17.1666, 22.9191, 32.676, 49.1292, 78.5751, 131.769, 227.965", \
          "15.2004, 18.6068, 24.5813, 34.8484, 52.2551, 81.8809, 135.118, 231.374", \
          "17.121, 20.8422, 27.0281, 37.6982, 56.0203, 87.042, 140.414, 236.714", \
          "19.8547, 23.9516, 30.7106, 41.816, 60.8756, 93.5601, 148.777, 245.202", \
          "21.6114, 25.966, 33.0676, 44.6473, 63.9735, 97.4071, 154.207, 251.149", \
          "23.7078, 28.3168, 35.8153, 47.9327, 67.7486, 101.81, 160.109, 258.641", \
          "26.1311, 31.0779, 39.0453, 51.8054, 72.4097, 106.977, 166.674, 267.865", \
          "28.9281, 34.2711, 42.7834, 56.2963, 77.8535, 113.188, 174.104, 278.064" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.53571, 7.82865, 10.1349, 14.2663, 21.7211, 35.1395, 59.4219, 103.398", \
          "7.22427, 8.64475, 10.9791, 15.1171, 22.5818, 36.0028, 60.2869, 104.259", \
          "7.95335, 9.55706, 12.2029, 16.4743, 23.9451, 37.3818, 61.6653, 105.656", \
          "8.8102, 10.5805, 13.5458, 18.377, 26.0958, 39.5462, 63.8592, 107.849", \
          "9.95012, 11.8491, 15.0877, 20.4777, 29.1812, 43.0051, 67.3358, 111.351", \
          "11.4699, 13.5945, 17.0644, 22.9123, 32.5928, 48.0792, 72.833, 116.855", \
          "13.2767, 15.7638, 19.7489, 26.0709, 36.568, 53.8228, 81.2214, 125.594", \
          "15.3562, 18.3053, 23.0194, 30.335, 41.6887, 60.4461, 91.0601, 139.292", \
          "16.473, 19.7208, 24.8698, 32.8127, 44.9565, 64.3474, 96.4361, 147.644", \
          "17.6346, 21.199, 26.8317, 35.4938, 48.6222, 68.8644, 102.273, 156.381", \
          "18.8052, 22.7089, 28.9003, 38.3732, 52.6535, 74.2088, 108.777, 165.629", \
          "20.0022, 24.2996, 31.0748, 41.4792, 57.0513, 80.3077, 116.218, 175.574" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "17.2755, 23.3539, 34.3536, 54.4315, 90.7377, 156.526, 275.726, 491.648", \
          "17.693, 23.6796, 34.5912, 54.4398, 90.7332, 156.507, 275.733, 491.634", \
          "18.2323, 24.2168, 35.0014, 54.8407, 90.8321, 156.504, 275.747, 491.662", \
          "19.4107, 25.1932, 35.8765, 55.5741, 91.3916, 156.667, 275.721, 491.664", \
          "20.546, 26.8487, 37.4052, 56.8695, 92.5088, 157.474, 275.867, 491.644", \
          "22.1162, 28.4763, 39.8084, 59.2261, 94.48, 159.15, 276.873, 491.696", \
          "24.7939, 31.0799, 42.4615, 62.7245, 97.9786, 162.165, 279.427, 493.071", \
          "29.2782, 35.4165, 46.6759, 67.2029, 103.683, 167.538, 284.139, 496.774", \
          "32.1493, 38.5288, 49.7481, 70.1593, 106.984, 171.648, 287.65, 499.847", \
          "35.5094, 42.1327, 53.5075, 73.8469, 110.956, 176.631, 292.353, 504.024", \
          "39.6131, 46.3825, 58.0997, 78.6005, 115.701, 182.09, 298.613, 509.352", \
          "44.4485, 51.5486, 63.6253, 84.6182, 121.661, 188.578, 306.667, 516.656" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "8.10651, 10.6173, 15.232, 23.6531, 39.0881, 67.081, 117.946, 209.796", \
          "8.65691, 11.1671, 15.7115, 24.0207, 39.248, 67.0998, 117.942, 209.856", \
          "9.50514, 12.0699, 16.5774, 24.8086, 39.8574, 67.3384, 117.934, 209.791", \
          "10.4345, 13.2215, 18.0313, 26.215, 41.1297, 68.3456, 118.199, 209.89", \
          "11.6902, 14.65, 19.777, 28.5177, 43.3711, 70.2877, 119.623, 210.186", \
          "13.7501, 16.7225, 22.0303, 31.3276, 47.0332, 73.8796, 122.708, 212.283", \
          "17.0648, 20.0908, 25.3749, 34.994, 51.7387, 79.7656, 128.22, 216.796", \
          "21.9234, 25.2788, 30.8116, 40.3825, 57.7171, 87.7484, 137.486, 225.573", \
          "25.1054, 28.6177, 34.5312, 44.2046, 61.578, 92.3061, 143.926, 231.899", \
          "28.9199, 32.6996, 38.9519, 49.0096, 66.443, 97.6464, 150.951, 240.119", \
          "33.4816, 37.659, 44.2121, 54.8163, 72.436, 103.897, 158.684, 250.456", \
          "39.0274, 43.5624, 50.6518, 61.9439, 80.1146, 111.576, 167.385, 262.53" \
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
          "11.5934, 14.4086, 19.4534, 28.4278, 44.659, 73.9915, 127.105, 223.283", \
          "11.9861, 14.813, 19.8536, 28.8999, 45.1297, 74.4662, 127.599, 223.785", \
          "12.4883, 15.4009, 20.4745, 29.5139, 45.8013, 75.1569, 128.294, 224.483", \
          "12.9824, 16.0394, 21.3511, 30.4372, 46.7519, 76.1395, 129.302, 225.494", \
          "13.6417, 16.7556, 22.2501, 31.7531, 48.1497, 77.5837, 130.769, 226.981", \
          "14.6022, 17.7706, 23.3496, 33.1598, 50.1813, 79.7382, 132.941, 229.204", \
          "15.8468, 19.233, 24.9916, 34.9847, 52.5326, 83.02, 136.329, 232.625", \
          "17.5716, 21.2609, 27.4261, 37.7748, 55.6737, 87.0995, 141.703, 237.996", \
          "18.7094, 22.5717, 28.9853, 39.6584, 57.7592, 89.5444, 145.085, 241.791", \
          "20.0499, 24.1536, 30.8637, 41.9143, 60.3749, 92.4401, 148.799, 246.63", \
          "21.6159, 25.9868, 33.0551, 44.5597, 63.5549, 95.9492, 152.988, 252.481", \
          "23.4434, 28.1129, 35.6516, 47.709, 67.3565, 100.294, 157.853, 258.901" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "6.87724, 8.22379, 10.5945, 14.7945, 22.2924, 35.7646, 60.0787, 104.076", \
          "7.63895, 9.05634, 11.43, 15.6281, 23.1383, 36.6116, 60.9261, 104.918", \
          "8.46984, 10.0697, 12.7027, 16.9781, 24.5029, 37.9746, 62.292, 106.297", \
          "9.43092, 11.1999, 14.1499, 18.9462, 26.6497, 40.1464, 64.4667, 108.474", \
          "10.6677, 12.5723, 15.8015, 21.1564, 29.7991, 43.5977, 67.9407, 111.975", \
          "12.3792, 14.4477, 17.8829, 23.7039, 33.3215, 48.7242, 73.4511, 117.49", \
          "14.4851, 16.876, 20.7379, 26.9739, 37.4165, 54.5797, 81.875, 126.217", \
          "17.0055, 19.8064, 24.3214, 31.4422, 42.6572, 61.3257, 91.8255, 139.941", \
          "18.4192, 21.4751, 26.3865, 34.0759, 46.0164, 65.2924, 97.2633, 148.346", \
          "19.956, 23.2892, 28.6107, 36.9724, 49.8177, 69.8812, 103.166, 157.143", \
          "21.5988, 25.2253, 31.0578, 40.1209, 54.0547, 75.3067, 109.745, 166.454", \
          "23.3889, 27.3262, 33.6643, 43.5638, 58.6782, 81.5661, 117.266, 176.469" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "17.2103, 23.3234, 34.3732, 54.4389, 90.7286, 156.533, 275.72, 491.642", \
          "17.4829, 23.5079, 34.4949, 54.4211, 90.7393, 156.499, 275.729, 491.629", \
          "17.8104, 23.85, 34.7164, 54.6772, 90.7995, 156.503, 275.747, 491.662", \
          "18.6099, 24.5149, 35.2986, 55.1156, 91.1634, 156.635, 275.728, 491.66", \
          "19.5223, 25.638, 36.3866, 55.9282, 91.8688, 157.16, 275.855, 491.622", \
          "20.7142, 26.9366, 37.9914, 57.5363, 93.0971, 158.19, 276.568, 491.749", \
          "22.9321, 29.0052, 40.1138, 60.1184, 95.6084, 160.189, 278.181, 492.682", \
          "26.9872, 32.8753, 43.7012, 63.6488, 99.8509, 164.002, 281.23, 495.141", \
          "29.8922, 35.7953, 46.4622, 66.1541, 102.427, 166.993, 283.596, 497.16", \
          "33.4705, 39.3236, 49.9862, 69.589, 105.657, 170.786, 286.988, 499.832", \
          "37.7668, 43.7944, 54.5552, 73.8884, 109.7, 175.108, 291.553, 503.474", \
          "42.9471, 49.0896, 60.036, 79.495, 114.908, 180.2, 297.718, 508.523" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.36, 0.652121, 1.18128, 2.13983, 3.87619, 7.02152, 12.7191, 23.04");
          values ( \
          "9.43955, 11.9474, 16.5313, 24.9394, 40.3639, 68.3842, 119.17, 211.017", \
          "9.98476, 12.4747, 17.0132, 25.3132, 40.5269, 68.3787, 119.185, 211.056", \
          "10.8895, 13.3734, 17.8931, 26.1088, 41.137, 68.6392, 119.191, 211.029", \
          "11.9211, 14.6803, 19.3571, 27.5207, 42.4008, 69.5633, 119.432, 211.154", \
          "13.301, 16.1896, 21.259, 29.8519, 44.6412, 71.6116, 120.834, 211.494", \
          "15.4256, 18.3515, 23.6347, 32.811, 48.3706, 75.165, 124.025, 213.56", \
          "18.8609, 21.787, 27.0819, 36.6139, 53.2176, 81.0838, 129.55, 218.137", \
          "23.9723, 27.1842, 32.5888, 42.1113, 59.3691, 89.1284, 138.809, 226.807", \
          "27.3113, 30.7071, 36.4033, 45.9611, 63.2558, 93.7452, 145.235, 233.252", \
          "31.4091, 34.9853, 40.9891, 50.8607, 68.1672, 99.287, 152.317, 241.391", \
          "36.266, 40.1985, 46.4722, 56.8221, 74.2667, 105.551, 160.188, 251.851", \
          "42.2098, 46.4336, 53.186, 64.1242, 82.0026, 113.207, 168.898, 263.944" \
          );
        }
      }
    }
  }
}
