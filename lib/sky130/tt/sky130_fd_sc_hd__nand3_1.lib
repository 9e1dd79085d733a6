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
      "0, 0.00058436, 0.00106781, 0.00150402, 0.00191241, 0.00230389, 0.00268594, 0.00306432, 0.00344325, 0.00382542, 0.00421272, 0.0046072, 0.00501112, 0.00542623, 0.00585964, 0.0063396, 0.00691241, 0.0103746", \
      "0, 0.00110133, 0.00201248, 0.00283457, 0.00360427, 0.00434209, 0.00506212, 0.00577524, 0.0064894, 0.00720967, 0.0079396, 0.00868307, 0.00944433, 0.0102267, 0.0110435, 0.0119481, 0.0130276, 0.0195527", \
      "0, 0.00207564, 0.00379287, 0.00534224, 0.00679287, 0.00818341, 0.00954044, 0.0108844, 0.0122304, 0.0135879, 0.0149635, 0.0163647, 0.0177995, 0.0192739, 0.0208134, 0.0225182, 0.0245528, 0.0368503", \
      "0, 0.0039119, 0.00714831, 0.0100684, 0.0128023, 0.015423, 0.0179806, 0.0205136, 0.0230503, 0.0256087, 0.0282014, 0.0308421, 0.0335461, 0.036325, 0.0392264, 0.0424394, 0.046274, 0.0694508", \
      "0, 0.00737264, 0.0134722, 0.0189756, 0.0241282, 0.0290674, 0.0338875, 0.0386613, 0.0434422, 0.0482639, 0.0531503, 0.0581273, 0.0632234, 0.0684607, 0.0739289, 0.0799843, 0.0872113, 0.130892", \
      "0, 0.013895, 0.0253907, 0.0357627, 0.0454737, 0.0547824, 0.0638669, 0.0728639, 0.0818742, 0.0909616, 0.100171, 0.109551, 0.119155, 0.129026, 0.139332, 0.150744, 0.164365, 0.246688", \
      "0, 0.0261875, 0.0478531, 0.067401, 0.0857031, 0.103247, 0.120368, 0.137325, 0.154306, 0.171433, 0.188789, 0.206468, 0.224569, 0.243172, 0.262594, 0.284103, 0.309773, 0.464926", \
      "0, 0.0493549, 0.0901874, 0.127029, 0.161522, 0.194586, 0.226854, 0.258812, 0.290816, 0.323094, 0.355806, 0.389123, 0.423238, 0.458299, 0.494904, 0.535442, 0.583821, 0.876234", \
      "0, 0.0677561, 0.123812, 0.174389, 0.221743, 0.267135, 0.311433, 0.355305, 0.399242, 0.443555, 0.488462, 0.534202, 0.581036, 0.629168, 0.679421, 0.735072, 0.801489, 1.20292", \
      "0, 0.0930178, 0.169974, 0.239407, 0.304416, 0.366732, 0.427546, 0.487775, 0.548093, 0.608927, 0.670577, 0.73337, 0.797665, 0.863742, 0.932732, 1.00913, 1.10031, 1.65141", \
      "0, 0.127698, 0.233345, 0.328667, 0.417913, 0.503461, 0.586949, 0.669634, 0.75244, 0.835955, 0.920591, 1.00679, 1.09506, 1.18577, 1.28049, 1.38537, 1.51054, 2.26711", \
      "0, 0.175308, 0.320344, 0.451205, 0.573724, 0.691168, 0.805783, 0.919296, 1.03297, 1.14763, 1.26382, 1.38216, 1.50334, 1.62787, 1.75789, 1.90188, 2.07372, 3.11237" \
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
      capacitance : 0.00215219;
      rise_capacitance : 0.00210175;
      fall_capacitance : 0.00215219;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00230569;
      rise_capacitance : 0.00230569;
      fall_capacitance : 0.00219734;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00237913;
      rise_capacitance : 0.00237913;
      fall_capacitance : 0.00214212;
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
          "0.0347428, 0.038768, 0.046797, 0.0628668, 0.095145, 0.160435, 0.293003, 0.56251, 1.11051", \
          "0.0368872, 0.0409822, 0.0491271, 0.0653272, 0.0977449, 0.163127, 0.295758, 0.56529, 1.11338", \
          "0.0410555, 0.0451947, 0.0534439, 0.0698059, 0.102397, 0.167941, 0.300676, 0.570239, 1.11836", \
          "0.0493989, 0.053521, 0.0617879, 0.0782543, 0.111039, 0.176778, 0.30966, 0.579338, 1.12751", \
          "0.0641516, 0.0690591, 0.0780986, 0.0945235, 0.127433, 0.193388, 0.326497, 0.596296, 1.14454", \
          "0.0847436, 0.0910976, 0.102956, 0.123913, 0.158849, 0.224892, 0.358221, 0.62826, 1.17659", \
          "0.115686, 0.123648, 0.138554, 0.165589, 0.211561, 0.284964, 0.418296, 0.688525, 1.23711", \
          "0.162016, 0.172825, 0.192567, 0.227153, 0.285709, 0.382254, 0.532355, 0.802511, 1.35116", \
          "0.192934, 0.205575, 0.228787, 0.268875, 0.3352, 0.444535, 0.617087, 0.893369, 1.44191", \
          "0.230654, 0.245559, 0.272735, 0.319778, 0.396553, 0.519452, 0.71666, 1.01838, 1.56671", \
          "0.277039, 0.294442, 0.326407, 0.38153, 0.471248, 0.611443, 0.834627, 1.18105, 1.73835", \
          "0.334684, 0.354987, 0.392198, 0.456954, 0.56212, 0.725056, 0.976462, 1.3726, 1.97438" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0351931, 0.0392133, 0.0473174, 0.0636759, 0.0967775, 0.163943, 0.300437, 0.57797, 1.14248", \
          "0.0365636, 0.0406223, 0.0487951, 0.065229, 0.0983982, 0.165614, 0.302137, 0.579697, 1.1442", \
          "0.0393256, 0.0434368, 0.0516935, 0.0682398, 0.101516, 0.168814, 0.305395, 0.582985, 1.14751", \
          "0.0450102, 0.0491134, 0.0574252, 0.0740967, 0.107525, 0.17495, 0.311603, 0.589247, 1.15378", \
          "0.0542021, 0.0591584, 0.0685137, 0.0855307, 0.119064, 0.186627, 0.323417, 0.601127, 1.16571", \
          "0.065494, 0.0714877, 0.0830153, 0.104227, 0.141315, 0.208919, 0.345783, 0.6236, 1.18824", \
          "0.0793938, 0.0871324, 0.10152, 0.127361, 0.173093, 0.251035, 0.388344, 0.666114, 1.2308", \
          "0.0926326, 0.103116, 0.122438, 0.156296, 0.213224, 0.308657, 0.468235, 0.746817, 1.31119", \
          "0.0971975, 0.109438, 0.131996, 0.171432, 0.236799, 0.34282, 0.519872, 0.811525, 1.37534", \
          "0.0988593, 0.113141, 0.139493, 0.185522, 0.261394, 0.381936, 0.577147, 0.89895, 1.46373", \
          "0.0959047, 0.11254, 0.143269, 0.196941, 0.285409, 0.424455, 0.641811, 0.998857, 1.58584", \
          "0.0859709, 0.105278, 0.140932, 0.203475, 0.306675, 0.468351, 0.71582, 1.10962, 1.75319" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0332979, 0.0387375, 0.0497794, 0.0721877, 0.117846, 0.210674, 0.3995, 0.783601, 1.5649", \
          "0.0332976, 0.0387352, 0.0497661, 0.0722085, 0.117862, 0.210656, 0.39949, 0.783631, 1.56476", \
          "0.0333079, 0.0387392, 0.049777, 0.0722163, 0.117846, 0.210651, 0.39952, 0.783553, 1.56487", \
          "0.034437, 0.0393989, 0.0498675, 0.0722247, 0.117861, 0.210651, 0.399508, 0.783623, 1.56487", \
          "0.0415926, 0.0457538, 0.0547895, 0.0745363, 0.117954, 0.21068, 0.399515, 0.783626, 1.56492", \
          "0.0542821, 0.0595856, 0.0695516, 0.0872048, 0.125406, 0.211638, 0.399537, 0.783633, 1.56493", \
          "0.071885, 0.0782506, 0.0905201, 0.113098, 0.151882, 0.227978, 0.401842, 0.78357, 1.56492", \
          "0.100448, 0.107906, 0.121885, 0.148705, 0.197293, 0.2792, 0.433415, 0.787633, 1.56477", \
          "0.120229, 0.128657, 0.144558, 0.173116, 0.22613, 0.317762, 0.471137, 0.805608, 1.56496", \
          "0.144402, 0.154308, 0.172396, 0.204734, 0.261275, 0.362524, 0.52974, 0.845157, 1.5703", \
          "0.173666, 0.185292, 0.206687, 0.243685, 0.306063, 0.415843, 0.602944, 0.914739, 1.60075", \
          "0.209363, 0.22302, 0.248153, 0.291765, 0.36301, 0.481295, 0.687815, 1.02417, 1.67119" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.035538, 0.0408234, 0.0515982, 0.0734759, 0.117912, 0.208208, 0.391754, 0.765135, 1.52455", \
          "0.0355067, 0.0408112, 0.0516057, 0.0734998, 0.117883, 0.208155, 0.391751, 0.765216, 1.52464", \
          "0.0353645, 0.0407549, 0.0515993, 0.0734764, 0.117903, 0.208201, 0.39176, 0.765216, 1.52451", \
          "0.0364964, 0.0414091, 0.051764, 0.073346, 0.117905, 0.208193, 0.391806, 0.765218, 1.52473", \
          "0.0423975, 0.0470935, 0.0564972, 0.0761688, 0.118289, 0.20822, 0.391816, 0.765223, 1.52474", \
          "0.0502296, 0.0559157, 0.0669743, 0.0878497, 0.126631, 0.210312, 0.391766, 0.765187, 1.52448", \
          "0.0656413, 0.0716629, 0.0832696, 0.106092, 0.149175, 0.228159, 0.396729, 0.765254, 1.52468", \
          "0.0917537, 0.0990211, 0.112731, 0.137697, 0.184, 0.271335, 0.431466, 0.774105, 1.52479", \
          "0.10975, 0.118126, 0.133591, 0.161143, 0.20974, 0.30073, 0.467172, 0.796577, 1.52525", \
          "0.131857, 0.141575, 0.159353, 0.190556, 0.243727, 0.337991, 0.514174, 0.838689, 1.53858", \
          "0.158802, 0.17012, 0.190935, 0.226906, 0.286831, 0.387247, 0.570799, 0.90575, 1.57839", \
          "0.192117, 0.205245, 0.22945, 0.271449, 0.340311, 0.451233, 0.642145, 0.996677, 1.65476" \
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
          "0.0455011, 0.0494557, 0.0574173, 0.0734456, 0.105763, 0.171149, 0.303823, 0.573422, 1.12157", \
          "0.0477081, 0.051698, 0.0597144, 0.0758097, 0.10819, 0.173626, 0.306323, 0.57595, 1.12406", \
          "0.0519233, 0.055964, 0.0640624, 0.0802637, 0.112761, 0.178292, 0.31106, 0.580711, 1.12888", \
          "0.0601901, 0.0642643, 0.0724327, 0.0887538, 0.121411, 0.187094, 0.319965, 0.58969, 1.1379", \
          "0.0764533, 0.0805761, 0.0887335, 0.105106, 0.137893, 0.203758, 0.336793, 0.606614, 1.15485", \
          "0.101059, 0.106591, 0.117083, 0.136081, 0.16944, 0.235396, 0.368609, 0.638568, 1.18696", \
          "0.136469, 0.143504, 0.157015, 0.181852, 0.224919, 0.295631, 0.428856, 0.698923, 1.24742", \
          "0.19019, 0.19931, 0.21659, 0.247874, 0.30339, 0.396285, 0.543146, 0.813099, 1.36162", \
          "0.22618, 0.236852, 0.256825, 0.292938, 0.355157, 0.460718, 0.629379, 0.904058, 1.45242", \
          "0.269918, 0.282364, 0.305856, 0.347796, 0.419294, 0.537903, 0.730934, 1.02922, 1.57733", \
          "0.323391, 0.337993, 0.365473, 0.414648, 0.497676, 0.632168, 0.851071, 1.19329, 1.74909", \
          "0.389041, 0.406118, 0.438352, 0.496033, 0.593309, 0.748942, 0.995192, 1.38683, 1.98536" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0442598, 0.0482594, 0.0563469, 0.0726923, 0.105781, 0.172936, 0.309422, 0.586951, 1.15145", \
          "0.0458542, 0.0498937, 0.0580324, 0.0744405, 0.107587, 0.174777, 0.311295, 0.588852, 1.15335", \
          "0.0486913, 0.052781, 0.0609929, 0.0774902, 0.110728, 0.177994, 0.314552, 0.592118, 1.15665", \
          "0.0537342, 0.0578719, 0.0661819, 0.0828028, 0.116176, 0.183558, 0.320189, 0.59782, 1.16235", \
          "0.0617133, 0.0663804, 0.0754911, 0.0925776, 0.12617, 0.19377, 0.330556, 0.608277, 1.17284", \
          "0.0731573, 0.0784577, 0.088752, 0.108266, 0.144595, 0.212753, 0.349904, 0.627822, 1.19251", \
          "0.088794, 0.0954895, 0.108036, 0.130904, 0.172283, 0.247157, 0.385925, 0.664469, 1.22951", \
          "0.105127, 0.114318, 0.131357, 0.16136, 0.212129, 0.298453, 0.451116, 0.732701, 1.29881", \
          "0.111596, 0.122519, 0.142674, 0.17793, 0.236476, 0.331888, 0.495353, 0.786384, 1.35338", \
          "0.115283, 0.128275, 0.15221, 0.193921, 0.262435, 0.37108, 0.548197, 0.856967, 1.42779", \
          "0.114342, 0.129799, 0.158248, 0.20767, 0.288458, 0.414561, 0.611316, 0.94196, 1.52934", \
          "0.106506, 0.124767, 0.158432, 0.216988, 0.312507, 0.460398, 0.685028, 1.04336, 1.66485" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0413584, 0.0467962, 0.057879, 0.0803879, 0.126127, 0.21911, 0.408106, 0.792437, 1.5738", \
          "0.0413553, 0.0468232, 0.0578734, 0.0803879, 0.126122, 0.219106, 0.40813, 0.792441, 1.57393", \
          "0.041361, 0.0468152, 0.0578625, 0.0803707, 0.126107, 0.219089, 0.408075, 0.792369, 1.57389", \
          "0.0414738, 0.0467981, 0.0578551, 0.0803937, 0.126135, 0.219115, 0.408091, 0.792432, 1.57383", \
          "0.0464173, 0.0510426, 0.0608546, 0.0815404, 0.126104, 0.219115, 0.408118, 0.792367, 1.57394", \
          "0.0598949, 0.0649542, 0.0742011, 0.0923277, 0.131976, 0.219683, 0.408119, 0.792448, 1.57384", \
          "0.0779596, 0.0842548, 0.0964329, 0.118432, 0.156621, 0.234405, 0.410026, 0.79238, 1.57376", \
          "0.105972, 0.113321, 0.127698, 0.154764, 0.203082, 0.283947, 0.440053, 0.795986, 1.57378", \
          "0.126158, 0.134447, 0.149908, 0.17895, 0.232131, 0.323218, 0.476875, 0.813388, 1.57397", \
          "0.150989, 0.160423, 0.178267, 0.210072, 0.267376, 0.368488, 0.534766, 0.851914, 1.57876", \
          "0.181069, 0.192374, 0.213143, 0.249453, 0.311735, 0.422005, 0.60867, 0.920885, 1.60902", \
          "0.217628, 0.230853, 0.255296, 0.298009, 0.368731, 0.487432, 0.693999, 1.02954, 1.67837" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355393, 0.0408529, 0.0516162, 0.073496, 0.117923, 0.208208, 0.391741, 0.765139, 1.52471", \
          "0.0355422, 0.0408652, 0.0516141, 0.0734804, 0.117904, 0.208198, 0.391776, 0.765157, 1.52468", \
          "0.0355902, 0.0408782, 0.0516059, 0.0734673, 0.117922, 0.208186, 0.391757, 0.765166, 1.52449", \
          "0.0361935, 0.0412373, 0.051772, 0.0734921, 0.117927, 0.208211, 0.39177, 0.765127, 1.52467", \
          "0.0400796, 0.0448167, 0.054682, 0.0753795, 0.118347, 0.208207, 0.391815, 0.765211, 1.52474", \
          "0.0462961, 0.0514958, 0.0619775, 0.0825283, 0.123364, 0.209879, 0.391819, 0.765155, 1.52476", \
          "0.0589463, 0.0642257, 0.0747116, 0.0958448, 0.1378, 0.220357, 0.395317, 0.765209, 1.52473", \
          "0.0821481, 0.0881822, 0.0998477, 0.121897, 0.164232, 0.24856, 0.415773, 0.771491, 1.5248", \
          "0.0989823, 0.105707, 0.118429, 0.142066, 0.185619, 0.270413, 0.438424, 0.784502, 1.52555", \
          "0.120235, 0.127765, 0.142075, 0.168077, 0.214502, 0.300344, 0.470191, 0.809282, 1.53441", \
          "0.146821, 0.155427, 0.171657, 0.200961, 0.25193, 0.341588, 0.512492, 0.851692, 1.55777", \
          "0.180131, 0.190027, 0.208451, 0.241997, 0.299285, 0.395945, 0.569832, 0.912912, 1.60305" \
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
          "0.0511769, 0.0552727, 0.0634856, 0.0798781, 0.112646, 0.178488, 0.311553, 0.581456, 1.12984", \
          "0.0533724, 0.0574815, 0.0657038, 0.0821099, 0.114893, 0.180748, 0.313824, 0.583723, 1.13208", \
          "0.0577498, 0.0618794, 0.0701338, 0.0865823, 0.119404, 0.185291, 0.318389, 0.588306, 1.1367", \
          "0.0662993, 0.0704523, 0.0787487, 0.0952639, 0.128156, 0.194105, 0.327244, 0.59719, 1.14557", \
          "0.0829516, 0.0870629, 0.095355, 0.111912, 0.144883, 0.210921, 0.344135, 0.614127, 1.16257", \
          "0.110957, 0.116102, 0.125886, 0.143801, 0.176759, 0.242846, 0.376133, 0.646181, 1.19466", \
          "0.150312, 0.156951, 0.169672, 0.193174, 0.234371, 0.303451, 0.436679, 0.706749, 1.25525", \
          "0.209214, 0.217581, 0.23355, 0.263339, 0.316781, 0.406952, 0.551354, 0.821225, 1.36964", \
          "0.24897, 0.25858, 0.277017, 0.310816, 0.370686, 0.473368, 0.638872, 0.912332, 1.46059", \
          "0.297368, 0.308622, 0.330029, 0.369056, 0.437043, 0.552701, 0.742284, 1.03771, 1.58565", \
          "0.356372, 0.369486, 0.394457, 0.440149, 0.51878, 0.649164, 0.864471, 1.20305, 1.75758", \
          "0.42866, 0.444043, 0.473304, 0.526485, 0.618429, 0.768648, 1.01079, 1.39846, 1.99405" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0467618, 0.0507494, 0.0588156, 0.0751385, 0.108213, 0.17536, 0.311841, 0.589384, 1.15388", \
          "0.0484729, 0.052499, 0.0606182, 0.0769944, 0.110123, 0.177306, 0.313803, 0.591364, 1.15586", \
          "0.0512076, 0.0552803, 0.0634634, 0.079933, 0.113146, 0.180388, 0.316935, 0.594516, 1.15901", \
          "0.0556996, 0.0598204, 0.0680882, 0.0846685, 0.118001, 0.185357, 0.321969, 0.599577, 1.16413", \
          "0.0626127, 0.0670144, 0.0757348, 0.0925849, 0.126085, 0.193598, 0.330319, 0.608022, 1.1726", \
          "0.0724343, 0.07717, 0.0865293, 0.104802, 0.139999, 0.207924, 0.344878, 0.622724, 1.18736", \
          "0.0864525, 0.0920054, 0.102655, 0.122816, 0.160851, 0.23312, 0.371326, 0.649477, 1.21435", \
          "0.102183, 0.109607, 0.123511, 0.148444, 0.192274, 0.27114, 0.418519, 0.699226, 1.26459", \
          "0.108533, 0.117403, 0.133885, 0.16299, 0.212371, 0.297048, 0.450587, 0.738469, 1.30424", \
          "0.11206, 0.122718, 0.142422, 0.177004, 0.234387, 0.3281, 0.489904, 0.78892, 1.35852", \
          "0.110609, 0.123481, 0.147231, 0.188604, 0.256509, 0.363683, 0.538426, 0.850057, 1.43264", \
          "0.101374, 0.116949, 0.145549, 0.195287, 0.276233, 0.40177, 0.596382, 0.924968, 1.5296" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0490075, 0.0544717, 0.0655132, 0.0879969, 0.1337, 0.226647, 0.415759, 0.800229, 1.5818", \
          "0.0490041, 0.0544761, 0.0655191, 0.0879877, 0.13367, 0.22669, 0.415784, 0.800229, 1.58189", \
          "0.0490166, 0.0544758, 0.0655179, 0.0879691, 0.133675, 0.226667, 0.415756, 0.800239, 1.58194", \
          "0.0488025, 0.0543601, 0.0654737, 0.0879946, 0.133684, 0.226696, 0.415791, 0.80019, 1.58193", \
          "0.0522398, 0.0571563, 0.0673024, 0.088586, 0.1337, 0.226685, 0.415793, 0.800191, 1.5818", \
          "0.0652529, 0.0700404, 0.0789516, 0.0977813, 0.138454, 0.227069, 0.415799, 0.800223, 1.58186", \
          "0.0842129, 0.0903888, 0.102114, 0.123703, 0.161432, 0.240509, 0.417332, 0.800293, 1.58176", \
          "0.111819, 0.119282, 0.133718, 0.160557, 0.208386, 0.288569, 0.446134, 0.803329, 1.58203", \
          "0.132047, 0.140091, 0.155443, 0.184791, 0.237777, 0.328224, 0.482146, 0.820272, 1.58204", \
          "0.157093, 0.16636, 0.183908, 0.215362, 0.273082, 0.373884, 0.539374, 0.85824, 1.58659", \
          "0.188126, 0.198884, 0.218828, 0.254931, 0.316999, 0.427641, 0.613755, 0.926306, 1.61604", \
          "0.225291, 0.238107, 0.261872, 0.303378, 0.373814, 0.492876, 0.699505, 1.03427, 1.68496" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00101701, 0.00206863, 0.00420764, 0.00855845, 0.0174081, 0.0354085, 0.0720217, 0.146494");
          values ( \
          "0.0355484, 0.0408383, 0.0516142, 0.0734795, 0.117887, 0.208201, 0.391774, 0.765215, 1.52469", \
          "0.0355798, 0.0408396, 0.0516382, 0.0734833, 0.117921, 0.208185, 0.391783, 0.765212, 1.5247", \
          "0.035558, 0.0408461, 0.0516142, 0.0734795, 0.117921, 0.208199, 0.391781, 0.765207, 1.52473", \
          "0.0358225, 0.0410231, 0.051703, 0.0734975, 0.117899, 0.208161, 0.391793, 0.765206, 1.52449", \
          "0.0381099, 0.0430799, 0.0533853, 0.0745306, 0.11814, 0.208213, 0.391793, 0.765097, 1.52457", \
          "0.0421409, 0.0473741, 0.0579005, 0.0790387, 0.121402, 0.209428, 0.391762, 0.765156, 1.52461", \
          "0.0508562, 0.0559945, 0.0663584, 0.0875509, 0.130574, 0.21639, 0.394683, 0.765171, 1.52476", \
          "0.0697734, 0.0751597, 0.0856623, 0.1065, 0.148333, 0.234641, 0.408497, 0.770677, 1.52464", \
          "0.0844552, 0.090244, 0.101363, 0.122668, 0.16436, 0.249203, 0.423617, 0.780166, 1.52606", \
          "0.103632, 0.109921, 0.122037, 0.144812, 0.187355, 0.270787, 0.44412, 0.796787, 1.53406", \
          "0.128431, 0.135421, 0.14897, 0.173691, 0.218663, 0.302672, 0.472804, 0.825459, 1.55135", \
          "0.160671, 0.168579, 0.183515, 0.211086, 0.259838, 0.34708, 0.515025, 0.865042, 1.58206" \
          );
        }
      }
    }
  }
}
