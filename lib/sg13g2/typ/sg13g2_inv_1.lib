/* sg13g2_inv_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_inv_1_typ) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_operating_conditions : "sg13g2_stdcell_typ_1p20V_25C";
  operating_conditions ("sg13g2_stdcell_typ_1p20V_25C") {
    process : 1;
    voltage : 1.2;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
    index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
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
      capacitance : 0.00277723;
      rise_capacitance : 0.00277723;
      fall_capacitance : 0.00267285;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0141443, 0.0180276, 0.0262489, 0.0442249, 0.084352, 0.174694, 0.378459, 0.839159", \
          "0.0159268, 0.01981, 0.0281144, 0.0462145, 0.0864209, 0.176784, 0.380758, 0.84134", \
          "0.0199567, 0.0237273, 0.032039, 0.0502473, 0.0905337, 0.180963, 0.384956, 0.845503", \
          "0.0272044, 0.0319878, 0.0403062, 0.0584685, 0.0989242, 0.189518, 0.393449, 0.853914", \
          "0.0363063, 0.0435191, 0.0558037, 0.0754127, 0.115825, 0.206507, 0.41066, 0.871393", \
          "0.0475, 0.0582486, 0.0767183, 0.105812, 0.150003, 0.240613, 0.444856, 0.905649", \
          "0.0608844, 0.0762228, 0.103276, 0.146819, 0.211846, 0.30918, 0.513112, 0.974059", \
          "0.0760938, 0.0974035, 0.135632, 0.198988, 0.296159, 0.436816, 0.650597, 1.11091", \
          "0.0914863, 0.12063, 0.17348, 0.262673, 0.404026, 0.61434, 0.913939, 1.38546", \
          "0.103163, 0.14214, 0.214097, 0.337052, 0.53624, 0.842923, 1.29146, 1.92435" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0125573, 0.0156203, 0.0221348, 0.0364227, 0.0682894, 0.140141, 0.302428, 0.668554", \
          "0.0144423, 0.0175443, 0.0241639, 0.0385524, 0.070498, 0.142392, 0.30468, 0.671168", \
          "0.018619, 0.0216919, 0.028352, 0.0428188, 0.0749101, 0.146846, 0.309097, 0.675571", \
          "0.0258248, 0.0299812, 0.0370293, 0.0515654, 0.0836944, 0.155772, 0.318118, 0.684343", \
          "0.0353785, 0.0417363, 0.052491, 0.0693155, 0.101425, 0.173592, 0.336012, 0.702638", \
          "0.0480554, 0.0575822, 0.0739861, 0.0996028, 0.13727, 0.209302, 0.371834, 0.738082", \
          "0.0643717, 0.0783811, 0.102849, 0.141694, 0.198926, 0.281374, 0.443403, 0.809967", \
          "0.0852408, 0.105159, 0.140627, 0.1983, 0.285184, 0.409141, 0.587245, 0.953122", \
          "0.111664, 0.139389, 0.189329, 0.272448, 0.401363, 0.589466, 0.85294, 1.24013", \
          "0.144612, 0.182497, 0.251475, 0.368313, 0.553964, 0.83362, 1.23372, 1.78933" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0107846, 0.0158137, 0.0272645, 0.0529868, 0.111092, 0.242273, 0.538615, 1.20714", \
          "0.0107883, 0.0158447, 0.0272037, 0.052995, 0.111089, 0.242261, 0.538267, 1.2075", \
          "0.0111795, 0.0158467, 0.0272719, 0.0530003, 0.110953, 0.24205, 0.538562, 1.20817", \
          "0.0160359, 0.0192125, 0.0284131, 0.0529667, 0.111077, 0.242241, 0.538619, 1.20792", \
          "0.0249234, 0.0292975, 0.0369151, 0.0564758, 0.111137, 0.242298, 0.538344, 1.2077", \
          "0.0380907, 0.0447343, 0.0559728, 0.0741441, 0.118206, 0.242349, 0.538622, 1.20764", \
          "0.0579512, 0.0678952, 0.0849906, 0.111633, 0.152744, 0.25471, 0.538514, 1.20725", \
          "0.0889143, 0.103272, 0.12866, 0.168988, 0.228655, 0.319254, 0.557363, 1.20821", \
          "0.139507, 0.159523, 0.195815, 0.255179, 0.345255, 0.474167, 0.677196, 1.23426", \
          "0.225899, 0.253384, 0.302862, 0.388368, 0.520675, 0.715684, 0.991028, 1.44901" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.00788928, 0.0116456, 0.0201208, 0.039213, 0.0824282, 0.179876, 0.400073, 0.897976", \
          "0.00788484, 0.0116306, 0.020085, 0.0392084, 0.0824544, 0.179951, 0.400156, 0.897613", \
          "0.0084251, 0.0117015, 0.0201107, 0.0392687, 0.0823641, 0.179998, 0.400095, 0.898017", \
          "0.0129342, 0.0151625, 0.0215487, 0.0392039, 0.0824509, 0.180038, 0.400483, 0.897971", \
          "0.0208285, 0.0242591, 0.030336, 0.0434503, 0.0826811, 0.179829, 0.400204, 0.897316", \
          "0.0333346, 0.0387016, 0.0475915, 0.0616602, 0.0916913, 0.180352, 0.400029, 0.897939", \
          "0.052878, 0.0611635, 0.0749709, 0.0959705, 0.127423, 0.196536, 0.400601, 0.898145", \
          "0.0837961, 0.09628, 0.117572, 0.150305, 0.19732, 0.265654, 0.42846, 0.89846", \
          "0.134452, 0.15255, 0.184444, 0.234579, 0.307713, 0.409332, 0.556382, 0.939423", \
          "0.221593, 0.247223, 0.292911, 0.36708, 0.478715, 0.636573, 0.852825, 1.17357" \
          );
        }
      }
    }
  }
}
