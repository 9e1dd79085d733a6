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
      capacitance : 0.00214011;
      rise_capacitance : 0.00214011;
      fall_capacitance : 0.00210998;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00234334;
      rise_capacitance : 0.00234334;
      fall_capacitance : 0.00210755;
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
          "0.0272559, 0.0315691, 0.0401553, 0.0573751, 0.0923819, 0.164259, 0.312528, 0.618801, 1.25187", \
          "0.0286146, 0.0330039, 0.0417205, 0.0591445, 0.0943096, 0.166316, 0.314656, 0.620991, 1.25403", \
          "0.031671, 0.0360514, 0.0448495, 0.0624426, 0.0978498, 0.170026, 0.318478, 0.624884, 1.25794", \
          "0.0382688, 0.0425571, 0.0512822, 0.0689413, 0.104563, 0.176984, 0.325628, 0.63214, 1.26524", \
          "0.0516417, 0.0558786, 0.0644014, 0.081881, 0.117539, 0.190198, 0.339077, 0.645761, 1.27901", \
          "0.0719208, 0.0781065, 0.0890923, 0.107389, 0.142785, 0.215459, 0.364577, 0.671531, 1.30491", \
          "0.101466, 0.110313, 0.125924, 0.151642, 0.191622, 0.263913, 0.413041, 0.720168, 1.35379", \
          "0.144415, 0.157092, 0.179492, 0.216316, 0.272926, 0.356684, 0.505236, 0.812288, 1.44602", \
          "0.173058, 0.188099, 0.214837, 0.258932, 0.326678, 0.426146, 0.578992, 0.885728, 1.51948", \
          "0.208371, 0.226055, 0.257749, 0.310366, 0.391493, 0.510218, 0.680746, 0.986873, 1.62042", \
          "0.252352, 0.273021, 0.310243, 0.372625, 0.469644, 0.611738, 0.81399, 1.12631, 1.75926", \
          "0.307836, 0.331824, 0.375184, 0.448589, 0.564037, 0.734144, 0.975459, 1.3183, 1.95034" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0210556, 0.0240508, 0.0301075, 0.0424625, 0.0677798, 0.119954, 0.227699, 0.450358, 0.91054", \
          "0.0222171, 0.0252539, 0.0313914, 0.0438196, 0.0692025, 0.121413, 0.229181, 0.451856, 0.912035", \
          "0.0246397, 0.0277311, 0.0339469, 0.0464827, 0.071962, 0.124247, 0.232046, 0.454744, 0.914947", \
          "0.0296912, 0.0327751, 0.0390349, 0.0516613, 0.0772584, 0.129642, 0.237511, 0.460214, 0.920458", \
          "0.0372527, 0.0414077, 0.0488719, 0.0617453, 0.0874223, 0.139907, 0.247849, 0.470632, 0.930914", \
          "0.0457701, 0.0515239, 0.0618523, 0.0792015, 0.106979, 0.159437, 0.267447, 0.490262, 0.950572", \
          "0.0538873, 0.0619461, 0.0763471, 0.10047, 0.138615, 0.19688, 0.304617, 0.527415, 0.987711", \
          "0.0581115, 0.0693676, 0.0895453, 0.123278, 0.176394, 0.256459, 0.375736, 0.597777, 1.05783", \
          "0.0567261, 0.0699933, 0.0938172, 0.133712, 0.196512, 0.290895, 0.429821, 0.654282, 1.11382", \
          "0.051221, 0.0668201, 0.0948413, 0.141964, 0.216183, 0.327672, 0.49091, 0.732222, 1.19081", \
          "0.0394854, 0.0578085, 0.0906909, 0.146196, 0.233896, 0.365653, 0.557994, 0.836893, 1.29734", \
          "0.0186928, 0.0401046, 0.0786189, 0.143779, 0.24713, 0.402841, 0.629957, 0.957457, 1.44424" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0240081, 0.029643, 0.0411807, 0.0650656, 0.114524, 0.216708, 0.427889, 0.86441, 1.76678", \
          "0.0240005, 0.0296373, 0.0411707, 0.0650999, 0.114499, 0.216706, 0.427905, 0.864438, 1.7669", \
          "0.0239808, 0.0296351, 0.0411649, 0.0651013, 0.114534, 0.216702, 0.427836, 0.864367, 1.76693", \
          "0.0239952, 0.029625, 0.0412158, 0.0650919, 0.114493, 0.216694, 0.427913, 0.864462, 1.76694", \
          "0.0281304, 0.0324737, 0.0424573, 0.0650826, 0.114547, 0.216667, 0.427875, 0.864497, 1.76691", \
          "0.0399318, 0.0441484, 0.0515652, 0.0702454, 0.115167, 0.216707, 0.427919, 0.864468, 1.76696", \
          "0.0579295, 0.0635182, 0.0735249, 0.0905233, 0.126922, 0.218469, 0.427869, 0.864388, 1.76688", \
          "0.0852368, 0.0931675, 0.107058, 0.130036, 0.166978, 0.241366, 0.430796, 0.864548, 1.76695", \
          "0.103177, 0.112829, 0.129647, 0.156955, 0.199596, 0.270002, 0.443617, 0.864506, 1.76672", \
          "0.124751, 0.136407, 0.156755, 0.189718, 0.240002, 0.31677, 0.472092, 0.86812, 1.76686", \
          "0.150766, 0.164718, 0.189318, 0.229404, 0.289576, 0.37865, 0.52455, 0.889112, 1.76711", \
          "0.182627, 0.198993, 0.228414, 0.276923, 0.349929, 0.455175, 0.611171, 0.939197, 1.77017" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172497, 0.0210803, 0.0289957, 0.0453507, 0.0790861, 0.148847, 0.292933, 0.590783, 1.20651", \
          "0.0172657, 0.0210823, 0.0290042, 0.0453473, 0.0790869, 0.148873, 0.292988, 0.590867, 1.20642", \
          "0.0172473, 0.02108, 0.0290012, 0.0453463, 0.0791292, 0.148809, 0.293005, 0.590735, 1.20633", \
          "0.0184956, 0.0218185, 0.0291872, 0.0453231, 0.0791382, 0.148862, 0.292991, 0.590894, 1.20637", \
          "0.0245592, 0.0275849, 0.0334797, 0.0472963, 0.0791214, 0.148797, 0.292945, 0.590953, 1.20662", \
          "0.0339231, 0.0379105, 0.0452175, 0.0580769, 0.0848824, 0.149302, 0.292977, 0.59076, 1.20641", \
          "0.0492315, 0.0544082, 0.0637378, 0.0798241, 0.107112, 0.161281, 0.293896, 0.590928, 1.20678", \
          "0.0727354, 0.0798423, 0.0925212, 0.113733, 0.148034, 0.204069, 0.316055, 0.59218, 1.20653", \
          "0.088718, 0.0971773, 0.112065, 0.136855, 0.176408, 0.239033, 0.346024, 0.602544, 1.20647", \
          "0.108519, 0.118429, 0.136098, 0.16531, 0.211379, 0.282579, 0.395819, 0.630216, 1.20744", \
          "0.133133, 0.144791, 0.165682, 0.200261, 0.25432, 0.336535, 0.463445, 0.684326, 1.22309", \
          "0.16407, 0.177793, 0.202285, 0.243155, 0.306911, 0.402723, 0.547321, 0.776077, 1.26966" \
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
          "0.0359251, 0.0400451, 0.0484295, 0.0655252, 0.100508, 0.172429, 0.320782, 0.627173, 1.26024", \
          "0.0375238, 0.0416833, 0.0501268, 0.0672888, 0.102331, 0.174301, 0.322671, 0.629063, 1.2622", \
          "0.0408333, 0.0450391, 0.0535508, 0.0708083, 0.105949, 0.178, 0.326412, 0.632837, 1.26599", \
          "0.0475577, 0.0517744, 0.0603335, 0.0776711, 0.112932, 0.1851, 0.3336, 0.640087, 1.27326", \
          "0.0609616, 0.0651412, 0.0736603, 0.0909994, 0.126326, 0.198618, 0.347229, 0.653802, 1.28698", \
          "0.0854141, 0.0903705, 0.0995783, 0.11676, 0.152001, 0.224326, 0.373052, 0.679717, 1.31301", \
          "0.121457, 0.128451, 0.141385, 0.163911, 0.201128, 0.27323, 0.421927, 0.728635, 1.36201", \
          "0.173871, 0.183859, 0.202344, 0.2344, 0.286299, 0.366325, 0.514609, 0.821189, 1.45459", \
          "0.208524, 0.220429, 0.242522, 0.280909, 0.342913, 0.437558, 0.588581, 0.894871, 1.52813", \
          "0.250655, 0.26479, 0.291118, 0.336982, 0.411187, 0.52403, 0.690492, 0.996319, 1.62936", \
          "0.302338, 0.319038, 0.350195, 0.404774, 0.493494, 0.628456, 0.825355, 1.13591, 1.76846", \
          "0.366532, 0.386046, 0.422646, 0.487155, 0.592899, 0.754412, 0.989203, 1.32814, 1.95974" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0246308, 0.0275781, 0.0335866, 0.0458871, 0.0711646, 0.123327, 0.231061, 0.453714, 0.913899", \
          "0.0261263, 0.0291013, 0.0351648, 0.0475187, 0.0728578, 0.125032, 0.232785, 0.455449, 0.915673", \
          "0.0287676, 0.0317953, 0.0379395, 0.0503775, 0.0757732, 0.128002, 0.235778, 0.458469, 0.918689", \
          "0.0333768, 0.0364416, 0.0426522, 0.0551972, 0.0807069, 0.133002, 0.240838, 0.463524, 0.923794", \
          "0.0405888, 0.0441902, 0.0510827, 0.0639009, 0.089572, 0.142016, 0.249933, 0.472684, 0.932929", \
          "0.0500723, 0.0547157, 0.0632956, 0.0786377, 0.106015, 0.158757, 0.266873, 0.489734, 0.950051", \
          "0.060419, 0.066965, 0.0788228, 0.0990901, 0.132602, 0.189841, 0.298566, 0.521706, 0.98218", \
          "0.0679047, 0.0773975, 0.094455, 0.123151, 0.168664, 0.239602, 0.357352, 0.581605, 1.04252", \
          "0.0683663, 0.0798399, 0.100412, 0.13486, 0.189003, 0.271263, 0.400618, 0.628747, 1.09031", \
          "0.0647015, 0.0785676, 0.10339, 0.144817, 0.209591, 0.30664, 0.452644, 0.692786, 1.15572", \
          "0.0548058, 0.071515, 0.101394, 0.151208, 0.228875, 0.344265, 0.513464, 0.776317, 1.24474", \
          "0.0359068, 0.0559208, 0.091737, 0.151473, 0.244548, 0.382406, 0.581677, 0.877269, 1.36583" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.031698, 0.0373475, 0.0489895, 0.0729597, 0.12251, 0.224811, 0.436224, 0.872968, 1.77561", \
          "0.0317141, 0.0373467, 0.0489856, 0.0729624, 0.122476, 0.224843, 0.43616, 0.872888, 1.77544", \
          "0.0316911, 0.037346, 0.0489827, 0.0729631, 0.122478, 0.224839, 0.436233, 0.872888, 1.77557", \
          "0.0316905, 0.0373327, 0.0489821, 0.0729735, 0.122472, 0.224845, 0.436196, 0.872924, 1.77547", \
          "0.0332992, 0.0383685, 0.0492938, 0.0729807, 0.122522, 0.224806, 0.436213, 0.872917, 1.77566", \
          "0.0426139, 0.046658, 0.0557371, 0.0762247, 0.122785, 0.224864, 0.436225, 0.873038, 1.77563", \
          "0.0611671, 0.0664847, 0.0761984, 0.0933364, 0.132452, 0.226069, 0.436209, 0.873012, 1.77564", \
          "0.0896644, 0.0969944, 0.11029, 0.132726, 0.169384, 0.246936, 0.438558, 0.873023, 1.7756", \
          "0.108709, 0.117598, 0.133428, 0.1599, 0.202172, 0.274022, 0.450576, 0.873137, 1.77573", \
          "0.131471, 0.142359, 0.161551, 0.193287, 0.242789, 0.319281, 0.478003, 0.8762, 1.7758", \
          "0.158771, 0.171872, 0.195227, 0.23367, 0.292808, 0.38126, 0.528933, 0.896586, 1.77576", \
          "0.191223, 0.206998, 0.235348, 0.28218, 0.353644, 0.457938, 0.613999, 0.945604, 1.77906" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172533, 0.0210831, 0.0290022, 0.0453213, 0.0791225, 0.148867, 0.292991, 0.59092, 1.20653", \
          "0.0172684, 0.0210842, 0.0290032, 0.0453599, 0.0790921, 0.148817, 0.293008, 0.590929, 1.20659", \
          "0.0172624, 0.0210923, 0.029009, 0.0453587, 0.0791305, 0.148833, 0.293013, 0.590738, 1.20671", \
          "0.0177222, 0.0213581, 0.0290661, 0.0453578, 0.0790927, 0.148854, 0.292977, 0.590911, 1.20671", \
          "0.021164, 0.0243694, 0.0312663, 0.0463884, 0.0791736, 0.148858, 0.292915, 0.590935, 1.20653", \
          "0.0283297, 0.0318109, 0.0387427, 0.0525167, 0.0824463, 0.149305, 0.292961, 0.590884, 1.20675", \
          "0.041187, 0.0452864, 0.0530145, 0.0676906, 0.096068, 0.156351, 0.293969, 0.590775, 1.20673", \
          "0.0623584, 0.0675794, 0.077329, 0.0946966, 0.125592, 0.183536, 0.307286, 0.592325, 1.20686", \
          "0.0774601, 0.0834188, 0.0945056, 0.114178, 0.147912, 0.207863, 0.325714, 0.599029, 1.20661", \
          "0.0966419, 0.103575, 0.116349, 0.138651, 0.176361, 0.240451, 0.358927, 0.615858, 1.20822", \
          "0.121269, 0.129034, 0.143763, 0.169542, 0.212426, 0.282794, 0.405564, 0.649308, 1.21885", \
          "0.152344, 0.161309, 0.178316, 0.208105, 0.257518, 0.336715, 0.467983, 0.710476, 1.24773" \
          );
        }
      }
    }
  }
}
