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
      capacitance : 0.00213831;
      rise_capacitance : 0.00208746;
      fall_capacitance : 0.00213831;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00228973;
      rise_capacitance : 0.00228973;
      fall_capacitance : 0.00218727;
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00236146;
      rise_capacitance : 0.00236146;
      fall_capacitance : 0.00213407;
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
          "0.034162, 0.0381966, 0.0462381, 0.0622991, 0.0945969, 0.159896, 0.29247, 0.561969, 1.11", \
          "0.0357953, 0.0398901, 0.0480482, 0.0642589, 0.0966927, 0.162093, 0.294736, 0.564264, 1.11235", \
          "0.0390154, 0.0431657, 0.0514135, 0.0677895, 0.100405, 0.165953, 0.298707, 0.568296, 1.11642", \
          "0.0455513, 0.0496934, 0.057972, 0.0744538, 0.107286, 0.173041, 0.305957, 0.575634, 1.12381", \
          "0.0587113, 0.0627751, 0.0709617, 0.0874262, 0.120365, 0.186383, 0.319504, 0.589336, 1.13762", \
          "0.0818148, 0.0869553, 0.096318, 0.112746, 0.145574, 0.211685, 0.345085, 0.615143, 1.16356", \
          "0.115344, 0.12264, 0.135845, 0.158288, 0.194196, 0.260094, 0.393559, 0.663849, 1.21248", \
          "0.164015, 0.174484, 0.193412, 0.225452, 0.276174, 0.352675, 0.485698, 0.75598, 1.30476", \
          "0.196176, 0.208662, 0.231303, 0.269693, 0.330378, 0.421211, 0.559397, 0.829406, 1.37819", \
          "0.235326, 0.250144, 0.277122, 0.323026, 0.39571, 0.504163, 0.66102, 0.930587, 1.47914", \
          "0.283502, 0.300918, 0.332788, 0.387432, 0.474409, 0.604241, 0.790688, 1.06999, 1.61798", \
          "0.343321, 0.363711, 0.401132, 0.46568, 0.569353, 0.72485, 0.947522, 1.26187, 1.80914" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0347964, 0.038814, 0.0469214, 0.0632801, 0.0963867, 0.163552, 0.300042, 0.577586, 1.1421", \
          "0.0358198, 0.0398883, 0.0480534, 0.0644977, 0.0976719, 0.164889, 0.301418, 0.578971, 1.14347", \
          "0.037966, 0.0420844, 0.0503491, 0.0669019, 0.100187, 0.167493, 0.304073, 0.581669, 1.14619", \
          "0.0424163, 0.0465755, 0.0549242, 0.0716026, 0.105047, 0.172484, 0.30916, 0.586805, 1.15136", \
          "0.0517603, 0.0558056, 0.0640684, 0.080821, 0.114426, 0.182033, 0.318838, 0.596547, 1.16117", \
          "0.0650094, 0.0705969, 0.0809238, 0.0990725, 0.132516, 0.200209, 0.337168, 0.615017, 1.17967", \
          "0.0797523, 0.087437, 0.101576, 0.126184, 0.166789, 0.235141, 0.371973, 0.649904, 1.21464", \
          "0.0929419, 0.103581, 0.123123, 0.157037, 0.212501, 0.299096, 0.438585, 0.716027, 1.2807", \
          "0.0971111, 0.109624, 0.13259, 0.17246, 0.237565, 0.3387, 0.492112, 0.769054, 1.33335", \
          "0.0980253, 0.112672, 0.139601, 0.186459, 0.262984, 0.381477, 0.559613, 0.842262, 1.40583", \
          "0.0938395, 0.110933, 0.1424, 0.197311, 0.287189, 0.426346, 0.634374, 0.943518, 1.50591", \
          "0.0819442, 0.101783, 0.138474, 0.202588, 0.307972, 0.471381, 0.715194, 1.07354, 1.64424" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0333147, 0.0387102, 0.0497499, 0.072214, 0.11786, 0.21067, 0.399447, 0.783622, 1.56491", \
          "0.0333104, 0.0387347, 0.0497556, 0.0722025, 0.117828, 0.210641, 0.399504, 0.783633, 1.56476", \
          "0.0333095, 0.0387125, 0.0497448, 0.0722172, 0.117844, 0.21067, 0.399529, 0.783631, 1.56482", \
          "0.0333036, 0.038724, 0.0497697, 0.0722047, 0.117865, 0.210654, 0.399503, 0.783623, 1.56487", \
          "0.035469, 0.0401593, 0.0502594, 0.0722073, 0.117837, 0.210632, 0.399523, 0.78361, 1.5648", \
          "0.0462533, 0.0497261, 0.0577417, 0.0761751, 0.118294, 0.210638, 0.399496, 0.783643, 1.56492", \
          "0.0669652, 0.0715045, 0.0799927, 0.0949952, 0.129479, 0.212604, 0.399474, 0.783559, 1.56495", \
          "0.0983948, 0.104733, 0.116224, 0.135976, 0.168969, 0.236294, 0.40367, 0.78358, 1.56482", \
          "0.119363, 0.127009, 0.140775, 0.164154, 0.20215, 0.265507, 0.418198, 0.783713, 1.56491", \
          "0.144605, 0.153925, 0.170544, 0.198619, 0.243162, 0.31273, 0.448882, 0.790594, 1.56501", \
          "0.175017, 0.186262, 0.206491, 0.240491, 0.293678, 0.374211, 0.504104, 0.816605, 1.56502", \
          "0.211839, 0.225228, 0.249666, 0.290859, 0.355278, 0.450519, 0.592668, 0.87247, 1.57479" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355499, 0.0408532, 0.0516308, 0.0734771, 0.117919, 0.208209, 0.391803, 0.765087, 1.52451", \
          "0.0355487, 0.0408365, 0.0516027, 0.073493, 0.117918, 0.208193, 0.391771, 0.765188, 1.52471", \
          "0.0354855, 0.0408378, 0.0516238, 0.0734937, 0.11788, 0.208209, 0.39179, 0.765103, 1.52455", \
          "0.0351461, 0.0405821, 0.0515241, 0.0734599, 0.117915, 0.208214, 0.391801, 0.765211, 1.52469", \
          "0.0382657, 0.0428619, 0.0525782, 0.0734317, 0.117909, 0.208221, 0.391813, 0.765223, 1.52465", \
          "0.0489606, 0.0538149, 0.0620803, 0.0797909, 0.119599, 0.208228, 0.391817, 0.76523, 1.52465", \
          "0.0659672, 0.0715349, 0.0820291, 0.101343, 0.135785, 0.213747, 0.391835, 0.765264, 1.52477", \
          "0.0939694, 0.101107, 0.114238, 0.137473, 0.177627, 0.247675, 0.403706, 0.765275, 1.5248", \
          "0.113023, 0.121329, 0.136547, 0.16297, 0.207553, 0.282738, 0.426694, 0.768555, 1.52485", \
          "0.136352, 0.146108, 0.16388, 0.194546, 0.245032, 0.327691, 0.469133, 0.786704, 1.52491", \
          "0.16496, 0.176406, 0.1972, 0.233104, 0.291491, 0.384388, 0.53561, 0.82897, 1.52942", \
          "0.200146, 0.213536, 0.237942, 0.280156, 0.348358, 0.454595, 0.622101, 0.907727, 1.55996" \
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
          "0.0449295, 0.0488862, 0.0568478, 0.0728786, 0.1052, 0.17059, 0.303269, 0.572872, 1.121", \
          "0.0466282, 0.0506189, 0.058641, 0.074743, 0.10713, 0.172568, 0.30527, 0.574885, 1.12306", \
          "0.0498862, 0.0539275, 0.0620309, 0.078246, 0.110759, 0.176305, 0.309081, 0.57874, 1.12687", \
          "0.056357, 0.0604518, 0.0686344, 0.0849744, 0.117657, 0.183361, 0.316253, 0.585989, 1.13414", \
          "0.0693362, 0.0734261, 0.0816212, 0.0980249, 0.130847, 0.196742, 0.329812, 0.599654, 1.14794", \
          "0.0946992, 0.0990222, 0.107092, 0.123385, 0.156195, 0.222226, 0.355485, 0.625481, 1.17391", \
          "0.133961, 0.139985, 0.151237, 0.17115, 0.204919, 0.270792, 0.404131, 0.674306, 1.22284", \
          "0.191118, 0.19973, 0.215761, 0.243993, 0.290622, 0.3635, 0.496454, 0.766605, 1.31524", \
          "0.228787, 0.239067, 0.258247, 0.292044, 0.347712, 0.434026, 0.570268, 0.840156, 1.38871", \
          "0.274336, 0.286616, 0.309498, 0.34995, 0.416569, 0.519453, 0.671983, 0.941427, 1.4898", \
          "0.329805, 0.344347, 0.371551, 0.419801, 0.499541, 0.622642, 0.803682, 1.0809, 1.6288", \
          "0.398017, 0.415073, 0.447196, 0.504438, 0.599673, 0.746999, 0.963073, 1.27292, 1.82003" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0438317, 0.0478366, 0.0559311, 0.0722719, 0.105355, 0.172512, 0.308999, 0.586548, 1.15105", \
          "0.0450849, 0.0491233, 0.057272, 0.0736809, 0.106828, 0.174023, 0.310531, 0.588092, 1.15258", \
          "0.0475452, 0.0516356, 0.0598627, 0.0763775, 0.109617, 0.176889, 0.313444, 0.591023, 1.15556", \
          "0.0519756, 0.0561203, 0.0644364, 0.081066, 0.114455, 0.181847, 0.318481, 0.596117, 1.16063", \
          "0.0602169, 0.0644096, 0.0727959, 0.0895617, 0.123138, 0.190712, 0.327493, 0.605205, 1.16978", \
          "0.0728013, 0.0778453, 0.0875287, 0.105538, 0.139403, 0.207278, 0.344304, 0.622176, 1.18685", \
          "0.0892224, 0.0958469, 0.108167, 0.130189, 0.168871, 0.238265, 0.375825, 0.654032, 1.21889", \
          "0.105658, 0.115001, 0.132222, 0.162269, 0.211978, 0.293247, 0.43466, 0.713834, 1.27916", \
          "0.111779, 0.122948, 0.143493, 0.179191, 0.237598, 0.329787, 0.4809, 0.760947, 1.3269", \
          "0.114726, 0.128081, 0.152618, 0.195144, 0.264336, 0.371654, 0.538798, 0.82526, 1.39228", \
          "0.112573, 0.128497, 0.157753, 0.20841, 0.290641, 0.417137, 0.607791, 0.912935, 1.48143", \
          "0.102809, 0.1217, 0.156421, 0.2166, 0.314309, 0.464138, 0.686503, 1.02412, 1.60302" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0413504, 0.0468196, 0.0578773, 0.0803648, 0.126122, 0.219109, 0.408075, 0.792435, 1.57393", \
          "0.04139, 0.0468041, 0.0578888, 0.0803803, 0.126118, 0.219109, 0.408134, 0.792411, 1.57381", \
          "0.0413556, 0.0468248, 0.0578643, 0.0803908, 0.126117, 0.219074, 0.408075, 0.792374, 1.57393", \
          "0.0413764, 0.0468178, 0.057882, 0.0803859, 0.126138, 0.21912, 0.40813, 0.79242, 1.57393", \
          "0.0418465, 0.0470364, 0.0578832, 0.0803876, 0.126102, 0.219106, 0.408121, 0.79241, 1.57393", \
          "0.0492437, 0.053591, 0.0627123, 0.0826055, 0.126148, 0.21913, 0.408137, 0.792436, 1.57387", \
          "0.0697278, 0.0741793, 0.0825474, 0.0983326, 0.135143, 0.220305, 0.408155, 0.792358, 1.57387", \
          "0.10173, 0.107819, 0.119005, 0.138571, 0.171389, 0.241626, 0.411598, 0.792484, 1.57396", \
          "0.123529, 0.130733, 0.14405, 0.16687, 0.204593, 0.269359, 0.425063, 0.792402, 1.57385", \
          "0.149842, 0.158604, 0.174552, 0.201779, 0.245802, 0.315209, 0.454408, 0.798564, 1.57408", \
          "0.181359, 0.192044, 0.211457, 0.244386, 0.296671, 0.376739, 0.508005, 0.823664, 1.57411", \
          "0.219171, 0.232059, 0.255607, 0.295645, 0.35874, 0.453326, 0.595435, 0.878226, 1.58329" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355436, 0.0408688, 0.0516074, 0.0735002, 0.117887, 0.208201, 0.391803, 0.765126, 1.52459", \
          "0.0355646, 0.0408688, 0.051636, 0.0734898, 0.117915, 0.208166, 0.391789, 0.765213, 1.52472", \
          "0.03556, 0.0408402, 0.0516328, 0.0734883, 0.117923, 0.208192, 0.391799, 0.765206, 1.52449", \
          "0.0355922, 0.0408615, 0.0516319, 0.0734926, 0.117889, 0.208207, 0.391796, 0.765221, 1.52473", \
          "0.0371883, 0.0421274, 0.0522677, 0.0735893, 0.117902, 0.208174, 0.391814, 0.765198, 1.52467", \
          "0.044734, 0.0491393, 0.0580668, 0.0774931, 0.119242, 0.208234, 0.39178, 0.765201, 1.52469", \
          "0.0587885, 0.0637435, 0.0734031, 0.0922594, 0.12927, 0.212104, 0.39184, 0.765173, 1.52465", \
          "0.083842, 0.0897632, 0.100842, 0.121561, 0.159895, 0.233953, 0.39995, 0.765309, 1.52464", \
          "0.101817, 0.108401, 0.120847, 0.143496, 0.18423, 0.259334, 0.414452, 0.768257, 1.52485", \
          "0.124407, 0.131845, 0.146021, 0.171395, 0.215825, 0.294203, 0.443342, 0.779775, 1.52482", \
          "0.152699, 0.16122, 0.177442, 0.206371, 0.256006, 0.340251, 0.491925, 0.80674, 1.52894", \
          "0.18799, 0.197794, 0.216395, 0.249804, 0.306331, 0.399543, 0.558472, 0.860689, 1.54809" \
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
          "0.0505805, 0.0546863, 0.0629014, 0.0792959, 0.112064, 0.177907, 0.310977, 0.580868, 1.12927", \
          "0.0522721, 0.056392, 0.0646254, 0.0810348, 0.113822, 0.179676, 0.312755, 0.582649, 1.13106", \
          "0.0557173, 0.0598611, 0.0681296, 0.0845842, 0.117412, 0.183304, 0.316398, 0.586322, 1.13473", \
          "0.062499, 0.0666807, 0.0750046, 0.0915254, 0.12443, 0.190391, 0.323534, 0.59349, 1.14187", \
          "0.0757759, 0.079952, 0.0883151, 0.104895, 0.137889, 0.203949, 0.33718, 0.607195, 1.15564", \
          "0.10173, 0.105784, 0.114016, 0.130565, 0.163584, 0.229724, 0.363052, 0.63313, 1.18163", \
          "0.145234, 0.150704, 0.161003, 0.179561, 0.212612, 0.278658, 0.412002, 0.682132, 1.23069", \
          "0.208734, 0.216443, 0.230988, 0.257036, 0.301052, 0.371689, 0.50472, 0.774747, 1.32324", \
          "0.250604, 0.259783, 0.277136, 0.308247, 0.360648, 0.443682, 0.578714, 0.848496, 1.39693", \
          "0.301179, 0.312111, 0.332789, 0.369965, 0.432549, 0.531367, 0.680585, 0.949992, 1.49814", \
          "0.36256, 0.375546, 0.400111, 0.444448, 0.519239, 0.637276, 0.81406, 1.08964, 1.63737", \
          "0.437574, 0.452852, 0.481952, 0.534575, 0.623826, 0.765016, 0.975805, 1.28183, 1.82874" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0462879, 0.0502793, 0.0583561, 0.0746807, 0.107757, 0.174899, 0.311375, 0.588929, 1.15342", \
          "0.0477526, 0.0517817, 0.0599039, 0.0762834, 0.109419, 0.176603, 0.31311, 0.590661, 1.15517", \
          "0.050325, 0.0543985, 0.062593, 0.0790673, 0.112281, 0.179535, 0.316076, 0.59366, 1.15817", \
          "0.0545716, 0.0586908, 0.0669642, 0.0835566, 0.116905, 0.184266, 0.320886, 0.598505, 1.16304", \
          "0.0617489, 0.0659023, 0.0742392, 0.0909404, 0.124455, 0.191979, 0.328715, 0.606411, 1.17098", \
          "0.0724877, 0.0771177, 0.0861953, 0.103673, 0.137366, 0.205096, 0.342038, 0.619857, 1.18453", \
          "0.0870149, 0.0925485, 0.103139, 0.123, 0.159923, 0.228941, 0.366198, 0.644253, 1.20907", \
          "0.102785, 0.110356, 0.124456, 0.149556, 0.193154, 0.270208, 0.411084, 0.689711, 1.25485", \
          "0.108782, 0.117872, 0.13471, 0.164295, 0.213935, 0.297677, 0.445826, 0.725634, 1.29107", \
          "0.111489, 0.122485, 0.142771, 0.178151, 0.236381, 0.330069, 0.488549, 0.774549, 1.34069", \
          "0.108642, 0.121983, 0.146519, 0.189104, 0.258501, 0.366703, 0.539924, 0.840505, 1.40848", \
          "0.097149, 0.113334, 0.143031, 0.194407, 0.277611, 0.405394, 0.600317, 0.922033, 1.50096" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0490076, 0.0544722, 0.0655093, 0.0879838, 0.133703, 0.226687, 0.415759, 0.800208, 1.58194", \
          "0.0489958, 0.0544682, 0.0655111, 0.0879823, 0.133708, 0.22668, 0.415769, 0.800176, 1.58174", \
          "0.0490201, 0.0544725, 0.0655088, 0.0879816, 0.133675, 0.226694, 0.415789, 0.800204, 1.58194", \
          "0.049018, 0.0544745, 0.0654984, 0.0879861, 0.13371, 0.226695, 0.415799, 0.800157, 1.58193", \
          "0.0488587, 0.054241, 0.0654465, 0.087975, 0.133718, 0.226672, 0.415734, 0.800215, 1.58186", \
          "0.0540353, 0.0587064, 0.0684917, 0.0892253, 0.133673, 0.226684, 0.415807, 0.80015, 1.58192", \
          "0.0730558, 0.0774062, 0.0854379, 0.10249, 0.140946, 0.227532, 0.415828, 0.800272, 1.58197", \
          "0.10539, 0.111218, 0.122025, 0.141281, 0.174296, 0.246918, 0.418588, 0.800253, 1.582", \
          "0.127561, 0.134501, 0.147354, 0.169732, 0.2071, 0.273157, 0.431325, 0.800288, 1.58206", \
          "0.154645, 0.162961, 0.178285, 0.204918, 0.248387, 0.317505, 0.459451, 0.806061, 1.58178", \
          "0.187226, 0.197301, 0.215923, 0.24789, 0.299306, 0.379138, 0.511557, 0.829886, 1.58208", \
          "0.226069, 0.238395, 0.260999, 0.299832, 0.361774, 0.455666, 0.5976, 0.883639, 1.59071" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355651, 0.0408397, 0.0516007, 0.0734988, 0.117923, 0.2082, 0.391799, 0.76522, 1.52449", \
          "0.0355844, 0.0408798, 0.0516023, 0.0734798, 0.117919, 0.208211, 0.391776, 0.765085, 1.52458", \
          "0.0355721, 0.0408481, 0.0516369, 0.0734882, 0.11788, 0.208187, 0.391796, 0.765137, 1.52462", \
          "0.0355657, 0.0408534, 0.0516412, 0.0734763, 0.117899, 0.208206, 0.391744, 0.765217, 1.52449", \
          "0.0363694, 0.0414519, 0.0518733, 0.0735236, 0.117934, 0.208205, 0.391747, 0.765173, 1.52475", \
          "0.0410542, 0.0458532, 0.0555463, 0.0759721, 0.118806, 0.20824, 0.391791, 0.765237, 1.52462", \
          "0.0509032, 0.0558214, 0.0657601, 0.0856418, 0.125757, 0.211324, 0.391848, 0.765173, 1.52456", \
          "0.0713294, 0.0765373, 0.0867386, 0.106899, 0.146613, 0.226857, 0.398771, 0.765352, 1.52457", \
          "0.08698, 0.0926897, 0.103573, 0.124453, 0.164517, 0.24419, 0.409497, 0.768672, 1.52478", \
          "0.107525, 0.113719, 0.12576, 0.148008, 0.189381, 0.269093, 0.430195, 0.778581, 1.52505", \
          "0.134092, 0.141077, 0.154339, 0.178986, 0.223004, 0.304075, 0.464294, 0.799068, 1.53037", \
          "0.168496, 0.176345, 0.19133, 0.218737, 0.266995, 0.351964, 0.512635, 0.838002, 1.54785" \
          );
        }
      }
    }
  }
}
