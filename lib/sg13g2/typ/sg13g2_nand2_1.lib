/* sg13g2_nand2_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_nand2_1_typ) {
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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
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
      capacitance : 0.00285529;
      rise_capacitance : 0.00264935;
      fall_capacitance : 0.00285529;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00296297;
      rise_capacitance : 0.00296297;
      fall_capacitance : 0.00277657;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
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
          "0.0169745, 0.0200951, 0.0262622, 0.0383923, 0.0628957, 0.112555, 0.213899, 0.420455, 0.841782", \
          "0.018755, 0.0219404, 0.0281776, 0.040431, 0.0650343, 0.114772, 0.216083, 0.422593, 0.843801", \
          "0.0226634, 0.0258312, 0.0321014, 0.0444933, 0.0691509, 0.118999, 0.22034, 0.426822, 0.8483", \
          "0.0306223, 0.0341001, 0.0402726, 0.0526991, 0.0775184, 0.127487, 0.228973, 0.435624, 0.856777", \
          "0.0412516, 0.0466219, 0.0556012, 0.069509, 0.0943033, 0.144422, 0.245988, 0.45271, 0.874139", \
          "0.0545832, 0.0625912, 0.0760851, 0.0971879, 0.12822, 0.178467, 0.280128, 0.486905, 0.908443", \
          "0.0704549, 0.0820317, 0.101878, 0.133405, 0.180102, 0.245956, 0.348574, 0.555153, 0.976504", \
          "0.0880105, 0.104375, 0.132622, 0.178432, 0.247796, 0.346835, 0.48317, 0.692424, 1.11346", \
          "0.0967092, 0.115975, 0.149448, 0.204019, 0.287693, 0.408679, 0.575862, 0.806115, 1.22725", \
          "0.104489, 0.127109, 0.166617, 0.231346, 0.331449, 0.478154, 0.68314, 0.961539, 1.38794", \
          "0.110397, 0.13689, 0.183295, 0.259755, 0.378746, 0.555303, 0.805508, 1.14699, 1.61491", \
          "0.112981, 0.143826, 0.198097, 0.287975, 0.428929, 0.639925, 0.943146, 1.36193, 1.9265" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0253223, 0.0298462, 0.0387899, 0.0566419, 0.0926785, 0.165937, 0.315228, 0.619705, 1.24072", \
          "0.0264779, 0.0310993, 0.0401845, 0.058187, 0.0943524, 0.16769, 0.317024, 0.621472, 1.24262", \
          "0.0295847, 0.0342186, 0.0434071, 0.0615825, 0.0979423, 0.1714, 0.320832, 0.625335, 1.24651", \
          "0.036852, 0.0413873, 0.0505265, 0.0687817, 0.105312, 0.178971, 0.328543, 0.633158, 1.25429", \
          "0.0493132, 0.0553803, 0.0658697, 0.0839256, 0.120447, 0.19428, 0.343975, 0.648746, 1.26988", \
          "0.0658606, 0.0745671, 0.0895404, 0.113711, 0.151686, 0.225305, 0.375066, 0.679923, 1.30128", \
          "0.0878154, 0.100167, 0.121569, 0.156322, 0.209344, 0.288671, 0.43783, 0.742489, 1.3639", \
          "0.117293, 0.134335, 0.164206, 0.213434, 0.289617, 0.401838, 0.565255, 0.868525, 1.48927", \
          "0.135809, 0.155762, 0.190768, 0.248754, 0.339448, 0.474118, 0.667753, 0.973821, 1.59347", \
          "0.157519, 0.180726, 0.221692, 0.289778, 0.396987, 0.557989, 0.790098, 1.12387, 1.74135", \
          "0.182981, 0.210057, 0.257864, 0.337499, 0.463591, 0.654861, 0.933314, 1.32879, 1.95196", \
          "0.213141, 0.244581, 0.300132, 0.393121, 0.54099, 0.766793, 1.09947, 1.57355, 2.25183" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0141305, 0.0183097, 0.0268289, 0.0442003, 0.0795441, 0.151676, 0.298635, 0.598665, 1.21127", \
          "0.014149, 0.0183223, 0.0268148, 0.0441993, 0.0795647, 0.151694, 0.298502, 0.599003, 1.21065", \
          "0.014125, 0.0183129, 0.026757, 0.0441158, 0.0795169, 0.151705, 0.298661, 0.59896, 1.21146", \
          "0.0178333, 0.0208232, 0.0278302, 0.0441955, 0.0794836, 0.151701, 0.29878, 0.598576, 1.21139", \
          "0.0277969, 0.0309663, 0.036293, 0.0489359, 0.0804239, 0.151651, 0.298656, 0.59888, 1.21032", \
          "0.0427954, 0.0475097, 0.0555001, 0.0683217, 0.0923331, 0.154269, 0.298871, 0.598745, 1.21049", \
          "0.0656496, 0.0727847, 0.0848493, 0.103753, 0.131957, 0.180692, 0.305337, 0.599007, 1.21137", \
          "0.101093, 0.111575, 0.12953, 0.158027, 0.20008, 0.259873, 0.359498, 0.612557, 1.21159", \
          "0.125961, 0.138617, 0.160257, 0.194937, 0.246544, 0.319713, 0.423155, 0.647969, 1.21421", \
          "0.157825, 0.172781, 0.198808, 0.240789, 0.303812, 0.39351, 0.51781, 0.720321, 1.23842", \
          "0.198792, 0.216641, 0.247706, 0.29806, 0.374513, 0.484553, 0.636117, 0.848267, 1.30764", \
          "0.252455, 0.273524, 0.310275, 0.370579, 0.462584, 0.596816, 0.78267, 1.03711, 1.45166" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195407, 0.0252169, 0.0367961, 0.0602336, 0.108045, 0.205595, 0.404621, 0.810792, 1.63904", \
          "0.0195628, 0.0252498, 0.0367825, 0.060185, 0.108071, 0.205659, 0.40476, 0.810862, 1.63934", \
          "0.0195693, 0.0252238, 0.0368057, 0.060264, 0.10808, 0.205694, 0.404624, 0.810726, 1.6395", \
          "0.0210708, 0.0259257, 0.0367957, 0.060279, 0.108064, 0.205686, 0.404728, 0.810599, 1.63927", \
          "0.029958, 0.0337785, 0.0420492, 0.061954, 0.108069, 0.205701, 0.404752, 0.810814, 1.63877", \
          "0.044301, 0.0499902, 0.0597748, 0.0762486, 0.114236, 0.20571, 0.404775, 0.81086, 1.63918", \
          "0.0667286, 0.0747903, 0.0886048, 0.110809, 0.145835, 0.220666, 0.405398, 0.811021, 1.63903", \
          "0.10134, 0.11286, 0.132683, 0.164647, 0.213221, 0.286409, 0.436988, 0.812367, 1.63967", \
          "0.125774, 0.139448, 0.163041, 0.201203, 0.259522, 0.345426, 0.484834, 0.828849, 1.6398", \
          "0.156978, 0.173183, 0.201104, 0.246695, 0.316568, 0.419044, 0.569779, 0.876613, 1.64191", \
          "0.197597, 0.216651, 0.249683, 0.303571, 0.386935, 0.509912, 0.687088, 0.972478, 1.67473", \
          "0.250327, 0.272852, 0.31181, 0.375528, 0.47452, 0.621803, 0.833315, 1.14089, 1.76842" \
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
          "0.0208136, 0.0239033, 0.0300477, 0.0422999, 0.0669424, 0.116801, 0.218155, 0.42474, 0.845966", \
          "0.022673, 0.0257989, 0.0319873, 0.0442899, 0.0689648, 0.11883, 0.22022, 0.426812, 0.848049", \
          "0.0266148, 0.0297771, 0.036014, 0.0483838, 0.0731134, 0.123059, 0.224465, 0.431073, 0.85232", \
          "0.0349326, 0.0380656, 0.0443189, 0.0567373, 0.0815383, 0.131554, 0.233005, 0.439641, 0.860894", \
          "0.0485353, 0.0530106, 0.0608003, 0.0737024, 0.0985388, 0.148589, 0.250123, 0.456758, 0.877999", \
          "0.066319, 0.0729532, 0.0846159, 0.103653, 0.132732, 0.182824, 0.284362, 0.491018, 0.912284", \
          "0.0884218, 0.0981311, 0.115377, 0.143841, 0.187536, 0.2509, 0.353011, 0.559586, 0.980849", \
          "0.114514, 0.128314, 0.153066, 0.194642, 0.259713, 0.354992, 0.488402, 0.696876, 1.1178", \
          "0.128731, 0.145017, 0.174362, 0.223992, 0.302534, 0.418929, 0.582589, 0.810719, 1.23143", \
          "0.143215, 0.162351, 0.197042, 0.255906, 0.349919, 0.49116, 0.691749, 0.967002, 1.39222", \
          "0.157308, 0.179773, 0.220488, 0.29003, 0.401795, 0.57168, 0.816475, 1.15403, 1.61943", \
          "0.170189, 0.196417, 0.244035, 0.325638, 0.457802, 0.660621, 0.957109, 1.37074, 1.93193" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0298965, 0.0343053, 0.0431106, 0.060864, 0.096836, 0.170059, 0.319329, 0.623782, 1.24489", \
          "0.0317098, 0.0361817, 0.045099, 0.0629563, 0.0990158, 0.172283, 0.32159, 0.626025, 1.24713", \
          "0.035585, 0.0401175, 0.0491212, 0.067133, 0.103317, 0.176693, 0.326039, 0.630527, 1.25165", \
          "0.0430892, 0.0476109, 0.056666, 0.0747708, 0.111138, 0.18466, 0.334121, 0.638695, 1.25982", \
          "0.0562521, 0.0614835, 0.0710061, 0.0891456, 0.12566, 0.199381, 0.348996, 0.653671, 1.27487", \
          "0.0746191, 0.0817469, 0.0944822, 0.116453, 0.154252, 0.22818, 0.378078, 0.682991, 1.30424", \
          "0.0981342, 0.108778, 0.127301, 0.157738, 0.20632, 0.285478, 0.435751, 0.74095, 1.36243", \
          "0.126951, 0.142811, 0.170298, 0.214932, 0.283436, 0.387155, 0.550654, 0.85657, 1.47835", \
          "0.144946, 0.163859, 0.196791, 0.250452, 0.332912, 0.455373, 0.640961, 0.952071, 1.57419", \
          "0.167045, 0.18923, 0.2281, 0.292, 0.390756, 0.536946, 0.752295, 1.08665, 1.70956", \
          "0.193881, 0.219853, 0.265511, 0.340912, 0.4585, 0.633392, 0.887575, 1.26723, 1.90059", \
          "0.225729, 0.256179, 0.309803, 0.398718, 0.53807, 0.746729, 1.04947, 1.48986, 2.17004" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0182944, 0.0224606, 0.0310144, 0.0483538, 0.0837657, 0.156007, 0.303103, 0.602837, 1.21516", \
          "0.0182847, 0.0224869, 0.0310222, 0.0483739, 0.0837765, 0.15591, 0.303081, 0.603107, 1.21546", \
          "0.0182612, 0.0224771, 0.030998, 0.0483747, 0.0838272, 0.156003, 0.303153, 0.603404, 1.21559", \
          "0.020242, 0.0237524, 0.031475, 0.0484199, 0.0837801, 0.15602, 0.303032, 0.603125, 1.21529", \
          "0.0294278, 0.0323774, 0.0382511, 0.0520236, 0.084331, 0.156041, 0.303123, 0.603313, 1.21515", \
          "0.0449406, 0.0494156, 0.0571793, 0.0697349, 0.09511, 0.158417, 0.303234, 0.603195, 1.21477", \
          "0.0689511, 0.0757281, 0.0872051, 0.105665, 0.13357, 0.183258, 0.30904, 0.603324, 1.21547", \
          "0.104962, 0.115194, 0.132827, 0.160644, 0.202049, 0.261659, 0.36149, 0.615952, 1.21479", \
          "0.129392, 0.141968, 0.163482, 0.197786, 0.248987, 0.321326, 0.424839, 0.651448, 1.21662", \
          "0.159845, 0.175185, 0.201352, 0.24348, 0.306327, 0.395311, 0.519089, 0.723181, 1.23982", \
          "0.198498, 0.216834, 0.248485, 0.299598, 0.376802, 0.486655, 0.637204, 0.849361, 1.31079", \
          "0.247641, 0.269677, 0.307861, 0.369314, 0.463382, 0.59816, 0.783918, 1.03762, 1.45377" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195445, 0.0252021, 0.0367346, 0.0602295, 0.108062, 0.20558, 0.404589, 0.810912, 1.6395", \
          "0.0195641, 0.0252063, 0.0367348, 0.0602596, 0.108003, 0.205607, 0.404734, 0.810738, 1.63924", \
          "0.0195671, 0.0252452, 0.03675, 0.0602606, 0.108084, 0.205591, 0.404778, 0.810906, 1.63918", \
          "0.0196602, 0.0252641, 0.0368015, 0.0602222, 0.108113, 0.205661, 0.404642, 0.810752, 1.63928", \
          "0.024156, 0.0288086, 0.0389582, 0.0608603, 0.108121, 0.205587, 0.404793, 0.810545, 1.63939", \
          "0.0348416, 0.0402361, 0.0504416, 0.0695392, 0.111655, 0.205758, 0.404836, 0.810698, 1.6394", \
          "0.0552925, 0.0618543, 0.0737564, 0.0948901, 0.133438, 0.216038, 0.405392, 0.811026, 1.63933", \
          "0.0915706, 0.100002, 0.115309, 0.141487, 0.185752, 0.264008, 0.428751, 0.81274, 1.63969", \
          "0.117538, 0.127322, 0.145177, 0.17542, 0.225126, 0.308757, 0.463773, 0.825696, 1.63969", \
          "0.148977, 0.160975, 0.18228, 0.218083, 0.275615, 0.368021, 0.52744, 0.860682, 1.64222", \
          "0.187796, 0.202101, 0.227763, 0.271055, 0.339418, 0.445006, 0.616742, 0.932111, 1.66942", \
          "0.236858, 0.253891, 0.284578, 0.336687, 0.418595, 0.543032, 0.73456, 1.05999, 1.73937" \
          );
        }
      }
    }
  }
}
