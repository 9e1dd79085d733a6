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
  lu_table_template (opal_delay_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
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
      capacitance : 0.00277998;
      rise_capacitance : 0.00277998;
      fall_capacitance : 0.00267607;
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
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0141443, 0.0173727, 0.0235558, 0.0358002, 0.0602511, 0.110016, 0.211253, 0.417773, 0.839159", \
          "0.0159268, 0.0191265, 0.025401, 0.0377257, 0.062324, 0.112105, 0.213422, 0.419985, 0.84134", \
          "0.0199567, 0.0230766, 0.0292982, 0.0417057, 0.066399, 0.116298, 0.217676, 0.424213, 0.845503", \
          "0.0272044, 0.0312298, 0.0376078, 0.049906, 0.0746791, 0.124705, 0.226074, 0.432849, 0.853914", \
          "0.0363063, 0.0423781, 0.0521546, 0.0668894, 0.0915526, 0.141604, 0.243106, 0.449911, 0.871393", \
          "0.0475, 0.0565361, 0.07123, 0.0934646, 0.125428, 0.175767, 0.277251, 0.484119, 0.905649", \
          "0.0608844, 0.0737777, 0.0951417, 0.128293, 0.176292, 0.243082, 0.345859, 0.552544, 0.974059", \
          "0.0760938, 0.0939511, 0.124063, 0.171753, 0.242817, 0.343171, 0.480475, 0.689848, 1.11091", \
          "0.0839507, 0.104879, 0.140277, 0.196841, 0.282189, 0.404632, 0.57289, 0.803523, 1.22458", \
          "0.0914863, 0.115905, 0.157415, 0.224011, 0.325756, 0.473867, 0.679848, 0.95902, 1.38546", \
          "0.0981604, 0.12649, 0.175004, 0.253101, 0.373569, 0.551247, 0.80227, 1.14442, 1.61268", \
          "0.103163, 0.135803, 0.192128, 0.283607, 0.425292, 0.636814, 0.940471, 1.35952, 1.92435" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0125573, 0.0151064, 0.0200213, 0.0297153, 0.0491876, 0.0886817, 0.169299, 0.333553, 0.668554", \
          "0.0144423, 0.0170219, 0.0220048, 0.0318059, 0.051319, 0.0909408, 0.171532, 0.33586, 0.671168", \
          "0.018619, 0.0211645, 0.026177, 0.0360567, 0.0556729, 0.0953257, 0.175998, 0.340303, 0.675571", \
          "0.0258248, 0.0293249, 0.0348603, 0.0447592, 0.0644331, 0.104226, 0.184912, 0.349353, 0.684343", \
          "0.0353785, 0.0407602, 0.0493506, 0.0621569, 0.0821969, 0.121955, 0.202729, 0.36721, 0.702638", \
          "0.0480554, 0.0561079, 0.0691556, 0.0887916, 0.116601, 0.157794, 0.238543, 0.403054, 0.738082", \
          "0.0643717, 0.076135, 0.0955513, 0.125236, 0.167708, 0.226272, 0.310495, 0.474616, 0.809967", \
          "0.0852408, 0.101938, 0.129951, 0.173594, 0.237664, 0.326814, 0.447135, 0.618727, 0.953122", \
          "0.0977153, 0.117446, 0.150698, 0.203082, 0.280863, 0.390505, 0.538992, 0.738121, 1.0719", \
          "0.111664, 0.134917, 0.174179, 0.236626, 0.33033, 0.464221, 0.647328, 0.892226, 1.24013", \
          "0.127127, 0.154614, 0.200675, 0.274704, 0.386799, 0.549064, 0.774247, 1.07642, 1.4792", \
          "0.144612, 0.17631, 0.230658, 0.317737, 0.451046, 0.646395, 0.921231, 1.2936, 1.78933" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0107846, 0.014954, 0.0234829, 0.0408058, 0.0762205, 0.148138, 0.295454, 0.595618, 1.20714", \
          "0.0107883, 0.0149591, 0.0234398, 0.0408487, 0.0760865, 0.148161, 0.295497, 0.595402, 1.2075", \
          "0.0111795, 0.0149278, 0.0234798, 0.0408161, 0.0762177, 0.148143, 0.295494, 0.595593, 1.20817", \
          "0.0160359, 0.0185924, 0.0251787, 0.0409624, 0.0762461, 0.148206, 0.295266, 0.595163, 1.20792", \
          "0.0249234, 0.0285837, 0.0345606, 0.0466298, 0.0773512, 0.148377, 0.295193, 0.595511, 1.2077", \
          "0.0380907, 0.0436911, 0.0526234, 0.0663846, 0.0901598, 0.151597, 0.295205, 0.595111, 1.20764", \
          "0.0579512, 0.0663137, 0.0799069, 0.100414, 0.12986, 0.178618, 0.302252, 0.595399, 1.20725", \
          "0.0889143, 0.10095, 0.121061, 0.151838, 0.196034, 0.257452, 0.356707, 0.609253, 1.20821", \
          "0.11107, 0.125241, 0.149352, 0.186702, 0.241018, 0.316273, 0.421159, 0.645278, 1.21006", \
          "0.139507, 0.156182, 0.184923, 0.229693, 0.295995, 0.388531, 0.514914, 0.718476, 1.23426", \
          "0.176664, 0.196108, 0.229635, 0.283641, 0.363579, 0.477162, 0.631777, 0.845805, 1.30481", \
          "0.225899, 0.248944, 0.287808, 0.351472, 0.447498, 0.585749, 0.775908, 1.03335, 1.44901" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00788928, 0.0109806, 0.0172942, 0.0301976, 0.0565117, 0.110079, 0.219665, 0.44264, 0.897976", \
          "0.00788484, 0.0109719, 0.0172783, 0.0302005, 0.0565017, 0.110134, 0.219672, 0.442293, 0.897613", \
          "0.0084251, 0.0111053, 0.0172922, 0.0301974, 0.0564996, 0.110207, 0.219658, 0.442699, 0.898017", \
          "0.0129342, 0.0147494, 0.0192539, 0.0305506, 0.0565403, 0.110044, 0.219662, 0.442608, 0.897971", \
          "0.0208285, 0.0236834, 0.028474, 0.0367417, 0.0582697, 0.110252, 0.219286, 0.442396, 0.897316", \
          "0.0333346, 0.0377964, 0.0448391, 0.0555351, 0.0723585, 0.114634, 0.219781, 0.442882, 0.897939", \
          "0.052878, 0.059813, 0.0709287, 0.0870998, 0.110097, 0.144457, 0.22967, 0.443012, 0.898145", \
          "0.0837961, 0.0942655, 0.111253, 0.136504, 0.171806, 0.219808, 0.289433, 0.46405, 0.89846", \
          "0.105745, 0.118672, 0.139371, 0.17066, 0.214598, 0.274054, 0.355101, 0.505231, 0.906804", \
          "0.134452, 0.149684, 0.174996, 0.213165, 0.267952, 0.341823, 0.440513, 0.58312, 0.939423", \
          "0.172038, 0.189946, 0.220353, 0.267148, 0.334475, 0.426745, 0.548587, 0.71289, 1.0223", \
          "0.221593, 0.243138, 0.278734, 0.335381, 0.417859, 0.53228, 0.684496, 0.885019, 1.17357" \
          );
        }
      }
    }
  }
}
