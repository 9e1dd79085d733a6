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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
    index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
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
      capacitance : 0.00213701;
      rise_capacitance : 0.00208749;
      fall_capacitance : 0.00213701;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00228871;
      rise_capacitance : 0.00228871;
      fall_capacitance : 0.00218681;
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00236085;
      rise_capacitance : 0.00236085;
      fall_capacitance : 0.00213393;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.034162, 0.039031, 0.0497511, 0.0734473, 0.126219, 0.244603, 0.510811, 1.11", \
          "0.0357953, 0.0407466, 0.0516054, 0.075452, 0.128368, 0.246837, 0.513135, 1.11235", \
          "0.0390154, 0.0440255, 0.0550128, 0.079058, 0.132188, 0.250798, 0.517157, 1.11642", \
          "0.0455513, 0.0505509, 0.0615851, 0.0858137, 0.139197, 0.257997, 0.524498, 1.12381", \
          "0.0587113, 0.0636288, 0.0745526, 0.0988188, 0.152413, 0.271487, 0.53818, 1.13762", \
          "0.0818148, 0.0879897, 0.100062, 0.124062, 0.177646, 0.297003, 0.563945, 1.16356", \
          "0.115344, 0.124103, 0.141149, 0.171753, 0.226115, 0.345415, 0.612628, 1.21248", \
          "0.164015, 0.176582, 0.200991, 0.244534, 0.316147, 0.437653, 0.704738, 1.30476", \
          "0.235326, 0.25311, 0.287949, 0.350401, 0.452633, 0.610234, 0.879427, 1.47914", \
          "0.343321, 0.367809, 0.416286, 0.504601, 0.650996, 0.875911, 1.20989, 1.80914" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0347964, 0.039656, 0.0504894, 0.0746824, 0.128901, 0.250756, 0.524934, 1.1421", \
          "0.0358198, 0.0407295, 0.0516462, 0.0759308, 0.130219, 0.252119, 0.52632, 1.14347", \
          "0.037966, 0.0429428, 0.0539689, 0.0783832, 0.132793, 0.254766, 0.529009, 1.14619", \
          "0.0424163, 0.0474444, 0.0585766, 0.0831524, 0.137735, 0.259835, 0.534144, 1.15136", \
          "0.0517603, 0.056649, 0.0677288, 0.0924327, 0.147204, 0.269473, 0.543889, 1.16117", \
          "0.0650094, 0.0717256, 0.08514, 0.110539, 0.165327, 0.287774, 0.56232, 1.17967", \
          "0.0797523, 0.0889877, 0.10732, 0.141251, 0.200354, 0.322572, 0.597205, 1.21464", \
          "0.0929419, 0.105723, 0.131068, 0.177696, 0.257383, 0.389362, 0.663382, 1.2807", \
          "0.0980253, 0.11561, 0.150568, 0.214981, 0.324587, 0.501232, 0.789786, 1.40583", \
          "0.0819442, 0.105788, 0.153436, 0.241783, 0.392972, 0.635664, 1.0135, 1.64424" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0333147, 0.0398881, 0.0546565, 0.0878921, 0.162732, 0.33131, 0.710738, 1.56491", \
          "0.0333104, 0.0398553, 0.0546642, 0.0879004, 0.16275, 0.331307, 0.710702, 1.56476", \
          "0.0333095, 0.0398766, 0.0546217, 0.0878909, 0.162774, 0.331255, 0.710707, 1.56482", \
          "0.0333036, 0.0398705, 0.0546668, 0.0878969, 0.162761, 0.331303, 0.710702, 1.56487", \
          "0.035469, 0.0411316, 0.0548303, 0.0879272, 0.16275, 0.331309, 0.710767, 1.5648", \
          "0.0462533, 0.0505322, 0.061524, 0.0901447, 0.162784, 0.331328, 0.710708, 1.56492", \
          "0.0669652, 0.0724907, 0.0834826, 0.106058, 0.168267, 0.331341, 0.710729, 1.56495", \
          "0.0983948, 0.105994, 0.120802, 0.148224, 0.199487, 0.340429, 0.710756, 1.56482", \
          "0.144605, 0.155751, 0.177283, 0.215345, 0.278939, 0.396068, 0.722027, 1.56501", \
          "0.211839, 0.227899, 0.259465, 0.315328, 0.405252, 0.545803, 0.814373, 1.57479" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0355499, 0.0419428, 0.0563917, 0.0887877, 0.161616, 0.325496, 0.694251, 1.52451", \
          "0.0355487, 0.0419452, 0.0563536, 0.0887857, 0.1616, 0.325494, 0.694354, 1.52471", \
          "0.0354855, 0.0419469, 0.0563804, 0.0887705, 0.161607, 0.325489, 0.694326, 1.52455", \
          "0.0351461, 0.0417147, 0.0563248, 0.088758, 0.161616, 0.325482, 0.694299, 1.52469", \
          "0.0382657, 0.0438489, 0.0569935, 0.0886203, 0.161629, 0.325509, 0.694321, 1.52465", \
          "0.0489606, 0.0547564, 0.0657565, 0.093002, 0.161683, 0.325521, 0.694356, 1.52465", \
          "0.0659672, 0.0726674, 0.0864334, 0.113349, 0.172162, 0.325754, 0.694306, 1.52477", \
          "0.0939694, 0.102528, 0.119606, 0.152078, 0.212491, 0.344627, 0.694466, 1.5248", \
          "0.136352, 0.148042, 0.171083, 0.213208, 0.287194, 0.419145, 0.722566, 1.52491", \
          "0.200146, 0.216212, 0.247895, 0.305666, 0.403399, 0.565769, 0.853593, 1.55996" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0449295, 0.0497121, 0.0603527, 0.0840245, 0.136876, 0.255357, 0.521706, 1.121", \
          "0.0466282, 0.0514518, 0.0621632, 0.0859159, 0.138838, 0.257376, 0.523757, 1.12306", \
          "0.0498862, 0.0547697, 0.0655855, 0.0894768, 0.142526, 0.261145, 0.527597, 1.12687", \
          "0.056357, 0.0613011, 0.0722153, 0.0962753, 0.149518, 0.268301, 0.534833, 1.13414", \
          "0.0693362, 0.074274, 0.0852106, 0.109374, 0.162823, 0.281817, 0.548496, 1.14794", \
          "0.0946992, 0.0998641, 0.110647, 0.134711, 0.188225, 0.307439, 0.574301, 1.17391", \
          "0.133961, 0.141203, 0.155864, 0.183451, 0.23683, 0.356042, 0.623097, 1.22284", \
          "0.191118, 0.201477, 0.222329, 0.261313, 0.328403, 0.448447, 0.715375, 1.31524", \
          "0.274336, 0.289085, 0.318923, 0.37474, 0.47019, 0.62229, 0.890281, 1.4898", \
          "0.398017, 0.418564, 0.460466, 0.539777, 0.676492, 0.893137, 1.2214, 1.82003" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0438317, 0.0486815, 0.0594925, 0.0836644, 0.137866, 0.259707, 0.533883, 1.15105", \
          "0.0450849, 0.0499751, 0.0608546, 0.0851019, 0.139364, 0.261238, 0.535429, 1.15258", \
          "0.0475452, 0.0524937, 0.0634759, 0.0878411, 0.142197, 0.264141, 0.53837, 1.15556", \
          "0.0519756, 0.0569856, 0.0680761, 0.0925966, 0.147108, 0.269156, 0.543437, 1.16063", \
          "0.0602169, 0.065281, 0.076464, 0.101159, 0.155905, 0.278131, 0.552534, 1.16978", \
          "0.0728013, 0.0788785, 0.0916291, 0.117267, 0.172346, 0.294883, 0.569483, 1.18685", \
          "0.0892224, 0.0971828, 0.113246, 0.144142, 0.203075, 0.326265, 0.601292, 1.21889", \
          "0.105658, 0.11688, 0.139243, 0.180661, 0.253287, 0.3848, 0.66098, 1.27916", \
          "0.114726, 0.130763, 0.162587, 0.220962, 0.320053, 0.48259, 0.772155, 1.39228", \
          "0.102809, 0.125494, 0.170527, 0.253091, 0.39243, 0.613866, 0.965543, 1.60302" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0413504, 0.0479707, 0.0627856, 0.0961255, 0.171137, 0.339824, 0.719499, 1.57393", \
          "0.04139, 0.0479713, 0.0627743, 0.0960907, 0.171091, 0.339878, 0.719418, 1.57381", \
          "0.0413556, 0.0479728, 0.0627607, 0.0961185, 0.171131, 0.339842, 0.719468, 1.57393", \
          "0.0413764, 0.0479768, 0.0627863, 0.0961294, 0.171106, 0.339873, 0.719438, 1.57393", \
          "0.0418465, 0.0481014, 0.0627756, 0.0961258, 0.171139, 0.339861, 0.71948, 1.57393", \
          "0.0492437, 0.0545388, 0.0668903, 0.0971928, 0.171158, 0.339894, 0.719435, 1.57387", \
          "0.0697278, 0.0751016, 0.0858415, 0.110403, 0.175178, 0.339908, 0.719478, 1.57387", \
          "0.10173, 0.109069, 0.123586, 0.150637, 0.203626, 0.347513, 0.719593, 1.57396", \
          "0.149842, 0.160392, 0.181058, 0.21823, 0.281488, 0.400492, 0.729799, 1.57408", \
          "0.219171, 0.234688, 0.265154, 0.319473, 0.408211, 0.548379, 0.819422, 1.58329" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0355436, 0.0419539, 0.0563942, 0.0887756, 0.161599, 0.325458, 0.694361, 1.52459", \
          "0.0355646, 0.0419571, 0.0563666, 0.0887857, 0.161602, 0.325485, 0.694303, 1.52472", \
          "0.03556, 0.0419898, 0.0563888, 0.0887864, 0.161623, 0.325495, 0.694348, 1.52449", \
          "0.0355922, 0.0419796, 0.0564038, 0.0887668, 0.161622, 0.325497, 0.694365, 1.52473", \
          "0.0371883, 0.0431385, 0.0568158, 0.0888068, 0.161626, 0.325449, 0.694292, 1.52467", \
          "0.044734, 0.0500578, 0.0621789, 0.0916152, 0.161752, 0.325492, 0.694378, 1.52469", \
          "0.0587885, 0.0647717, 0.0775719, 0.10484, 0.168421, 0.325896, 0.694371, 1.52465", \
          "0.083842, 0.0909504, 0.105576, 0.135177, 0.196047, 0.338008, 0.694583, 1.52464", \
          "0.124407, 0.133415, 0.151846, 0.18747, 0.254896, 0.389369, 0.712977, 1.52482", \
          "0.18799, 0.19981, 0.22419, 0.270588, 0.353888, 0.503457, 0.80198, 1.54809" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0505805, 0.0555433, 0.0665009, 0.0906252, 0.144001, 0.262976, 0.529691, 1.12927", \
          "0.0522721, 0.0572497, 0.0682234, 0.0923742, 0.145766, 0.26475, 0.53148, 1.13106", \
          "0.0557173, 0.0607259, 0.0717453, 0.0959423, 0.149378, 0.268392, 0.535139, 1.13473", \
          "0.062499, 0.0675534, 0.0786314, 0.102913, 0.156438, 0.275522, 0.542301, 1.14187", \
          "0.0757759, 0.0808263, 0.0919534, 0.116323, 0.169955, 0.28914, 0.555995, 1.15564", \
          "0.10173, 0.106636, 0.117645, 0.142, 0.195691, 0.31498, 0.581916, 1.18163", \
          "0.145234, 0.151824, 0.165288, 0.191156, 0.244648, 0.36392, 0.630928, 1.23069", \
          "0.208734, 0.218012, 0.236989, 0.273291, 0.337312, 0.456712, 0.723522, 1.32324", \
          "0.301179, 0.314368, 0.341389, 0.393087, 0.483779, 0.631612, 0.898832, 1.49814", \
          "0.437574, 0.455972, 0.494078, 0.567527, 0.697111, 0.907247, 1.23057, 1.82874" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0462879, 0.0511114, 0.0619063, 0.0860679, 0.14026, 0.262094, 0.536265, 1.15342", \
          "0.0477526, 0.052623, 0.0634736, 0.0877013, 0.141947, 0.26381, 0.538, 1.15517", \
          "0.050325, 0.0552472, 0.0661927, 0.0905183, 0.144852, 0.266779, 0.540991, 1.15817", \
          "0.0545716, 0.0595495, 0.0705977, 0.0950637, 0.149539, 0.271566, 0.545839, 1.16304", \
          "0.0617489, 0.0667644, 0.0778916, 0.102519, 0.157188, 0.279367, 0.553735, 1.17098", \
          "0.0724877, 0.0780739, 0.0901016, 0.115332, 0.170217, 0.292639, 0.567171, 1.18453", \
          "0.0870149, 0.0936799, 0.107614, 0.136088, 0.193894, 0.316711, 0.591542, 1.20907", \
          "0.102785, 0.111885, 0.130259, 0.16534, 0.231629, 0.361381, 0.636947, 1.25485", \
          "0.111489, 0.124699, 0.151044, 0.199772, 0.284266, 0.433845, 0.721557, 1.34069", \
          "0.097149, 0.116584, 0.155097, 0.225512, 0.344162, 0.535347, 0.864424, 1.50096" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0490076, 0.0556165, 0.0704169, 0.10369, 0.178691, 0.347493, 0.727315, 1.58194", \
          "0.0489958, 0.0555786, 0.0703831, 0.103719, 0.178708, 0.347505, 0.727298, 1.58174", \
          "0.0490201, 0.0556191, 0.0704255, 0.103726, 0.178675, 0.34745, 0.727319, 1.58194", \
          "0.049018, 0.0556055, 0.070385, 0.103713, 0.17868, 0.347508, 0.727245, 1.58193", \
          "0.0488587, 0.0554165, 0.0703794, 0.103688, 0.178715, 0.347516, 0.727286, 1.58186", \
          "0.0540353, 0.0597, 0.0729009, 0.104217, 0.178717, 0.347529, 0.72721, 1.58192", \
          "0.0730558, 0.0782923, 0.0889806, 0.115267, 0.181833, 0.347472, 0.727262, 1.58197", \
          "0.10539, 0.11242, 0.126562, 0.153353, 0.207907, 0.354268, 0.72733, 1.582", \
          "0.154645, 0.164685, 0.184562, 0.221043, 0.283928, 0.404818, 0.736696, 1.58178", \
          "0.226069, 0.240878, 0.270168, 0.323077, 0.410725, 0.550709, 0.824596, 1.59071" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00112558, 0.00253387, 0.00570416, 0.012841, 0.0289072, 0.0650748, 0.146494");
          values ( \
          "0.0355651, 0.0419558, 0.0563705, 0.088759, 0.161589, 0.325487, 0.694291, 1.52449", \
          "0.0355844, 0.0419869, 0.0563655, 0.0887655, 0.16158, 0.325467, 0.694366, 1.52458", \
          "0.0355721, 0.0419551, 0.0563975, 0.0887512, 0.161614, 0.325497, 0.694327, 1.52462", \
          "0.0355657, 0.0419688, 0.056401, 0.0887615, 0.161581, 0.3255, 0.6943, 1.52449", \
          "0.0363694, 0.0425681, 0.0565728, 0.088802, 0.161634, 0.325506, 0.694374, 1.52475", \
          "0.0410542, 0.0468358, 0.0599488, 0.0905885, 0.16179, 0.325521, 0.694363, 1.52462", \
          "0.0509032, 0.0568586, 0.0700936, 0.099466, 0.166649, 0.326066, 0.694404, 1.52456", \
          "0.0713294, 0.0776274, 0.0912084, 0.120605, 0.18549, 0.335546, 0.695038, 1.52457", \
          "0.107525, 0.115006, 0.130734, 0.162606, 0.228266, 0.371969, 0.71083, 1.52505", \
          "0.168496, 0.177973, 0.19759, 0.236166, 0.30936, 0.455068, 0.775552, 1.54785" \
          );
        }
      }
    }
  }
}
