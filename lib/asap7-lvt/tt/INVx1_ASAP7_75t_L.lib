/* INVx1_ASAP7_75t_L at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 730d2b8d6021eb834878c58f18604edb914fa20c2dffd4d7f6b69c74f55a2b62
 */
library (opal_ring_INVx1_ASAP7_75t_L_tt) {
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
    index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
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
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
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
      capacitance : 0.592843;
      rise_capacitance : 0.592843;
      fall_capacitance : 0.552833;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "5.90127, 7.94019, 11.5484, 18.0552, 29.6998, 50.7932, 88.998, 158.171", \
          "6.51256, 8.80493, 12.4468, 18.9673, 30.6323, 51.6842, 89.921, 159.103", \
          "7.18582, 9.78045, 13.8384, 20.3796, 32.0807, 53.1807, 91.3593, 160.508", \
          "8.06671, 10.9069, 15.4958, 22.6402, 34.3888, 55.4978, 93.7197, 162.903", \
          "9.34999, 12.348, 17.3823, 25.4827, 38.037, 59.218, 97.4635, 166.659", \
          "11.073, 14.4185, 19.776, 28.6959, 42.9335, 65.0419, 103.33, 172.518", \
          "13.2918, 17.1824, 23.1457, 32.6897, 48.448, 73.4138, 112.616, 181.888", \
          "16.1522, 20.7379, 27.675, 38.1866, 55.1622, 82.9927, 126.708, 196.701", \
          "17.8891, 22.8673, 30.3912, 41.7084, 59.3021, 88.3773, 134.785, 206.996", \
          "19.885, 25.3223, 33.4972, 45.705, 64.1976, 94.3769, 143.371, 219.83", \
          "22.1522, 28.0985, 36.9863, 50.2271, 70.0495, 101.227, 152.626, 233.979", \
          "24.7791, 31.2624, 40.9636, 55.3514, 76.7106, 109.252, 162.822, 248.948" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "5.23572, 6.98437, 10.0257, 15.5212, 25.4, 43.2582, 75.6533, 134.255", \
          "5.70837, 7.72547, 10.8732, 16.3682, 26.2964, 44.1497, 76.5323, 135.204", \
          "6.25799, 8.50726, 12.0829, 17.7135, 27.6726, 45.5547, 77.8964, 136.478", \
          "6.97851, 9.41271, 13.4013, 19.7428, 29.816, 47.7357, 80.104, 138.733", \
          "7.97549, 10.6018, 14.9305, 22.0015, 33.165, 51.193, 83.5945, 142.255", \
          "9.17291, 12.2176, 16.895, 24.5858, 37.0704, 56.6004, 89.1162, 147.804", \
          "10.5549, 14.153, 19.5602, 27.8499, 41.491, 63.4676, 97.7778, 156.512", \
          "12.0804, 16.3781, 22.7822, 32.3029, 46.9565, 71.1062, 109.741, 170.419", \
          "12.8757, 17.5806, 24.5715, 34.9231, 50.3677, 75.4431, 116.177, 179.971", \
          "13.6325, 18.8173, 26.4933, 37.7423, 54.3873, 80.3182, 123.019, 190.829", \
          "14.3855, 20.1088, 28.4878, 40.8021, 58.8197, 85.9557, 130.432, 202.126", \
          "15.097, 21.2977, 30.5686, 44.0629, 63.6806, 92.6532, 138.678, 214.054" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "8.09777, 12.3578, 20.0636, 34.4012, 60.5675, 107.86, 193.607, 348.869", \
          "8.7874, 12.9499, 20.6209, 34.6885, 60.4818, 107.769, 193.539, 348.861", \
          "9.82546, 13.9542, 21.5507, 35.5185, 60.9371, 107.842, 193.521, 348.886", \
          "10.88, 15.5849, 23.131, 36.7985, 62.135, 108.373, 193.608, 348.975", \
          "12.274, 17.3133, 25.7731, 39.3469, 64.4111, 110.252, 194.351, 348.97", \
          "14.3111, 19.5092, 28.6138, 43.5627, 68.2856, 113.61, 196.854, 349.741", \
          "17.4728, 22.7812, 32.1962, 48.4293, 74.6932, 119.603, 202.12, 353.341", \
          "21.7874, 27.7316, 37.465, 54.3768, 83.1031, 129.833, 211.418, 361.054", \
          "24.5582, 30.8893, 41.0607, 58.1246, 87.7835, 136.674, 218.117, 367.384", \
          "27.8633, 34.6741, 45.3863, 62.8098, 93.0543, 144.107, 227.097, 375.625", \
          "31.7331, 39.0201, 50.4684, 68.602, 99.3638, 152.147, 238.43, 386.269", \
          "36.2919, 44.3169, 56.565, 75.4911, 106.818, 161.173, 251.312, 400.198" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "6.51617, 9.83634, 15.9656, 27.1585, 47.7383, 85.0384, 152.872, 275.348", \
          "7.13129, 10.4067, 16.4402, 27.5174, 47.918, 85.0649, 152.882, 275.289", \
          "7.81845, 11.3675, 17.3385, 28.2808, 48.4199, 85.2646, 152.835, 275.402", \
          "8.66955, 12.47, 18.8368, 29.6821, 49.5632, 86.06, 152.945, 275.249", \
          "9.96036, 13.8603, 20.6996, 32.0547, 51.774, 87.7679, 153.999, 275.115", \
          "12.0555, 15.9688, 23.0248, 35.2284, 55.4795, 91.2327, 156.609, 276.508", \
          "15.1397, 19.309, 26.3796, 39.081, 60.8939, 97.0498, 161.958, 280.56", \
          "19.4266, 24.1457, 31.6909, 44.5422, 67.4119, 106.228, 171.02, 288.799", \
          "22.2231, 27.2917, 35.3698, 48.3047, 71.3805, 111.45, 177.644, 294.983", \
          "25.6112, 31.0008, 39.5669, 52.9534, 76.2346, 117.105, 185.617, 303.018", \
          "29.5926, 35.5225, 44.5491, 58.7465, 82.29, 123.938, 194.878, 313.301", \
          "34.3097, 40.8413, 50.5802, 65.6557, 89.6124, 131.547, 204.692, 326.571" \
          );
        }
      }
    }
  }
}
