/* sky130_fd_sc_hd__nand3_1 at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : dccb84760b4a7c0e20d4bd8f601f705ed7d63b7bd839ab24f1150c6ecf661eb6
 */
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
      capacitance : 0.00215347;
      rise_capacitance : 0.00210434;
      fall_capacitance : 0.00215347;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00227179;
      rise_capacitance : 0.00227179;
      fall_capacitance : 0.0021981;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00234736;
      rise_capacitance : 0.00234736;
      fall_capacitance : 0.00214203;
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
          "0.0348955, 0.0389243, 0.0469586, 0.0630192, 0.0953016, 0.160614, 0.293181, 0.562684, 1.11081", \
          "0.0371705, 0.0412662, 0.0494127, 0.0656103, 0.0980301, 0.163442, 0.296086, 0.565612, 1.11374", \
          "0.041608, 0.0457493, 0.0539993, 0.0703408, 0.102944, 0.168501, 0.301243, 0.570826, 1.11895", \
          "0.050434, 0.0545594, 0.0628225, 0.0792834, 0.112063, 0.177829, 0.310723, 0.580382, 1.12862", \
          "0.0649077, 0.0700711, 0.079627, 0.096482, 0.129373, 0.195351, 0.328454, 0.598296, 1.14652", \
          "0.0849377, 0.0914639, 0.103751, 0.125701, 0.16251, 0.228576, 0.361875, 0.631942, 1.18034", \
          "0.115686, 0.123641, 0.138621, 0.166226, 0.214008, 0.291489, 0.425213, 0.695424, 1.24401", \
          "0.162016, 0.172824, 0.19257, 0.227153, 0.28633, 0.386309, 0.544596, 0.815489, 1.36414", \
          "0.192936, 0.205572, 0.228787, 0.268877, 0.335258, 0.446929, 0.627422, 0.911157, 1.45967", \
          "0.230663, 0.245549, 0.27273, 0.319778, 0.396554, 0.520337, 0.72431, 1.04214, 1.59113", \
          "0.277029, 0.294447, 0.32642, 0.381519, 0.471249, 0.611475, 0.839192, 1.20173, 1.77186", \
          "0.334718, 0.354955, 0.392194, 0.456966, 0.562123, 0.725057, 0.978163, 1.38821, 2.02034" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0352987, 0.0393149, 0.0474205, 0.0637776, 0.0968821, 0.16404, 0.300529, 0.578086, 1.14257", \
          "0.0367465, 0.0408058, 0.0489811, 0.0654153, 0.098582, 0.165801, 0.302317, 0.57988, 1.14439", \
          "0.0396681, 0.043783, 0.0520424, 0.0685841, 0.101869, 0.169165, 0.305731, 0.583327, 1.14786", \
          "0.0457653, 0.0498118, 0.0580932, 0.0747532, 0.108178, 0.1756, 0.312249, 0.589892, 1.15442", \
          "0.0544611, 0.0595577, 0.0692353, 0.0868586, 0.120323, 0.187878, 0.324637, 0.602362, 1.16692", \
          "0.065495, 0.0714999, 0.0831505, 0.10483, 0.1432, 0.211318, 0.348153, 0.625928, 1.19056", \
          "0.0793942, 0.0871258, 0.101528, 0.12737, 0.173694, 0.254055, 0.392878, 0.670551, 1.23517", \
          "0.0926348, 0.103124, 0.122448, 0.156321, 0.213235, 0.309464, 0.473811, 0.755352, 1.31959", \
          "0.0972082, 0.109437, 0.132018, 0.171452, 0.236817, 0.342923, 0.523357, 0.823307, 1.3869", \
          "0.0988525, 0.113139, 0.139515, 0.185553, 0.261412, 0.38196, 0.578602, 0.91016, 1.47979", \
          "0.0959347, 0.112561, 0.143298, 0.196984, 0.285442, 0.42449, 0.642008, 1.00604, 1.60809", \
          "0.0860634, 0.105346, 0.140996, 0.203553, 0.306742, 0.468372, 0.71589, 1.11282, 1.77667" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0332993, 0.0387014, 0.0497518, 0.0722103, 0.11783, 0.210667, 0.399543, 0.783644, 1.56484", \
          "0.0332874, 0.0387085, 0.0497561, 0.0722113, 0.117834, 0.210661, 0.399515, 0.783564, 1.56489", \
          "0.0332824, 0.0387144, 0.0497447, 0.0721915, 0.117858, 0.210669, 0.399492, 0.783659, 1.56498", \
          "0.0351546, 0.0399963, 0.0502314, 0.0721898, 0.11782, 0.210705, 0.399523, 0.783645, 1.56477", \
          "0.0434887, 0.047651, 0.0564856, 0.0758037, 0.11847, 0.210705, 0.399546, 0.783578, 1.56499", \
          "0.0552561, 0.0609466, 0.0717595, 0.0907066, 0.128346, 0.213035, 0.399561, 0.783616, 1.56484", \
          "0.0720264, 0.0786588, 0.0915597, 0.115702, 0.158019, 0.233869, 0.404718, 0.7837, 1.56493", \
          "0.100448, 0.107914, 0.121912, 0.149489, 0.200959, 0.28956, 0.444649, 0.792733, 1.56485", \
          "0.120201, 0.128655, 0.144509, 0.17327, 0.228208, 0.326321, 0.488039, 0.817744, 1.56517", \
          "0.144366, 0.15429, 0.172427, 0.204724, 0.262014, 0.368608, 0.549652, 0.866022, 1.57881", \
          "0.173609, 0.185237, 0.2066, 0.243662, 0.306079, 0.419145, 0.619317, 0.946423, 1.62239", \
          "0.209322, 0.223045, 0.248128, 0.291715, 0.363066, 0.482293, 0.699621, 1.06378, 1.70949" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355246, 0.0408221, 0.0516058, 0.0734977, 0.117905, 0.208194, 0.391801, 0.765219, 1.52467", \
          "0.0354994, 0.0408139, 0.0516034, 0.0734913, 0.117905, 0.208164, 0.391784, 0.765203, 1.5245", \
          "0.0353002, 0.0406856, 0.0515592, 0.0734592, 0.117918, 0.208166, 0.391804, 0.765211, 1.52459", \
          "0.0370075, 0.0419194, 0.0520972, 0.0733959, 0.117906, 0.208168, 0.391808, 0.765137, 1.52473", \
          "0.0427701, 0.0481867, 0.057727, 0.0772996, 0.118923, 0.208216, 0.391787, 0.765151, 1.52474", \
          "0.0502846, 0.0560667, 0.0674426, 0.0892849, 0.128863, 0.211808, 0.391821, 0.765214, 1.52474", \
          "0.0655956, 0.0716341, 0.0832578, 0.106463, 0.151111, 0.232532, 0.399749, 0.765106, 1.52457", \
          "0.0917567, 0.0990071, 0.112689, 0.137645, 0.184331, 0.274625, 0.439717, 0.779709, 1.52466", \
          "0.109709, 0.118067, 0.133545, 0.161129, 0.209707, 0.302501, 0.476472, 0.806933, 1.52777", \
          "0.131777, 0.141494, 0.159297, 0.190537, 0.243699, 0.33851, 0.520589, 0.854272, 1.54855", \
          "0.158734, 0.170054, 0.190866, 0.226872, 0.286769, 0.387216, 0.574301, 0.924129, 1.5975", \
          "0.191885, 0.205115, 0.229368, 0.271398, 0.340245, 0.451195, 0.643199, 1.01009, 1.68452" \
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
          "0.0456523, 0.0496068, 0.0575693, 0.0735974, 0.105914, 0.1713, 0.303963, 0.573555, 1.1217", \
          "0.0479953, 0.0519849, 0.0600043, 0.0760977, 0.108477, 0.173908, 0.306611, 0.576212, 1.12434", \
          "0.0524686, 0.0565062, 0.0646044, 0.0808066, 0.113303, 0.178825, 0.311592, 0.581222, 1.12938", \
          "0.0612255, 0.0652954, 0.0734609, 0.089782, 0.122434, 0.188113, 0.320982, 0.590684, 1.1389", \
          "0.0779185, 0.0823595, 0.0906928, 0.107051, 0.13983, 0.205683, 0.338716, 0.608498, 1.15678", \
          "0.101809, 0.107576, 0.118547, 0.138545, 0.173105, 0.239043, 0.372236, 0.642177, 1.19052", \
          "0.136518, 0.14366, 0.157434, 0.183031, 0.228053, 0.302479, 0.435715, 0.705764, 1.25424", \
          "0.190194, 0.199312, 0.216588, 0.247925, 0.304469, 0.400972, 0.555751, 0.826003, 1.37453", \
          "0.226189, 0.236835, 0.256825, 0.292934, 0.355403, 0.463664, 0.640328, 0.921832, 1.47013", \
          "0.269916, 0.282364, 0.305842, 0.347805, 0.419301, 0.539161, 0.739172, 1.05323, 1.60169", \
          "0.323407, 0.337995, 0.365465, 0.414633, 0.497675, 0.63232, 0.856135, 1.21454, 1.78252", \
          "0.389053, 0.406109, 0.438346, 0.496032, 0.593304, 0.748942, 0.99722, 1.40297, 2.03124" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0443656, 0.0483683, 0.0564556, 0.0727956, 0.105891, 0.173044, 0.309533, 0.587062, 1.15157", \
          "0.0460331, 0.050074, 0.0582185, 0.0746239, 0.107771, 0.174968, 0.311473, 0.589032, 1.15354", \
          "0.0489375, 0.0530254, 0.0612444, 0.0777426, 0.110978, 0.178247, 0.314799, 0.592378, 1.15689", \
          "0.0541307, 0.0582835, 0.0665941, 0.083218, 0.116594, 0.183979, 0.320607, 0.598238, 1.16277", \
          "0.0618342, 0.0665564, 0.0757825, 0.0933008, 0.126934, 0.194533, 0.331327, 0.609038, 1.17362", \
          "0.0731474, 0.0784605, 0.0888216, 0.108565, 0.145441, 0.214143, 0.351325, 0.629293, 1.194", \
          "0.0887968, 0.0954937, 0.108043, 0.130903, 0.172582, 0.248609, 0.388527, 0.667141, 1.23231", \
          "0.105135, 0.114325, 0.131364, 0.161367, 0.212144, 0.298822, 0.453836, 0.737623, 1.30385", \
          "0.111606, 0.12253, 0.142688, 0.177944, 0.23649, 0.331909, 0.497087, 0.792899, 1.36021", \
          "0.115311, 0.128293, 0.152223, 0.193936, 0.262448, 0.371104, 0.548854, 0.862461, 1.43707", \
          "0.114403, 0.12985, 0.158287, 0.207694, 0.288484, 0.414609, 0.61135, 0.945522, 1.54171", \
          "0.106588, 0.124857, 0.158503, 0.217033, 0.312521, 0.460451, 0.685063, 1.0448, 1.6763" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0413743, 0.0468173, 0.0578751, 0.0803853, 0.126127, 0.219099, 0.408136, 0.792397, 1.57392", \
          "0.0413489, 0.0468206, 0.0578833, 0.0803835, 0.126121, 0.219108, 0.408094, 0.792439, 1.57393", \
          "0.0413438, 0.0468223, 0.0578712, 0.0803606, 0.126092, 0.219111, 0.408083, 0.792359, 1.57388", \
          "0.0418712, 0.0470785, 0.0578402, 0.0803711, 0.126128, 0.219063, 0.408114, 0.792397, 1.5739", \
          "0.048121, 0.0526831, 0.0622779, 0.0825896, 0.12634, 0.219084, 0.408138, 0.792435, 1.57392", \
          "0.0616478, 0.0670774, 0.0773026, 0.0956503, 0.134696, 0.220809, 0.408143, 0.792433, 1.57395", \
          "0.078633, 0.0852964, 0.0981702, 0.121833, 0.163113, 0.240104, 0.412612, 0.792352, 1.57381", \
          "0.105931, 0.113296, 0.127985, 0.156105, 0.207447, 0.295169, 0.451017, 0.800863, 1.57399", \
          "0.126124, 0.134426, 0.149878, 0.179385, 0.234879, 0.332564, 0.493657, 0.825055, 1.5741", \
          "0.15093, 0.160415, 0.178217, 0.210046, 0.268525, 0.375328, 0.555392, 0.872737, 1.58712", \
          "0.181027, 0.192275, 0.213061, 0.249449, 0.311826, 0.42601, 0.625763, 0.952423, 1.63006", \
          "0.217523, 0.230807, 0.255246, 0.297962, 0.368806, 0.488733, 0.706436, 1.06969, 1.71665" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355526, 0.0408546, 0.0516292, 0.0734878, 0.117919, 0.208168, 0.391787, 0.765145, 1.52454", \
          "0.0355689, 0.0408614, 0.0516168, 0.0734581, 0.117885, 0.208193, 0.391803, 0.765098, 1.52465", \
          "0.0355756, 0.0408717, 0.0516405, 0.0734925, 0.117916, 0.208174, 0.391772, 0.765077, 1.5247", \
          "0.0365521, 0.04163, 0.0519595, 0.07354, 0.117914, 0.208157, 0.391763, 0.765182, 1.52469", \
          "0.0407674, 0.0455898, 0.0554471, 0.0759655, 0.118789, 0.208216, 0.391797, 0.765219, 1.52474", \
          "0.0463723, 0.051676, 0.0623688, 0.0835509, 0.124625, 0.210777, 0.391824, 0.765234, 1.52472", \
          "0.0588884, 0.0641515, 0.0746972, 0.0961169, 0.13889, 0.222717, 0.397037, 0.765176, 1.52451", \
          "0.0821415, 0.0881329, 0.0998176, 0.121826, 0.164346, 0.250411, 0.420307, 0.7747, 1.52481", \
          "0.0989486, 0.105676, 0.118389, 0.14203, 0.185588, 0.271239, 0.443397, 0.790397, 1.52731", \
          "0.120152, 0.127731, 0.142027, 0.168064, 0.214511, 0.300502, 0.473608, 0.817974, 1.54013", \
          "0.146699, 0.155344, 0.171568, 0.2009, 0.251794, 0.341613, 0.514043, 0.861794, 1.56844", \
          "0.179915, 0.189768, 0.208444, 0.241877, 0.299198, 0.395914, 0.570073, 0.92002, 1.61911" \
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
          "0.0513241, 0.055425, 0.0636359, 0.0800345, 0.112798, 0.178639, 0.31171, 0.581609, 1.12996", \
          "0.0536524, 0.057762, 0.0659876, 0.0824017, 0.11518, 0.181032, 0.314105, 0.583995, 1.13236", \
          "0.0582902, 0.0624184, 0.0706759, 0.0871263, 0.119947, 0.185829, 0.318918, 0.588844, 1.13724", \
          "0.0673277, 0.0714751, 0.0797799, 0.0962836, 0.129176, 0.195124, 0.328257, 0.598201, 1.1466", \
          "0.0849966, 0.0890819, 0.0973129, 0.11385, 0.146816, 0.212848, 0.346048, 0.61604, 1.16448", \
          "0.112261, 0.117651, 0.127941, 0.146848, 0.18042, 0.246486, 0.379761, 0.649806, 1.19825", \
          "0.150657, 0.157421, 0.170515, 0.194906, 0.238069, 0.31032, 0.443541, 0.71359, 1.26205", \
          "0.209236, 0.21759, 0.233525, 0.263565, 0.3183, 0.4122, 0.564158, 0.834136, 1.38251", \
          "0.248968, 0.258579, 0.276999, 0.310809, 0.371168, 0.476847, 0.65041, 0.930125, 1.4783", \
          "0.297326, 0.308624, 0.33002, 0.369034, 0.437011, 0.554332, 0.751078, 1.06188, 1.60997", \
          "0.356353, 0.369477, 0.394484, 0.440065, 0.518728, 0.649415, 0.870031, 1.22487, 1.79104", \
          "0.428642, 0.443975, 0.473238, 0.526419, 0.618363, 0.768617, 1.01316, 1.41518, 2.03994" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0468663, 0.0508573, 0.058931, 0.0752565, 0.108334, 0.175482, 0.311958, 0.589494, 1.154", \
          "0.0486188, 0.0526414, 0.0607633, 0.0771456, 0.110272, 0.177456, 0.313951, 0.591514, 1.15601", \
          "0.0513844, 0.0554543, 0.0636451, 0.0801161, 0.113328, 0.180575, 0.317115, 0.594695, 1.1592", \
          "0.0559349, 0.0600573, 0.068326, 0.0849086, 0.118246, 0.185599, 0.322209, 0.599833, 1.16436", \
          "0.0626531, 0.0670888, 0.0758768, 0.0929818, 0.126498, 0.19401, 0.330752, 0.608438, 1.173", \
          "0.072423, 0.0771582, 0.0865397, 0.104901, 0.140406, 0.208687, 0.345651, 0.623494, 1.18815", \
          "0.0864537, 0.092007, 0.102656, 0.122815, 0.160904, 0.233721, 0.372744, 0.650917, 1.21582", \
          "0.102184, 0.109606, 0.123513, 0.148445, 0.192275, 0.271181, 0.419609, 0.701894, 1.26728", \
          "0.108533, 0.117404, 0.133885, 0.162989, 0.21237, 0.297043, 0.45107, 0.741774, 1.30793", \
          "0.112063, 0.122718, 0.142419, 0.177005, 0.234386, 0.3281, 0.489945, 0.791105, 1.36352", \
          "0.110612, 0.123482, 0.147229, 0.188597, 0.25651, 0.363684, 0.538418, 0.851082, 1.43928", \
          "0.101379, 0.116942, 0.14554, 0.195268, 0.276228, 0.40177, 0.596375, 0.925112, 1.53427" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0490258, 0.054471, 0.0655209, 0.0879827, 0.133673, 0.22666, 0.415771, 0.800234, 1.58191", \
          "0.0490142, 0.0544561, 0.065505, 0.087985, 0.133676, 0.226683, 0.415791, 0.800181, 1.58189", \
          "0.0489934, 0.054449, 0.0655224, 0.087966, 0.133707, 0.226692, 0.415792, 0.800249, 1.58174", \
          "0.0489747, 0.0543351, 0.0654524, 0.0879879, 0.13367, 0.226667, 0.415796, 0.800251, 1.58194", \
          "0.0537238, 0.0585315, 0.0685053, 0.0894157, 0.133743, 0.226686, 0.415787, 0.800134, 1.58181", \
          "0.0676439, 0.072781, 0.0823837, 0.100961, 0.140951, 0.228028, 0.415793, 0.80023, 1.58197", \
          "0.0854305, 0.0919892, 0.104545, 0.127739, 0.167889, 0.246043, 0.419733, 0.800292, 1.58195", \
          "0.111854, 0.119527, 0.134343, 0.162433, 0.213409, 0.300242, 0.45699, 0.808188, 1.58202", \
          "0.132052, 0.140079, 0.155509, 0.185541, 0.241095, 0.338245, 0.498781, 0.83185, 1.58204", \
          "0.157086, 0.166379, 0.18384, 0.215398, 0.274615, 0.3814, 0.560542, 0.878682, 1.59456", \
          "0.188068, 0.198821, 0.218842, 0.254854, 0.317266, 0.43216, 0.631545, 0.957717, 1.63696", \
          "0.225381, 0.238062, 0.26183, 0.303395, 0.373751, 0.494597, 0.712562, 1.07486, 1.72317" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355425, 0.0408728, 0.0516336, 0.0734927, 0.11788, 0.208194, 0.391803, 0.765098, 1.52449", \
          "0.0355824, 0.0408755, 0.0516062, 0.0734956, 0.117919, 0.20821, 0.391797, 0.765147, 1.52468", \
          "0.0355543, 0.040882, 0.0516262, 0.0734699, 0.117905, 0.20821, 0.391798, 0.765123, 1.52472", \
          "0.0360455, 0.0412068, 0.0517791, 0.073498, 0.11792, 0.208197, 0.391788, 0.765202, 1.52468", \
          "0.0385469, 0.0435619, 0.0538119, 0.0749055, 0.118427, 0.208211, 0.391803, 0.765217, 1.52474", \
          "0.0421611, 0.0474737, 0.0581764, 0.0796081, 0.122149, 0.209974, 0.391798, 0.765185, 1.52475", \
          "0.0508868, 0.0559964, 0.0662896, 0.0876717, 0.131161, 0.217794, 0.395762, 0.765224, 1.52474", \
          "0.0697466, 0.0751123, 0.0856335, 0.106449, 0.148295, 0.235485, 0.411103, 0.772778, 1.52474", \
          "0.0844265, 0.0902324, 0.101324, 0.12268, 0.164283, 0.249428, 0.426103, 0.783669, 1.52781", \
          "0.103616, 0.109929, 0.122028, 0.144812, 0.187296, 0.270736, 0.445625, 0.801661, 1.538", \
          "0.128394, 0.13546, 0.149004, 0.173665, 0.218602, 0.30269, 0.473318, 0.830487, 1.55777", \
          "0.160689, 0.168597, 0.183558, 0.211032, 0.259745, 0.347001, 0.514895, 0.868228, 1.59114" \
          );
        }
      }
    }
  }
}
