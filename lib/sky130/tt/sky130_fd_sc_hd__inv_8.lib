/* sky130_fd_sc_hd__inv_8 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__inv_8_tt) {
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
  lu_table_template (opal_delay_12x18) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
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
  cell (sky130_fd_sc_hd__inv_8) {
    area : 11.2608;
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
      capacitance : 0.017747;
      rise_capacitance : 0.017747;
      fall_capacitance : 0.0157458;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.0172527, 0.0175857, 0.0181192, 0.0189238, 0.020155, 0.0220462, 0.0249087, 0.029187, 0.0356557, 0.0455492, 0.0607427, 0.0842964, 0.121011, 0.178241, 0.267911, 0.408827, 0.629026, 0.97438", \
          "0.0192688, 0.019587, 0.0200831, 0.0208612, 0.0220605, 0.023891, 0.0267378, 0.0310341, 0.0375465, 0.0475414, 0.0628545, 0.0865284, 0.123288, 0.180796, 0.270397, 0.411085, 0.631812, 0.975654", \
          "0.0237371, 0.0240332, 0.0245, 0.0252264, 0.0263583, 0.0281258, 0.0308759, 0.035102, 0.0416508, 0.0516374, 0.0670664, 0.0908183, 0.127705, 0.185318, 0.275312, 0.416, 0.635618, 0.981972", \
          "0.0304901, 0.0309081, 0.0315473, 0.0325276, 0.0339985, 0.0361817, 0.0393577, 0.0436699, 0.050072, 0.0600196, 0.0754069, 0.099164, 0.136151, 0.19396, 0.284011, 0.424904, 0.645544, 0.990795", \
          "0.0399942, 0.0405126, 0.04131, 0.0425381, 0.0443994, 0.0471808, 0.051273, 0.0571351, 0.0653408, 0.0765556, 0.0918242, 0.115577, 0.152615, 0.210502, 0.300708, 0.441733, 0.662326, 1.00795", \
          "0.0545891, 0.0552634, 0.0562968, 0.0578831, 0.0602653, 0.0638135, 0.068855, 0.0762242, 0.0867602, 0.101398, 0.121215, 0.147442, 0.184247, 0.242024, 0.33227, 0.473131, 0.694253, 1.03983", \
          "0.0760043, 0.0769375, 0.0783656, 0.0805397, 0.0837966, 0.0886114, 0.0955603, 0.105238, 0.118754, 0.137147, 0.162665, 0.197105, 0.242619, 0.302305, 0.39257, 0.533729, 0.754391, 1.10002", \
          "0.107933, 0.109219, 0.111203, 0.114198, 0.118713, 0.125363, 0.134934, 0.148312, 0.166697, 0.191329, 0.224118, 0.267689, 0.326892, 0.405153, 0.506817, 0.648097, 0.867782, 1.21294", \
          "0.13004, 0.13154, 0.133847, 0.137326, 0.142568, 0.150273, 0.161453, 0.177187, 0.198757, 0.227654, 0.265669, 0.315575, 0.381894, 0.470897, 0.587867, 0.738892, 0.959683, 1.30497", \
          "0.158034, 0.159762, 0.162435, 0.166434, 0.172492, 0.181451, 0.194427, 0.212707, 0.238002, 0.271903, 0.316414, 0.374211, 0.449394, 0.549728, 0.683091, 0.85706, 1.08436, 1.43038", \
          "0.193987, 0.195954, 0.19901, 0.203599, 0.210572, 0.220871, 0.235813, 0.257022, 0.286398, 0.326039, 0.378252, 0.445868, 0.532764, 0.645672, 0.796525, 0.995731, 1.25375, 1.60206", \
          "0.240713, 0.242931, 0.246355, 0.251555, 0.259479, 0.271297, 0.288376, 0.312762, 0.346765, 0.392836, 0.453874, 0.533096, 0.634864, 0.764865, 0.933921, 1.15979, 1.45591, 1.83845" \
          );
        }
        cell_fall (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00980052, 0.00993747, 0.0101499, 0.0104736, 0.0109804, 0.0117579, 0.0129407, 0.0147324, 0.0174768, 0.0217034, 0.0282803, 0.0384934, 0.0544609, 0.0794054, 0.118631, 0.17994, 0.275805, 0.426335", \
          "0.0116213, 0.0117582, 0.0119701, 0.0122995, 0.0128079, 0.0135916, 0.0147926, 0.0166215, 0.0193932, 0.0236549, 0.030245, 0.0405117, 0.0565011, 0.0815188, 0.120616, 0.181963, 0.277826, 0.428671", \
          "0.0137755, 0.0139716, 0.0142758, 0.0147379, 0.0154413, 0.0164758, 0.0179914, 0.0201489, 0.0231074, 0.0274061, 0.0340376, 0.0442996, 0.0603061, 0.0852978, 0.12455, 0.185861, 0.28186, 0.432369", \
          "0.0165701, 0.0168147, 0.0171927, 0.0177775, 0.0186406, 0.0199248, 0.0218305, 0.0245879, 0.028501, 0.0339101, 0.0412467, 0.0515386, 0.0675889, 0.0925833, 0.131791, 0.193091, 0.289117, 0.439503", \
          "0.0198075, 0.0201437, 0.0206647, 0.0214408, 0.0226045, 0.0243296, 0.0268347, 0.0303503, 0.0352633, 0.042056, 0.0514806, 0.0642775, 0.0813717, 0.106361, 0.145617, 0.206999, 0.303084, 0.453643", \
          "0.0226131, 0.023087, 0.0238073, 0.024897, 0.0265306, 0.0289476, 0.0323855, 0.0372064, 0.0438416, 0.0527446, 0.0646451, 0.080692, 0.102598, 0.131949, 0.171721, 0.232933, 0.329093, 0.479347", \
          "0.0231378, 0.0237998, 0.0248142, 0.026349, 0.0286569, 0.0320657, 0.036937, 0.0437203, 0.0529731, 0.0652724, 0.0813773, 0.102275, 0.129696, 0.166738, 0.216739, 0.282549, 0.378254, 0.528946", \
          "0.0174532, 0.0183847, 0.0198328, 0.0220387, 0.0253217, 0.0301346, 0.0370083, 0.0466089, 0.0596308, 0.076987, 0.0994826, 0.128301, 0.164965, 0.212119, 0.274356, 0.358548, 0.470034, 0.622103", \
          "0.010073, 0.0111925, 0.0129199, 0.0155122, 0.0193968, 0.025092, 0.0333142, 0.0447295, 0.0601929, 0.0807644, 0.107519, 0.141745, 0.184884, 0.239566, 0.310123, 0.403641, 0.529558, 0.696034", \
          "-0.00216784, -0.000792928, 0.00118068, 0.0042654, 0.00882263, 0.0155864, 0.0252681, 0.0388177, 0.0572707, 0.0816646, 0.113392, 0.153924, 0.205176, 0.269489, 0.350792, 0.455774, 0.596441, 0.785561", \
          "-0.0214365, -0.0199187, -0.0175615, -0.0138609, -0.00845114, -0.000437612, 0.0109503, 0.0269609, 0.0488097, 0.0778284, 0.115431, 0.163553, 0.224381, 0.300321, 0.395531, 0.516101, 0.672889, 0.884014", \
          "-0.0508395, -0.0489878, -0.046173, -0.0419078, -0.0354954, -0.0260871, -0.012625, 0.00629112, 0.0320137, 0.0664377, 0.111142, 0.168293, 0.240483, 0.330227, 0.442587, 0.583204, 0.761621, 0.99682" \
          );
        }
        rise_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.0117652, 0.0121401, 0.0127264, 0.0136389, 0.0150839, 0.0173309, 0.0208631, 0.0263852, 0.0350362, 0.0485743, 0.0697853, 0.103071, 0.155195, 0.236779, 0.364979, 0.565103, 0.879756, 1.37133", \
          "0.0117658, 0.0121387, 0.0127252, 0.0136377, 0.0150737, 0.0173315, 0.0208525, 0.0263862, 0.0350381, 0.0485899, 0.0697838, 0.103048, 0.155219, 0.236875, 0.364641, 0.564936, 0.87923, 1.37179", \
          "0.0127384, 0.0130559, 0.0135449, 0.0143219, 0.0155775, 0.0175876, 0.0208713, 0.0263817, 0.0350266, 0.0485894, 0.0697698, 0.103091, 0.155269, 0.23682, 0.364726, 0.565332, 0.878994, 1.37164", \
          "0.0172124, 0.0175922, 0.0181252, 0.018782, 0.0197773, 0.0214213, 0.0241616, 0.0287114, 0.0362947, 0.0489085, 0.0698227, 0.103094, 0.155233, 0.236891, 0.364905, 0.565119, 0.879315, 1.37179", \
          "0.0217155, 0.0221661, 0.0228714, 0.0239063, 0.0255369, 0.0279715, 0.0315637, 0.0367749, 0.0434256, 0.0543835, 0.0728056, 0.10388, 0.155248, 0.236821, 0.364708, 0.565165, 0.879258, 1.37144", \
          "0.0295014, 0.0299853, 0.0307463, 0.0319601, 0.0338307, 0.0366781, 0.0409533, 0.0472654, 0.0563466, 0.0690335, 0.0861219, 0.113435, 0.15969, 0.237354, 0.364912, 0.565521, 0.879277, 1.37158", \
          "0.0425059, 0.0431519, 0.0440958, 0.0455947, 0.0478608, 0.0512798, 0.0562842, 0.0633387, 0.073953, 0.0894562, 0.111353, 0.140979, 0.18254, 0.25166, 0.369569, 0.565393, 0.879376, 1.37183", \
          "0.0616205, 0.0625224, 0.063879, 0.0659855, 0.0690549, 0.0736772, 0.0802778, 0.0895442, 0.102411, 0.120272, 0.146024, 0.182789, 0.233206, 0.300536, 0.405255, 0.582174, 0.881285, 1.37203", \
          "0.0741364, 0.0752308, 0.0767873, 0.0792839, 0.0830211, 0.0884951, 0.0962603, 0.107196, 0.122043, 0.142255, 0.169983, 0.209775, 0.265765, 0.342108, 0.445055, 0.612154, 0.896035, 1.3728", \
          "0.0895819, 0.0907699, 0.0926409, 0.0954608, 0.0998639, 0.106272, 0.11546, 0.128301, 0.145861, 0.169317, 0.200574, 0.243193, 0.30421, 0.389008, 0.503059, 0.663609, 0.931442, 1.38655", \
          "0.108956, 0.110266, 0.112398, 0.115754, 0.120642, 0.12797, 0.138683, 0.153921, 0.174647, 0.202175, 0.238331, 0.286239, 0.351286, 0.444451, 0.572408, 0.742683, 0.996345, 1.42511", \
          "0.133482, 0.135007, 0.137365, 0.141181, 0.146806, 0.155083, 0.167498, 0.184825, 0.209264, 0.241894, 0.284412, 0.339307, 0.411861, 0.511523, 0.653653, 0.845324, 1.10221, 1.50679" \
          );
        }
        fall_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00468042, 0.00482988, 0.00506398, 0.00542757, 0.00600163, 0.00690985, 0.00832703, 0.0105453, 0.0140299, 0.0194823, 0.028012, 0.0414252, 0.0624039, 0.0952509, 0.14685, 0.22759, 0.353965, 0.552389", \
          "0.00514964, 0.00527474, 0.00547183, 0.00579242, 0.00629763, 0.00710584, 0.00842169, 0.0105453, 0.0140291, 0.0194833, 0.0280171, 0.0414036, 0.0624127, 0.0952986, 0.146788, 0.227551, 0.353991, 0.55245", \
          "0.00674594, 0.00690867, 0.00715965, 0.00754344, 0.00813175, 0.00900255, 0.010185, 0.0120092, 0.0149863, 0.01995, 0.0281334, 0.0414266, 0.0623883, 0.0952377, 0.146856, 0.22761, 0.353875, 0.552449", \
          "0.00881032, 0.0089862, 0.00927692, 0.00971196, 0.0104009, 0.0114472, 0.0130347, 0.0153712, 0.018737, 0.0233129, 0.030582, 0.0426186, 0.0625798, 0.0952498, 0.146831, 0.227386, 0.35412, 0.552351", \
          "0.0127826, 0.0130175, 0.0133444, 0.0138694, 0.0146318, 0.0158093, 0.0175482, 0.020139, 0.024047, 0.0297895, 0.0378986, 0.0489971, 0.0670169, 0.0970357, 0.146846, 0.227577, 0.354132, 0.552472", \
          "0.0192765, 0.0195735, 0.0200319, 0.0207302, 0.0217757, 0.0233009, 0.0254631, 0.0286056, 0.0330149, 0.0393313, 0.0486906, 0.0622873, 0.0810284, 0.107981, 0.153324, 0.228771, 0.354216, 0.552189", \
          "0.0294707, 0.0298819, 0.0305343, 0.0314901, 0.0329034, 0.0350378, 0.0380262, 0.0422215, 0.0480211, 0.0557762, 0.0664388, 0.0814425, 0.103606, 0.134929, 0.177586, 0.245949, 0.360787, 0.552667", \
          "0.0454802, 0.0460823, 0.0469436, 0.0483011, 0.050366, 0.0532951, 0.0575575, 0.0634076, 0.0712741, 0.081756, 0.0956737, 0.113824, 0.138799, 0.17425, 0.225822, 0.296904, 0.40011, 0.574468", \
          "0.0567875, 0.0574763, 0.0586103, 0.0601687, 0.0625914, 0.0661361, 0.0711471, 0.0780099, 0.0874356, 0.0998049, 0.115834, 0.136845, 0.164231, 0.202234, 0.256868, 0.335014, 0.441455, 0.606363", \
          "0.0711551, 0.0719933, 0.0733248, 0.0751448, 0.0780793, 0.0822074, 0.0881648, 0.0963813, 0.10742, 0.122001, 0.141072, 0.165283, 0.196997, 0.238252, 0.29588, 0.37984, 0.497959, 0.659859", \
          "0.089555, 0.0904089, 0.092048, 0.0943401, 0.0976303, 0.102657, 0.109659, 0.11938, 0.132271, 0.149644, 0.172069, 0.200861, 0.237188, 0.284511, 0.346841, 0.434668, 0.562918, 0.740888", \
          "0.113144, 0.114274, 0.116005, 0.118656, 0.122593, 0.128476, 0.136796, 0.148363, 0.163874, 0.184364, 0.210858, 0.2447, 0.287508, 0.341768, 0.412273, 0.506497, 0.641635, 0.836415" \
          );
        }
      }
    }
  }
}
