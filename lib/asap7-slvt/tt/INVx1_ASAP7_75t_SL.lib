/* INVx1_ASAP7_75t_SL at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : a01a58c2abe0a6d470769f4c180d9c5d460dc14a8d5782aa94100349d732570a
 */
library (opal_ring_INVx1_ASAP7_75t_SL_tt) {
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
  cell (INVx1_ASAP7_75t_SL) {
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
      capacitance : 0.625704;
      rise_capacitance : 0.625704;
      fall_capacitance : 0.587964;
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
          "5.03262, 6.83831, 10.007, 15.7125, 25.9451, 44.4282, 77.8619, 138.493", \
          "5.43319, 7.47823, 10.7161, 16.4405, 26.6709, 45.1515, 78.6218, 139.233", \
          "5.96224, 8.17527, 11.7804, 17.5569, 27.8095, 46.3016, 79.7441, 140.392", \
          "6.73861, 9.06106, 12.9796, 19.3333, 29.6678, 48.1223, 81.5966, 142.166", \
          "7.84656, 10.34, 14.468, 21.4105, 32.5966, 51.1291, 84.5608, 145.173", \
          "9.34136, 12.1277, 16.5633, 23.9237, 36.1944, 55.8399, 89.3514, 149.866", \
          "11.329, 14.5337, 19.5015, 27.3551, 40.4615, 62.1403, 96.8342, 157.47", \
          "13.9826, 17.7142, 23.4245, 32.2046, 46.1281, 69.4432, 107.681, 169.345", \
          "15.6108, 19.6761, 25.8319, 35.2098, 49.8326, 73.7691, 113.71, 177.761", \
          "17.5074, 21.9338, 28.6025, 38.6756, 54.1403, 78.8412, 120.272, 187.684", \
          "19.7175, 24.5249, 31.8011, 42.6502, 59.1353, 84.8688, 127.585, 198.162", \
          "22.2653, 27.5609, 35.4466, 47.2098, 64.8742, 92.0677, 135.956, 209.462" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "4.48598, 6.08631, 8.8006, 13.6854, 22.5131, 38.4161, 67.1761, 119.236", \
          "4.79222, 6.59995, 9.47128, 14.3568, 23.1611, 39.1088, 67.8594, 120.023", \
          "5.18013, 7.12989, 10.3351, 15.4408, 24.2333, 40.1953, 68.9921, 121.128", \
          "5.71409, 7.78679, 11.2454, 16.9189, 25.9891, 41.9207, 70.703, 122.856", \
          "6.33632, 8.6669, 12.3565, 18.498, 28.5275, 44.6552, 73.4498, 125.545", \
          "7.01871, 9.69298, 13.8303, 20.3812, 31.29, 48.934, 77.9109, 130.061", \
          "7.68235, 10.8014, 15.5621, 22.8615, 34.4876, 53.7857, 84.8264, 136.954", \
          "8.22214, 11.8827, 17.4508, 25.8289, 38.6605, 59.2954, 93.4279, 148.099", \
          "8.36866, 12.3535, 18.3733, 27.4491, 41.1214, 62.5095, 98.0219, 155.508", \
          "8.42402, 12.7532, 19.3076, 29.1021, 43.773, 66.2793, 102.964, 163.271", \
          "8.28496, 13.0063, 20.1367, 30.7605, 46.6095, 70.5237, 108.435, 171.347", \
          "7.86363, 13.1035, 20.8453, 32.3954, 49.508, 75.1361, 114.666, 179.913" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "7.31593, 11.0991, 18.0219, 30.7473, 53.9537, 96.1372, 172.47, 310.699", \
          "7.97088, 11.6163, 18.497, 31.1145, 54.0619, 96.1296, 172.538, 310.708", \
          "8.91164, 12.6464, 19.2345, 31.8036, 54.4378, 96.1771, 172.461, 310.879", \
          "9.95433, 14.0225, 20.8888, 32.9793, 55.6138, 96.7635, 172.534, 310.941", \
          "11.5314, 15.804, 23.2156, 35.4277, 57.5697, 98.5058, 173.473, 310.841", \
          "14.1272, 18.3243, 26.0141, 39.2595, 61.2447, 101.471, 175.876, 311.914", \
          "17.9782, 22.5124, 30.1895, 43.8422, 67.2383, 107.027, 180.544, 315.54", \
          "23.7278, 28.6174, 36.6681, 50.6163, 75.0598, 116.632, 188.953, 322.414", \
          "27.61, 32.8438, 41.234, 55.1471, 80.0852, 122.92, 195.398, 327.978", \
          "32.3091, 37.7374, 46.5033, 60.9347, 86.0389, 129.99, 204.024, 335.484", \
          "37.9944, 43.9303, 53.3059, 68.0679, 93.4144, 138.13, 214.546, 345.509", \
          "45.1491, 51.381, 61.1683, 76.8348, 102.65, 147.866, 226.395, 358.664" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("5, 7.93701, 12.5992, 20, 31.748, 50.3968, 80, 126.992, 160, 201.587, 253.984, 320");
          index_2 ("0.72, 1.30424, 2.36257, 4.27966, 7.75239, 14.043, 25.4382, 46.08");
          values ( \
          "5.9895, 9.01513, 14.5718, 24.7333, 43.4222, 77.4114, 138.92, 250.417", \
          "6.6112, 9.53013, 15.026, 25.0931, 43.579, 77.3887, 138.962, 250.467", \
          "7.26295, 10.5031, 15.8668, 25.8385, 44.1079, 77.57, 138.79, 250.123", \
          "8.24775, 11.571, 17.3334, 27.1301, 45.2061, 78.3963, 139.095, 250.27", \
          "9.92663, 13.2031, 19.1526, 29.4281, 47.249, 80.0654, 140.219, 250.501", \
          "12.4941, 15.8738, 21.8131, 32.4964, 50.8695, 83.168, 142.657, 251.756", \
          "16.3565, 19.9932, 26.0426, 36.7941, 56.0025, 88.7655, 147.509, 255.813", \
          "22.0294, 26.1056, 32.6682, 43.5246, 63.0042, 97.4617, 156.223, 263.122", \
          "25.8449, 30.1459, 37.0241, 48.2805, 67.7458, 102.732, 162.697, 268.645", \
          "30.391, 35.0802, 42.4193, 54.0772, 73.7449, 109, 170.327, 276.368", \
          "35.9681, 41.1045, 48.9206, 61.2154, 81.2166, 116.425, 179.005, 286.542", \
          "42.793, 48.3308, 56.9129, 69.8423, 90.5476, 126.032, 189.468, 298.824" \
          );
        }
      }
    }
  }
}
