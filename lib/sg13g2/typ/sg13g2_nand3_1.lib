/* sg13g2_nand3_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_nand3_1_typ) {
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
  lu_table_template (opal_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
  }
  normalized_driver_waveform (opal_driver_template) {
    driver_waveform_name : "opal_driver";
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
    values ( \
      "0, 0.00058958, 0.00107681, 0.00151294, 0.00191905, 0.00230646, 0.0026829, 0.00305453, 0.00342567, 0.00379945, 0.00417848, 0.00456591, 0.00496619, 0.00538543, 0.00583232, 0.00632756, 0.00691905, 0.00983384", \
      "0, 0.00117644, 0.00214867, 0.00301892, 0.00382926, 0.00460229, 0.00535344, 0.00609499, 0.00683556, 0.00758138, 0.0083377, 0.00911079, 0.00990949, 0.010746, 0.0116378, 0.012626, 0.0138062, 0.0196224", \
      "0, 0.00234746, 0.00428743, 0.00602392, 0.00764087, 0.00918337, 0.0106822, 0.0121619, 0.0136396, 0.0151278, 0.016637, 0.0181796, 0.0197733, 0.0214426, 0.0232219, 0.0251938, 0.0275488, 0.0391543", \
      "0, 0.00468411, 0.00855511, 0.0120201, 0.0152465, 0.0183244, 0.0213152, 0.0242678, 0.0272164, 0.0301859, 0.0331973, 0.0362754, 0.0394555, 0.0427863, 0.0463368, 0.0502714, 0.0549707, 0.0781282", \
      "0, 0.00934664, 0.0170708, 0.0239848, 0.0304228, 0.0365644, 0.0425321, 0.0484237, 0.0543074, 0.0602328, 0.0662416, 0.0723837, 0.0787292, 0.0853755, 0.09246, 0.100311, 0.109688, 0.155896", \
      "0, 0.0186502, 0.0340629, 0.047859, 0.0607054, 0.0729603, 0.0848683, 0.0966242, 0.108365, 0.120188, 0.132178, 0.144434, 0.157096, 0.170358, 0.184494, 0.20016, 0.218871, 0.311074", \
      "0, 0.0372145, 0.0679689, 0.0954975, 0.121131, 0.145584, 0.169345, 0.192803, 0.21623, 0.239822, 0.263747, 0.288202, 0.313467, 0.33993, 0.368138, 0.399398, 0.436733, 0.620715", \
      "0, 0.0742574, 0.135625, 0.190555, 0.241704, 0.290498, 0.337911, 0.384718, 0.431463, 0.478539, 0.526278, 0.575076, 0.62549, 0.678293, 0.734579, 0.796955, 0.871453, 1.23857", \
      "0, 0.104895, 0.191581, 0.269175, 0.341427, 0.410353, 0.477327, 0.543446, 0.609477, 0.675976, 0.743412, 0.812342, 0.883557, 0.958146, 1.03765, 1.12577, 1.231, 1.74958", \
      "0, 0.148173, 0.270624, 0.380232, 0.482294, 0.579657, 0.674264, 0.767663, 0.860937, 0.954873, 1.05013, 1.1475, 1.2481, 1.35346, 1.46577, 1.59024, 1.73889, 2.47143", \
      "0, 0.209306, 0.382279, 0.537109, 0.68128, 0.818814, 0.952454, 1.08439, 1.21615, 1.34884, 1.4834, 1.62094, 1.76304, 1.91188, 2.07053, 2.24634, 2.45633, 3.4911", \
      "0, 0.295663, 0.540001, 0.758712, 0.962365, 1.15664, 1.34542, 1.53179, 1.71791, 1.90535, 2.09542, 2.28972, 2.49044, 2.70069, 2.92479, 3.17315, 3.46977, 4.93148" \
    );
  }
  cell (sg13g2_nand3_1) {
    area : 9.072;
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
      capacitance : 0.00307456;
      rise_capacitance : 0.00265778;
      fall_capacitance : 0.00307456;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00295559;
      rise_capacitance : 0.00290558;
      fall_capacitance : 0.00295559;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031731;
      rise_capacitance : 0.0031731;
      fall_capacitance : 0.0028814;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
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
          "0.0198724, 0.0229169, 0.028993, 0.0410915, 0.0655269, 0.115255, 0.216512, 0.423074, 0.844289", \
          "0.0222313, 0.0253251, 0.031478, 0.0436875, 0.0682186, 0.117959, 0.219196, 0.425816, 0.846906", \
          "0.0270856, 0.0302137, 0.0364113, 0.0486954, 0.0733378, 0.12318, 0.22445, 0.430905, 0.85247", \
          "0.035527, 0.0395058, 0.0463813, 0.0587529, 0.0834995, 0.133425, 0.234798, 0.441499, 0.86273", \
          "0.0462139, 0.0516539, 0.0614301, 0.077789, 0.103804, 0.15382, 0.255378, 0.46211, 0.883206", \
          "0.0604094, 0.0679102, 0.0811462, 0.103545, 0.139667, 0.194713, 0.296417, 0.503127, 0.924645", \
          "0.077897, 0.0884257, 0.107076, 0.138069, 0.187264, 0.263935, 0.378284, 0.585238, 1.00646", \
          "0.0975254, 0.112275, 0.138564, 0.182355, 0.251166, 0.35571, 0.514599, 0.749047, 1.17104", \
          "0.107225, 0.124706, 0.155739, 0.207713, 0.289558, 0.412998, 0.598321, 0.875442, 1.30683", \
          "0.115897, 0.136516, 0.173192, 0.234618, 0.331821, 0.478673, 0.695631, 1.02089, 1.4981", \
          "0.122392, 0.146581, 0.189749, 0.262367, 0.37759, 0.552135, 0.808668, 1.1879, 1.75137", \
          "0.12483, 0.153204, 0.203875, 0.289422, 0.425582, 0.632746, 0.937815, 1.38227, 2.04351" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0409812, 0.0474442, 0.0603759, 0.0863682, 0.139001, 0.246036, 0.464208, 0.909154, 1.81671", \
          "0.0419999, 0.0485841, 0.0616919, 0.0878855, 0.140664, 0.247816, 0.466049, 0.911023, 1.81868", \
          "0.0449464, 0.0516057, 0.0648796, 0.0913076, 0.144355, 0.251677, 0.470006, 0.915061, 1.82275", \
          "0.0522702, 0.0588527, 0.0721507, 0.0987476, 0.152066, 0.259666, 0.478199, 0.923341, 1.83111", \
          "0.0657252, 0.073666, 0.0882339, 0.114659, 0.168046, 0.27592, 0.494711, 0.940024, 1.84786", \
          "0.0840647, 0.0940967, 0.112742, 0.14566, 0.201259, 0.308987, 0.527934, 0.973443, 1.88142", \
          "0.109871, 0.122995, 0.146933, 0.188888, 0.260263, 0.376741, 0.595096, 1.04061, 1.94864", \
          "0.145745, 0.163108, 0.194764, 0.249617, 0.340983, 0.491079, 0.731796, 1.1758, 2.08342", \
          "0.16887, 0.188858, 0.225245, 0.288343, 0.392858, 0.562495, 0.836472, 1.28881, 2.19534", \
          "0.196541, 0.219493, 0.261445, 0.33398, 0.454084, 0.647182, 0.95746, 1.44996, 2.35428", \
          "0.229713, 0.256293, 0.304524, 0.388065, 0.526235, 0.747522, 1.09835, 1.65893, 2.58036", \
          "0.269822, 0.300478, 0.356205, 0.452321, 0.611378, 0.865634, 1.2656, 1.9004, 2.90267" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0174958, 0.021689, 0.0301457, 0.0475474, 0.0828522, 0.15492, 0.30199, 0.601845, 1.2148", \
          "0.0174742, 0.0216874, 0.030131, 0.0475305, 0.0829022, 0.155037, 0.30207, 0.602235, 1.21406", \
          "0.0181502, 0.0219201, 0.0301272, 0.0475483, 0.0828876, 0.155034, 0.30215, 0.602291, 1.21447", \
          "0.0233165, 0.0263746, 0.0331905, 0.0485857, 0.0828846, 0.155052, 0.302165, 0.601876, 1.21368", \
          "0.032598, 0.0366752, 0.0442181, 0.0573907, 0.086995, 0.155197, 0.302205, 0.602146, 1.21459", \
          "0.0471154, 0.0520866, 0.0614876, 0.0786225, 0.107022, 0.165997, 0.302763, 0.602349, 1.21378", \
          "0.0704778, 0.0771884, 0.0892405, 0.110473, 0.147444, 0.207828, 0.326366, 0.604253, 1.21472", \
          "0.107213, 0.1166, 0.133621, 0.162, 0.208411, 0.28616, 0.411255, 0.652446, 1.21749", \
          "0.133003, 0.144288, 0.164285, 0.197954, 0.251705, 0.338534, 0.48177, 0.716372, 1.24554", \
          "0.165701, 0.179096, 0.203085, 0.242968, 0.306456, 0.405395, 0.565933, 0.822237, 1.31401", \
          "0.207452, 0.223712, 0.252158, 0.299786, 0.374892, 0.489742, 0.669477, 0.962391, 1.44128", \
          "0.261468, 0.280485, 0.314704, 0.371262, 0.460501, 0.596278, 0.80191, 1.13018, 1.65204" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361715, 0.0444058, 0.0611282, 0.0952414, 0.164729, 0.306435, 0.595431, 1.18505, 2.38794", \
          "0.0361947, 0.0444326, 0.061164, 0.0952699, 0.164758, 0.306357, 0.595439, 1.1851, 2.3877", \
          "0.0361561, 0.0444225, 0.0611415, 0.0952461, 0.164719, 0.30641, 0.595485, 1.1851, 2.38756", \
          "0.0374879, 0.0450087, 0.0610222, 0.0952768, 0.164739, 0.306462, 0.595351, 1.1849, 2.38748", \
          "0.0465854, 0.0530986, 0.066991, 0.0974315, 0.164682, 0.306435, 0.595405, 1.18507, 2.38796", \
          "0.0599569, 0.0685906, 0.0846732, 0.113316, 0.17283, 0.306896, 0.595448, 1.18484, 2.38798", \
          "0.0824365, 0.092628, 0.111666, 0.146566, 0.208087, 0.32658, 0.596881, 1.18506, 2.38763", \
          "0.118069, 0.13109, 0.155057, 0.197184, 0.271067, 0.398781, 0.639263, 1.18867, 2.38807", \
          "0.143109, 0.158034, 0.185199, 0.232696, 0.313887, 0.454573, 0.69562, 1.21427, 2.38803", \
          "0.174997, 0.192218, 0.223343, 0.277247, 0.368173, 0.522355, 0.784719, 1.275, 2.39515", \
          "0.215948, 0.235805, 0.271547, 0.333398, 0.436318, 0.606428, 0.895493, 1.38769, 2.44513", \
          "0.269078, 0.291847, 0.333178, 0.404066, 0.521437, 0.712671, 1.02993, 1.5653, 2.56644" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0240275, 0.0270793, 0.0331756, 0.0453944, 0.0700088, 0.119856, 0.221232, 0.427748, 0.849011", \
          "0.0264274, 0.0295075, 0.0356428, 0.0479075, 0.072553, 0.122413, 0.223806, 0.430377, 0.851581", \
          "0.0312817, 0.0343929, 0.0405911, 0.0529123, 0.077634, 0.127546, 0.22894, 0.435544, 0.85676", \
          "0.04085, 0.0443101, 0.0505844, 0.0629951, 0.0877962, 0.13777, 0.239252, 0.445862, 0.867139", \
          "0.0539683, 0.0588138, 0.0676443, 0.0827665, 0.108182, 0.158247, 0.259785, 0.466433, 0.887747", \
          "0.0715774, 0.0781026, 0.0900762, 0.110969, 0.145386, 0.199232, 0.30088, 0.507532, 0.9289", \
          "0.0943748, 0.103528, 0.120118, 0.148695, 0.195611, 0.270174, 0.382919, 0.589797, 1.01108", \
          "0.121637, 0.134432, 0.157836, 0.198058, 0.263213, 0.364665, 0.521142, 0.753754, 1.17537", \
          "0.136301, 0.151449, 0.179111, 0.226798, 0.304221, 0.423814, 0.606207, 0.880932, 1.31121", \
          "0.151035, 0.16888, 0.20152, 0.257895, 0.349777, 0.491758, 0.70501, 1.0276, 1.50293", \
          "0.164828, 0.185788, 0.224191, 0.290819, 0.39958, 0.568242, 0.819992, 1.19605, 1.75701", \
          "0.17651, 0.201056, 0.246026, 0.324491, 0.452804, 0.652685, 0.951851, 1.39191, 2.0505" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0506211, 0.056968, 0.0697719, 0.0956597, 0.148207, 0.255211, 0.473346, 0.918257, 1.82585", \
          "0.0522855, 0.0587144, 0.0716384, 0.0976556, 0.150308, 0.257378, 0.475551, 0.9205, 1.82817", \
          "0.0560841, 0.0625886, 0.0756516, 0.101851, 0.154682, 0.261878, 0.480129, 0.925119, 1.83282", \
          "0.063628, 0.0701583, 0.0833044, 0.109665, 0.162721, 0.270126, 0.488526, 0.933593, 1.84132", \
          "0.0772178, 0.0845557, 0.0982707, 0.124738, 0.178011, 0.285689, 0.504311, 0.949538, 1.85733", \
          "0.0964158, 0.105334, 0.122195, 0.153068, 0.208334, 0.316361, 0.535347, 0.980898, 1.88879", \
          "0.123261, 0.135101, 0.156718, 0.195049, 0.26193, 0.377547, 0.597131, 1.04318, 1.95154", \
          "0.158245, 0.174713, 0.204523, 0.255687, 0.340437, 0.481556, 0.720307, 1.16732, 2.07648", \
          "0.180501, 0.199808, 0.234658, 0.294446, 0.392161, 0.550342, 0.813383, 1.26983, 2.17962", \
          "0.208058, 0.230377, 0.270906, 0.340315, 0.453763, 0.634005, 0.926019, 1.41437, 2.32504", \
          "0.242518, 0.268302, 0.314994, 0.395486, 0.527039, 0.734748, 1.06233, 1.60049, 2.53039", \
          "0.284689, 0.314617, 0.36882, 0.461902, 0.614383, 0.854766, 1.22824, 1.82566, 2.81981" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0216626, 0.0258718, 0.034388, 0.0517288, 0.0871661, 0.159387, 0.306602, 0.606593, 1.21883", \
          "0.021695, 0.0258772, 0.0343783, 0.0517318, 0.087187, 0.15932, 0.306484, 0.60621, 1.21868", \
          "0.0218057, 0.0258691, 0.0343934, 0.051738, 0.0871428, 0.159384, 0.30648, 0.606269, 1.21784", \
          "0.0257002, 0.0291311, 0.0364492, 0.0524354, 0.0871587, 0.159302, 0.306624, 0.606571, 1.21874", \
          "0.0355164, 0.03949, 0.0466851, 0.0602389, 0.0907684, 0.159333, 0.306324, 0.606661, 1.21891", \
          "0.0501423, 0.055177, 0.0646518, 0.0814564, 0.109693, 0.16944, 0.307069, 0.606639, 1.21892", \
          "0.07399, 0.0806059, 0.0926073, 0.113733, 0.150466, 0.210269, 0.329944, 0.608783, 1.2188", \
          "0.111246, 0.120698, 0.137302, 0.165439, 0.21177, 0.289294, 0.413585, 0.655845, 1.22305", \
          "0.136829, 0.148098, 0.168176, 0.201596, 0.255239, 0.342036, 0.484611, 0.719296, 1.24906", \
          "0.168748, 0.182355, 0.206392, 0.246588, 0.309953, 0.408717, 0.56912, 0.823987, 1.31698", \
          "0.208871, 0.225293, 0.254153, 0.30238, 0.37808, 0.49307, 0.673018, 0.965455, 1.44392", \
          "0.25967, 0.279327, 0.314303, 0.372089, 0.462542, 0.599168, 0.805264, 1.13303, 1.65314" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361909, 0.044393, 0.0611308, 0.0952679, 0.16475, 0.306403, 0.595361, 1.18493, 2.38794", \
          "0.0361667, 0.0444335, 0.0611646, 0.0952656, 0.164755, 0.306357, 0.595483, 1.18485, 2.38754", \
          "0.0361957, 0.0444184, 0.0611778, 0.0952702, 0.164755, 0.30646, 0.595489, 1.18485, 2.38755", \
          "0.0363772, 0.0444788, 0.0611945, 0.0952651, 0.164758, 0.30646, 0.595431, 1.18489, 2.38758", \
          "0.0417481, 0.0489761, 0.0642218, 0.0963354, 0.164744, 0.30638, 0.595411, 1.18512, 2.38777", \
          "0.0526636, 0.0609204, 0.0767977, 0.106858, 0.17002, 0.306698, 0.595509, 1.18507, 2.38796", \
          "0.072732, 0.081729, 0.099036, 0.132404, 0.195123, 0.320757, 0.596804, 1.18517, 2.38801", \
          "0.109266, 0.119922, 0.14003, 0.176962, 0.245516, 0.373866, 0.627823, 1.18844, 2.38784", \
          "0.135826, 0.147796, 0.169953, 0.210414, 0.283032, 0.417575, 0.668776, 1.20733, 2.38773", \
          "0.168775, 0.182375, 0.207762, 0.253011, 0.332214, 0.473919, 0.735863, 1.25192, 2.39531", \
          "0.208888, 0.224818, 0.254341, 0.306375, 0.395233, 0.547357, 0.82279, 1.33479, 2.4326", \
          "0.259171, 0.277547, 0.311944, 0.372418, 0.474291, 0.642731, 0.934427, 1.4692, 2.52132" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0260454, 0.0292741, 0.0356749, 0.0483051, 0.0733679, 0.123655, 0.225414, 0.432268, 0.853715", \
          "0.0284099, 0.0316579, 0.0380699, 0.0507199, 0.0757896, 0.126076, 0.22785, 0.434724, 0.856142", \
          "0.0333188, 0.0365735, 0.0430131, 0.0556818, 0.0808173, 0.131141, 0.232871, 0.439746, 0.861241", \
          "0.0435051, 0.0467393, 0.0531049, 0.0658021, 0.0909789, 0.141318, 0.243152, 0.449982, 0.871475", \
          "0.0585138, 0.0631187, 0.0715403, 0.0860861, 0.111418, 0.161843, 0.263701, 0.470568, 0.892072", \
          "0.0786374, 0.0847951, 0.096183, 0.116316, 0.14973, 0.202881, 0.304804, 0.511724, 0.93321", \
          "0.105497, 0.113941, 0.129531, 0.15674, 0.202279, 0.275327, 0.38694, 0.593997, 1.01542", \
          "0.138731, 0.150586, 0.172327, 0.210413, 0.273113, 0.372349, 0.526931, 0.758106, 1.17978", \
          "0.157397, 0.171331, 0.197099, 0.242103, 0.316425, 0.433138, 0.613268, 0.885972, 1.31568", \
          "0.177109, 0.193482, 0.223686, 0.276942, 0.364971, 0.503237, 0.71347, 1.03383, 1.50736", \
          "0.197189, 0.216302, 0.251859, 0.314347, 0.418471, 0.582468, 0.830309, 1.20362, 1.7623", \
          "0.216813, 0.239093, 0.280574, 0.354053, 0.476549, 0.670642, 0.964676, 1.40098, 2.05692" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.054622, 0.0609688, 0.0737709, 0.0996575, 0.152203, 0.259198, 0.477351, 0.922284, 1.82985", \
          "0.0567744, 0.0632061, 0.0761222, 0.102143, 0.154802, 0.261872, 0.480058, 0.925012, 1.83258", \
          "0.06095, 0.0674671, 0.0805222, 0.106724, 0.159552, 0.266756, 0.484994, 0.929981, 1.83768", \
          "0.0685845, 0.0751165, 0.0882564, 0.11462, 0.167682, 0.275079, 0.493467, 0.938552, 1.84623", \
          "0.0819793, 0.0889228, 0.10218, 0.128599, 0.181849, 0.289504, 0.508114, 0.953349, 1.86114", \
          "0.101175, 0.109073, 0.124418, 0.153612, 0.20816, 0.316091, 0.535015, 0.980491, 1.8884", \
          "0.128588, 0.138429, 0.156949, 0.191071, 0.253536, 0.367405, 0.586762, 1.0327, 1.94093", \
          "0.163081, 0.176988, 0.202344, 0.246536, 0.322087, 0.453717, 0.688906, 1.13569, 2.04468", \
          "0.182536, 0.199405, 0.229814, 0.281986, 0.368333, 0.512688, 0.764917, 1.22087, 2.1302", \
          "0.204424, 0.224699, 0.261209, 0.323161, 0.423791, 0.585847, 0.858723, 1.34035, 2.25092", \
          "0.231376, 0.255284, 0.298287, 0.371536, 0.489619, 0.675366, 0.975566, 1.49204, 2.42163", \
          "0.266203, 0.293963, 0.344126, 0.429536, 0.567902, 0.783439, 1.12059, 1.67947, 2.66112" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0254714, 0.0296941, 0.0383041, 0.0557203, 0.0912166, 0.163504, 0.310766, 0.61104, 1.22327", \
          "0.0254443, 0.0296877, 0.0382821, 0.0557555, 0.0911786, 0.163448, 0.310767, 0.610447, 1.22312", \
          "0.0252387, 0.029509, 0.0382265, 0.0557486, 0.0912382, 0.163414, 0.31061, 0.610524, 1.22292", \
          "0.0282612, 0.0319455, 0.0396218, 0.0560831, 0.0912363, 0.16345, 0.310772, 0.610732, 1.22231", \
          "0.0381289, 0.0419998, 0.0489302, 0.0630273, 0.0942211, 0.163465, 0.310802, 0.610629, 1.22304", \
          "0.0529172, 0.0579618, 0.067405, 0.0840492, 0.11228, 0.172933, 0.31139, 0.6109, 1.22278", \
          "0.0770763, 0.0835137, 0.0954276, 0.116618, 0.153296, 0.21282, 0.333097, 0.612681, 1.22223", \
          "0.115105, 0.124237, 0.140482, 0.168351, 0.214619, 0.292084, 0.416086, 0.659475, 1.22752", \
          "0.141068, 0.152061, 0.171752, 0.204772, 0.258176, 0.345016, 0.487185, 0.722117, 1.25374", \
          "0.173202, 0.186413, 0.210078, 0.24985, 0.312995, 0.411655, 0.572024, 0.826717, 1.32043", \
          "0.213239, 0.229095, 0.257691, 0.305288, 0.380915, 0.495835, 0.676182, 0.968365, 1.44629", \
          "0.263224, 0.282584, 0.316769, 0.374372, 0.464845, 0.601758, 0.808042, 1.13631, 1.65578" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.036159, 0.0444205, 0.0611464, 0.0952692, 0.164754, 0.306397, 0.595434, 1.18507, 2.38794", \
          "0.0361681, 0.0444327, 0.0611748, 0.0952661, 0.164737, 0.306458, 0.595426, 1.18507, 2.38794", \
          "0.0362155, 0.0443869, 0.0611696, 0.0952734, 0.16476, 0.306404, 0.595463, 1.18504, 2.38763", \
          "0.0362525, 0.0444362, 0.0611807, 0.095256, 0.164742, 0.306402, 0.595463, 1.1851, 2.38788", \
          "0.0391001, 0.0468084, 0.0627009, 0.0956429, 0.164766, 0.306457, 0.595479, 1.18512, 2.38777", \
          "0.0464316, 0.0547211, 0.0710951, 0.10265, 0.168279, 0.306622, 0.595467, 1.18506, 2.38779", \
          "0.0607724, 0.0694723, 0.086815, 0.120719, 0.186339, 0.317235, 0.596795, 1.18485, 2.38779", \
          "0.0920011, 0.101672, 0.120261, 0.155641, 0.223749, 0.35688, 0.621267, 1.18897, 2.38805", \
          "0.117854, 0.128291, 0.148025, 0.185002, 0.254402, 0.389836, 0.65291, 1.20497, 2.38807", \
          "0.153026, 0.164266, 0.185642, 0.224949, 0.297236, 0.434625, 0.703807, 1.24028, 2.39662", \
          "0.19784, 0.210426, 0.234444, 0.277755, 0.355125, 0.496946, 0.770462, 1.30542, 2.42909", \
          "0.251917, 0.266597, 0.294424, 0.34476, 0.431117, 0.581788, 0.86104, 1.40794, 2.50027" \
          );
        }
      }
    }
  }
}
