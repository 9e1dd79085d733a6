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
      capacitance : 0.0177484;
      rise_capacitance : 0.0177484;
      fall_capacitance : 0.0157553;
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
          "0.0174106, 0.0177463, 0.0182685, 0.0190702, 0.0203041, 0.022197, 0.0250414, 0.0293539, 0.0358355, 0.0456539, 0.0608749, 0.0844335, 0.121169, 0.178352, 0.268398, 0.408919, 0.628878, 0.974743", \
          "0.0195666, 0.0198883, 0.0203848, 0.0211515, 0.0223549, 0.0242026, 0.0270028, 0.0313209, 0.0378653, 0.0478556, 0.0631115, 0.0867373, 0.123596, 0.181003, 0.270965, 0.411613, 0.631433, 0.977392", \
          "0.0243154, 0.0246138, 0.0250774, 0.0258001, 0.0269326, 0.0286969, 0.0314461, 0.0356553, 0.0422039, 0.0522174, 0.0675372, 0.0914124, 0.128281, 0.185642, 0.275753, 0.416646, 0.636018, 0.98124", \
          "0.0306265, 0.031059, 0.0317264, 0.0327421, 0.0342798, 0.0365724, 0.0399095, 0.0446656, 0.0511051, 0.0610361, 0.0763632, 0.100307, 0.137353, 0.195043, 0.285134, 0.426, 0.646588, 0.990714", \
          "0.0399685, 0.0404898, 0.0412982, 0.0425377, 0.0444287, 0.0472754, 0.0514867, 0.0575751, 0.0661568, 0.0779632, 0.0937904, 0.11769, 0.154691, 0.212234, 0.302404, 0.443213, 0.663614, 1.0087", \
          "0.0545891, 0.0552634, 0.0562968, 0.0578831, 0.0602653, 0.0638132, 0.0688386, 0.076265, 0.0870155, 0.102119, 0.122823, 0.150517, 0.187975, 0.245802, 0.335937, 0.477079, 0.696982, 1.0434", \
          "0.0760043, 0.0769375, 0.0783656, 0.0805397, 0.0837966, 0.0886114, 0.0955603, 0.105238, 0.118754, 0.137197, 0.163208, 0.198886, 0.246645, 0.309307, 0.399271, 0.540126, 0.760878, 1.10652", \
          "0.107933, 0.109219, 0.111203, 0.114198, 0.118713, 0.125363, 0.134934, 0.148312, 0.166697, 0.191329, 0.224118, 0.268011, 0.328648, 0.410093, 0.517323, 0.660787, 0.881775, 1.22651", \
          "0.130037, 0.13153, 0.133847, 0.137326, 0.142568, 0.150273, 0.161453, 0.177187, 0.198758, 0.227654, 0.265669, 0.315574, 0.382546, 0.474309, 0.596356, 0.756319, 0.977254, 1.3225", \
          "0.158037, 0.159759, 0.162418, 0.166444, 0.172508, 0.181451, 0.194427, 0.212707, 0.238002, 0.271903, 0.316414, 0.374211, 0.449417, 0.551132, 0.689264, 0.871691, 1.10891, 1.45411", \
          "0.193984, 0.195947, 0.199009, 0.203593, 0.210575, 0.220868, 0.235813, 0.257022, 0.286398, 0.326039, 0.378252, 0.445868, 0.532765, 0.645957, 0.799895, 1.00658, 1.27834, 1.63478", \
          "0.240723, 0.24293, 0.246361, 0.251562, 0.259487, 0.271261, 0.288421, 0.31276, 0.346765, 0.392836, 0.453874, 0.533096, 0.634864, 0.764865, 0.934846, 1.16674, 1.4754, 1.87924" \
          );
        }
        cell_fall (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00991665, 0.0100586, 0.0102669, 0.0105988, 0.0111055, 0.0118785, 0.0130557, 0.0148553, 0.017598, 0.0218262, 0.0283939, 0.0385944, 0.0545641, 0.0795624, 0.118693, 0.180099, 0.275949, 0.426678", \
          "0.0117309, 0.0118883, 0.0121351, 0.0125064, 0.0130439, 0.0138244, 0.0150227, 0.0168451, 0.0196242, 0.0238832, 0.0304715, 0.0407124, 0.0567281, 0.0816901, 0.120822, 0.182156, 0.278022, 0.42896", \
          "0.0137863, 0.0139876, 0.0142949, 0.0147682, 0.0154848, 0.016556, 0.0181257, 0.0203647, 0.0235142, 0.0278374, 0.0344407, 0.0447226, 0.0607325, 0.085741, 0.124892, 0.186211, 0.282291, 0.432983", \
          "0.0165701, 0.0168147, 0.0171927, 0.0177775, 0.018637, 0.0199177, 0.0218307, 0.0246301, 0.0286387, 0.0342054, 0.0418815, 0.0523472, 0.0683651, 0.0934359, 0.13258, 0.193845, 0.289774, 0.440183", \
          "0.0198075, 0.0201437, 0.0206647, 0.0214408, 0.0226045, 0.0243296, 0.0268347, 0.0303503, 0.0352601, 0.042104, 0.0517384, 0.0650002, 0.0828493, 0.107889, 0.147122, 0.208506, 0.304592, 0.455195", \
          "0.0226131, 0.023087, 0.0238073, 0.024897, 0.0265306, 0.0289476, 0.0323855, 0.0372064, 0.0438416, 0.0527446, 0.0646445, 0.080811, 0.103334, 0.133703, 0.174604, 0.235833, 0.331718, 0.482084", \
          "0.0231378, 0.0237998, 0.0248142, 0.026349, 0.0286569, 0.0320657, 0.036937, 0.0437203, 0.0529731, 0.0652724, 0.0813773, 0.102275, 0.129715, 0.167247, 0.218668, 0.287616, 0.383669, 0.534061", \
          "0.0174532, 0.0183847, 0.0198328, 0.0220387, 0.0253217, 0.0301346, 0.0370083, 0.0466089, 0.0596308, 0.076987, 0.0994826, 0.128301, 0.164965, 0.212119, 0.27471, 0.360634, 0.477027, 0.632248", \
          "0.0100879, 0.011197, 0.0129173, 0.0155122, 0.0193968, 0.025092, 0.0333142, 0.0447295, 0.0601929, 0.0807644, 0.107519, 0.141745, 0.184884, 0.239566, 0.310123, 0.404396, 0.534252, 0.707932", \
          "-0.00215341, -0.000833472, 0.00118518, 0.0042684, 0.00882127, 0.0155864, 0.0252681, 0.0388177, 0.0572707, 0.0816646, 0.113392, 0.153924, 0.205176, 0.269489, 0.350792, 0.45581, 0.598347, 0.792991", \
          "-0.0214333, -0.019907, -0.0174927, -0.0138808, -0.00843045, -0.000420963, 0.0109503, 0.0269609, 0.0488097, 0.0778284, 0.115431, 0.163553, 0.224381, 0.300321, 0.395531, 0.516101, 0.673348, 0.889131", \
          "-0.0507885, -0.0489678, -0.0461662, -0.0418968, -0.0355313, -0.0261214, -0.0126197, 0.00629438, 0.0320137, 0.0664377, 0.111142, 0.168293, 0.240483, 0.330227, 0.442587, 0.583204, 0.761621, 0.998299" \
          );
        }
        rise_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.0117688, 0.012141, 0.0127265, 0.013642, 0.0150815, 0.0173362, 0.0208578, 0.0263709, 0.035024, 0.0485955, 0.069815, 0.103074, 0.155188, 0.236867, 0.364758, 0.565078, 0.879743, 1.3714", \
          "0.0117643, 0.0121372, 0.0127253, 0.0136464, 0.0150734, 0.0173329, 0.0208581, 0.0263865, 0.0350356, 0.0485448, 0.0698233, 0.103097, 0.15521, 0.236907, 0.364792, 0.565312, 0.87976, 1.37175", \
          "0.013293, 0.013586, 0.0140617, 0.0148214, 0.0160212, 0.0180002, 0.0211539, 0.0263866, 0.0350162, 0.0485762, 0.0698285, 0.103071, 0.155117, 0.236938, 0.364629, 0.565211, 0.879289, 1.37221", \
          "0.0176056, 0.0179985, 0.0186022, 0.0195227, 0.0208757, 0.0225192, 0.025191, 0.0296347, 0.0370526, 0.0493812, 0.0698317, 0.103075, 0.155166, 0.236853, 0.364743, 0.56517, 0.87926, 1.37221", \
          "0.0218387, 0.0222971, 0.0230346, 0.0241456, 0.0258465, 0.0284062, 0.0323167, 0.0379108, 0.0453792, 0.0561365, 0.0742888, 0.104741, 0.155202, 0.236884, 0.364926, 0.565131, 0.878848, 1.37226", \
          "0.0294642, 0.0299546, 0.0307049, 0.0319171, 0.0338092, 0.0367193, 0.0411733, 0.0477545, 0.0575084, 0.0711579, 0.0896442, 0.116582, 0.162064, 0.238656, 0.364842, 0.565164, 0.879724, 1.37141", \
          "0.0425059, 0.0431519, 0.0440958, 0.0455947, 0.0478608, 0.0512798, 0.0562806, 0.0633763, 0.0742436, 0.090472, 0.113783, 0.145916, 0.18904, 0.257474, 0.372784, 0.565537, 0.87924, 1.37129", \
          "0.0616205, 0.0625224, 0.063879, 0.0659855, 0.0690549, 0.0736772, 0.0802778, 0.0895442, 0.102411, 0.12033, 0.14673, 0.185549, 0.239702, 0.312709, 0.416828, 0.591767, 0.885233, 1.37139", \
          "0.0741385, 0.0752373, 0.0767973, 0.0792839, 0.0830211, 0.0884951, 0.0962603, 0.107196, 0.122043, 0.142254, 0.170093, 0.211038, 0.270233, 0.352707, 0.461551, 0.62759, 0.906148, 1.37481", \
          "0.0896099, 0.0907665, 0.0926667, 0.0955016, 0.0998484, 0.106272, 0.11546, 0.128301, 0.145861, 0.169317, 0.200574, 0.24351, 0.306701, 0.39694, 0.520421, 0.686954, 0.950408, 1.39732", \
          "0.108962, 0.110347, 0.11235, 0.115744, 0.12071, 0.127915, 0.138683, 0.153921, 0.174647, 0.202175, 0.238331, 0.286239, 0.352112, 0.449584, 0.586502, 0.771427, 1.02862, 1.45064", \
          "0.133419, 0.134878, 0.137479, 0.141011, 0.146725, 0.15521, 0.167547, 0.184798, 0.209264, 0.241894, 0.284412, 0.339307, 0.41188, 0.513394, 0.662969, 0.8685, 1.14474, 1.55009" \
          );
        }
        fall_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00467847, 0.00483063, 0.00505823, 0.00543141, 0.00600549, 0.00691014, 0.00832594, 0.0105365, 0.0140227, 0.0194816, 0.028027, 0.0414058, 0.0623754, 0.0952949, 0.146722, 0.227582, 0.354093, 0.552355", \
          "0.00537198, 0.0054894, 0.00569113, 0.00599605, 0.00649698, 0.00728789, 0.00857946, 0.0106443, 0.0140295, 0.0194843, 0.0280295, 0.0413943, 0.0624103, 0.0952746, 0.14677, 0.227596, 0.354009, 0.552341", \
          "0.00682346, 0.00699755, 0.00725936, 0.00767429, 0.00829477, 0.00922242, 0.0105912, 0.0124376, 0.0153958, 0.0202785, 0.0282918, 0.0414231, 0.0624023, 0.0952965, 0.146839, 0.227409, 0.353899, 0.552489", \
          "0.00879466, 0.00897855, 0.00925913, 0.00971348, 0.0104153, 0.011478, 0.0131224, 0.0155914, 0.0191523, 0.0241643, 0.0313475, 0.0432365, 0.0629358, 0.0953381, 0.146835, 0.22758, 0.354036, 0.552236", \
          "0.0127826, 0.0130175, 0.0133444, 0.0138694, 0.0146318, 0.0158093, 0.0175411, 0.0201502, 0.0241501, 0.0301117, 0.0387469, 0.0505575, 0.0683728, 0.0980222, 0.147313, 0.227605, 0.354141, 0.552451", \
          "0.0192765, 0.0195735, 0.0200319, 0.0207302, 0.0217757, 0.0233009, 0.0254631, 0.0286056, 0.0330149, 0.0393426, 0.0489117, 0.0631655, 0.083173, 0.110867, 0.155688, 0.230361, 0.354127, 0.552283", \
          "0.0294707, 0.0298819, 0.0305343, 0.0314901, 0.0329034, 0.0350378, 0.0380262, 0.0422215, 0.0480211, 0.0557762, 0.0664388, 0.0815086, 0.104406, 0.137471, 0.183011, 0.250981, 0.364418, 0.553675", \
          "0.0454802, 0.0460823, 0.0469436, 0.0483011, 0.050366, 0.0532951, 0.0575575, 0.0634076, 0.0712741, 0.081756, 0.0956737, 0.113824, 0.138799, 0.174769, 0.228758, 0.304713, 0.410418, 0.583182", \
          "0.0567864, 0.0574963, 0.0586137, 0.0601687, 0.0625914, 0.0661361, 0.0711471, 0.0780099, 0.0874356, 0.0998049, 0.115834, 0.136845, 0.164231, 0.202268, 0.25827, 0.340432, 0.454906, 0.619822", \
          "0.0711398, 0.0720349, 0.0733231, 0.075161, 0.0780869, 0.0822074, 0.0881648, 0.0963813, 0.10742, 0.122001, 0.141072, 0.165283, 0.196997, 0.238252, 0.296096, 0.382808, 0.507878, 0.678986", \
          "0.0895597, 0.0904363, 0.0919763, 0.0943225, 0.0976729, 0.102664, 0.109659, 0.11938, 0.132271, 0.149644, 0.172069, 0.200861, 0.237188, 0.284511, 0.346841, 0.435598, 0.568926, 0.758634", \
          "0.113108, 0.11426, 0.115973, 0.118657, 0.122584, 0.128459, 0.136837, 0.148372, 0.163874, 0.184364, 0.210858, 0.2447, 0.287508, 0.341768, 0.412273, 0.506497, 0.644189, 0.848495" \
          );
        }
      }
    }
  }
}
