/* sky130_fd_sc_hd__inv_8 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__inv_8_tt) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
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
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (opal_delay_12x18) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
  }
  cell (sky130_fd_sc_hd__inv_8) {
    area : 11.2608;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0175385;
      rise_capacitance : 0.0175385;
      fall_capacitance : 0.0156307;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.0167025, 0.0170296, 0.017543, 0.0183546, 0.0195882, 0.0214621, 0.0243151, 0.0286055, 0.0350887, 0.0449269, 0.0600786, 0.0837347, 0.120426, 0.177833, 0.267699, 0.408234, 0.628806, 0.974154", \
          "0.0181554, 0.0184836, 0.0189638, 0.0197403, 0.0209453, 0.0227952, 0.0256224, 0.0299085, 0.0364439, 0.0464278, 0.0617914, 0.08536, 0.122227, 0.17976, 0.269647, 0.4103, 0.630736, 0.976189", \
          "0.0216549, 0.0219576, 0.0224286, 0.0231585, 0.0242839, 0.0260556, 0.0288248, 0.0330532, 0.0395743, 0.0496042, 0.0650245, 0.0888349, 0.125811, 0.183279, 0.273357, 0.414153, 0.634457, 0.979409", \
          "0.0289037, 0.0291821, 0.0296209, 0.0303075, 0.0313847, 0.0330732, 0.0357271, 0.0398487, 0.046227, 0.0561642, 0.071586, 0.0954791, 0.132519, 0.190319, 0.280353, 0.420977, 0.64106, 0.986889", \
          "0.0396555, 0.0401077, 0.0407985, 0.0418505, 0.043405, 0.0456946, 0.0489862, 0.053496, 0.0597238, 0.0695066, 0.084772, 0.1085, 0.145721, 0.203495, 0.293371, 0.434621, 0.655049, 0.999665", \
          "0.0550365, 0.0556891, 0.056676, 0.0581737, 0.0604047, 0.0636866, 0.0683154, 0.0747868, 0.0835461, 0.0952108, 0.110503, 0.134098, 0.171145, 0.228907, 0.319219, 0.460344, 0.680292, 1.02678", \
          "0.0773217, 0.0782347, 0.0796781, 0.0818175, 0.0850218, 0.0897111, 0.0964431, 0.105702, 0.118219, 0.134752, 0.155994, 0.183239, 0.21998, 0.277538, 0.367616, 0.508346, 0.729458, 1.07558", \
          "0.110467, 0.111759, 0.113764, 0.116768, 0.121259, 0.12788, 0.137397, 0.150698, 0.16867, 0.192279, 0.222765, 0.261214, 0.309656, 0.37051, 0.460286, 0.600809, 0.822037, 1.16746", \
          "0.133444, 0.134936, 0.137259, 0.140738, 0.146023, 0.153776, 0.164972, 0.180664, 0.202033, 0.230345, 0.266789, 0.312993, 0.370463, 0.442359, 0.534338, 0.674442, 0.895646, 1.24119", \
          "0.162612, 0.164316, 0.167, 0.17103, 0.177114, 0.186131, 0.199144, 0.217533, 0.242742, 0.27636, 0.319863, 0.375149, 0.44393, 0.529625, 0.635198, 0.776731, 0.996679, 1.34206", \
          "0.200096, 0.202085, 0.205167, 0.209808, 0.216798, 0.227151, 0.242192, 0.263528, 0.292967, 0.332621, 0.384376, 0.450166, 0.532673, 0.635012, 0.760477, 0.916575, 1.13589, 1.4807", \
          "0.248784, 0.251045, 0.254513, 0.259786, 0.267775, 0.279725, 0.296973, 0.321536, 0.355664, 0.40187, 0.462818, 0.541263, 0.639834, 0.761687, 0.911812, 1.09657, 1.32812, 1.67411" \
          );
        }
        cell_fall (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00935462, 0.00948798, 0.00970189, 0.0100298, 0.0105397, 0.0113129, 0.0124981, 0.0142965, 0.017047, 0.0212715, 0.0278417, 0.0380536, 0.0540042, 0.079038, 0.118202, 0.179373, 0.27531, 0.426073", \
          "0.0107511, 0.0108944, 0.011104, 0.0114442, 0.0119513, 0.0127437, 0.0139505, 0.0157831, 0.0185605, 0.0228288, 0.0294275, 0.0396828, 0.0556357, 0.0806965, 0.11983, 0.181054, 0.277095, 0.427623", \
          "0.0134707, 0.0136379, 0.0138964, 0.0142868, 0.0148695, 0.0156506, 0.0168551, 0.0187116, 0.0215288, 0.0258295, 0.0324611, 0.0427549, 0.0587823, 0.0837397, 0.122995, 0.184178, 0.280388, 0.431109", \
          "0.0165819, 0.0168152, 0.0171905, 0.0177461, 0.0185767, 0.0197798, 0.0215261, 0.023948, 0.0272392, 0.031616, 0.0382759, 0.0485905, 0.0646504, 0.0896649, 0.128899, 0.190118, 0.286083, 0.436534", \
          "0.0199169, 0.0202535, 0.0207705, 0.021553, 0.0227365, 0.0244515, 0.0269038, 0.0303468, 0.035024, 0.041189, 0.049244, 0.0597623, 0.0757965, 0.100917, 0.140015, 0.201406, 0.297523, 0.448053", \
          "0.022659, 0.0231314, 0.0238672, 0.0249808, 0.0266489, 0.0291115, 0.0325986, 0.037476, 0.0441354, 0.0529026, 0.0642018, 0.0786784, 0.0970921, 0.122163, 0.161302, 0.222632, 0.318506, 0.46894", \
          "0.0227692, 0.0234653, 0.0245043, 0.0260992, 0.0284707, 0.0319642, 0.0369521, 0.0439328, 0.0533441, 0.0657928, 0.0818809, 0.102392, 0.12822, 0.160622, 0.201687, 0.262875, 0.358655, 0.509345", \
          "0.0160297, 0.0170128, 0.0185084, 0.0207537, 0.0241456, 0.0291034, 0.0362085, 0.0461316, 0.0596259, 0.0773015, 0.100227, 0.129437, 0.166128, 0.211635, 0.268444, 0.338878, 0.435005, 0.585202", \
          "0.00767637, 0.00883132, 0.0106118, 0.0132997, 0.0173526, 0.0232479, 0.0317369, 0.0435177, 0.0595931, 0.0807656, 0.108141, 0.142808, 0.186386, 0.240863, 0.307999, 0.391597, 0.495867, 0.645736", \
          "-0.00596413, -0.00465015, -0.00256392, 0.000617116, 0.00539351, 0.012445, 0.0225024, 0.0365253, 0.055554, 0.0808896, 0.11355, 0.154865, 0.206844, 0.271479, 0.351596, 0.450545, 0.57352, 0.729001", \
          "-0.0273731, -0.0257842, -0.0232843, -0.0194966, -0.0138413, -0.00553787, 0.00636267, 0.0229388, 0.045527, 0.0755584, 0.114444, 0.163883, 0.225898, 0.302879, 0.398476, 0.516027, 0.661297, 0.841104", \
          "-0.0596137, -0.0577179, -0.0547971, -0.0503584, -0.0437437, -0.0339716, -0.019979, -0.000331285, 0.0264775, 0.0619964, 0.108211, 0.167141, 0.241356, 0.332964, 0.446498, 0.586759, 0.759423, 0.97154" \
          );
        }
        rise_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.0117655, 0.0121434, 0.0127265, 0.0136447, 0.0150829, 0.0173361, 0.0208631, 0.0263636, 0.0350205, 0.0485866, 0.0698233, 0.103067, 0.155198, 0.236863, 0.364708, 0.565348, 0.879338, 1.37143", \
          "0.011766, 0.0121418, 0.0127263, 0.0136458, 0.01508, 0.0173253, 0.020861, 0.0263819, 0.0350335, 0.0485869, 0.0698059, 0.103102, 0.155218, 0.236828, 0.364764, 0.565287, 0.879431, 1.37143", \
          "0.011762, 0.012142, 0.0127278, 0.0136428, 0.0150843, 0.017332, 0.0208406, 0.026387, 0.0350367, 0.0485858, 0.0698152, 0.10304, 0.15517, 0.236913, 0.364759, 0.565156, 0.879527, 1.3712", \
          "0.0134768, 0.0137591, 0.0141985, 0.0149167, 0.0161042, 0.0180219, 0.0211323, 0.0263854, 0.0350373, 0.0485792, 0.0698197, 0.103025, 0.155217, 0.236822, 0.364806, 0.565011, 0.879225, 1.37132", \
          "0.0199245, 0.0202508, 0.0207707, 0.0215328, 0.0223022, 0.023638, 0.0259849, 0.0301017, 0.0371869, 0.0493545, 0.0698218, 0.103096, 0.155168, 0.236874, 0.36496, 0.565356, 0.879056, 1.37134", \
          "0.0287011, 0.0290646, 0.0297617, 0.0307471, 0.0322068, 0.0343359, 0.0374948, 0.0420101, 0.0477743, 0.0571952, 0.0745393, 0.104503, 0.155215, 0.236833, 0.364826, 0.565152, 0.879736, 1.37158", \
          "0.0423819, 0.042953, 0.0438636, 0.0452167, 0.0473149, 0.0503277, 0.0545795, 0.0605063, 0.0686458, 0.0794618, 0.0940879, 0.118253, 0.161971, 0.238168, 0.364999, 0.565422, 0.8791, 1.3715", \
          "0.0621545, 0.0630296, 0.0643281, 0.0663811, 0.0694292, 0.0738281, 0.0799952, 0.0886468, 0.0999742, 0.114891, 0.134395, 0.159823, 0.194882, 0.258433, 0.371602, 0.565522, 0.879587, 1.37192", \
          "0.0750908, 0.0761509, 0.0777356, 0.0802087, 0.0838103, 0.0891447, 0.0966723, 0.10704, 0.120944, 0.138895, 0.16194, 0.191028, 0.229553, 0.28548, 0.388838, 0.571266, 0.879588, 1.37148", \
          "0.0909819, 0.0922163, 0.0940696, 0.096922, 0.101151, 0.107533, 0.116545, 0.129105, 0.145905, 0.167795, 0.195344, 0.230178, 0.274451, 0.330905, 0.422771, 0.590467, 0.882823, 1.37163", \
          "0.110821, 0.112236, 0.114304, 0.117536, 0.122595, 0.12984, 0.140599, 0.155514, 0.175665, 0.20211, 0.235652, 0.277405, 0.329128, 0.395104, 0.482198, 0.632033, 0.903785, 1.37367", \
          "0.136135, 0.137619, 0.140058, 0.143877, 0.149489, 0.157871, 0.170173, 0.187548, 0.211567, 0.243269, 0.283883, 0.334619, 0.39637, 0.473856, 0.570481, 0.707426, 0.952646, 1.39244" \
          );
        }
        fall_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00468063, 0.00482902, 0.00506063, 0.00542825, 0.0060071, 0.00691039, 0.0083247, 0.0105393, 0.0140204, 0.0194834, 0.0280224, 0.0414003, 0.0623638, 0.0953023, 0.146861, 0.22756, 0.354031, 0.552106", \
          "0.00467647, 0.00483051, 0.00506097, 0.00543023, 0.00600224, 0.00691326, 0.00832551, 0.0105453, 0.0140291, 0.0194805, 0.0280283, 0.041399, 0.0623691, 0.0953093, 0.146801, 0.227554, 0.354106, 0.552411", \
          "0.00583094, 0.00592955, 0.00610101, 0.00636798, 0.00680812, 0.00753367, 0.00873129, 0.0107237, 0.0140298, 0.0194801, 0.0280203, 0.0414003, 0.0624192, 0.095244, 0.146851, 0.227485, 0.354075, 0.552459", \
          "0.00867709, 0.00882227, 0.00906655, 0.00942818, 0.00997623, 0.0107856, 0.0119524, 0.0134724, 0.0160574, 0.020619, 0.0283856, 0.0414036, 0.0624144, 0.0952389, 0.146852, 0.227557, 0.354006, 0.552219", \
          "0.0130337, 0.0132442, 0.0135673, 0.0140527, 0.0147827, 0.0158587, 0.0173906, 0.0195747, 0.0226455, 0.0267208, 0.0328198, 0.0438605, 0.0629978, 0.0953255, 0.14675, 0.227594, 0.353957, 0.552475", \
          "0.0199276, 0.0202347, 0.0206968, 0.0213905, 0.0224042, 0.0238801, 0.0259937, 0.0289513, 0.0330901, 0.0385677, 0.0457772, 0.0552273, 0.0707766, 0.0988307, 0.14724, 0.227611, 0.354031, 0.552195", \
          "0.0307225, 0.031194, 0.0318394, 0.0328058, 0.0342574, 0.0363952, 0.0393961, 0.0435253, 0.0492175, 0.05658, 0.0663905, 0.0791297, 0.0955121, 0.118043, 0.158588, 0.230856, 0.354053, 0.552409", \
          "0.0477629, 0.0483975, 0.0493089, 0.0507552, 0.0528511, 0.0558624, 0.0601011, 0.0659883, 0.0739632, 0.0844201, 0.0978852, 0.115284, 0.137407, 0.165667, 0.201989, 0.260467, 0.367278, 0.553672", \
          "0.0598476, 0.0606085, 0.0616937, 0.0633507, 0.0658051, 0.0694095, 0.0744723, 0.0815829, 0.0910408, 0.103394, 0.119441, 0.139938, 0.165521, 0.198669, 0.240193, 0.295388, 0.391572, 0.564745", \
          "0.0751768, 0.0760019, 0.0774018, 0.0793477, 0.0822673, 0.0864957, 0.0926428, 0.101036, 0.112271, 0.127093, 0.146049, 0.170294, 0.200694, 0.239042, 0.288211, 0.34963, 0.435815, 0.593219", \
          "0.0947648, 0.0957346, 0.097432, 0.0996746, 0.103192, 0.108286, 0.115494, 0.12533, 0.138902, 0.15641, 0.179111, 0.207828, 0.243951, 0.288975, 0.345984, 0.41757, 0.509996, 0.648656", \
          "0.120081, 0.121267, 0.123024, 0.125708, 0.129933, 0.135779, 0.144419, 0.156155, 0.172296, 0.193257, 0.220121, 0.254444, 0.296959, 0.350408, 0.416977, 0.501662, 0.607718, 0.744265" \
          );
        }
      }
    }
  }
}
