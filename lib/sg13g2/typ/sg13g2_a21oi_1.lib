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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
    index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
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
      capacitance : 0.00293015;
      rise_capacitance : 0.00272416;
      fall_capacitance : 0.00293015;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00321511;
      rise_capacitance : 0.00321511;
      fall_capacitance : 0.00292147;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319404;
      rise_capacitance : 0.00319404;
      fall_capacitance : 0.00263086;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0406115, 0.0482431, 0.0650077, 0.102266, 0.185798, 0.373955, 0.798515, 1.75714", \
          "0.0422405, 0.0500117, 0.0669673, 0.104407, 0.188063, 0.37628, 0.800887, 1.75955", \
          "0.0457657, 0.0535995, 0.0707509, 0.10843, 0.192303, 0.380652, 0.805315, 1.76398", \
          "0.0528635, 0.0606699, 0.0778927, 0.115834, 0.200007, 0.388575, 0.813439, 1.77211", \
          "0.0658402, 0.0738056, 0.0909489, 0.128953, 0.213414, 0.40238, 0.827462, 1.78634", \
          "0.0826677, 0.0932836, 0.114129, 0.153818, 0.238448, 0.427741, 0.853144, 1.81227", \
          "0.10293, 0.117771, 0.145826, 0.196383, 0.287583, 0.477433, 0.903249, 1.86272", \
          "0.125062, 0.146208, 0.185777, 0.254881, 0.371689, 0.57585, 1.00273, 1.96264", \
          "0.150541, 0.179708, 0.234574, 0.330419, 0.48896, 0.748533, 1.20036, 2.16204", \
          "0.179054, 0.218688, 0.293655, 0.425271, 0.643243, 0.992795, 1.55914, 2.5584" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0338737, 0.0396137, 0.0520689, 0.079188, 0.139049, 0.272851, 0.573891, 1.25309", \
          "0.0352823, 0.0410597, 0.0535663, 0.080725, 0.140609, 0.274433, 0.575463, 1.25468", \
          "0.0385499, 0.0443949, 0.0569917, 0.0842436, 0.1442, 0.278059, 0.579137, 1.25834", \
          "0.0457056, 0.0515893, 0.0642776, 0.0916756, 0.151751, 0.285675, 0.586798, 1.26603", \
          "0.0608945, 0.0669945, 0.0795256, 0.106966, 0.167157, 0.301196, 0.602378, 1.28164", \
          "0.0837421, 0.0923266, 0.108831, 0.138372, 0.198407, 0.332427, 0.633677, 1.31296", \
          "0.114572, 0.126659, 0.15015, 0.192158, 0.262013, 0.395488, 0.696431, 1.37565", \
          "0.155291, 0.172189, 0.205291, 0.265247, 0.365409, 0.523249, 0.822752, 1.50127", \
          "0.209029, 0.232236, 0.278143, 0.362206, 0.505154, 0.731915, 1.07832, 1.75368", \
          "0.280365, 0.311928, 0.374715, 0.490509, 0.69019, 1.01402, 1.51106, 2.26337" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0294874, 0.0396328, 0.0624727, 0.113958, 0.230214, 0.492781, 1.08575, 2.42469", \
          "0.0294831, 0.0396406, 0.0624687, 0.113986, 0.230176, 0.492752, 1.08577, 2.42514", \
          "0.0295151, 0.0396451, 0.062488, 0.113993, 0.230167, 0.492783, 1.08577, 2.42466", \
          "0.0296122, 0.0396529, 0.0625002, 0.113945, 0.230256, 0.492705, 1.08578, 2.42504", \
          "0.0331139, 0.0419855, 0.0631815, 0.114026, 0.230207, 0.492782, 1.08552, 2.42508", \
          "0.0454903, 0.0542856, 0.0727316, 0.118228, 0.230321, 0.49273, 1.08572, 2.42505", \
          "0.0678996, 0.0776458, 0.0982663, 0.141297, 0.241117, 0.492878, 1.08577, 2.4249", \
          "0.107374, 0.119038, 0.143312, 0.191829, 0.289103, 0.514098, 1.08564, 2.42492", \
          "0.171145, 0.186044, 0.217022, 0.276962, 0.389585, 0.608238, 1.12287, 2.42519", \
          "0.268821, 0.288875, 0.331361, 0.411385, 0.554683, 0.810135, 1.29958, 2.48388" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0289949, 0.0359671, 0.051585, 0.0865519, 0.165355, 0.343187, 0.744397, 1.64965", \
          "0.0290011, 0.0359656, 0.0515453, 0.0865646, 0.165421, 0.343177, 0.744036, 1.64959", \
          "0.0289876, 0.0359501, 0.0515784, 0.0865687, 0.165359, 0.343185, 0.744269, 1.64941", \
          "0.0289269, 0.0358347, 0.0515327, 0.0865946, 0.165406, 0.343151, 0.744212, 1.64931", \
          "0.0343201, 0.0398803, 0.0534957, 0.0866838, 0.165425, 0.343155, 0.744393, 1.64952", \
          "0.0497632, 0.0559364, 0.0677889, 0.0949084, 0.166446, 0.343201, 0.744364, 1.64953", \
          "0.0746978, 0.0833809, 0.099551, 0.128399, 0.186229, 0.345304, 0.744308, 1.64957", \
          "0.113315, 0.125989, 0.149446, 0.189868, 0.255971, 0.385173, 0.7474, 1.64997", \
          "0.172941, 0.191369, 0.225768, 0.28456, 0.378404, 0.525411, 0.819777, 1.65183", \
          "0.267271, 0.294228, 0.344172, 0.429745, 0.566446, 0.775424, 1.09454, 1.77547" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0490103, 0.0566328, 0.0735095, 0.110996, 0.194801, 0.383203, 0.807906, 1.76669", \
          "0.0508234, 0.0584877, 0.0754194, 0.112952, 0.19679, 0.385212, 0.809963, 1.76873", \
          "0.0546639, 0.0623844, 0.0794061, 0.117038, 0.200964, 0.389429, 0.814185, 1.77293", \
          "0.0620832, 0.0698413, 0.0869543, 0.124733, 0.208808, 0.397394, 0.82227, 1.78096", \
          "0.0755718, 0.0833217, 0.100446, 0.138324, 0.222572, 0.41133, 0.836348, 1.79526", \
          "0.0960165, 0.10556, 0.125032, 0.163671, 0.248092, 0.437045, 0.862215, 1.82123", \
          "0.122357, 0.135224, 0.160628, 0.208485, 0.297738, 0.487235, 0.912643, 1.87186", \
          "0.153699, 0.171793, 0.207127, 0.271557, 0.384419, 0.586166, 1.01252, 1.97196", \
          "0.191856, 0.216778, 0.265547, 0.354422, 0.506559, 0.761411, 1.21076, 2.17198", \
          "0.239297, 0.273111, 0.339529, 0.461038, 0.669148, 1.01081, 1.57191, 2.56878" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0380578, 0.0437729, 0.0562044, 0.0833004, 0.143146, 0.276943, 0.577961, 1.25711", \
          "0.0400136, 0.0457497, 0.0582044, 0.0853167, 0.145176, 0.278975, 0.580011, 1.25922", \
          "0.0440937, 0.0498739, 0.0623707, 0.0895357, 0.149428, 0.283254, 0.584309, 1.26348", \
          "0.0517264, 0.0575514, 0.0701335, 0.0973944, 0.157369, 0.291224, 0.592325, 1.27151", \
          "0.0661504, 0.0720251, 0.0846459, 0.112048, 0.172166, 0.306147, 0.607262, 1.28648", \
          "0.0890467, 0.0965767, 0.111644, 0.140722, 0.201152, 0.335311, 0.636623, 1.31585", \
          "0.121107, 0.131604, 0.152234, 0.190163, 0.258249, 0.393191, 0.694784, 1.37426", \
          "0.162426, 0.177898, 0.207869, 0.261767, 0.352956, 0.507658, 0.810473, 1.49036", \
          "0.216541, 0.23851, 0.281555, 0.359396, 0.489538, 0.697569, 1.04044, 1.72187", \
          "0.291463, 0.321716, 0.381483, 0.491181, 0.677116, 0.972656, 1.43091, 2.18205" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0379903, 0.0482354, 0.0712104, 0.122989, 0.239488, 0.50231, 1.09551, 2.43506", \
          "0.0379932, 0.0482458, 0.0712152, 0.122982, 0.239449, 0.502333, 1.09553, 2.43482", \
          "0.0380013, 0.0482298, 0.0712308, 0.122936, 0.239502, 0.502233, 1.09539, 2.43526", \
          "0.0380225, 0.0482563, 0.0712657, 0.122995, 0.239516, 0.502253, 1.09563, 2.43538", \
          "0.0399674, 0.0494549, 0.0714944, 0.123006, 0.239514, 0.502329, 1.09564, 2.43509", \
          "0.0509664, 0.0598568, 0.0792335, 0.126302, 0.239525, 0.502295, 1.09566, 2.43506", \
          "0.0729865, 0.0828634, 0.103719, 0.147046, 0.249141, 0.502402, 1.09544, 2.43478", \
          "0.111979, 0.123992, 0.148528, 0.197295, 0.294941, 0.522693, 1.09574, 2.43526", \
          "0.173218, 0.18927, 0.221458, 0.282278, 0.395213, 0.614116, 1.1319, 2.43556", \
          "0.264508, 0.286946, 0.331767, 0.414146, 0.559202, 0.815574, 1.30583, 2.49249" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0289651, 0.0359467, 0.0515839, 0.0866005, 0.165407, 0.343165, 0.744055, 1.65012", \
          "0.0289505, 0.0359317, 0.0515347, 0.0865796, 0.165377, 0.343092, 0.744197, 1.64935", \
          "0.0289603, 0.0359062, 0.0515485, 0.0865925, 0.165423, 0.343169, 0.744236, 1.64946", \
          "0.0288448, 0.0358816, 0.0515636, 0.0865487, 0.165363, 0.343171, 0.744412, 1.64973", \
          "0.0311641, 0.0375621, 0.0523249, 0.0866222, 0.165429, 0.343159, 0.744153, 1.65001", \
          "0.0413993, 0.0476777, 0.0608935, 0.0914423, 0.166063, 0.343224, 0.744274, 1.65014", \
          "0.062045, 0.0694619, 0.0844883, 0.114503, 0.17956, 0.344808, 0.744375, 1.65002", \
          "0.0993589, 0.109014, 0.12792, 0.163427, 0.230085, 0.373809, 0.747431, 1.65002", \
          "0.159457, 0.173356, 0.20006, 0.24756, 0.329213, 0.477533, 0.801146, 1.65298", \
          "0.249279, 0.270468, 0.310531, 0.380485, 0.49416, 0.677983, 1.00655, 1.74846" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0242382, 0.0299691, 0.0424122, 0.069837, 0.131151, 0.26925, 0.581033, 1.28503", \
          "0.025395, 0.0312099, 0.0437977, 0.0713734, 0.132828, 0.271018, 0.582836, 1.28694", \
          "0.0285758, 0.0343597, 0.0470051, 0.0747714, 0.136415, 0.27474, 0.586555, 1.29073", \
          "0.0360827, 0.041678, 0.0541752, 0.0819894, 0.143795, 0.282292, 0.594264, 1.29855", \
          "0.0478786, 0.0556833, 0.069602, 0.0971613, 0.158982, 0.297679, 0.609794, 1.3142", \
          "0.0625147, 0.0737859, 0.0942528, 0.12838, 0.190048, 0.328594, 0.640848, 1.34528", \
          "0.080647, 0.0965028, 0.125781, 0.175235, 0.25285, 0.39138, 0.703296, 1.40788", \
          "0.103037, 0.124664, 0.165217, 0.235458, 0.347874, 0.517965, 0.82922, 1.53302", \
          "0.129912, 0.159062, 0.214128, 0.310865, 0.470205, 0.716504, 1.08258, 1.78464", \
          "0.160232, 0.199244, 0.273142, 0.404245, 0.623563, 0.973389, 1.50326, 2.29058" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0143382, 0.0173327, 0.0238015, 0.0380531, 0.0699511, 0.141868, 0.304174, 0.670615", \
          "0.0162962, 0.0193433, 0.0259059, 0.0402814, 0.0722484, 0.144141, 0.306511, 0.672803", \
          "0.0204479, 0.0235095, 0.0301511, 0.0446444, 0.0767096, 0.148662, 0.311042, 0.677511", \
          "0.0283546, 0.0320979, 0.0388221, 0.0533429, 0.0855107, 0.157631, 0.320049, 0.686515", \
          "0.0391014, 0.0448383, 0.0548905, 0.0710701, 0.103293, 0.175465, 0.337847, 0.704544", \
          "0.053406, 0.0620449, 0.0774218, 0.102043, 0.139071, 0.211121, 0.373722, 0.740241", \
          "0.071671, 0.0845353, 0.107597, 0.145131, 0.201396, 0.283049, 0.445204, 0.811964", \
          "0.0944392, 0.11296, 0.146716, 0.202791, 0.288364, 0.411334, 0.589095, 0.955069", \
          "0.121572, 0.147748, 0.195929, 0.277439, 0.405022, 0.592089, 0.854735, 1.24221", \
          "0.152003, 0.188019, 0.255356, 0.371103, 0.556351, 0.835771, 1.23571, 1.79081" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0210478, 0.028592, 0.0455898, 0.0840288, 0.170713, 0.36659, 0.808867, 1.80835", \
          "0.021035, 0.0286245, 0.0456344, 0.0839589, 0.170724, 0.366517, 0.808964, 1.80816", \
          "0.0210256, 0.0286005, 0.0456441, 0.0839603, 0.170675, 0.366478, 0.808913, 1.80826", \
          "0.0231903, 0.0295595, 0.0455575, 0.0839749, 0.170741, 0.366631, 0.808671, 1.8081", \
          "0.0333753, 0.0381559, 0.050652, 0.0846812, 0.170746, 0.366515, 0.808802, 1.80812", \
          "0.0481239, 0.055793, 0.0700164, 0.0970577, 0.172729, 0.366448, 0.808795, 1.80818", \
          "0.0704403, 0.0814253, 0.101497, 0.135114, 0.197222, 0.369607, 0.809088, 1.80822", \
          "0.104499, 0.119899, 0.148358, 0.196525, 0.27299, 0.415171, 0.812404, 1.80849", \
          "0.159088, 0.180062, 0.219411, 0.287711, 0.397201, 0.564664, 0.892329, 1.81028", \
          "0.250758, 0.278916, 0.332631, 0.42637, 0.581162, 0.820988, 1.18207, 1.94404" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.00990774, 0.013668, 0.0221181, 0.0412587, 0.0844069, 0.181922, 0.402436, 0.900316", \
          "0.00991885, 0.0136584, 0.0221322, 0.04127, 0.0844894, 0.182041, 0.402397, 0.900472", \
          "0.0100815, 0.0136566, 0.0221227, 0.0412786, 0.0844821, 0.182032, 0.402237, 0.900333", \
          "0.0139272, 0.0163703, 0.0231781, 0.0412466, 0.0844771, 0.182149, 0.402479, 0.900488", \
          "0.0225731, 0.0256514, 0.0311208, 0.0449719, 0.084611, 0.182054, 0.402515, 0.900394", \
          "0.0363477, 0.0409981, 0.0491283, 0.0626332, 0.093017, 0.182345, 0.4024, 0.900458", \
          "0.0580211, 0.0651951, 0.0778257, 0.0977482, 0.128526, 0.197967, 0.402662, 0.899966", \
          "0.0923409, 0.103365, 0.122784, 0.153745, 0.199358, 0.266854, 0.429531, 0.899912", \
          "0.147772, 0.164265, 0.193739, 0.241357, 0.31199, 0.411558, 0.557857, 0.940717", \
          "0.241221, 0.264809, 0.308327, 0.379839, 0.488196, 0.642232, 0.855581, 1.17814" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0317883, 0.0396194, 0.0565617, 0.0938891, 0.177347, 0.365321, 0.789685, 1.74813", \
          "0.0323778, 0.0403069, 0.057479, 0.0950466, 0.178706, 0.36678, 0.791227, 1.74967", \
          "0.0348543, 0.0427195, 0.0599931, 0.0978402, 0.181765, 0.370057, 0.794575, 1.753", \
          "0.0414605, 0.0491012, 0.0661928, 0.104114, 0.188318, 0.376893, 0.801523, 1.76004", \
          "0.0542079, 0.0633392, 0.0801965, 0.117786, 0.202027, 0.390847, 0.815786, 1.77447", \
          "0.0701031, 0.0829034, 0.106446, 0.146776, 0.230484, 0.419258, 0.844317, 1.8033", \
          "0.090181, 0.107822, 0.1408, 0.197362, 0.289233, 0.477095, 0.901966, 1.86094", \
          "0.115959, 0.139612, 0.184424, 0.263157, 0.391562, 0.595085, 1.01827, 1.9766", \
          "0.14915, 0.180598, 0.240376, 0.346786, 0.525246, 0.807095, 1.25437, 2.20962", \
          "0.191304, 0.232868, 0.312298, 0.454285, 0.695376, 1.08772, 1.69558, 2.68055" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0144089, 0.0174043, 0.0238633, 0.0381138, 0.0700148, 0.141883, 0.304163, 0.670823", \
          "0.0164199, 0.0194823, 0.0260466, 0.0403915, 0.0723717, 0.144282, 0.306633, 0.673156", \
          "0.0206282, 0.0237019, 0.0303494, 0.04481, 0.0768937, 0.148879, 0.311138, 0.677864", \
          "0.0286078, 0.0323379, 0.0390651, 0.0535882, 0.0857688, 0.157863, 0.320243, 0.686918", \
          "0.0394118, 0.0451604, 0.0551867, 0.0713486, 0.103558, 0.175754, 0.338172, 0.704811", \
          "0.0536328, 0.0623377, 0.0777184, 0.10238, 0.139365, 0.211451, 0.373875, 0.7406", \
          "0.071529, 0.0845207, 0.107736, 0.145383, 0.201728, 0.283336, 0.44546, 0.812185", \
          "0.0931431, 0.11195, 0.14611, 0.202601, 0.288508, 0.411544, 0.58929, 0.955406", \
          "0.117265, 0.143998, 0.193043, 0.275618, 0.404258, 0.592073, 0.855141, 1.24244", \
          "0.140346, 0.177506, 0.246549, 0.364686, 0.552443, 0.833888, 1.23539, 1.79092" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0294311, 0.0395858, 0.0624777, 0.113991, 0.230225, 0.492677, 1.08547, 2.42511", \
          "0.0294018, 0.0396034, 0.0624739, 0.11399, 0.23021, 0.492655, 1.08578, 2.425", \
          "0.029346, 0.0395825, 0.0624275, 0.113932, 0.230231, 0.492786, 1.08576, 2.42471", \
          "0.0301001, 0.0394041, 0.0624141, 0.114002, 0.230255, 0.492767, 1.08571, 2.42487", \
          "0.0389176, 0.046134, 0.0650633, 0.113941, 0.230185, 0.492797, 1.0855, 2.42514", \
          "0.0546712, 0.0643109, 0.081667, 0.12191, 0.230277, 0.492797, 1.08579, 2.42517", \
          "0.0772567, 0.0902674, 0.114439, 0.156574, 0.246854, 0.492774, 1.08583, 2.42519", \
          "0.111813, 0.129332, 0.162543, 0.219983, 0.314906, 0.522415, 1.08592, 2.42506", \
          "0.16728, 0.190691, 0.234915, 0.313633, 0.44361, 0.652628, 1.13287, 2.42546", \
          "0.260447, 0.291227, 0.350128, 0.455146, 0.633273, 0.91853, 1.37692, 2.49391" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.00991172, 0.0136463, 0.0221292, 0.0412719, 0.0845025, 0.182078, 0.402562, 0.900156", \
          "0.00991574, 0.0136515, 0.0221127, 0.0412244, 0.0844667, 0.182032, 0.402382, 0.900108", \
          "0.0100325, 0.0136617, 0.0221221, 0.0412621, 0.0844559, 0.181996, 0.402573, 0.899861", \
          "0.01373, 0.0161713, 0.0230821, 0.0412368, 0.0844587, 0.182004, 0.402557, 0.899669", \
          "0.0222556, 0.025312, 0.0308726, 0.044868, 0.0845297, 0.181874, 0.402322, 0.900359", \
          "0.0360715, 0.040691, 0.0487904, 0.0622608, 0.0927445, 0.182289, 0.402619, 0.900298", \
          "0.0580979, 0.0652415, 0.0776724, 0.0974724, 0.128167, 0.197871, 0.402657, 0.900158", \
          "0.0932075, 0.104131, 0.123412, 0.15394, 0.199201, 0.266528, 0.429103, 0.900516", \
          "0.15009, 0.166639, 0.196026, 0.243152, 0.312729, 0.411953, 0.557797, 0.941194", \
          "0.24516, 0.269561, 0.313236, 0.384828, 0.492074, 0.644572, 0.856881, 1.17635" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0416943, 0.049552, 0.0667023, 0.104375, 0.188203, 0.3765, 0.801011, 1.75959", \
          "0.0425169, 0.0504401, 0.0677237, 0.105576, 0.189563, 0.377945, 0.802567, 1.76111", \
          "0.045037, 0.0529792, 0.0703637, 0.108426, 0.192648, 0.381185, 0.8059, 1.76444", \
          "0.0513679, 0.0592483, 0.0765924, 0.114768, 0.199246, 0.388052, 0.812896, 1.77159", \
          "0.0659482, 0.0733735, 0.0904406, 0.128424, 0.212979, 0.402041, 0.827136, 1.78589", \
          "0.0870826, 0.0979322, 0.118841, 0.15728, 0.241394, 0.430424, 0.855725, 1.81467", \
          "0.114268, 0.12935, 0.158642, 0.211021, 0.300043, 0.488246, 0.913303, 1.87236", \
          "0.148843, 0.169271, 0.209458, 0.282701, 0.405693, 0.606144, 1.02961, 1.98807", \
          "0.193474, 0.220653, 0.274427, 0.373902, 0.545377, 0.821084, 1.26558, 2.22103", \
          "0.250635, 0.286633, 0.358013, 0.490776, 0.723046, 1.10756, 1.70905, 2.69207" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0145928, 0.0175855, 0.0240575, 0.0383165, 0.0702477, 0.142218, 0.30468, 0.671504", \
          "0.0166054, 0.0196646, 0.0262346, 0.0405849, 0.0725871, 0.144579, 0.307058, 0.673882", \
          "0.0208083, 0.0238831, 0.0305424, 0.0450216, 0.0771081, 0.149165, 0.31166, 0.678516", \
          "0.0288676, 0.0325557, 0.0392566, 0.0538056, 0.0860144, 0.158159, 0.320704, 0.687565", \
          "0.0398694, 0.0455189, 0.0554693, 0.0715679, 0.103799, 0.17603, 0.33863, 0.705556", \
          "0.0543833, 0.0629749, 0.0782313, 0.102736, 0.139631, 0.211765, 0.374434, 0.741333", \
          "0.0728937, 0.0856615, 0.108648, 0.146094, 0.202187, 0.283714, 0.446001, 0.8129", \
          "0.0956617, 0.114136, 0.147857, 0.203938, 0.289504, 0.412286, 0.589861, 0.956026", \
          "0.122376, 0.148388, 0.19662, 0.278385, 0.406307, 0.593551, 0.856102, 1.2432", \
          "0.15195, 0.187331, 0.2543, 0.37058, 0.55688, 0.837201, 1.23767, 1.79286" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0379391, 0.0482376, 0.0712488, 0.122972, 0.23949, 0.502262, 1.09537, 2.43483", \
          "0.0379767, 0.0482309, 0.0712553, 0.122985, 0.239477, 0.502265, 1.09562, 2.43498", \
          "0.0379625, 0.0482357, 0.0712543, 0.122985, 0.239499, 0.502341, 1.0956, 2.43533", \
          "0.037721, 0.0481463, 0.0712304, 0.122995, 0.239517, 0.50233, 1.09553, 2.43494", \
          "0.0429635, 0.0515756, 0.072253, 0.122939, 0.239522, 0.502343, 1.09566, 2.43523", \
          "0.059778, 0.0689968, 0.0857713, 0.128688, 0.239483, 0.50228, 1.09552, 2.43534", \
          "0.0842319, 0.0964581, 0.119541, 0.160382, 0.253752, 0.502317, 1.09562, 2.43535", \
          "0.121209, 0.137972, 0.169787, 0.225495, 0.318975, 0.529645, 1.09572, 2.43489", \
          "0.179075, 0.201516, 0.244686, 0.321624, 0.449505, 0.656979, 1.14095, 2.43551", \
          "0.273757, 0.304245, 0.361877, 0.465728, 0.641628, 0.924592, 1.38174, 2.50227" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0125878, 0.016971, 0.0265956, 0.0468526, 0.090104, 0.187494, 0.407675, 0.904778", \
          "0.0125876, 0.0169706, 0.0265937, 0.0468528, 0.0901055, 0.187454, 0.407526, 0.904068", \
          "0.012689, 0.0169715, 0.0265944, 0.0468529, 0.0901081, 0.187462, 0.407669, 0.904448", \
          "0.0163741, 0.0194523, 0.0275336, 0.0468537, 0.090095, 0.187428, 0.407698, 0.904207", \
          "0.0284072, 0.0305253, 0.0353648, 0.050453, 0.0901449, 0.187385, 0.407599, 0.904293", \
          "0.0478708, 0.0506499, 0.0565461, 0.0679172, 0.0985175, 0.187623, 0.407796, 0.904591", \
          "0.0770998, 0.0813361, 0.0900197, 0.106158, 0.133813, 0.203405, 0.407759, 0.905375", \
          "0.12259, 0.129107, 0.142608, 0.16728, 0.207815, 0.271766, 0.434553, 0.904789", \
          "0.194837, 0.204779, 0.225464, 0.263771, 0.326101, 0.420183, 0.562798, 0.945656", \
          "0.311875, 0.326898, 0.357869, 0.4163, 0.512692, 0.657375, 0.864149, 1.18082" \
          );
        }
      }
    }
  }
}
