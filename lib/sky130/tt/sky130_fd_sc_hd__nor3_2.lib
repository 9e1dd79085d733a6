/* sky130_fd_sc_hd__nor3_2 at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : e514984b4038603f07f19589e8d26ca0fd3206b709bc03323bcf10ec529b5154
 */
library (opal_ring_sky130_fd_sc_hd__nor3_2_tt) {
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
  lu_table_template (opal_delay_12x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
  }
  lu_table_template (opal_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
  }
  normalized_driver_waveform (opal_driver_template) {
    driver_waveform_name : "opal_driver";
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
    values ( \
      "0, 0.00058436, 0.00106781, 0.00150402, 0.00191241, 0.00230389, 0.00268594, 0.00306432, 0.00344325, 0.00382542, 0.00421272, 0.0046072, 0.00501112, 0.00542623, 0.00585964, 0.0063396, 0.00691241, 0.010994", \
      "0, 0.00110133, 0.00201248, 0.00283457, 0.00360427, 0.00434209, 0.00506212, 0.00577524, 0.0064894, 0.00720967, 0.0079396, 0.00868307, 0.00944433, 0.0102267, 0.0110435, 0.0119481, 0.0130276, 0.02072", \
      "0, 0.00207564, 0.00379287, 0.00534224, 0.00679287, 0.00818341, 0.00954044, 0.0108844, 0.0122304, 0.0135879, 0.0149635, 0.0163647, 0.0177995, 0.0192739, 0.0208134, 0.0225182, 0.0245528, 0.0390504", \
      "0, 0.0039119, 0.00714831, 0.0100684, 0.0128023, 0.015423, 0.0179806, 0.0205136, 0.0230503, 0.0256087, 0.0282014, 0.0308421, 0.0335461, 0.036325, 0.0392264, 0.0424394, 0.046274, 0.0735972", \
      "0, 0.00737264, 0.0134722, 0.0189756, 0.0241282, 0.0290674, 0.0338875, 0.0386613, 0.0434422, 0.0482639, 0.0531503, 0.0581273, 0.0632234, 0.0684607, 0.0739289, 0.0799843, 0.0872113, 0.138706", \
      "0, 0.013895, 0.0253907, 0.0357627, 0.0454737, 0.0547824, 0.0638669, 0.0728639, 0.0818742, 0.0909616, 0.100171, 0.109551, 0.119155, 0.129026, 0.139332, 0.150744, 0.164365, 0.261416", \
      "0, 0.0261875, 0.0478531, 0.067401, 0.0857031, 0.103247, 0.120368, 0.137325, 0.154306, 0.171433, 0.188789, 0.206468, 0.224569, 0.243172, 0.262594, 0.284103, 0.309773, 0.492684", \
      "0, 0.0493549, 0.0901874, 0.127029, 0.161522, 0.194586, 0.226854, 0.258812, 0.290816, 0.323094, 0.355806, 0.389123, 0.423238, 0.458299, 0.494904, 0.535442, 0.583821, 0.928547", \
      "0, 0.0677561, 0.123812, 0.174389, 0.221743, 0.267135, 0.311433, 0.355305, 0.399242, 0.443555, 0.488462, 0.534202, 0.581036, 0.629168, 0.679421, 0.735072, 0.801489, 1.27474", \
      "0, 0.0930178, 0.169974, 0.239407, 0.304416, 0.366732, 0.427546, 0.487775, 0.548093, 0.608927, 0.670577, 0.73337, 0.797665, 0.863742, 0.932732, 1.00913, 1.10031, 1.75001", \
      "0, 0.127698, 0.233345, 0.328667, 0.417913, 0.503461, 0.586949, 0.669634, 0.75244, 0.835955, 0.920591, 1.00679, 1.09506, 1.18577, 1.28049, 1.38537, 1.51054, 2.40247", \
      "0, 0.175308, 0.320344, 0.451205, 0.573724, 0.691168, 0.805783, 0.919296, 1.03297, 1.14763, 1.26382, 1.38216, 1.50334, 1.62787, 1.75789, 1.90188, 2.07372, 3.29819" \
    );
  }
  cell (sky130_fd_sc_hd__nor3_2) {
    area : 10.0096;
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
      capacitance : 0.00470213;
      rise_capacitance : 0.00470213;
      fall_capacitance : 0.004076;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00501793;
      rise_capacitance : 0.00501793;
      fall_capacitance : 0.0038794;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00541144;
      rise_capacitance : 0.00541144;
      fall_capacitance : 0.00377227;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B&!C)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.109556, 0.116528, 0.130997, 0.16087, 0.2226, 0.35084, 0.619028, 1.18218", \
          "0.110557, 0.1176, 0.13221, 0.162343, 0.22443, 0.353039, 0.621489, 1.18481", \
          "0.113676, 0.120713, 0.135355, 0.165644, 0.228083, 0.357167, 0.626035, 1.18964", \
          "0.120569, 0.127543, 0.142084, 0.172303, 0.234872, 0.364399, 0.633848, 1.19795", \
          "0.133535, 0.140439, 0.154846, 0.184836, 0.247208, 0.376864, 0.646834, 1.21157", \
          "0.155323, 0.162658, 0.177464, 0.207517, 0.269579, 0.398932, 0.669045, 1.23439", \
          "0.187117, 0.195032, 0.211273, 0.244141, 0.309533, 0.438887, 0.708734, 1.27432", \
          "0.237531, 0.246294, 0.264091, 0.299835, 0.370773, 0.509506, 0.781273, 1.34677", \
          "0.272272, 0.281751, 0.301026, 0.339086, 0.413281, 0.558136, 0.837988, 1.40347", \
          "0.314622, 0.325371, 0.346744, 0.388179, 0.467316, 0.618812, 0.910981, 1.48095", \
          "0.365409, 0.377858, 0.402448, 0.449213, 0.535634, 0.695668, 1.00127, 1.58684", \
          "0.426572, 0.441218, 0.469983, 0.523952, 0.621045, 0.794351, 1.11448, 1.72582" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0156998, 0.0168947, 0.0193586, 0.0243539, 0.034315, 0.0539895, 0.0931681, 0.17294", \
          "0.0181196, 0.0192778, 0.0216794, 0.0265929, 0.0364647, 0.0560695, 0.0952106, 0.174975", \
          "0.0228659, 0.0240169, 0.0262625, 0.0309644, 0.0406229, 0.0600767, 0.0991498, 0.178897", \
          "0.0294248, 0.030861, 0.033704, 0.0390921, 0.048761, 0.0678192, 0.106719, 0.186426", \
          "0.0380926, 0.0397824, 0.0431806, 0.0497708, 0.0618588, 0.0828251, 0.121256, 0.200816", \
          "0.0502836, 0.0523132, 0.0563644, 0.064092, 0.0784429, 0.104478, 0.148887, 0.228271", \
          "0.0652319, 0.0679038, 0.0731862, 0.0831936, 0.101198, 0.132381, 0.187288, 0.280062", \
          "0.0806202, 0.0842323, 0.0913976, 0.104961, 0.129235, 0.170233, 0.237353, 0.352067", \
          "0.0868981, 0.0911237, 0.0994854, 0.115392, 0.143918, 0.191863, 0.269095, 0.395282", \
          "0.0906595, 0.0955974, 0.105409, 0.124151, 0.157727, 0.214194, 0.304303, 0.44601", \
          "0.0899858, 0.0957795, 0.107339, 0.129402, 0.16908, 0.23585, 0.341883, 0.505437", \
          "0.082142, 0.08896, 0.102558, 0.128552, 0.175497, 0.254592, 0.380056, 0.571405" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0849598, 0.0936733, 0.112025, 0.150697, 0.231972, 0.402889, 0.762544, 1.52037", \
          "0.0850151, 0.0937017, 0.112051, 0.150706, 0.231974, 0.402902, 0.762567, 1.52035", \
          "0.0850831, 0.0937763, 0.112084, 0.150719, 0.23197, 0.402901, 0.762593, 1.52038", \
          "0.0852111, 0.0938712, 0.112163, 0.150732, 0.231984, 0.402904, 0.762576, 1.52029", \
          "0.0858261, 0.0943765, 0.112469, 0.150843, 0.232006, 0.402905, 0.762607, 1.52036", \
          "0.0910947, 0.0991789, 0.116426, 0.153332, 0.232564, 0.40291, 0.762592, 1.52034", \
          "0.101367, 0.109878, 0.12768, 0.163874, 0.240366, 0.405677, 0.762616, 1.52039", \
          "0.115931, 0.124569, 0.142801, 0.181168, 0.260605, 0.421872, 0.768891, 1.52038", \
          "0.128699, 0.137184, 0.155215, 0.19354, 0.27413, 0.438906, 0.780323, 1.52205", \
          "0.147572, 0.15612, 0.173914, 0.211539, 0.291912, 0.459596, 0.80037, 1.53154", \
          "0.173874, 0.182437, 0.200455, 0.238256, 0.317309, 0.48576, 0.832516, 1.5526", \
          "0.209107, 0.217951, 0.236692, 0.275272, 0.354671, 0.521097, 0.872694, 1.5902" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0154086, 0.0168854, 0.0199271, 0.0260122, 0.0380449, 0.0620128, 0.11096, 0.213443", \
          "0.0153072, 0.0166988, 0.0196128, 0.0257082, 0.0377916, 0.0618384, 0.110808, 0.213419", \
          "0.0167698, 0.0179719, 0.0205285, 0.025964, 0.037456, 0.0615592, 0.110758, 0.213387", \
          "0.0208097, 0.0220755, 0.0245495, 0.0291902, 0.0393464, 0.0616433, 0.110537, 0.213339", \
          "0.0258272, 0.0273287, 0.030348, 0.0361426, 0.0467524, 0.0666823, 0.11163, 0.213239", \
          "0.0337515, 0.0353227, 0.0385664, 0.04515, 0.057822, 0.0808938, 0.122472, 0.216019", \
          "0.0472619, 0.0492393, 0.0531346, 0.0604962, 0.0741514, 0.100752, 0.149667, 0.236968", \
          "0.06842, 0.0711067, 0.0762984, 0.0859142, 0.102893, 0.132577, 0.187687, 0.289544", \
          "0.0830435, 0.0861785, 0.0923017, 0.103538, 0.123278, 0.156387, 0.213942, 0.323553", \
          "0.101251, 0.104909, 0.112224, 0.125566, 0.148657, 0.186809, 0.249729, 0.363992", \
          "0.123867, 0.128378, 0.137068, 0.15299, 0.180388, 0.224888, 0.295662, 0.415098", \
          "0.152128, 0.157612, 0.167936, 0.187026, 0.219781, 0.272188, 0.353822, 0.48444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.100368, 0.107259, 0.121579, 0.151186, 0.212504, 0.340217, 0.607808, 1.17039", \
          "0.100741, 0.107704, 0.122167, 0.152044, 0.21374, 0.341837, 0.609707, 1.17245", \
          "0.103101, 0.110054, 0.124551, 0.154578, 0.216632, 0.345209, 0.613504, 1.17655", \
          "0.109488, 0.116377, 0.130762, 0.16071, 0.22288, 0.351892, 0.620766, 1.18428", \
          "0.122572, 0.129406, 0.143666, 0.173387, 0.235329, 0.364438, 0.633809, 1.19796", \
          "0.144659, 0.152352, 0.167892, 0.198064, 0.259776, 0.388579, 0.658045, 1.22274", \
          "0.177256, 0.185869, 0.203407, 0.238286, 0.305929, 0.435191, 0.704484, 1.26942", \
          "0.229026, 0.239092, 0.259332, 0.299359, 0.376373, 0.520681, 0.793047, 1.35818", \
          "0.264043, 0.275495, 0.298326, 0.34197, 0.424748, 0.579316, 0.863385, 1.42894", \
          "0.306484, 0.319751, 0.345867, 0.395211, 0.485313, 0.651519, 0.955186, 1.52614", \
          "0.358266, 0.373584, 0.40376, 0.460479, 0.561841, 0.741088, 1.06718, 1.65926", \
          "0.423044, 0.440732, 0.475516, 0.540602, 0.656221, 0.854027, 1.20473, 1.83648" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0169816, 0.0180815, 0.0203298, 0.0248557, 0.0339151, 0.0522114, 0.0898397, 0.16833", \
          "0.019242, 0.0203234, 0.0225426, 0.0270409, 0.0360822, 0.0543745, 0.0920032, 0.170497", \
          "0.0236632, 0.0247038, 0.0268236, 0.0312135, 0.0401808, 0.0584531, 0.0960836, 0.174577", \
          "0.0297564, 0.0310931, 0.0337417, 0.0388109, 0.0480331, 0.0661754, 0.103783, 0.182272", \
          "0.0374549, 0.0390529, 0.0422818, 0.0485607, 0.0602227, 0.0807848, 0.118361, 0.196805", \
          "0.0477123, 0.0497404, 0.0537453, 0.0614109, 0.0755042, 0.1012, 0.145534, 0.224327", \
          "0.059192, 0.0619588, 0.067423, 0.0777159, 0.0961168, 0.127561, 0.182494, 0.275701", \
          "0.0690214, 0.0728536, 0.0804692, 0.094838, 0.12028, 0.162621, 0.23091, 0.346141", \
          "0.0715034, 0.0760521, 0.0850544, 0.102074, 0.13224, 0.182195, 0.261275, 0.388535", \
          "0.0705981, 0.0759977, 0.0866757, 0.10689, 0.142682, 0.201898, 0.294684, 0.438396", \
          "0.0642405, 0.0706512, 0.0833559, 0.107344, 0.149939, 0.220305, 0.329986, 0.4964", \
          "0.0492823, 0.0569212, 0.0720895, 0.100664, 0.151345, 0.235078, 0.365286, 0.560505" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0848937, 0.0936199, 0.112, 0.150681, 0.231985, 0.402902, 0.762588, 1.5203", \
          "0.084932, 0.0936473, 0.112007, 0.150681, 0.231969, 0.402901, 0.762567, 1.52037", \
          "0.0849789, 0.093689, 0.112036, 0.150681, 0.231968, 0.402871, 0.762603, 1.52028", \
          "0.0850731, 0.09377, 0.112104, 0.150725, 0.231974, 0.402897, 0.762595, 1.52038", \
          "0.0862269, 0.0946565, 0.112643, 0.150936, 0.232017, 0.402883, 0.762588, 1.52036", \
          "0.0948776, 0.102749, 0.119559, 0.155635, 0.233241, 0.402931, 0.762573, 1.52039", \
          "0.108787, 0.117673, 0.135993, 0.171779, 0.245582, 0.407439, 0.762632, 1.52036", \
          "0.129625, 0.138656, 0.15768, 0.196905, 0.276196, 0.431725, 0.771271, 1.52037", \
          "0.147242, 0.156276, 0.17528, 0.214875, 0.296042, 0.457224, 0.78766, 1.52191", \
          "0.171475, 0.180926, 0.200019, 0.23961, 0.321917, 0.488319, 0.817252, 1.53402", \
          "0.202093, 0.212063, 0.232554, 0.273756, 0.356507, 0.52673, 0.864852, 1.56303", \
          "0.239567, 0.250582, 0.27298, 0.317244, 0.403284, 0.575931, 0.924622, 1.61707" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0139488, 0.0151785, 0.0177347, 0.0230323, 0.0340052, 0.0570421, 0.105746, 0.208423", \
          "0.0136837, 0.0149156, 0.017525, 0.0228926, 0.0339493, 0.0570448, 0.10573, 0.208446", \
          "0.014706, 0.015779, 0.0180965, 0.0230521, 0.0338025, 0.0569697, 0.105731, 0.208451", \
          "0.0180932, 0.0192745, 0.0216253, 0.0260704, 0.0357626, 0.0573817, 0.105728, 0.208471", \
          "0.0221785, 0.023602, 0.0265409, 0.0322497, 0.0429308, 0.0627011, 0.107247, 0.208536", \
          "0.0294022, 0.0310034, 0.0341545, 0.0405964, 0.0532877, 0.0767516, 0.118554, 0.211741", \
          "0.0421354, 0.0441475, 0.0481498, 0.0556736, 0.0695183, 0.0961857, 0.145725, 0.233463", \
          "0.0625379, 0.065319, 0.0707154, 0.0807767, 0.0983408, 0.128352, 0.183654, 0.285929", \
          "0.0767246, 0.080057, 0.0864465, 0.0982512, 0.118701, 0.152416, 0.210082, 0.319764", \
          "0.094454, 0.0984808, 0.106084, 0.120124, 0.144084, 0.182986, 0.246202, 0.360206", \
          "0.116679, 0.121435, 0.130627, 0.147419, 0.175848, 0.221165, 0.292759, 0.411614", \
          "0.144668, 0.15034, 0.161515, 0.181528, 0.215368, 0.268919, 0.351179, 0.481494" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0665014, 0.0734085, 0.0877505, 0.117352, 0.178513, 0.305849, 0.572906, 1.13488", \
          "0.0663044, 0.0732761, 0.0877912, 0.117751, 0.179421, 0.307262, 0.574674, 1.13687", \
          "0.0679762, 0.07489, 0.0893978, 0.119532, 0.181669, 0.310137, 0.578098, 1.14065", \
          "0.0739664, 0.08066, 0.0948881, 0.124834, 0.187094, 0.316092, 0.58475, 1.14785", \
          "0.088877, 0.0949593, 0.108365, 0.137613, 0.199472, 0.328528, 0.597762, 1.1616", \
          "0.113065, 0.120766, 0.136148, 0.165513, 0.225819, 0.354258, 0.623473, 1.18791", \
          "0.146605, 0.155936, 0.174799, 0.211447, 0.278992, 0.405993, 0.674314, 1.23866", \
          "0.198269, 0.209494, 0.231698, 0.275184, 0.35798, 0.505564, 0.773677, 1.33671", \
          "0.233156, 0.245851, 0.270876, 0.318646, 0.408632, 0.572203, 0.85414, 1.41588", \
          "0.275851, 0.290273, 0.318797, 0.372648, 0.470682, 0.650197, 0.96243, 1.52565", \
          "0.328953, 0.345303, 0.377544, 0.43872, 0.548693, 0.743575, 1.08934, 1.67781", \
          "0.395664, 0.41413, 0.450638, 0.519774, 0.6442, 0.858626, 1.23777, 1.88553" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.01385, 0.0147925, 0.0167507, 0.0208014, 0.0292239, 0.0468469, 0.0839102, 0.161975", \
          "0.0159436, 0.0169016, 0.0188863, 0.0229731, 0.0314342, 0.0490939, 0.0861752, 0.16425", \
          "0.0194565, 0.0206074, 0.0228644, 0.0270648, 0.0355636, 0.0532603, 0.0903687, 0.168461", \
          "0.0237109, 0.025163, 0.0280392, 0.0334842, 0.0432575, 0.0610643, 0.0981879, 0.176294", \
          "0.0293721, 0.0311926, 0.0347326, 0.0414152, 0.053742, 0.0752336, 0.112871, 0.190946", \
          "0.0358406, 0.0383393, 0.043148, 0.0519577, 0.0672178, 0.0939021, 0.13952, 0.218552", \
          "0.0412968, 0.0448219, 0.0516276, 0.0639345, 0.0847375, 0.118427, 0.174689, 0.269476", \
          "0.042098, 0.0471292, 0.0567716, 0.0742422, 0.103589, 0.149833, 0.221197, 0.338083", \
          "0.0385738, 0.0445913, 0.0561065, 0.0769398, 0.111888, 0.16677, 0.249911, 0.379521", \
          "0.0303807, 0.0375828, 0.0513673, 0.0762227, 0.117913, 0.183207, 0.281148, 0.428445", \
          "0.0151845, 0.0237495, 0.0402913, 0.0700428, 0.119764, 0.197554, 0.313701, 0.484781", \
          "-0.0103808, -4.40054e-05, 0.0196515, 0.0552148, 0.114665, 0.207466, 0.345566, 0.546717" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0831165, 0.0921821, 0.111061, 0.150273, 0.231917, 0.402898, 0.762544, 1.52036", \
          "0.0827099, 0.0918483, 0.110834, 0.150199, 0.231893, 0.402902, 0.762574, 1.52033", \
          "0.0819251, 0.0911681, 0.110395, 0.150021, 0.231874, 0.402869, 0.762579, 1.52035", \
          "0.0800421, 0.0895562, 0.109218, 0.14945, 0.231786, 0.402894, 0.76255, 1.52038", \
          "0.0830658, 0.0914839, 0.109392, 0.147887, 0.231224, 0.402865, 0.762611, 1.52038", \
          "0.0955369, 0.103187, 0.119662, 0.154824, 0.231723, 0.402541, 0.762562, 1.52037", \
          "0.107788, 0.117948, 0.138396, 0.178515, 0.2496, 0.406928, 0.762566, 1.52036", \
          "0.131107, 0.141712, 0.163682, 0.207563, 0.291857, 0.443875, 0.772369, 1.52043", \
          "0.149475, 0.160419, 0.182684, 0.228325, 0.317292, 0.481069, 0.797042, 1.52079", \
          "0.171593, 0.183812, 0.208127, 0.255033, 0.348436, 0.524336, 0.842286, 1.53675", \
          "0.19856, 0.21218, 0.238963, 0.290424, 0.387161, 0.574078, 0.912708, 1.58026", \
          "0.23087, 0.246112, 0.276339, 0.33326, 0.437431, 0.633774, 0.998542, 1.66242" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0093969, 0.0105736, 0.013033, 0.0182443, 0.0292234, 0.0523542, 0.101171, 0.204008", \
          "0.0095403, 0.0106438, 0.013031, 0.0182481, 0.0292315, 0.0523602, 0.101146, 0.204005", \
          "0.0113358, 0.0122934, 0.0143999, 0.0190407, 0.0294024, 0.0523657, 0.101172, 0.204006", \
          "0.0140975, 0.0153644, 0.0179345, 0.0228349, 0.0321466, 0.0532629, 0.101177, 0.204", \
          "0.0182498, 0.0196288, 0.0225245, 0.0283319, 0.0394519, 0.0593657, 0.103254, 0.203985", \
          "0.0261102, 0.0276894, 0.030867, 0.0370443, 0.0495031, 0.0733274, 0.115268, 0.207807", \
          "0.0389961, 0.0411035, 0.0452112, 0.0528015, 0.0666084, 0.0926781, 0.142386, 0.230071", \
          "0.05963, 0.062523, 0.0681317, 0.0783038, 0.0959215, 0.125816, 0.180275, 0.282693", \
          "0.0740633, 0.0775122, 0.084173, 0.096171, 0.116548, 0.150226, 0.207235, 0.316291", \
          "0.0924461, 0.0964993, 0.104328, 0.11846, 0.142423, 0.181064, 0.243723, 0.356723", \
          "0.115644, 0.120602, 0.129859, 0.146543, 0.174792, 0.21973, 0.290478, 0.408745", \
          "0.145319, 0.151035, 0.162177, 0.182012, 0.215356, 0.267909, 0.349369, 0.478869" \
          );
        }
      }
    }
  }
}
