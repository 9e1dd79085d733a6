/* sky130_fd_sc_hd__inv_8 at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 4b9593808267153cbfa8f1798a123db2eba432aaed2e9e4842ed014a894db43b
 */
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
      fall_capacitance : 0.015756;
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
          "0.01741, 0.0177462, 0.0182551, 0.0190675, 0.0203064, 0.0222052, 0.0250498, 0.0293571, 0.0358358, 0.0456717, 0.0608648, 0.0844257, 0.121113, 0.178494, 0.268195, 0.408886, 0.628808, 0.974803", \
          "0.0195668, 0.0198793, 0.0203784, 0.0211494, 0.022356, 0.0241997, 0.0270089, 0.0313321, 0.0378714, 0.0478561, 0.0631452, 0.0868262, 0.123654, 0.181023, 0.270846, 0.411676, 0.631949, 0.977276", \
          "0.0243169, 0.0246135, 0.0250787, 0.0258003, 0.0269301, 0.0286972, 0.0314472, 0.0356812, 0.0421851, 0.0522183, 0.0675399, 0.0914158, 0.128357, 0.185658, 0.275691, 0.416611, 0.637073, 0.982341", \
          "0.0306255, 0.0310591, 0.0317234, 0.032741, 0.0342817, 0.0365715, 0.0399119, 0.0446729, 0.0511054, 0.0610402, 0.0763995, 0.100244, 0.137367, 0.195073, 0.285144, 0.426028, 0.646513, 0.991848", \
          "0.0399696, 0.0404906, 0.0412948, 0.0425367, 0.0444282, 0.0472738, 0.0514831, 0.0575651, 0.066159, 0.0779623, 0.0937761, 0.117722, 0.154691, 0.212247, 0.302423, 0.443185, 0.663887, 1.00862", \
          "0.0545897, 0.0552623, 0.0562971, 0.0578857, 0.0602667, 0.06381, 0.0688387, 0.0762652, 0.0870064, 0.102119, 0.122812, 0.150562, 0.187976, 0.245644, 0.336033, 0.47714, 0.696923, 1.04328", \
          "0.0760043, 0.0769377, 0.0783665, 0.0805374, 0.0838004, 0.0886138, 0.0955638, 0.105238, 0.118754, 0.137197, 0.163209, 0.198885, 0.24661, 0.309309, 0.399133, 0.540126, 0.76132, 1.1067", \
          "0.107929, 0.109216, 0.111203, 0.114198, 0.118711, 0.12536, 0.134934, 0.148313, 0.166698, 0.191332, 0.224118, 0.268016, 0.328654, 0.410154, 0.517484, 0.660629, 0.881775, 1.22682", \
          "0.130033, 0.131527, 0.133846, 0.137322, 0.142569, 0.150274, 0.161452, 0.177187, 0.198758, 0.22766, 0.265672, 0.315573, 0.382559, 0.474282, 0.596393, 0.756055, 0.977552, 1.3225", \
          "0.158035, 0.159758, 0.162419, 0.16644, 0.172505, 0.181451, 0.19443, 0.212706, 0.238002, 0.271901, 0.316414, 0.374217, 0.449418, 0.55122, 0.689207, 0.871513, 1.10898, 1.4554", \
          "0.193985, 0.195946, 0.199007, 0.203566, 0.210548, 0.220841, 0.235802, 0.25702, 0.286397, 0.326039, 0.378252, 0.445868, 0.532776, 0.645957, 0.799888, 1.00658, 1.27835, 1.63479", \
          "0.240725, 0.242933, 0.246362, 0.251564, 0.25947, 0.271183, 0.288402, 0.312778, 0.346786, 0.392836, 0.453877, 0.533096, 0.634864, 0.764863, 0.934889, 1.1669, 1.47568, 1.8795" \
          );
        }
        cell_fall (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00992152, 0.0100582, 0.0102653, 0.0105999, 0.0111023, 0.0118732, 0.013056, 0.014857, 0.0175958, 0.0218281, 0.0283937, 0.038592, 0.0545873, 0.0795168, 0.11864, 0.180111, 0.276237, 0.426793", \
          "0.0117292, 0.0118898, 0.0121354, 0.0125075, 0.0130442, 0.0138238, 0.0150199, 0.016844, 0.0196269, 0.0238972, 0.0304818, 0.0406974, 0.0567021, 0.081662, 0.12078, 0.182264, 0.278381, 0.428899", \
          "0.0137856, 0.0139865, 0.0142957, 0.0147689, 0.0154847, 0.0165535, 0.0181255, 0.0203671, 0.0235097, 0.0278364, 0.0344524, 0.0447288, 0.0607097, 0.0857701, 0.124843, 0.186132, 0.282272, 0.433085", \
          "0.0165684, 0.0168139, 0.0171922, 0.0177773, 0.0186361, 0.0199173, 0.02183, 0.0246341, 0.0286329, 0.0342118, 0.0418712, 0.0523439, 0.0683782, 0.0934377, 0.132503, 0.193822, 0.289838, 0.440279", \
          "0.0198067, 0.0201426, 0.0206623, 0.0214386, 0.0226036, 0.024329, 0.0268338, 0.0303532, 0.0352602, 0.0421024, 0.0517109, 0.0649768, 0.0827968, 0.107899, 0.147143, 0.208498, 0.304588, 0.455245", \
          "0.0226095, 0.0230802, 0.0237993, 0.0248984, 0.0265281, 0.0289431, 0.0323848, 0.0372118, 0.04384, 0.0527474, 0.0646446, 0.0808405, 0.103341, 0.133745, 0.174595, 0.23585, 0.331805, 0.482231", \
          "0.0231238, 0.0237927, 0.0248138, 0.0263483, 0.0286492, 0.0320633, 0.0369353, 0.0437169, 0.0529731, 0.065271, 0.0813767, 0.102275, 0.129716, 0.167249, 0.218672, 0.287652, 0.383809, 0.534428", \
          "0.0174643, 0.0183949, 0.0198291, 0.0220277, 0.0253129, 0.0300981, 0.0369997, 0.046601, 0.0596218, 0.0769847, 0.0994623, 0.128311, 0.164956, 0.212119, 0.274681, 0.36072, 0.476901, 0.632255", \
          "0.0100883, 0.0111954, 0.0129086, 0.0155143, 0.0193877, 0.0250912, 0.0332805, 0.0447235, 0.0601869, 0.0807585, 0.107521, 0.141745, 0.184884, 0.239571, 0.310073, 0.404416, 0.534207, 0.707993", \
          "-0.00215453, -0.000842071, 0.00118052, 0.00424083, 0.00881956, 0.0155526, 0.0252441, 0.0388129, 0.0572639, 0.0816616, 0.11338, 0.153918, 0.205176, 0.269488, 0.350791, 0.455792, 0.59893, 0.793245", \
          "-0.0214859, -0.019926, -0.0175537, -0.0139262, -0.00849904, -0.000505798, 0.010895, 0.0269321, 0.0488348, 0.0778171, 0.115473, 0.163542, 0.224391, 0.300319, 0.395531, 0.516107, 0.673365, 0.889293", \
          "-0.0508467, -0.0490164, -0.0461984, -0.0419276, -0.0355597, -0.0261888, -0.0126953, 0.00623383, 0.0319726, 0.0664386, 0.111129, 0.168268, 0.240472, 0.33022, 0.442586, 0.583214, 0.761617, 0.998337" \
          );
        }
        rise_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.011764, 0.0121407, 0.0127268, 0.0136439, 0.0150843, 0.0173363, 0.0208602, 0.0263566, 0.0350326, 0.0485865, 0.0698194, 0.103032, 0.155214, 0.23682, 0.364978, 0.565399, 0.879883, 1.37158", \
          "0.0117643, 0.0121443, 0.0127277, 0.0136465, 0.0150673, 0.0173185, 0.0208588, 0.026371, 0.0350343, 0.0485417, 0.0697764, 0.103055, 0.155171, 0.236899, 0.364868, 0.565248, 0.879577, 1.37192", \
          "0.0132932, 0.0135892, 0.0140686, 0.0148124, 0.016035, 0.0180008, 0.0211568, 0.0263766, 0.0350416, 0.0485746, 0.0698251, 0.103071, 0.155178, 0.236923, 0.364682, 0.565194, 0.879331, 1.37186", \
          "0.0176068, 0.0179993, 0.0185882, 0.0194934, 0.0208869, 0.0225193, 0.0251849, 0.0296446, 0.037049, 0.0493693, 0.069823, 0.103097, 0.155167, 0.236808, 0.364763, 0.565246, 0.87936, 1.3718", \
          "0.0218099, 0.0222866, 0.02303, 0.0241533, 0.0258625, 0.0284317, 0.0322757, 0.037896, 0.0453885, 0.0561407, 0.0742822, 0.104721, 0.155202, 0.23694, 0.364999, 0.565145, 0.879394, 1.37247", \
          "0.0294708, 0.0299566, 0.0307038, 0.0319303, 0.0338104, 0.0367099, 0.041201, 0.0477988, 0.057455, 0.0711533, 0.0895939, 0.116728, 0.162066, 0.238717, 0.364832, 0.565289, 0.879837, 1.37153", \
          "0.0425119, 0.0431523, 0.0440953, 0.0455941, 0.0478658, 0.051288, 0.0563032, 0.063376, 0.0742369, 0.0904403, 0.113783, 0.145917, 0.188983, 0.25748, 0.372652, 0.565537, 0.879504, 1.37176", \
          "0.0616308, 0.0625108, 0.063879, 0.0659855, 0.0690536, 0.0736821, 0.0802842, 0.0895501, 0.1024, 0.12034, 0.14665, 0.18556, 0.239669, 0.312856, 0.417231, 0.590928, 0.88517, 1.37199", \
          "0.0741428, 0.0752407, 0.0768099, 0.0792857, 0.0830241, 0.0884959, 0.0962604, 0.107205, 0.122048, 0.142251, 0.170101, 0.211025, 0.270245, 0.352496, 0.46178, 0.627198, 0.9056, 1.37481", \
          "0.0896161, 0.0907659, 0.0926778, 0.0955121, 0.0998717, 0.106277, 0.115465, 0.128313, 0.145868, 0.169329, 0.200652, 0.243559, 0.306773, 0.397066, 0.520739, 0.686268, 0.9508, 1.39702", \
          "0.108959, 0.110345, 0.112386, 0.115764, 0.120734, 0.127968, 0.138684, 0.153923, 0.174647, 0.202246, 0.238331, 0.28627, 0.352089, 0.449583, 0.586502, 0.771427, 1.02862, 1.45087", \
          "0.133425, 0.134883, 0.137482, 0.141041, 0.146793, 0.155272, 0.167534, 0.184934, 0.209285, 0.241894, 0.284429, 0.339307, 0.411826, 0.513396, 0.663174, 0.868803, 1.14502, 1.5497" \
          );
        }
        fall_transition (opal_delay_12x18) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.000783499, 0.00122774, 0.00192387, 0.0030147, 0.00472404, 0.00740256, 0.0115998, 0.0181769, 0.0284832, 0.0446331, 0.06994, 0.109596, 0.171737, 0.269111, 0.421697, 0.660798, 1.03547");
          values ( \
          "0.00468081, 0.00483057, 0.00506119, 0.00543224, 0.00600226, 0.00690689, 0.00832592, 0.0105398, 0.0140302, 0.0194814, 0.0280284, 0.0414038, 0.0624164, 0.0952416, 0.146784, 0.227517, 0.354112, 0.552586", \
          "0.00536971, 0.00549382, 0.0056906, 0.00600088, 0.00649838, 0.00729271, 0.00857627, 0.0106567, 0.0140231, 0.0194881, 0.0280322, 0.0413934, 0.0624003, 0.0952547, 0.146776, 0.227577, 0.354184, 0.552435", \
          "0.0068201, 0.00699663, 0.00726235, 0.00767176, 0.00829484, 0.00922052, 0.0105903, 0.0124384, 0.0154022, 0.0202788, 0.0282944, 0.0414015, 0.0623796, 0.0953025, 0.146783, 0.227488, 0.353866, 0.552422", \
          "0.00879058, 0.00897658, 0.00926432, 0.00971376, 0.0104077, 0.0114763, 0.013134, 0.0155902, 0.0191583, 0.0241616, 0.031335, 0.0432436, 0.0629725, 0.0952725, 0.146757, 0.227541, 0.354042, 0.552286", \
          "0.0127833, 0.0130173, 0.0133535, 0.0138708, 0.0146458, 0.0158086, 0.0175406, 0.020148, 0.0241492, 0.0301189, 0.0387508, 0.0505428, 0.0683761, 0.0980381, 0.147207, 0.227555, 0.354176, 0.55234", \
          "0.0192928, 0.0195902, 0.0200481, 0.0207371, 0.0217768, 0.0233064, 0.0254631, 0.0286077, 0.0330136, 0.0393512, 0.0489286, 0.0631611, 0.0831657, 0.110875, 0.155657, 0.23029, 0.353977, 0.552148", \
          "0.0294496, 0.0298984, 0.0305258, 0.0314635, 0.0329443, 0.0350346, 0.0380285, 0.0422231, 0.0480332, 0.0557755, 0.0664353, 0.0815094, 0.104409, 0.137472, 0.183022, 0.251017, 0.364658, 0.554092", \
          "0.0454883, 0.0460841, 0.046948, 0.0482954, 0.0503636, 0.0532931, 0.0575757, 0.0634055, 0.0712744, 0.0817777, 0.0956771, 0.113827, 0.138817, 0.174762, 0.228727, 0.304741, 0.410527, 0.583186", \
          "0.0567949, 0.0574994, 0.058612, 0.0601678, 0.0625844, 0.0661396, 0.0711392, 0.0780076, 0.0874335, 0.0998116, 0.115875, 0.136859, 0.16423, 0.202271, 0.2582, 0.340453, 0.454875, 0.619808", \
          "0.0711911, 0.0720027, 0.0733152, 0.0751859, 0.0780793, 0.0822068, 0.0881677, 0.0963721, 0.107379, 0.122026, 0.14108, 0.165301, 0.197, 0.238254, 0.296027, 0.38286, 0.507755, 0.679148", \
          "0.0895681, 0.0904829, 0.0920352, 0.0943314, 0.0976413, 0.10264, 0.109623, 0.119351, 0.132265, 0.149654, 0.172133, 0.200875, 0.237184, 0.284523, 0.346836, 0.435587, 0.569265, 0.758399", \
          "0.113145, 0.114279, 0.115996, 0.118656, 0.122562, 0.128452, 0.136791, 0.148344, 0.163848, 0.184369, 0.210766, 0.244533, 0.287519, 0.341786, 0.412306, 0.506441, 0.644205, 0.848583" \
          );
        }
      }
    }
  }
}
