/* sky130_fd_sc_hd__nand2_1 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__nand2_1_tt) {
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
  lu_table_template (opal_delay_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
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
  cell (sky130_fd_sc_hd__nand2_1) {
    area : 3.7536;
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
      capacitance : 0.00215734;
      rise_capacitance : 0.00215734;
      fall_capacitance : 0.00212263;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00231921;
      rise_capacitance : 0.00231921;
      fall_capacitance : 0.00211597;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.027975, 0.0322997, 0.0408864, 0.0580963, 0.0930868, 0.164951, 0.313211, 0.61951, 1.25252", \
          "0.0299897, 0.034391, 0.0431182, 0.0605064, 0.0956688, 0.167635, 0.315956, 0.622303, 1.25534", \
          "0.0342779, 0.0386465, 0.0474559, 0.0650273, 0.100401, 0.172554, 0.321, 0.627359, 1.26045", \
          "0.0429264, 0.0474442, 0.0561516, 0.0737774, 0.109358, 0.181747, 0.330358, 0.636836, 1.27", \
          "0.0550729, 0.0610497, 0.0720403, 0.0909376, 0.126547, 0.199149, 0.347996, 0.65466, 1.28791", \
          "0.0729871, 0.0803417, 0.0942064, 0.118809, 0.159663, 0.232299, 0.381362, 0.688219, 1.32163", \
          "0.100821, 0.110215, 0.127238, 0.1578, 0.210505, 0.295431, 0.444615, 0.751664, 1.38522", \
          "0.142025, 0.154874, 0.178005, 0.217134, 0.282292, 0.391757, 0.564706, 0.871717, 1.50533", \
          "0.169634, 0.18476, 0.211832, 0.257473, 0.33103, 0.453309, 0.650596, 0.967374, 1.60085", \
          "0.203619, 0.221322, 0.253145, 0.306663, 0.39198, 0.527708, 0.750946, 1.099, 1.73222", \
          "0.246032, 0.266602, 0.303732, 0.366497, 0.466228, 0.619866, 0.869603, 1.26697, 1.9129", \
          "0.299323, 0.323159, 0.366331, 0.439691, 0.556572, 0.73499, 1.0125, 1.46298, 2.16139" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.021566, 0.0245563, 0.0306202, 0.04296, 0.0682785, 0.120458, 0.228193, 0.450855, 0.911078", \
          "0.0231777, 0.0262171, 0.0323459, 0.0447704, 0.0701518, 0.122354, 0.23013, 0.452804, 0.913018", \
          "0.0264892, 0.0295638, 0.0357649, 0.0482782, 0.073746, 0.126025, 0.23383, 0.456517, 0.916708", \
          "0.0314781, 0.0352778, 0.0423452, 0.0550819, 0.0806493, 0.133007, 0.240862, 0.463582, 0.923824", \
          "0.0375938, 0.0421797, 0.050923, 0.0667116, 0.0938621, 0.146272, 0.254175, 0.476938, 0.937172", \
          "0.0455797, 0.0514195, 0.0620836, 0.0811365, 0.114866, 0.171555, 0.27943, 0.502166, 0.962454", \
          "0.0536649, 0.0615894, 0.0759016, 0.100316, 0.141028, 0.211099, 0.327435, 0.549969, 1.01016", \
          "0.0584329, 0.0694278, 0.0891494, 0.122442, 0.175776, 0.260638, 0.403965, 0.640731, 1.10037", \
          "0.0576845, 0.0705978, 0.0938367, 0.13296, 0.195192, 0.291728, 0.448779, 0.711156, 1.17234", \
          "0.0532473, 0.0683791, 0.0956018, 0.141607, 0.214637, 0.326358, 0.49994, 0.790639, 1.27162", \
          "0.0430864, 0.0608534, 0.0927764, 0.146773, 0.23257, 0.363073, 0.560158, 0.878903, 1.40739", \
          "0.0246768, 0.0453357, 0.0827199, 0.145917, 0.246754, 0.399826, 0.627679, 0.979135, 1.56576" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0239812, 0.0296341, 0.0411977, 0.065101, 0.114511, 0.216693, 0.427911, 0.864369, 1.76693", \
          "0.0240383, 0.0296152, 0.0411998, 0.0651009, 0.114533, 0.216676, 0.427879, 0.864494, 1.76692", \
          "0.0240305, 0.0296447, 0.0412062, 0.0651028, 0.114531, 0.216702, 0.427908, 0.86447, 1.76693", \
          "0.0274195, 0.0321254, 0.042389, 0.0651208, 0.1145, 0.216661, 0.427911, 0.864489, 1.76678", \
          "0.0353492, 0.0406122, 0.0498018, 0.0697337, 0.115339, 0.216652, 0.427859, 0.864431, 1.76676", \
          "0.0447824, 0.0512658, 0.0635408, 0.085469, 0.125786, 0.218891, 0.427896, 0.864509, 1.76678", \
          "0.0602015, 0.067295, 0.0815876, 0.108486, 0.155447, 0.239256, 0.431798, 0.864496, 1.76672", \
          "0.0858306, 0.094604, 0.110775, 0.140772, 0.197493, 0.295023, 0.469205, 0.870084, 1.7669", \
          "0.103044, 0.113334, 0.131755, 0.164048, 0.224346, 0.332258, 0.511315, 0.891551, 1.76692", \
          "0.123859, 0.135844, 0.157563, 0.194351, 0.257709, 0.375076, 0.573933, 0.936041, 1.77336", \
          "0.149041, 0.163257, 0.188721, 0.231594, 0.301288, 0.425989, 0.646604, 1.01276, 1.80828", \
          "0.17999, 0.196603, 0.226582, 0.277064, 0.357193, 0.48904, 0.729481, 1.13075, 1.88606" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172629, 0.0210805, 0.0290031, 0.0453547, 0.0791222, 0.148868, 0.293013, 0.590929, 1.2067", \
          "0.017239, 0.021079, 0.0290031, 0.0453442, 0.0790876, 0.148819, 0.292968, 0.590831, 1.2067", \
          "0.0179551, 0.021503, 0.0290583, 0.0453599, 0.0791243, 0.148832, 0.292922, 0.59093, 1.20644", \
          "0.0214827, 0.0249659, 0.0317597, 0.0465978, 0.0791327, 0.148858, 0.292924, 0.590892, 1.20653", \
          "0.0256154, 0.0298192, 0.0380986, 0.0532048, 0.082922, 0.14918, 0.292996, 0.590898, 1.20665", \
          "0.0338578, 0.0381564, 0.0469311, 0.064241, 0.0962381, 0.157241, 0.293601, 0.590802, 1.2067", \
          "0.0480608, 0.0533826, 0.0633051, 0.0814167, 0.117, 0.182769, 0.308642, 0.591657, 1.20661", \
          "0.0702344, 0.0773861, 0.0901993, 0.11225, 0.150254, 0.222951, 0.356707, 0.618182, 1.20737", \
          "0.0852898, 0.0937173, 0.108661, 0.133903, 0.175798, 0.250333, 0.392943, 0.652786, 1.21878", \
          "0.104001, 0.113806, 0.131341, 0.160714, 0.208115, 0.286745, 0.435485, 0.707276, 1.25137", \
          "0.127239, 0.138769, 0.159282, 0.193717, 0.248422, 0.335302, 0.488173, 0.778567, 1.31322", \
          "0.156423, 0.169759, 0.193911, 0.23423, 0.298044, 0.396659, 0.557445, 0.861579, 1.41383" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0366711, 0.0407831, 0.0491708, 0.0662615, 0.101239, 0.173164, 0.321503, 0.627896, 1.26102", \
          "0.0389151, 0.0430624, 0.0514997, 0.0686542, 0.103688, 0.175651, 0.32402, 0.630411, 1.26353", \
          "0.0434262, 0.0476176, 0.056118, 0.0733594, 0.108485, 0.180517, 0.328932, 0.635341, 1.26848", \
          "0.0524122, 0.0566067, 0.065138, 0.082456, 0.11769, 0.189832, 0.338307, 0.644783, 1.27795", \
          "0.0680711, 0.0730917, 0.0825552, 0.0999931, 0.135273, 0.207524, 0.35611, 0.662656, 1.29587", \
          "0.0898419, 0.0962482, 0.108494, 0.130752, 0.168867, 0.241108, 0.389772, 0.696398, 1.32961", \
          "0.12248, 0.130268, 0.145441, 0.173708, 0.223295, 0.304904, 0.453471, 0.7601, 1.39342", \
          "0.172217, 0.182607, 0.20214, 0.237113, 0.299131, 0.404895, 0.574156, 0.880551, 1.51378", \
          "0.2054, 0.217592, 0.240415, 0.280896, 0.349821, 0.468469, 0.661776, 0.976494, 1.60951", \
          "0.246018, 0.260228, 0.286954, 0.334293, 0.413411, 0.544915, 0.764053, 1.10841, 1.74115", \
          "0.295785, 0.312525, 0.343841, 0.399176, 0.4913, 0.639042, 0.884727, 1.27793, 1.92208", \
          "0.357672, 0.377067, 0.413664, 0.47848, 0.586345, 0.757001, 1.0297, 1.47584, 2.17089" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0252145, 0.0281618, 0.0341724, 0.0464651, 0.0717477, 0.123894, 0.231635, 0.454275, 0.914506", \
          "0.0270036, 0.029985, 0.036052, 0.0483938, 0.0737185, 0.125895, 0.23365, 0.456294, 0.916534", \
          "0.0299753, 0.0330037, 0.0391341, 0.0515665, 0.0769531, 0.129182, 0.236949, 0.459615, 0.919818", \
          "0.0344634, 0.0378542, 0.044478, 0.0571221, 0.0826318, 0.134941, 0.24277, 0.46547, 0.925716", \
          "0.0408027, 0.0446204, 0.0520706, 0.0662755, 0.0929612, 0.1455, 0.253452, 0.476217, 0.936511", \
          "0.0498289, 0.0545256, 0.0633441, 0.0794568, 0.10943, 0.16495, 0.273311, 0.496311, 0.956673", \
          "0.0599983, 0.0664615, 0.0782344, 0.0986772, 0.133437, 0.195751, 0.31008, 0.533758, 0.994514", \
          "0.0679382, 0.0771624, 0.0938418, 0.122092, 0.167595, 0.240831, 0.369055, 0.603279, 1.0653", \
          "0.0690254, 0.0801445, 0.100127, 0.133825, 0.187375, 0.27065, 0.40787, 0.655177, 1.12087", \
          "0.0664037, 0.0797788, 0.103824, 0.144124, 0.207695, 0.304463, 0.455267, 0.717464, 1.19663", \
          "0.0581262, 0.0742296, 0.103051, 0.151357, 0.227141, 0.341105, 0.512447, 0.792544, 1.29707", \
          "0.0415512, 0.0608474, 0.095383, 0.153102, 0.243594, 0.378741, 0.577608, 0.883965, 1.41839" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.031702, 0.0373308, 0.0489384, 0.0729685, 0.122471, 0.224846, 0.43621, 0.87303, 1.77553", \
          "0.0317097, 0.0373269, 0.048984, 0.0729691, 0.122473, 0.22482, 0.436195, 0.873019, 1.77565", \
          "0.031713, 0.0373395, 0.0489598, 0.0729691, 0.122501, 0.224828, 0.436215, 0.873009, 1.77566", \
          "0.0332231, 0.0383821, 0.0493733, 0.0729768, 0.122477, 0.22484, 0.436219, 0.872908, 1.77562", \
          "0.0407898, 0.0453339, 0.055028, 0.0762377, 0.122977, 0.224843, 0.43624, 0.87296, 1.77547", \
          "0.0515226, 0.0577377, 0.0695466, 0.0902077, 0.132064, 0.226567, 0.436178, 0.873001, 1.77571", \
          "0.0664772, 0.0739207, 0.0882207, 0.114744, 0.160677, 0.245654, 0.439644, 0.872967, 1.77569", \
          "0.0919904, 0.100503, 0.116418, 0.147345, 0.203994, 0.300516, 0.475833, 0.87833, 1.77546", \
          "0.109878, 0.119522, 0.137594, 0.169985, 0.231007, 0.338435, 0.517132, 0.899156, 1.77574", \
          "0.131609, 0.143056, 0.163748, 0.200107, 0.264217, 0.38179, 0.579573, 0.942889, 1.78192", \
          "0.157933, 0.171357, 0.195923, 0.237572, 0.307, 0.432765, 0.652932, 1.01908, 1.81634", \
          "0.189278, 0.205442, 0.234453, 0.283758, 0.363085, 0.495766, 0.736359, 1.1364, 1.89334" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172662, 0.0210978, 0.0290053, 0.045326, 0.0790976, 0.148797, 0.292988, 0.590881, 1.20671", \
          "0.0172538, 0.0210846, 0.0290126, 0.045365, 0.0791214, 0.14881, 0.292953, 0.590925, 1.20661", \
          "0.0175345, 0.0212502, 0.0290435, 0.0453222, 0.0791247, 0.148854, 0.292999, 0.590929, 1.20641", \
          "0.0194942, 0.023016, 0.0303871, 0.046051, 0.0791259, 0.148798, 0.292942, 0.590777, 1.20659", \
          "0.0223772, 0.0261962, 0.0339545, 0.0493904, 0.0812456, 0.149177, 0.292972, 0.590933, 1.20656", \
          "0.0285257, 0.0322663, 0.0400495, 0.0560502, 0.0882251, 0.153514, 0.293685, 0.590797, 1.20675", \
          "0.0404245, 0.0446447, 0.0528855, 0.0687443, 0.101182, 0.167087, 0.301907, 0.591773, 1.20675", \
          "0.0602835, 0.065568, 0.0755209, 0.0935402, 0.126531, 0.192545, 0.327663, 0.606465, 1.20779", \
          "0.0744598, 0.0804699, 0.0916605, 0.111787, 0.146988, 0.212879, 0.348998, 0.624447, 1.21489", \
          "0.0925388, 0.0993905, 0.112156, 0.13477, 0.173562, 0.241867, 0.37701, 0.654548, 1.23269", \
          "0.115434, 0.123341, 0.138019, 0.16388, 0.207454, 0.280661, 0.415885, 0.695462, 1.26537", \
          "0.144716, 0.153578, 0.170348, 0.200224, 0.249957, 0.330936, 0.471122, 0.749387, 1.31943" \
          );
        }
      }
    }
  }
}
