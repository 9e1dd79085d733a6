/* INVx1_ASAP7_75t_R at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 1f83f535c688bf6eb884e35aeddc2fdbbe377d38ab8e3e74daa81643e23deb27
 */
library (opal_ring_INVx1_ASAP7_75t_R_tt) {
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
  cell (INVx1_ASAP7_75t_R) {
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
      capacitance : 0.554084;
      rise_capacitance : 0.554084;
      fall_capacitance : 0.514999;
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
          "7.17776, 9.63173, 13.9688, 21.8036, 35.8885, 61.3858, 107.54, 191.172", \
          "8.12118, 10.7027, 15.0852, 22.9147, 36.9952, 62.5177, 108.694, 192.303", \
          "9.11576, 12.1778, 16.8173, 24.6689, 38.7846, 64.3151, 110.509, 194.142", \
          "10.2685, 13.7702, 19.2192, 27.4754, 41.6301, 67.1702, 113.376, 197.029", \
          "11.7613, 15.6471, 21.8773, 31.4892, 46.1183, 71.6855, 117.918, 201.544", \
          "13.8977, 18.0681, 24.9856, 35.9731, 52.7914, 78.8158, 125.12, 208.81", \
          "16.9014, 21.5009, 28.949, 41.192, 60.5158, 89.8548, 136.471, 220.261", \
          "20.68, 26.2845, 34.5044, 47.7637, 69.4121, 103.266, 154.279, 238.323", \
          "22.8984, 29.124, 38.1636, 51.8775, 74.5505, 110.61, 165.666, 250.957", \
          "25.2981, 32.2945, 42.2922, 56.8226, 80.3867, 118.535, 177.677, 266.777", \
          "28.0059, 35.7925, 46.9316, 62.7993, 87.1693, 127.24, 190.426, 286.145", \
          "30.9248, 39.6657, 52.1047, 69.6419, 95.2039, 137.022, 204.088, 307.163" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "6.37881, 8.41878, 12.0734, 18.6568, 30.4609, 51.8811, 90.7266, 161.052", \
          "7.16763, 9.48102, 13.1316, 19.7432, 31.5455, 52.9636, 91.817, 162.151", \
          "8.02038, 10.6938, 14.8245, 21.4234, 33.2331, 54.6961, 93.5569, 163.858", \
          "9.03988, 12.0613, 16.8271, 24.1191, 36.0343, 57.4567, 96.2982, 166.653", \
          "10.4062, 13.7159, 19.0952, 27.5131, 40.3219, 61.8165, 100.639, 170.991", \
          "12.419, 15.9322, 21.8224, 31.3251, 46.139, 68.6742, 107.573, 177.947", \
          "15.0664, 19.1595, 25.4477, 35.8923, 52.6577, 78.6022, 118.529, 188.935", \
          "18.4012, 23.3964, 30.6816, 41.8689, 60.37, 89.865, 135.148, 206.297", \
          "20.3139, 25.9111, 33.9454, 45.7293, 64.954, 96.1254, 144.658, 218.471", \
          "22.4785, 28.7049, 37.6196, 50.416, 70.269, 102.987, 154.737, 233.597", \
          "24.7862, 31.7794, 41.7257, 55.8184, 76.5736, 110.672, 165.525, 250.244", \
          "27.3808, 35.2176, 46.3382, 61.9474, 84.1757, 119.497, 177.248, 267.815" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "9.34125, 14.4231, 23.5873, 40.5401, 71.3911, 127.131, 228.22, 411.452", \
          "10.1293, 15.043, 24.1563, 40.8051, 71.2957, 127.195, 228.227, 411.335", \
          "11.3998, 16.1977, 25.1238, 41.5118, 71.5839, 127.092, 228.316, 411.443", \
          "12.691, 18.1453, 27.026, 43.0855, 72.7239, 127.565, 228.347, 411.536", \
          "14.0816, 20.2535, 29.9978, 45.9563, 75.2973, 129.261, 228.651, 411.407", \
          "15.947, 22.5488, 33.461, 50.8416, 79.9018, 133.122, 230.995, 411.764", \
          "18.7829, 25.5946, 37.3322, 56.7565, 87.329, 140.076, 236.749, 414.758", \
          "23.3916, 30.1642, 42.2917, 63.168, 97.565, 151.96, 247.836, 423.249", \
          "26.308, 33.3091, 45.6802, 67.0535, 102.956, 159.982, 255.988, 430.434", \
          "29.66, 37.2801, 49.6476, 71.4733, 108.748, 169.206, 266.273, 440.236", \
          "33.5025, 41.9809, 54.6966, 76.7205, 115.188, 178.657, 279.171, 453.049", \
          "37.9093, 47.2754, 61.0537, 83.1961, 122.306, 188.683, 295.095, 469.396" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "7.45549, 11.3186, 18.4767, 31.5608, 55.5701, 99.1117, 177.832, 320.601", \
          "8.13802, 11.9627, 18.9561, 31.9445, 55.6189, 99.1471, 177.835, 320.629", \
          "9.11588, 13.0703, 20.0079, 32.717, 56.1212, 99.1647, 177.93, 320.415", \
          "9.96666, 14.5169, 21.7597, 34.3391, 57.438, 99.852, 177.913, 320.671", \
          "11.0896, 15.9712, 24.1631, 37.1185, 59.8918, 101.725, 178.764, 320.555", \
          "12.7108, 17.7865, 26.6155, 41.1182, 64.2885, 105.644, 181.47, 321.521", \
          "15.3663, 20.426, 29.6327, 45.3072, 70.9517, 112.563, 187.251, 325.193", \
          "19.4771, 24.6748, 33.9095, 50.3954, 78.4576, 123.335, 198.237, 334.26", \
          "22.034, 27.788, 36.8884, 53.5484, 82.3563, 129.91, 206.114, 341.578", \
          "25.0508, 31.2242, 40.6466, 57.407, 86.9975, 136.506, 215.655, 351.206", \
          "28.6839, 35.3024, 45.4741, 62.2039, 92.0701, 143.513, 226.92, 363.428", \
          "32.8563, 40.1114, 51.1748, 68.0328, 98.3128, 151.03, 238.553, 379.142" \
          );
        }
      }
    }
  }
}
