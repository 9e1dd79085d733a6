/* sky130_fd_sc_hd__nand2_1 at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : b1fbf2d792195ef709ad5728ec7ddc654b8097a19527d922631272cffa74d338
 */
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
      capacitance : 0.00215684;
      rise_capacitance : 0.00215684;
      fall_capacitance : 0.00212267;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00231902;
      rise_capacitance : 0.00231902;
      fall_capacitance : 0.00211564;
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
          "0.0279764, 0.0322998, 0.0408871, 0.0580943, 0.093088, 0.164966, 0.31324, 0.619523, 1.25263", \
          "0.0300004, 0.0343914, 0.043113, 0.0605102, 0.0956688, 0.167654, 0.315995, 0.622338, 1.25543", \
          "0.0342875, 0.038643, 0.0474557, 0.0650266, 0.1004, 0.172566, 0.321012, 0.627429, 1.26048", \
          "0.0429227, 0.047443, 0.056156, 0.0737696, 0.109361, 0.181755, 0.330381, 0.636887, 1.27002", \
          "0.0550741, 0.0610508, 0.0720374, 0.0909343, 0.126551, 0.199156, 0.348014, 0.6547, 1.28799", \
          "0.0729896, 0.0803424, 0.0942048, 0.118809, 0.159668, 0.232324, 0.381387, 0.688284, 1.32168", \
          "0.100824, 0.110217, 0.127239, 0.157801, 0.210506, 0.295451, 0.444657, 0.751716, 1.38534", \
          "0.142025, 0.154874, 0.178005, 0.217134, 0.282307, 0.391792, 0.564754, 0.87174, 1.50539", \
          "0.169634, 0.18476, 0.211832, 0.257472, 0.331034, 0.453341, 0.650663, 0.967391, 1.60089", \
          "0.203619, 0.221322, 0.253145, 0.306663, 0.39198, 0.527733, 0.751008, 1.09908, 1.7323", \
          "0.246032, 0.266601, 0.303732, 0.366497, 0.466228, 0.61987, 0.869655, 1.26709, 1.91302", \
          "0.299323, 0.323159, 0.366331, 0.439691, 0.556572, 0.734989, 1.01254, 1.46309, 2.1616" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0215686, 0.0245545, 0.0306169, 0.0429669, 0.0682834, 0.120455, 0.228198, 0.450853, 0.911086", \
          "0.0231731, 0.0262138, 0.0323485, 0.0447695, 0.0701489, 0.122357, 0.230122, 0.452787, 0.91299", \
          "0.0264831, 0.029554, 0.0357613, 0.0482854, 0.0737487, 0.126015, 0.233816, 0.456499, 0.916709", \
          "0.0314716, 0.0352686, 0.0423407, 0.0550819, 0.0806428, 0.133001, 0.240855, 0.463576, 0.923808", \
          "0.0375965, 0.0421848, 0.0509218, 0.0667235, 0.0938605, 0.146278, 0.254176, 0.476927, 0.937204", \
          "0.0455818, 0.0514219, 0.062101, 0.0811461, 0.114888, 0.171572, 0.279442, 0.502178, 0.962458", \
          "0.0536768, 0.0615937, 0.0759086, 0.100326, 0.141048, 0.211135, 0.327485, 0.550015, 1.01015", \
          "0.0584372, 0.0694379, 0.089166, 0.122472, 0.175795, 0.260657, 0.404021, 0.640837, 1.10047", \
          "0.0576952, 0.07061, 0.0938503, 0.13298, 0.195209, 0.291773, 0.448847, 0.711274, 1.17248", \
          "0.0532414, 0.0683944, 0.0956203, 0.141631, 0.214674, 0.326401, 0.500013, 0.790753, 1.27177", \
          "0.0431119, 0.0608666, 0.0928029, 0.146794, 0.232614, 0.363091, 0.560221, 0.879009, 1.40756", \
          "0.0247313, 0.0453862, 0.0827788, 0.14599, 0.246773, 0.399883, 0.627756, 0.979228, 1.56596" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0239986, 0.029581, 0.0411464, 0.0650941, 0.114508, 0.216714, 0.427908, 0.864501, 1.76684", \
          "0.0239887, 0.0295801, 0.0411633, 0.0650951, 0.114483, 0.216682, 0.427936, 0.864526, 1.76692", \
          "0.0239967, 0.0295892, 0.0411607, 0.0650664, 0.114524, 0.216714, 0.427939, 0.864494, 1.76699", \
          "0.0274282, 0.0320721, 0.0423203, 0.0650792, 0.114514, 0.216675, 0.427932, 0.864454, 1.767", \
          "0.0352943, 0.0405824, 0.0497428, 0.0697255, 0.115345, 0.216728, 0.427872, 0.864445, 1.7668", \
          "0.0447663, 0.0512636, 0.0635611, 0.0854454, 0.125778, 0.218879, 0.427889, 0.864522, 1.76685", \
          "0.0601929, 0.067296, 0.0815586, 0.108475, 0.155423, 0.239307, 0.431818, 0.864551, 1.767", \
          "0.0858146, 0.0945654, 0.110751, 0.140792, 0.197486, 0.295054, 0.469248, 0.870191, 1.76675", \
          "0.102974, 0.113252, 0.131699, 0.164002, 0.224305, 0.332305, 0.511365, 0.891542, 1.76707", \
          "0.123791, 0.135844, 0.157577, 0.194374, 0.257732, 0.375124, 0.573984, 0.936125, 1.77348", \
          "0.148969, 0.163174, 0.1887, 0.231569, 0.30129, 0.426048, 0.646668, 1.01286, 1.8083", \
          "0.179906, 0.196496, 0.226477, 0.277012, 0.357188, 0.489102, 0.729616, 1.13085, 1.88624" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172539, 0.0210845, 0.0290032, 0.0453455, 0.0791278, 0.148859, 0.292969, 0.590862, 1.20672", \
          "0.0172475, 0.021079, 0.0289946, 0.0453415, 0.0791163, 0.14886, 0.292969, 0.590864, 1.20656", \
          "0.0179421, 0.0214906, 0.0290549, 0.0453524, 0.0791182, 0.148809, 0.293011, 0.590879, 1.20641", \
          "0.0214678, 0.024945, 0.0317514, 0.046592, 0.0791386, 0.148881, 0.292991, 0.590715, 1.20637", \
          "0.0255844, 0.0298042, 0.0380776, 0.0531594, 0.082947, 0.149211, 0.292988, 0.590947, 1.20675", \
          "0.033806, 0.0381539, 0.0469103, 0.0642185, 0.0962268, 0.157176, 0.293615, 0.590912, 1.20677", \
          "0.0480242, 0.0533637, 0.0632533, 0.0813976, 0.116944, 0.182769, 0.308744, 0.591683, 1.20677", \
          "0.0701775, 0.0773112, 0.0901616, 0.112231, 0.150201, 0.2229, 0.356726, 0.618091, 1.20703", \
          "0.0852542, 0.0936322, 0.108598, 0.133887, 0.175729, 0.250302, 0.392999, 0.652793, 1.21873", \
          "0.103901, 0.113734, 0.131289, 0.160691, 0.208099, 0.28671, 0.435334, 0.707188, 1.25096", \
          "0.127073, 0.138587, 0.159192, 0.193655, 0.248379, 0.335277, 0.488111, 0.778598, 1.31277", \
          "0.156129, 0.169571, 0.193747, 0.234147, 0.297992, 0.396633, 0.557355, 0.861497, 1.41375" \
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
          "0.0366664, 0.0407842, 0.0491697, 0.0662597, 0.10124, 0.173165, 0.321496, 0.627892, 1.26101", \
          "0.0389138, 0.0430644, 0.0514999, 0.0686533, 0.103687, 0.175649, 0.324004, 0.630392, 1.26352", \
          "0.0434231, 0.0476096, 0.0561149, 0.0733598, 0.108485, 0.180522, 0.328924, 0.635348, 1.26847", \
          "0.0524109, 0.0566088, 0.0651387, 0.0824552, 0.117689, 0.18983, 0.338303, 0.644796, 1.27794", \
          "0.0680732, 0.0730841, 0.0825615, 0.0999919, 0.135274, 0.207519, 0.356106, 0.66263, 1.29587", \
          "0.0898514, 0.096256, 0.1085, 0.13075, 0.168866, 0.241105, 0.389765, 0.696393, 1.32961", \
          "0.122475, 0.130265, 0.145439, 0.173703, 0.223281, 0.304894, 0.453478, 0.760084, 1.39344", \
          "0.172211, 0.182604, 0.20214, 0.237105, 0.299116, 0.404878, 0.574149, 0.880554, 1.51379", \
          "0.205397, 0.21759, 0.240412, 0.280876, 0.349806, 0.468455, 0.661769, 0.976496, 1.60948", \
          "0.246009, 0.260223, 0.286921, 0.334249, 0.413392, 0.544907, 0.764045, 1.10841, 1.74107", \
          "0.295785, 0.312519, 0.343819, 0.399144, 0.491275, 0.639025, 0.884712, 1.27794, 1.92209", \
          "0.357678, 0.377081, 0.413592, 0.478416, 0.586316, 0.756988, 1.02969, 1.47584, 2.17086" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.02521, 0.0281513, 0.0341602, 0.0464583, 0.0717469, 0.123898, 0.231636, 0.454267, 0.914505", \
          "0.0269964, 0.0299788, 0.0360407, 0.0483913, 0.0737155, 0.1259, 0.233653, 0.456288, 0.916488", \
          "0.0299749, 0.0330026, 0.0391277, 0.0515583, 0.0769529, 0.129183, 0.236949, 0.459609, 0.919831", \
          "0.0344588, 0.0378512, 0.0444747, 0.0571191, 0.0826299, 0.134933, 0.242771, 0.46547, 0.925703", \
          "0.0408056, 0.0446227, 0.0520721, 0.0662757, 0.092961, 0.145499, 0.253452, 0.476219, 0.93651", \
          "0.0498309, 0.054527, 0.0633461, 0.0794574, 0.109431, 0.164948, 0.273312, 0.496292, 0.956693", \
          "0.0600024, 0.0664649, 0.0782374, 0.0986783, 0.133437, 0.195757, 0.310079, 0.533769, 0.994528", \
          "0.0679408, 0.0771642, 0.0938432, 0.122093, 0.167595, 0.240831, 0.369055, 0.603268, 1.06528", \
          "0.0690266, 0.0801463, 0.100127, 0.133825, 0.187375, 0.270649, 0.40787, 0.655177, 1.12091", \
          "0.0664041, 0.0797812, 0.103825, 0.144125, 0.207695, 0.304464, 0.455267, 0.717464, 1.19664", \
          "0.0581267, 0.0742307, 0.10305, 0.151357, 0.227141, 0.341103, 0.512448, 0.792544, 1.29707", \
          "0.0415524, 0.0608475, 0.0953825, 0.153102, 0.243594, 0.378741, 0.577607, 0.883967, 1.41839" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0317144, 0.0373424, 0.0489644, 0.0729323, 0.122475, 0.224817, 0.436232, 0.872913, 1.77563", \
          "0.0316918, 0.0373445, 0.0489801, 0.0729355, 0.12249, 0.224843, 0.436221, 0.872948, 1.77566", \
          "0.0317122, 0.0373173, 0.048982, 0.0729707, 0.122489, 0.224838, 0.436194, 0.873025, 1.7756", \
          "0.0332296, 0.038402, 0.049375, 0.0729758, 0.122514, 0.224819, 0.436208, 0.872994, 1.7756", \
          "0.0407885, 0.045316, 0.0550339, 0.0762416, 0.122963, 0.224838, 0.436215, 0.873022, 1.77552", \
          "0.0515063, 0.0577487, 0.069552, 0.090262, 0.132061, 0.226584, 0.436226, 0.872921, 1.77565", \
          "0.0664863, 0.0739013, 0.0882129, 0.114739, 0.160683, 0.245605, 0.439695, 0.872912, 1.77559", \
          "0.0919871, 0.100494, 0.11641, 0.147341, 0.203985, 0.300519, 0.475851, 0.87817, 1.77562", \
          "0.109863, 0.119514, 0.137596, 0.169971, 0.230997, 0.338436, 0.517071, 0.899104, 1.77575", \
          "0.131566, 0.142998, 0.163708, 0.200087, 0.264202, 0.381782, 0.579577, 0.942939, 1.78176", \
          "0.157936, 0.171297, 0.195867, 0.237574, 0.306982, 0.432755, 0.652929, 1.01904, 1.81605", \
          "0.189233, 0.205331, 0.234347, 0.283685, 0.363069, 0.495755, 0.736353, 1.1364, 1.89331" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172549, 0.0210901, 0.029003, 0.045348, 0.0790656, 0.148824, 0.292901, 0.590909, 1.20671", \
          "0.0172617, 0.0210944, 0.0290074, 0.0453631, 0.0790661, 0.148827, 0.292907, 0.590912, 1.20647", \
          "0.0175392, 0.021242, 0.0290443, 0.0453663, 0.0790674, 0.148872, 0.293007, 0.590918, 1.20631", \
          "0.0194864, 0.0230137, 0.0303678, 0.0460176, 0.0790974, 0.148878, 0.292952, 0.590774, 1.20643", \
          "0.0223586, 0.0261866, 0.0339552, 0.0493691, 0.0812096, 0.149185, 0.292972, 0.590941, 1.20674", \
          "0.0285184, 0.0322474, 0.0400354, 0.0560225, 0.0881576, 0.153525, 0.293649, 0.59075, 1.20672", \
          "0.040395, 0.0446334, 0.0528233, 0.0687193, 0.101129, 0.167043, 0.30189, 0.591735, 1.20667", \
          "0.0602564, 0.0655674, 0.0755196, 0.0934981, 0.126537, 0.192508, 0.327644, 0.606502, 1.20777", \
          "0.0744363, 0.0804546, 0.0916601, 0.111786, 0.146976, 0.212845, 0.348912, 0.624572, 1.21514", \
          "0.0925125, 0.0993741, 0.112155, 0.13477, 0.173562, 0.241835, 0.376856, 0.654278, 1.23277", \
          "0.115391, 0.123314, 0.138018, 0.16388, 0.207454, 0.280662, 0.415803, 0.695393, 1.26504", \
          "0.144701, 0.153559, 0.170344, 0.200224, 0.249958, 0.330936, 0.471123, 0.749182, 1.31917" \
          );
        }
      }
    }
  }
}
