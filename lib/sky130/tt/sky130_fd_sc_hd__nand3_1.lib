/* sky130_fd_sc_hd__nand3_1 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__nand3_1_tt) {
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
    index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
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
  cell (sky130_fd_sc_hd__nand3_1) {
    area : 5.0048;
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
      capacitance : 0.00215352;
      rise_capacitance : 0.00210499;
      fall_capacitance : 0.00215352;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00227209;
      rise_capacitance : 0.00227209;
      fall_capacitance : 0.00219817;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00234715;
      rise_capacitance : 0.00234715;
      fall_capacitance : 0.00214238;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B) | (!C)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0348929, 0.0389239, 0.0469608, 0.063016, 0.0953078, 0.160588, 0.293153, 0.562652, 1.11071", \
          "0.0371607, 0.0412608, 0.0494088, 0.0656145, 0.0980287, 0.16341, 0.296054, 0.565583, 1.11366", \
          "0.0416092, 0.0457429, 0.053993, 0.0703424, 0.102941, 0.168478, 0.301203, 0.5708, 1.1189", \
          "0.0504306, 0.0545489, 0.062822, 0.0792824, 0.11207, 0.177807, 0.310693, 0.580331, 1.12854", \
          "0.0649076, 0.0700704, 0.0796263, 0.0964683, 0.12937, 0.195314, 0.328418, 0.598214, 1.14647", \
          "0.0849349, 0.0914615, 0.103748, 0.125699, 0.162507, 0.228558, 0.361845, 0.631887, 1.18027", \
          "0.115686, 0.123641, 0.138622, 0.166225, 0.214008, 0.291469, 0.425175, 0.69536, 1.24389", \
          "0.162016, 0.172825, 0.192567, 0.227153, 0.28633, 0.38627, 0.544544, 0.815415, 1.36406", \
          "0.192936, 0.205572, 0.228787, 0.268875, 0.335254, 0.446897, 0.62735, 0.911125, 1.45961", \
          "0.230664, 0.24555, 0.27273, 0.319778, 0.396553, 0.520308, 0.724239, 1.04205, 1.59104", \
          "0.277029, 0.294447, 0.32642, 0.381519, 0.471248, 0.611471, 0.839125, 1.20159, 1.77171", \
          "0.334718, 0.354955, 0.392194, 0.456966, 0.562123, 0.725056, 0.978118, 1.3881, 2.02022" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0352964, 0.0393172, 0.0474145, 0.0637798, 0.0968804, 0.164047, 0.30054, 0.578075, 1.14258", \
          "0.0367451, 0.0408069, 0.0489835, 0.065412, 0.0985882, 0.165802, 0.302324, 0.579884, 1.14438", \
          "0.0396746, 0.0437867, 0.0520408, 0.0685908, 0.101873, 0.16917, 0.305741, 0.583338, 1.14785", \
          "0.0457691, 0.0498172, 0.0580996, 0.0747603, 0.108181, 0.175607, 0.312263, 0.589908, 1.15442", \
          "0.0544644, 0.0595514, 0.0692267, 0.086852, 0.12032, 0.187871, 0.324645, 0.602364, 1.16694", \
          "0.0654902, 0.0714918, 0.0831437, 0.10482, 0.143184, 0.211302, 0.348132, 0.625931, 1.19054", \
          "0.0793938, 0.0871324, 0.10152, 0.127362, 0.17368, 0.254033, 0.392831, 0.670519, 1.23519", \
          "0.0926326, 0.103116, 0.122438, 0.156296, 0.213224, 0.309445, 0.473762, 0.755247, 1.31947", \
          "0.0971953, 0.109426, 0.131996, 0.171432, 0.236799, 0.3429, 0.5233, 0.823213, 1.38681", \
          "0.0988456, 0.11312, 0.139496, 0.185522, 0.261394, 0.381936, 0.578552, 0.910058, 1.47966", \
          "0.0959001, 0.112527, 0.143231, 0.196928, 0.285409, 0.424455, 0.641952, 1.00594, 1.60788", \
          "0.0859482, 0.105258, 0.140939, 0.203461, 0.306685, 0.468351, 0.71582, 1.11271, 1.77654" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0333069, 0.0387129, 0.0497469, 0.0722136, 0.117841, 0.210675, 0.399504, 0.783517, 1.56489", \
          "0.0333086, 0.0387373, 0.0497819, 0.0722022, 0.117859, 0.210668, 0.399469, 0.78363, 1.56471", \
          "0.033314, 0.038739, 0.0497874, 0.0721868, 0.117859, 0.210634, 0.39952, 0.783615, 1.56481", \
          "0.0351725, 0.0400346, 0.0502828, 0.0722242, 0.117852, 0.210685, 0.399528, 0.783609, 1.56471", \
          "0.0435202, 0.0476535, 0.0565113, 0.0758589, 0.118476, 0.210672, 0.39952, 0.783627, 1.56492", \
          "0.0552916, 0.0609793, 0.071767, 0.0907516, 0.128406, 0.213065, 0.399523, 0.783555, 1.56475", \
          "0.0720719, 0.0786658, 0.0915396, 0.115673, 0.157983, 0.233867, 0.404745, 0.783561, 1.56473", \
          "0.100448, 0.107906, 0.121888, 0.149501, 0.200968, 0.289562, 0.444628, 0.792679, 1.56494", \
          "0.120228, 0.12868, 0.144558, 0.173251, 0.228254, 0.326317, 0.487996, 0.817618, 1.56506", \
          "0.144443, 0.154336, 0.172441, 0.204734, 0.26203, 0.368575, 0.549569, 0.866038, 1.57864", \
          "0.173712, 0.185277, 0.206655, 0.243696, 0.306041, 0.41916, 0.619275, 0.94647, 1.62234", \
          "0.20941, 0.223183, 0.248174, 0.291762, 0.36308, 0.482242, 0.699549, 1.06373, 1.70959" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355563, 0.0408462, 0.0516052, 0.0734825, 0.117895, 0.20818, 0.391765, 0.765169, 1.52464", \
          "0.0355182, 0.0408198, 0.0516066, 0.0734835, 0.117921, 0.208163, 0.391754, 0.765083, 1.52471", \
          "0.0353088, 0.0407208, 0.051547, 0.0734959, 0.11792, 0.208198, 0.391794, 0.765219, 1.5247", \
          "0.0370575, 0.0419527, 0.0520996, 0.0734008, 0.117922, 0.208166, 0.391756, 0.765214, 1.52473", \
          "0.0427466, 0.0481831, 0.057714, 0.0773197, 0.118938, 0.208211, 0.391757, 0.765201, 1.52468", \
          "0.0502806, 0.0561058, 0.067455, 0.0892961, 0.128917, 0.211761, 0.391808, 0.765233, 1.52473", \
          "0.0656413, 0.0716629, 0.0832482, 0.106462, 0.151119, 0.232474, 0.399763, 0.765249, 1.52469", \
          "0.0917537, 0.0990211, 0.112731, 0.137697, 0.184371, 0.274649, 0.439756, 0.779711, 1.52472", \
          "0.109728, 0.118118, 0.133591, 0.161143, 0.209728, 0.302521, 0.476499, 0.806878, 1.52751", \
          "0.131866, 0.141597, 0.159378, 0.190556, 0.243727, 0.338531, 0.520607, 0.854183, 1.54866", \
          "0.158838, 0.170128, 0.190979, 0.226942, 0.286831, 0.387243, 0.574389, 0.924277, 1.59736", \
          "0.19207, 0.205321, 0.22946, 0.271473, 0.340316, 0.451233, 0.64316, 1.01023, 1.68465" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0456562, 0.0496045, 0.0575703, 0.0735965, 0.105915, 0.171304, 0.303975, 0.573555, 1.12173", \
          "0.0479968, 0.0519851, 0.0600028, 0.0760972, 0.108478, 0.173913, 0.306609, 0.576238, 1.12433", \
          "0.0524706, 0.0565078, 0.0646057, 0.0808061, 0.113302, 0.178829, 0.311585, 0.581243, 1.1294", \
          "0.0612236, 0.0652951, 0.073461, 0.0897838, 0.122435, 0.188112, 0.320977, 0.590689, 1.13891", \
          "0.0779141, 0.082355, 0.0906901, 0.107049, 0.139827, 0.205686, 0.338702, 0.608517, 1.15681", \
          "0.101805, 0.10757, 0.118542, 0.138548, 0.173103, 0.239043, 0.372237, 0.642203, 1.19054", \
          "0.136521, 0.143651, 0.157429, 0.183034, 0.228045, 0.302472, 0.435707, 0.70577, 1.25423", \
          "0.19019, 0.19931, 0.21659, 0.247931, 0.30446, 0.400971, 0.555728, 0.826025, 1.37448", \
          "0.226189, 0.236835, 0.256825, 0.292938, 0.355403, 0.463657, 0.640328, 0.921827, 1.47011", \
          "0.269916, 0.282363, 0.305841, 0.347796, 0.419294, 0.539153, 0.739162, 1.05323, 1.60162", \
          "0.323407, 0.337994, 0.365464, 0.414633, 0.497676, 0.632305, 0.856131, 1.21453, 1.78255", \
          "0.389052, 0.406107, 0.438344, 0.496032, 0.593293, 0.748942, 0.997219, 1.40298, 2.03121" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0443716, 0.048376, 0.0564661, 0.0728036, 0.105892, 0.173048, 0.309536, 0.587082, 1.15158", \
          "0.0460468, 0.0500808, 0.0582274, 0.0746281, 0.107768, 0.174967, 0.311474, 0.58904, 1.15354", \
          "0.0489513, 0.0530404, 0.0612552, 0.0777488, 0.110986, 0.178249, 0.314804, 0.592374, 1.1569", \
          "0.0541443, 0.058298, 0.0666062, 0.0832328, 0.116604, 0.183983, 0.32062, 0.598245, 1.16279", \
          "0.0618372, 0.0665582, 0.0757828, 0.0933003, 0.126935, 0.194547, 0.33135, 0.609057, 1.17366", \
          "0.0731437, 0.0784577, 0.0888193, 0.108561, 0.145439, 0.214137, 0.351327, 0.629331, 1.19403", \
          "0.088794, 0.0954895, 0.108036, 0.130898, 0.172574, 0.248595, 0.388516, 0.667153, 1.23234", \
          "0.105127, 0.114318, 0.131357, 0.16136, 0.212129, 0.298814, 0.453813, 0.737588, 1.30383", \
          "0.111591, 0.122513, 0.142674, 0.17793, 0.236476, 0.331892, 0.497054, 0.79288, 1.3602", \
          "0.115282, 0.12827, 0.152203, 0.193921, 0.262435, 0.37108, 0.54882, 0.862411, 1.43703", \
          "0.114338, 0.129786, 0.158237, 0.20766, 0.288458, 0.414561, 0.611323, 0.94547, 1.54162", \
          "0.106508, 0.124763, 0.158414, 0.216975, 0.312483, 0.460398, 0.685028, 1.04475, 1.67625" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0413835, 0.0468264, 0.0578584, 0.080349, 0.126102, 0.219102, 0.408102, 0.792384, 1.57384", \
          "0.0413723, 0.0468278, 0.0578736, 0.0803874, 0.12613, 0.219102, 0.408139, 0.792437, 1.5739", \
          "0.041372, 0.0468206, 0.0578687, 0.0803899, 0.126127, 0.21911, 0.408136, 0.792328, 1.57386", \
          "0.04185, 0.0470728, 0.0578802, 0.0803732, 0.126124, 0.219119, 0.408132, 0.792438, 1.57385", \
          "0.0480908, 0.0527229, 0.0622901, 0.0826288, 0.126309, 0.219117, 0.408089, 0.792412, 1.57385", \
          "0.0616806, 0.0670987, 0.0773279, 0.0956744, 0.134723, 0.220768, 0.408103, 0.792325, 1.57391", \
          "0.0786469, 0.0852999, 0.0981541, 0.121845, 0.163124, 0.240117, 0.412555, 0.792396, 1.5739", \
          "0.105956, 0.113356, 0.127954, 0.156107, 0.207471, 0.29515, 0.451044, 0.800807, 1.57398", \
          "0.126156, 0.13442, 0.149889, 0.179339, 0.234842, 0.332549, 0.493662, 0.825012, 1.57418", \
          "0.151034, 0.160477, 0.178297, 0.210061, 0.268569, 0.375318, 0.555336, 0.872756, 1.58701", \
          "0.181068, 0.19233, 0.213196, 0.249503, 0.311845, 0.425997, 0.625776, 0.952363, 1.63011", \
          "0.217674, 0.23088, 0.255338, 0.298065, 0.368813, 0.488779, 0.70644, 1.06972, 1.71672" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355559, 0.0408371, 0.0516366, 0.0734617, 0.11789, 0.208156, 0.391721, 0.765188, 1.52462", \
          "0.0355721, 0.0408358, 0.0516217, 0.0734816, 0.117884, 0.208208, 0.391792, 0.765172, 1.52469", \
          "0.0355848, 0.040861, 0.0516244, 0.0734705, 0.117906, 0.208179, 0.391764, 0.765142, 1.52455", \
          "0.0365543, 0.041617, 0.0520086, 0.0735531, 0.117909, 0.208211, 0.391726, 0.765084, 1.52461", \
          "0.0407727, 0.0456022, 0.0554581, 0.0759557, 0.118784, 0.208218, 0.391818, 0.765213, 1.52466", \
          "0.0463804, 0.0517097, 0.0623816, 0.0835285, 0.124579, 0.210789, 0.391827, 0.765182, 1.52466", \
          "0.0589463, 0.0642022, 0.0746897, 0.0961533, 0.1389, 0.222786, 0.397009, 0.765248, 1.52476", \
          "0.0821481, 0.0881822, 0.0998477, 0.121897, 0.164388, 0.250441, 0.420346, 0.774681, 1.52479", \
          "0.0990049, 0.105685, 0.118429, 0.142066, 0.185625, 0.271333, 0.443463, 0.79038, 1.52742", \
          "0.12019, 0.127775, 0.142083, 0.168077, 0.214502, 0.300459, 0.473621, 0.817967, 1.54025", \
          "0.146764, 0.155419, 0.171746, 0.200983, 0.25193, 0.341588, 0.514054, 0.861767, 1.5685", \
          "0.180115, 0.190036, 0.208531, 0.242004, 0.299336, 0.395945, 0.570068, 0.920036, 1.61895" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0513234, 0.055422, 0.0636378, 0.0800313, 0.112799, 0.17864, 0.311707, 0.581603, 1.13001", \
          "0.0536579, 0.0577651, 0.0659879, 0.0824, 0.115179, 0.181033, 0.31411, 0.584007, 1.13241", \
          "0.0582955, 0.0624259, 0.0706788, 0.0871225, 0.119948, 0.18583, 0.318921, 0.588846, 1.13723", \
          "0.0673233, 0.0714794, 0.0797752, 0.0962833, 0.129177, 0.195127, 0.328261, 0.598194, 1.14663", \
          "0.0849956, 0.0890795, 0.0973116, 0.113849, 0.146815, 0.212849, 0.346049, 0.61604, 1.16444", \
          "0.11226, 0.11763, 0.127935, 0.146831, 0.180427, 0.246483, 0.379753, 0.649807, 1.19824", \
          "0.150642, 0.157419, 0.170507, 0.194905, 0.238081, 0.310331, 0.443545, 0.713583, 1.26206", \
          "0.209214, 0.217581, 0.233539, 0.263613, 0.318312, 0.412211, 0.564171, 0.834142, 1.38255", \
          "0.248971, 0.258576, 0.277017, 0.310816, 0.371194, 0.476868, 0.650427, 0.930131, 1.47834", \
          "0.297368, 0.30863, 0.330028, 0.369056, 0.437048, 0.554354, 0.751105, 1.0619, 1.60995", \
          "0.356378, 0.369469, 0.394453, 0.440127, 0.51878, 0.649443, 0.870052, 1.22488, 1.79107", \
          "0.428638, 0.443995, 0.473244, 0.526484, 0.618436, 0.768648, 1.01318, 1.41521, 2.03992" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0468724, 0.0508676, 0.0589332, 0.0752618, 0.10833, 0.175482, 0.311958, 0.589491, 1.154", \
          "0.0486278, 0.0526518, 0.0607661, 0.0771463, 0.110272, 0.177455, 0.313955, 0.591506, 1.156", \
          "0.0513978, 0.0554627, 0.0636532, 0.0801199, 0.113327, 0.180576, 0.317119, 0.594693, 1.15918", \
          "0.0559442, 0.0600619, 0.0683312, 0.0849121, 0.118248, 0.185599, 0.322209, 0.59982, 1.16437", \
          "0.0626636, 0.0670958, 0.0758862, 0.0929849, 0.126498, 0.19401, 0.330744, 0.608428, 1.17302", \
          "0.0724237, 0.0771556, 0.0865391, 0.104906, 0.140409, 0.208682, 0.345649, 0.623501, 1.18816", \
          "0.0864525, 0.0920054, 0.102655, 0.122814, 0.160912, 0.233731, 0.372745, 0.650917, 1.21583", \
          "0.102183, 0.109607, 0.123511, 0.148444, 0.192274, 0.271186, 0.419611, 0.701896, 1.26729", \
          "0.108532, 0.117404, 0.133885, 0.16299, 0.212371, 0.297048, 0.451081, 0.74178, 1.30792", \
          "0.112059, 0.122718, 0.14242, 0.177004, 0.234387, 0.3281, 0.489966, 0.791097, 1.36353", \
          "0.110606, 0.123477, 0.147228, 0.188595, 0.256509, 0.363683, 0.538426, 0.851064, 1.43928", \
          "0.101377, 0.116941, 0.145544, 0.195272, 0.276228, 0.40177, 0.596382, 0.925124, 1.53426" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0490137, 0.0544603, 0.0655162, 0.0879685, 0.133684, 0.226687, 0.415791, 0.800199, 1.58194", \
          "0.0489926, 0.0544779, 0.0654989, 0.0879743, 0.133695, 0.22667, 0.415777, 0.800198, 1.58194", \
          "0.0490096, 0.0544705, 0.0655331, 0.0879871, 0.133709, 0.226682, 0.415793, 0.800247, 1.58194", \
          "0.0489661, 0.054362, 0.0654271, 0.0879848, 0.133677, 0.226653, 0.415791, 0.800147, 1.5818", \
          "0.0537194, 0.0585367, 0.0685377, 0.0894548, 0.133735, 0.226692, 0.415792, 0.800262, 1.58194", \
          "0.067636, 0.0728158, 0.0823913, 0.100989, 0.140954, 0.227983, 0.415766, 0.800183, 1.58196", \
          "0.0854416, 0.0920011, 0.104549, 0.12776, 0.167963, 0.246082, 0.419747, 0.800282, 1.58178", \
          "0.111896, 0.119488, 0.134371, 0.1625, 0.213438, 0.300256, 0.457013, 0.808055, 1.58192", \
          "0.132047, 0.140095, 0.155561, 0.185575, 0.241109, 0.338252, 0.498786, 0.831828, 1.58189", \
          "0.157099, 0.166379, 0.183922, 0.215435, 0.274662, 0.381403, 0.560544, 0.878858, 1.59452", \
          "0.188132, 0.198868, 0.21887, 0.254897, 0.317279, 0.432175, 0.631563, 0.957684, 1.63702", \
          "0.225346, 0.238143, 0.261885, 0.303416, 0.37382, 0.494602, 0.712571, 1.07494, 1.72305" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355441, 0.0408739, 0.0516213, 0.0734913, 0.117885, 0.208207, 0.391802, 0.76517, 1.52448", \
          "0.0355479, 0.0408646, 0.0516005, 0.0734656, 0.117918, 0.208162, 0.391782, 0.765199, 1.52468", \
          "0.0355596, 0.0408469, 0.0516279, 0.0735014, 0.117921, 0.208203, 0.391764, 0.765217, 1.52473", \
          "0.0360494, 0.0411788, 0.0517711, 0.0735004, 0.11792, 0.208198, 0.391806, 0.765205, 1.52453", \
          "0.0385457, 0.0435837, 0.0537875, 0.0749251, 0.118429, 0.208189, 0.391772, 0.765213, 1.52467", \
          "0.0422087, 0.0474731, 0.0581536, 0.0796263, 0.122149, 0.210009, 0.391832, 0.765235, 1.52457", \
          "0.0508562, 0.0559914, 0.0663434, 0.0876852, 0.131162, 0.217827, 0.395824, 0.765215, 1.5246", \
          "0.0697734, 0.0751597, 0.0856623, 0.1065, 0.148341, 0.235531, 0.411115, 0.772849, 1.5246", \
          "0.0844674, 0.0902102, 0.101363, 0.122668, 0.16436, 0.249482, 0.426196, 0.783507, 1.52797", \
          "0.103626, 0.109915, 0.122048, 0.144812, 0.187355, 0.270783, 0.44567, 0.801851, 1.53789", \
          "0.128389, 0.135487, 0.148981, 0.173692, 0.218663, 0.302672, 0.473358, 0.830522, 1.55762", \
          "0.160697, 0.168581, 0.183532, 0.211049, 0.259838, 0.34708, 0.514957, 0.868281, 1.59134" \
          );
        }
      }
    }
  }
}
