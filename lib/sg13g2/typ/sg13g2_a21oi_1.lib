/* sg13g2_a21oi_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_a21oi_1_typ) {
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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00293022;
      rise_capacitance : 0.00272441;
      fall_capacitance : 0.00293022;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00323511;
      rise_capacitance : 0.00323511;
      fall_capacitance : 0.00292198;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00320687;
      rise_capacitance : 0.00320687;
      fall_capacitance : 0.00263375;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0406115, 0.0469335, 0.059504, 0.0847222, 0.135686, 0.239251, 0.450151, 0.880148, 1.75714", \
          "0.0422405, 0.0486781, 0.0614127, 0.0867997, 0.137892, 0.241546, 0.452518, 0.882529, 1.75955", \
          "0.0457657, 0.0522412, 0.0651369, 0.090735, 0.14203, 0.245844, 0.456914, 0.887005, 1.76398", \
          "0.0528635, 0.0593258, 0.0722409, 0.0980142, 0.149601, 0.253658, 0.464897, 0.89509, 1.77211", \
          "0.0658402, 0.0724661, 0.0853223, 0.11107, 0.16285, 0.267196, 0.478742, 0.909144, 1.78634", \
          "0.0826677, 0.0915235, 0.107571, 0.135918, 0.187771, 0.292352, 0.504194, 0.934883, 1.81227", \
          "0.10293, 0.115338, 0.137152, 0.173926, 0.235192, 0.341639, 0.553974, 0.985046, 1.86272", \
          "0.125062, 0.142741, 0.17362, 0.224606, 0.305612, 0.43462, 0.652654, 1.08457, 1.96264", \
          "0.13719, 0.158049, 0.19453, 0.254769, 0.349725, 0.497324, 0.734048, 1.16653, 2.04515", \
          "0.150541, 0.174921, 0.217696, 0.288481, 0.400074, 0.571344, 0.83769, 1.2824, 2.16204", \
          "0.164876, 0.193287, 0.243252, 0.326188, 0.457073, 0.65726, 0.962104, 1.44552, 2.32619", \
          "0.179054, 0.212174, 0.270548, 0.36763, 0.521118, 0.755709, 1.10907, 1.6531, 2.5584" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0338737, 0.038637, 0.0480033, 0.0664753, 0.103222, 0.177133, 0.326951, 0.631776, 1.25309", \
          "0.0352823, 0.0400728, 0.0494874, 0.0679964, 0.104775, 0.178698, 0.328532, 0.633331, 1.25468", \
          "0.0385499, 0.0433977, 0.0528934, 0.0714889, 0.108327, 0.182302, 0.332161, 0.636982, 1.25834", \
          "0.0457056, 0.050589, 0.0601417, 0.078865, 0.115823, 0.189887, 0.339784, 0.644655, 1.26603", \
          "0.0608945, 0.0660165, 0.0754052, 0.0941145, 0.131161, 0.205344, 0.355306, 0.660265, 1.28164", \
          "0.0837421, 0.090886, 0.103686, 0.125328, 0.162484, 0.236601, 0.386582, 0.691558, 1.31296", \
          "0.114572, 0.124641, 0.142852, 0.173694, 0.222843, 0.300005, 0.449571, 0.754309, 1.37565", \
          "0.155291, 0.169374, 0.194942, 0.238857, 0.30937, 0.416568, 0.57699, 0.880576, 1.50127", \
          "0.180277, 0.196763, 0.226974, 0.278872, 0.363055, 0.491712, 0.680532, 0.98575, 1.60539", \
          "0.209029, 0.228351, 0.26374, 0.324979, 0.424794, 0.578834, 0.805281, 1.13565, 1.75368", \
          "0.242237, 0.264716, 0.306126, 0.377933, 0.495815, 0.679245, 0.951052, 1.34159, 1.96394", \
          "0.280365, 0.306672, 0.354988, 0.439161, 0.577659, 0.794643, 1.11986, 1.58841, 2.26337" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0294874, 0.0378394, 0.0549208, 0.0896559, 0.160383, 0.304727, 0.599183, 1.19954, 2.42469", \
          "0.0294831, 0.0378622, 0.0549261, 0.0896531, 0.160449, 0.304778, 0.599049, 1.19976, 2.42514", \
          "0.0295151, 0.037889, 0.0549383, 0.0896178, 0.160443, 0.304768, 0.599137, 1.19979, 2.42466", \
          "0.0296122, 0.0379318, 0.0549223, 0.0896285, 0.160389, 0.304793, 0.599209, 1.19957, 2.42504", \
          "0.0331139, 0.0403929, 0.0560591, 0.0897357, 0.160461, 0.304762, 0.599162, 1.19963, 2.42508", \
          "0.0454903, 0.0527719, 0.0666772, 0.0961677, 0.161978, 0.304781, 0.599127, 1.19986, 2.42505", \
          "0.0678996, 0.0759574, 0.0915561, 0.12143, 0.179366, 0.310437, 0.599181, 1.19959, 2.4249", \
          "0.107374, 0.117104, 0.135627, 0.169636, 0.231853, 0.349181, 0.61293, 1.19995, 2.42492", \
          "0.135823, 0.146756, 0.167404, 0.205146, 0.272309, 0.394083, 0.640335, 1.20505, 2.42533", \
          "0.171145, 0.183588, 0.207278, 0.250055, 0.324528, 0.454446, 0.693909, 1.22911, 2.42519", \
          "0.214474, 0.228884, 0.25648, 0.305896, 0.390505, 0.532951, 0.783622, 1.28511, 2.43611", \
          "0.268821, 0.285598, 0.317988, 0.375722, 0.473006, 0.633234, 0.903059, 1.39274, 2.48388" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289949, 0.0347298, 0.0463969, 0.0700877, 0.118067, 0.21586, 0.415074, 0.821539, 1.64965", \
          "0.0290011, 0.0347419, 0.0464352, 0.0700866, 0.118054, 0.215846, 0.415083, 0.821398, 1.64959", \
          "0.0289876, 0.0347162, 0.0464156, 0.0700502, 0.118109, 0.21585, 0.415236, 0.821464, 1.64941", \
          "0.0289269, 0.0345783, 0.0463592, 0.0700427, 0.118087, 0.215918, 0.415209, 0.82153, 1.64931", \
          "0.0343201, 0.0389173, 0.048887, 0.0706008, 0.118112, 0.215869, 0.415089, 0.821354, 1.64952", \
          "0.0497632, 0.0548951, 0.0641918, 0.081516, 0.122308, 0.215881, 0.415257, 0.821285, 1.64953", \
          "0.0746978, 0.081933, 0.0945549, 0.115669, 0.150387, 0.228432, 0.415475, 0.821532, 1.64957", \
          "0.113315, 0.123915, 0.142331, 0.172244, 0.218771, 0.290833, 0.444801, 0.822252, 1.64997", \
          "0.139871, 0.152623, 0.174865, 0.211084, 0.266839, 0.35059, 0.491334, 0.838202, 1.65021", \
          "0.172941, 0.188368, 0.215304, 0.259076, 0.326363, 0.425901, 0.574249, 0.883912, 1.65183", \
          "0.214536, 0.233199, 0.265672, 0.318479, 0.399625, 0.519323, 0.693486, 0.978815, 1.6834", \
          "0.267271, 0.289766, 0.328773, 0.392494, 0.490374, 0.634958, 0.842506, 1.14622, 1.77547" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0490103, 0.0553161, 0.0679625, 0.0933492, 0.144548, 0.248352, 0.45948, 0.889634, 1.76669", \
          "0.0508234, 0.0571669, 0.0698563, 0.0952884, 0.146521, 0.250355, 0.46149, 0.891639, 1.76873", \
          "0.0546639, 0.0610552, 0.0738204, 0.0993367, 0.150659, 0.254535, 0.465693, 0.89589, 1.77293", \
          "0.0620832, 0.0685056, 0.0813399, 0.106972, 0.158434, 0.262439, 0.473712, 0.903922, 1.78096", \
          "0.0755718, 0.0819816, 0.0948223, 0.120519, 0.172102, 0.276276, 0.487685, 0.918053, 1.79526", \
          "0.0960165, 0.10396, 0.118839, 0.145824, 0.197536, 0.301844, 0.513449, 0.943874, 1.82123", \
          "0.122357, 0.133082, 0.152668, 0.187006, 0.246104, 0.351687, 0.563698, 0.99437, 1.87186", \
          "0.153699, 0.168786, 0.196117, 0.242994, 0.320163, 0.446188, 0.662852, 1.09436, 1.97196", \
          "0.171653, 0.189413, 0.221627, 0.276874, 0.366942, 0.510632, 0.744623, 1.17664, 2.05483", \
          "0.191856, 0.212636, 0.250323, 0.315126, 0.420711, 0.586909, 0.849697, 1.29271, 2.17198", \
          "0.214598, 0.238756, 0.282758, 0.358482, 0.482091, 0.675855, 0.975982, 1.4563, 2.33639", \
          "0.239297, 0.267467, 0.318753, 0.407225, 0.551802, 0.778304, 1.12552, 1.6654, 2.56878" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0380578, 0.0427997, 0.0521466, 0.0705946, 0.107326, 0.181227, 0.331036, 0.635838, 1.25711", \
          "0.0400136, 0.0447753, 0.0541337, 0.072606, 0.10935, 0.183251, 0.333052, 0.637901, 1.25922", \
          "0.0440937, 0.0488841, 0.0582916, 0.0768083, 0.11359, 0.187521, 0.337347, 0.642184, 1.26348", \
          "0.0517264, 0.056554, 0.0660322, 0.0846305, 0.121493, 0.19548, 0.345342, 0.650195, 1.27151", \
          "0.0661504, 0.0710295, 0.0805264, 0.0992268, 0.136219, 0.210335, 0.360246, 0.665171, 1.28648", \
          "0.0890467, 0.0953189, 0.106879, 0.127575, 0.165061, 0.239381, 0.389536, 0.694499, 1.31585", \
          "0.121107, 0.129862, 0.145809, 0.173262, 0.219228, 0.296948, 0.447474, 0.752703, 1.37426", \
          "0.162426, 0.175291, 0.198548, 0.238014, 0.301525, 0.401329, 0.562577, 0.86843, 1.49036", \
          "0.187436, 0.20289, 0.230769, 0.278407, 0.35464, 0.471923, 0.653942, 0.964097, 1.58626", \
          "0.216541, 0.234858, 0.268091, 0.325123, 0.416664, 0.556454, 0.767102, 1.09878, 1.72187", \
          "0.251002, 0.272468, 0.311732, 0.37934, 0.488788, 0.656237, 0.904542, 1.28039, 1.91278", \
          "0.291463, 0.316631, 0.362777, 0.442639, 0.57269, 0.773024, 1.06887, 1.50459, 2.18205" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379903, 0.0464639, 0.0636594, 0.0985349, 0.169506, 0.314088, 0.60879, 1.20974, 2.43506", \
          "0.0379932, 0.0464687, 0.0636555, 0.0985716, 0.16954, 0.31411, 0.608799, 1.20951, 2.43482", \
          "0.0380013, 0.0464422, 0.0636634, 0.0985701, 0.169552, 0.31416, 0.608855, 1.20954, 2.43526", \
          "0.0380225, 0.046454, 0.0636491, 0.0985292, 0.169581, 0.31408, 0.608723, 1.20953, 2.43538", \
          "0.0399674, 0.0478154, 0.0641352, 0.0986137, 0.169579, 0.314167, 0.608712, 1.20974, 2.43509", \
          "0.0509664, 0.0583675, 0.072678, 0.103674, 0.170685, 0.314105, 0.608859, 1.20946, 2.43506", \
          "0.0729865, 0.0812043, 0.0969749, 0.127099, 0.18635, 0.319046, 0.608882, 1.20979, 2.43478", \
          "0.111979, 0.121914, 0.140737, 0.174954, 0.237493, 0.356192, 0.621836, 1.20985, 2.43526", \
          "0.139493, 0.151008, 0.17224, 0.21045, 0.27789, 0.399735, 0.6486, 1.21455, 2.43526", \
          "0.173218, 0.186603, 0.211379, 0.254946, 0.329896, 0.460175, 0.700766, 1.23816, 2.43556", \
          "0.214009, 0.229944, 0.259084, 0.309924, 0.395491, 0.53853, 0.789183, 1.29312, 2.44554", \
          "0.264508, 0.283224, 0.317694, 0.377643, 0.47672, 0.638318, 0.908437, 1.39933, 2.49249" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289651, 0.0347165, 0.0464035, 0.0700906, 0.118094, 0.215904, 0.415159, 0.821489, 1.65012", \
          "0.0289505, 0.0347116, 0.0463693, 0.0700893, 0.118108, 0.215864, 0.415216, 0.821314, 1.64935", \
          "0.0289603, 0.0347226, 0.0464195, 0.0700885, 0.118115, 0.215795, 0.415131, 0.821565, 1.64946", \
          "0.0288448, 0.0346409, 0.046373, 0.0700937, 0.118099, 0.21592, 0.415233, 0.821574, 1.64973", \
          "0.0311641, 0.0364526, 0.0474134, 0.0702242, 0.118089, 0.215915, 0.415187, 0.821322, 1.65001", \
          "0.0413993, 0.0466233, 0.0566155, 0.076696, 0.120636, 0.215848, 0.415081, 0.821559, 1.65014", \
          "0.062045, 0.0682325, 0.0797128, 0.100799, 0.139642, 0.224608, 0.415567, 0.821602, 1.65002", \
          "0.0993589, 0.107409, 0.121995, 0.147462, 0.191283, 0.269583, 0.43742, 0.822864, 1.65002", \
          "0.126234, 0.135849, 0.153035, 0.182364, 0.231174, 0.314344, 0.471305, 0.834974, 1.65028", \
          "0.159457, 0.17113, 0.191783, 0.226672, 0.282731, 0.374193, 0.533231, 0.869462, 1.65298", \
          "0.199941, 0.214239, 0.239628, 0.28191, 0.348545, 0.452485, 0.622952, 0.939845, 1.67867", \
          "0.249279, 0.267021, 0.298151, 0.349929, 0.43049, 0.552547, 0.741697, 1.06557, 1.74846" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0242382, 0.0290104, 0.0383427, 0.0569211, 0.0943759, 0.17038, 0.325203, 0.641022, 1.28503", \
          "0.025395, 0.0302068, 0.0396801, 0.0584007, 0.095978, 0.172079, 0.326982, 0.642817, 1.28694", \
          "0.0285758, 0.0333656, 0.0428446, 0.0617156, 0.099487, 0.17574, 0.33073, 0.646599, 1.29073", \
          "0.0360827, 0.0407096, 0.0500658, 0.068905, 0.106783, 0.183208, 0.338343, 0.654251, 1.29855", \
          "0.0478786, 0.0544182, 0.0655274, 0.0841581, 0.1219, 0.198451, 0.353702, 0.669874, 1.3142", \
          "0.0625147, 0.0719504, 0.0880464, 0.113643, 0.153156, 0.229441, 0.384761, 0.700933, 1.34528", \
          "0.080647, 0.0939046, 0.116859, 0.153869, 0.209921, 0.292509, 0.447354, 0.76332, 1.40788", \
          "0.103037, 0.121123, 0.152768, 0.204867, 0.285573, 0.403824, 0.57395, 0.889119, 1.53302", \
          "0.11595, 0.136949, 0.173851, 0.234935, 0.330705, 0.472812, 0.675467, 0.993763, 1.637", \
          "0.129912, 0.154289, 0.197127, 0.268468, 0.381192, 0.550984, 0.795042, 1.1424, 1.78464", \
          "0.144777, 0.173012, 0.222672, 0.305678, 0.437587, 0.638698, 0.931964, 1.34542, 1.99393", \
          "0.160232, 0.192767, 0.250288, 0.346621, 0.500423, 0.736942, 1.08693, 1.58502, 2.29058" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0143382, 0.0168227, 0.0216848, 0.0313602, 0.0508289, 0.0903833, 0.170983, 0.335409, 0.670615", \
          "0.0162962, 0.018826, 0.0237692, 0.0335213, 0.0530582, 0.0926447, 0.173325, 0.337729, 0.672803", \
          "0.0204479, 0.0229874, 0.0279818, 0.0378429, 0.0574943, 0.0971486, 0.177849, 0.342173, 0.677511", \
          "0.0283546, 0.0314939, 0.0366536, 0.0465231, 0.0662849, 0.106034, 0.186759, 0.351297, 0.686515", \
          "0.0391014, 0.0439101, 0.0518673, 0.0641395, 0.0839708, 0.123834, 0.204612, 0.369087, 0.704544", \
          "0.053406, 0.060648, 0.0728163, 0.0915534, 0.118716, 0.159563, 0.240394, 0.404932, 0.740241", \
          "0.071671, 0.0824411, 0.100645, 0.129132, 0.1706, 0.228403, 0.312184, 0.476537, 0.811964", \
          "0.0944392, 0.109938, 0.136503, 0.178684, 0.241452, 0.329548, 0.449137, 0.620102, 0.955069", \
          "0.107477, 0.126002, 0.157734, 0.208602, 0.285032, 0.393519, 0.54119, 0.739849, 1.07385", \
          "0.121572, 0.143469, 0.181209, 0.242156, 0.334643, 0.467481, 0.649898, 0.894053, 1.24221", \
          "0.136502, 0.162261, 0.20693, 0.279547, 0.390678, 0.552234, 0.776722, 1.07824, 1.48125", \
          "0.152003, 0.182117, 0.234748, 0.320772, 0.453561, 0.648787, 0.923317, 1.29569, 1.79081" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0210478, 0.0272428, 0.0399826, 0.0658604, 0.118656, 0.226358, 0.445924, 0.894015, 1.80835", \
          "0.021035, 0.0272662, 0.0400086, 0.0658564, 0.118678, 0.226333, 0.446019, 0.894031, 1.80816", \
          "0.0210256, 0.0273109, 0.0400164, 0.06585, 0.118637, 0.22636, 0.44585, 0.894157, 1.80826", \
          "0.0231903, 0.0283985, 0.0399759, 0.0658608, 0.11864, 0.226357, 0.446034, 0.893864, 1.8081", \
          "0.0333753, 0.037263, 0.0462257, 0.0680126, 0.118676, 0.226284, 0.446062, 0.8942, 1.80812", \
          "0.0481239, 0.0545766, 0.0656491, 0.0835732, 0.125538, 0.226407, 0.445991, 0.894062, 1.80818", \
          "0.0704403, 0.0796466, 0.0954156, 0.120471, 0.159263, 0.242465, 0.446663, 0.894197, 1.80822", \
          "0.104499, 0.117362, 0.139669, 0.175726, 0.230481, 0.311799, 0.480425, 0.895382, 1.80849", \
          "0.128479, 0.143525, 0.169728, 0.212569, 0.278319, 0.374659, 0.53134, 0.913067, 1.80861", \
          "0.159088, 0.176711, 0.207393, 0.258004, 0.336524, 0.451812, 0.619161, 0.962913, 1.81028", \
          "0.19877, 0.219238, 0.254947, 0.314334, 0.407421, 0.545664, 0.744151, 1.06423, 1.84478", \
          "0.250758, 0.274256, 0.315949, 0.385309, 0.494591, 0.659898, 0.897418, 1.23946, 1.94404" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990774, 0.0130161, 0.0193162, 0.0322413, 0.058544, 0.112192, 0.221535, 0.444455, 0.900316", \
          "0.00991885, 0.0130066, 0.0193221, 0.0321943, 0.0585447, 0.112154, 0.221425, 0.444591, 0.900472", \
          "0.0100815, 0.012992, 0.0193234, 0.0321845, 0.0585553, 0.112243, 0.221594, 0.444935, 0.900333", \
          "0.0139272, 0.0159151, 0.0207577, 0.032377, 0.0585067, 0.112104, 0.221638, 0.444532, 0.900488", \
          "0.0225731, 0.0251136, 0.0295135, 0.0379258, 0.0600562, 0.112112, 0.221735, 0.444988, 0.900394", \
          "0.0363477, 0.0402495, 0.0466727, 0.0566823, 0.0733679, 0.116544, 0.221536, 0.445075, 0.900458", \
          "0.0580211, 0.0640921, 0.0740527, 0.0892135, 0.111406, 0.145588, 0.231414, 0.444618, 0.899966", \
          "0.0923409, 0.101604, 0.116992, 0.140614, 0.174423, 0.221256, 0.291232, 0.465772, 0.899912", \
          "0.11659, 0.127925, 0.147008, 0.176303, 0.218501, 0.276268, 0.356529, 0.507001, 0.90809", \
          "0.147772, 0.161666, 0.184976, 0.221071, 0.273378, 0.345524, 0.442734, 0.585103, 0.940717", \
          "0.18829, 0.205037, 0.233122, 0.277541, 0.342358, 0.432013, 0.551935, 0.715457, 1.02213", \
          "0.241221, 0.261063, 0.295202, 0.349108, 0.428941, 0.540238, 0.689412, 0.888243, 1.17814" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0317883, 0.0382778, 0.0510268, 0.0763223, 0.127289, 0.230763, 0.44153, 0.871335, 1.74813", \
          "0.0323778, 0.0389518, 0.0518749, 0.0773932, 0.128565, 0.232147, 0.443005, 0.872858, 1.74967", \
          "0.0348543, 0.0413715, 0.0543439, 0.0800624, 0.13149, 0.235286, 0.446256, 0.876175, 1.753", \
          "0.0414605, 0.0477847, 0.0605747, 0.0862789, 0.137889, 0.241952, 0.453147, 0.883233, 1.76004", \
          "0.0542079, 0.0618525, 0.0746917, 0.100059, 0.151543, 0.255767, 0.467211, 0.897475, 1.77447", \
          "0.0701031, 0.08081, 0.0992612, 0.129202, 0.180206, 0.284134, 0.49564, 0.926083, 1.8033", \
          "0.090181, 0.104929, 0.130711, 0.172791, 0.237763, 0.342483, 0.553355, 0.98368, 1.86094", \
          "0.115959, 0.135742, 0.170605, 0.228715, 0.320027, 0.456623, 0.670843, 1.09989, 1.9766", \
          "0.131569, 0.154358, 0.194602, 0.262119, 0.369503, 0.53161, 0.769311, 1.19709, 2.07278", \
          "0.14915, 0.175406, 0.22191, 0.299976, 0.425184, 0.616879, 0.898465, 1.33547, 2.20962", \
          "0.168994, 0.199255, 0.252788, 0.342976, 0.488162, 0.713137, 1.04735, 1.53231, 2.40397", \
          "0.191304, 0.226007, 0.287698, 0.39172, 0.559541, 0.821563, 1.21653, 1.79094, 2.68055" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0144089, 0.0168912, 0.0217475, 0.0313989, 0.0508551, 0.0904534, 0.171053, 0.335395, 0.670823", \
          "0.0164199, 0.0189568, 0.0239005, 0.0336488, 0.0531807, 0.09279, 0.173443, 0.337849, 0.673156", \
          "0.0206282, 0.0231738, 0.0281781, 0.0380342, 0.0576876, 0.097343, 0.177993, 0.342307, 0.677864", \
          "0.0286078, 0.0317402, 0.0368929, 0.046787, 0.0665199, 0.106268, 0.187035, 0.351519, 0.686918", \
          "0.0394118, 0.0442384, 0.0521947, 0.0644161, 0.0842569, 0.124081, 0.204937, 0.369337, 0.704811", \
          "0.0536328, 0.0609128, 0.0730916, 0.0919025, 0.119044, 0.159864, 0.240635, 0.405218, 0.7406", \
          "0.071529, 0.0823988, 0.10071, 0.12932, 0.170905, 0.228706, 0.312362, 0.476757, 0.812185", \
          "0.0931431, 0.108887, 0.135746, 0.178332, 0.241421, 0.329786, 0.449442, 0.620456, 0.955406", \
          "0.105014, 0.12385, 0.156092, 0.207546, 0.284577, 0.393513, 0.541385, 0.740089, 1.07385", \
          "0.117265, 0.139655, 0.17808, 0.239995, 0.333366, 0.466991, 0.649817, 0.894262, 1.24244", \
          "0.129319, 0.155767, 0.201414, 0.275385, 0.38802, 0.550912, 0.776256, 1.07853, 1.48131", \
          "0.140346, 0.171427, 0.225496, 0.313404, 0.448466, 0.645617, 0.921964, 1.29518, 1.79092" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0294311, 0.03781, 0.0549204, 0.0896391, 0.160448, 0.30475, 0.599064, 1.19979, 2.42511", \
          "0.0294018, 0.0378079, 0.0549261, 0.0896531, 0.160427, 0.304719, 0.599063, 1.19983, 2.425", \
          "0.029346, 0.0377906, 0.05492, 0.0896658, 0.160418, 0.304777, 0.599218, 1.19953, 2.42471", \
          "0.0301001, 0.0377747, 0.0548352, 0.0896651, 0.160442, 0.304696, 0.599208, 1.19987, 2.42487", \
          "0.0389176, 0.0448207, 0.0585323, 0.0901231, 0.16046, 0.304696, 0.59922, 1.19987, 2.42514", \
          "0.0546712, 0.0627537, 0.0765747, 0.101893, 0.163408, 0.304835, 0.599265, 1.19974, 2.42517", \
          "0.0772567, 0.0881411, 0.107019, 0.13813, 0.190299, 0.312845, 0.599298, 1.19975, 2.42519", \
          "0.111813, 0.126525, 0.152355, 0.194888, 0.261587, 0.369102, 0.616874, 1.19982, 2.42506", \
          "0.136186, 0.153082, 0.182934, 0.232862, 0.3111, 0.430535, 0.656044, 1.20444, 2.42538", \
          "0.16728, 0.186837, 0.221206, 0.279086, 0.371081, 0.510374, 0.730436, 1.23535, 2.42546", \
          "0.207624, 0.23008, 0.269687, 0.336523, 0.443779, 0.607768, 0.852548, 1.31361, 2.43288", \
          "0.260447, 0.286175, 0.331875, 0.408793, 0.533145, 0.725723, 1.0118, 1.46163, 2.49391" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00991172, 0.0130072, 0.0193293, 0.0322248, 0.0585113, 0.112082, 0.221726, 0.444883, 0.900156", \
          "0.00991574, 0.0130087, 0.0193306, 0.0322104, 0.0585357, 0.112127, 0.221584, 0.444578, 0.900108", \
          "0.0100325, 0.0130031, 0.0193273, 0.0321738, 0.0585174, 0.112109, 0.221617, 0.444977, 0.899861", \
          "0.01373, 0.0157045, 0.0206267, 0.0323715, 0.0585404, 0.112188, 0.221652, 0.444602, 0.899669", \
          "0.0222556, 0.024849, 0.0291878, 0.0376369, 0.0599583, 0.112155, 0.221731, 0.445008, 0.900359", \
          "0.0360715, 0.0399768, 0.0463406, 0.0563322, 0.0730942, 0.116287, 0.221637, 0.445049, 0.900298", \
          "0.0580979, 0.0640838, 0.0739865, 0.0890139, 0.110989, 0.145271, 0.231382, 0.445083, 0.900158", \
          "0.0932075, 0.102396, 0.117645, 0.140936, 0.174375, 0.221163, 0.290997, 0.465252, 0.900516", \
          "0.118125, 0.129471, 0.148344, 0.177222, 0.218896, 0.276332, 0.356381, 0.506391, 0.907959", \
          "0.15009, 0.163932, 0.187222, 0.223083, 0.274875, 0.345998, 0.442842, 0.584518, 0.941194", \
          "0.191393, 0.208124, 0.236615, 0.28092, 0.345079, 0.433539, 0.552496, 0.7155, 1.02339", \
          "0.24516, 0.265624, 0.300162, 0.354319, 0.43366, 0.543454, 0.69087, 0.888501, 1.17635" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0416943, 0.0482025, 0.0610883, 0.0866714, 0.137961, 0.241714, 0.452721, 0.882692, 1.75959", \
          "0.0425169, 0.0490798, 0.0620718, 0.0878061, 0.139251, 0.243127, 0.454201, 0.884206, 1.76111", \
          "0.045037, 0.0516127, 0.0646737, 0.0905682, 0.142221, 0.246289, 0.457481, 0.887578, 1.76444", \
          "0.0513679, 0.0578928, 0.070906, 0.0968441, 0.148676, 0.25297, 0.46438, 0.89459, 1.77159", \
          "0.0659482, 0.072065, 0.0848102, 0.110545, 0.162333, 0.266791, 0.478411, 0.908831, 1.78589", \
          "0.0870826, 0.0961322, 0.112351, 0.139642, 0.190937, 0.295161, 0.506856, 0.937446, 1.81467", \
          "0.114268, 0.126838, 0.149563, 0.188, 0.249482, 0.353446, 0.564556, 0.995053, 1.87236", \
          "0.148843, 0.165858, 0.196932, 0.250365, 0.336747, 0.46901, 0.681991, 1.11126, 1.98807", \
          "0.169769, 0.189381, 0.225296, 0.287594, 0.389419, 0.546381, 0.78043, 1.2084, 2.08418", \
          "0.193474, 0.216114, 0.25757, 0.329668, 0.448761, 0.634544, 0.911291, 1.34679, 2.22103", \
          "0.220343, 0.246383, 0.294157, 0.377477, 0.515643, 0.734057, 1.06255, 1.54353, 2.41542", \
          "0.250635, 0.280587, 0.335612, 0.431738, 0.591512, 0.846208, 1.23463, 1.80395, 2.69207" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0145928, 0.017075, 0.0219403, 0.0316064, 0.0510894, 0.0906851, 0.171377, 0.335915, 0.671504", \
          "0.0166054, 0.0191435, 0.0240931, 0.0338441, 0.0533975, 0.0930423, 0.173745, 0.338295, 0.673882", \
          "0.0208083, 0.0233581, 0.0283708, 0.0382271, 0.0578828, 0.0975914, 0.178336, 0.342917, 0.678516", \
          "0.0288676, 0.0319621, 0.0370818, 0.0469858, 0.0667394, 0.106536, 0.187332, 0.351955, 0.687565", \
          "0.0398694, 0.0446032, 0.052484, 0.0646439, 0.0844969, 0.124354, 0.205236, 0.369904, 0.705556", \
          "0.0543833, 0.0615893, 0.0736506, 0.0922982, 0.119333, 0.160166, 0.241016, 0.405705, 0.741333", \
          "0.0728937, 0.0835965, 0.101709, 0.1301, 0.171517, 0.229112, 0.312785, 0.477298, 0.8129", \
          "0.0956617, 0.111135, 0.137623, 0.17983, 0.242601, 0.330672, 0.450125, 0.620953, 0.956026", \
          "0.1086, 0.127001, 0.158723, 0.209668, 0.286232, 0.394795, 0.542442, 0.740646, 1.07471", \
          "0.122376, 0.144131, 0.181886, 0.242999, 0.335759, 0.468849, 0.651308, 0.895455, 1.2432", \
          "0.136907, 0.162396, 0.206965, 0.279822, 0.391481, 0.553558, 0.778332, 1.07998, 1.48213", \
          "0.15195, 0.181513, 0.233712, 0.319979, 0.453545, 0.649608, 0.92498, 1.29766, 1.79286" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379391, 0.0464183, 0.0636596, 0.0985689, 0.169522, 0.314153, 0.608842, 1.20973, 2.43483", \
          "0.0379767, 0.0464505, 0.0636102, 0.098543, 0.169514, 0.314136, 0.608802, 1.20972, 2.43498", \
          "0.0379625, 0.0464058, 0.0636637, 0.0985401, 0.169569, 0.314106, 0.608809, 1.20974, 2.43533", \
          "0.037721, 0.04636, 0.0636476, 0.0985704, 0.169554, 0.314163, 0.608782, 1.20974, 2.43494", \
          "0.0429635, 0.0500771, 0.0652443, 0.0983769, 0.169574, 0.314141, 0.608808, 1.20975, 2.43523", \
          "0.059778, 0.067464, 0.0800857, 0.107669, 0.171356, 0.314095, 0.608804, 1.20968, 2.43534", \
          "0.0842319, 0.0944452, 0.1124, 0.14268, 0.195616, 0.320759, 0.608734, 1.20976, 2.43535", \
          "0.121209, 0.135198, 0.159941, 0.201028, 0.26622, 0.374184, 0.624985, 1.20951, 2.43489", \
          "0.146745, 0.162971, 0.191773, 0.240191, 0.316662, 0.434698, 0.662804, 1.21354, 2.43484", \
          "0.179075, 0.197753, 0.231323, 0.287759, 0.377994, 0.515315, 0.735949, 1.24387, 2.43551", \
          "0.220323, 0.242183, 0.28094, 0.346463, 0.451926, 0.614032, 0.857033, 1.32041, 2.44295", \
          "0.273757, 0.299231, 0.344024, 0.419985, 0.542553, 0.733249, 1.01731, 1.46747, 2.50227" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0125878, 0.0162148, 0.0234607, 0.0374988, 0.0642513, 0.117696, 0.226762, 0.449767, 0.904778", \
          "0.0125876, 0.0162144, 0.0234575, 0.0374976, 0.0642505, 0.117697, 0.226912, 0.449781, 0.904068", \
          "0.012689, 0.0162067, 0.0234561, 0.0374984, 0.0642502, 0.117693, 0.22685, 0.449879, 0.904448", \
          "0.0163741, 0.0188449, 0.0247477, 0.0376577, 0.0642502, 0.117695, 0.226862, 0.449736, 0.904207", \
          "0.0284072, 0.0301779, 0.0335112, 0.0429081, 0.0657166, 0.117691, 0.226793, 0.449993, 0.904293", \
          "0.0478708, 0.0502053, 0.054661, 0.0627633, 0.0787845, 0.121829, 0.226867, 0.450006, 0.904591", \
          "0.0770998, 0.0805764, 0.0873202, 0.0990084, 0.118087, 0.150751, 0.236844, 0.449942, 0.905375", \
          "0.12259, 0.128006, 0.138308, 0.156397, 0.185149, 0.22837, 0.296163, 0.470875, 0.904789", \
          "0.154459, 0.161157, 0.174009, 0.196457, 0.23231, 0.285274, 0.362008, 0.511977, 0.912813", \
          "0.194837, 0.203022, 0.218973, 0.246928, 0.29157, 0.357067, 0.44999, 0.589508, 0.945656", \
          "0.246167, 0.256234, 0.275681, 0.310394, 0.365801, 0.447392, 0.56141, 0.720964, 1.02873", \
          "0.311875, 0.324326, 0.348227, 0.390631, 0.459262, 0.560828, 0.702075, 0.895245, 1.18082" \
          );
        }
      }
    }
  }
}
