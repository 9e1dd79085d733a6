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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
    index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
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
      capacitance : 0.00285065;
      rise_capacitance : 0.0026474;
      fall_capacitance : 0.00285065;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029481;
      rise_capacitance : 0.0029481;
      fall_capacitance : 0.0027754;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0169745, 0.0207533, 0.0289126, 0.0468636, 0.0869395, 0.177274, 0.381091, 0.841782", \
          "0.018755, 0.0225882, 0.0308621, 0.0489014, 0.0891237, 0.179496, 0.3833, 0.843801", \
          "0.0226634, 0.0264795, 0.0348289, 0.0529906, 0.0933438, 0.183776, 0.387632, 0.8483", \
          "0.0306223, 0.0347356, 0.0430009, 0.0612448, 0.101747, 0.192304, 0.396365, 0.856777", \
          "0.0412516, 0.0476582, 0.0590244, 0.0780716, 0.118572, 0.209342, 0.413483, 0.874139", \
          "0.0545832, 0.0641312, 0.0812466, 0.109116, 0.152648, 0.243381, 0.447596, 0.908443", \
          "0.0704549, 0.0842936, 0.109557, 0.151359, 0.215026, 0.31187, 0.516066, 0.976504", \
          "0.0880105, 0.107532, 0.143676, 0.204915, 0.30039, 0.439847, 0.653079, 1.11346", \
          "0.104489, 0.131578, 0.182105, 0.26927, 0.408797, 0.617875, 0.916397, 1.38794", \
          "0.112981, 0.14989, 0.219599, 0.341103, 0.539534, 0.845802, 1.29397, 1.9265" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0253223, 0.0307875, 0.042688, 0.0690393, 0.128116, 0.261258, 0.561867, 1.24072", \
          "0.0264779, 0.0320449, 0.0441284, 0.070659, 0.129843, 0.263052, 0.563655, 1.24262", \
          "0.0295847, 0.035178, 0.0473917, 0.0741405, 0.133519, 0.266831, 0.567497, 1.24651", \
          "0.036852, 0.0423411, 0.0545286, 0.0813967, 0.140985, 0.274507, 0.575266, 1.25429", \
          "0.0493132, 0.0565678, 0.069801, 0.0965337, 0.156221, 0.289924, 0.590886, 1.26988", \
          "0.0658606, 0.0762654, 0.095365, 0.127782, 0.187279, 0.320984, 0.622015, 1.30128", \
          "0.0878154, 0.102557, 0.129958, 0.176458, 0.250457, 0.383808, 0.684646, 1.3639", \
          "0.117293, 0.137683, 0.175979, 0.242305, 0.348625, 0.511467, 0.810769, 1.48927", \
          "0.157519, 0.185306, 0.237904, 0.330123, 0.481368, 0.715307, 1.06658, 1.74135", \
          "0.213141, 0.250793, 0.322302, 0.448603, 0.658682, 0.9916, 1.49557, 2.25183" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0141305, 0.0191987, 0.0306046, 0.0563047, 0.114398, 0.245636, 0.541973, 1.21127", \
          "0.014149, 0.0191857, 0.0306047, 0.0563742, 0.114356, 0.245661, 0.541972, 1.21065", \
          "0.014125, 0.0191903, 0.0306067, 0.056357, 0.114383, 0.245643, 0.541941, 1.21146", \
          "0.0178333, 0.0215143, 0.0311796, 0.0563538, 0.114415, 0.245641, 0.54172, 1.21139", \
          "0.0277969, 0.0316022, 0.0387836, 0.0591604, 0.114311, 0.245649, 0.541697, 1.21032", \
          "0.0427954, 0.0484574, 0.0585773, 0.0757692, 0.120789, 0.245693, 0.541813, 1.21049", \
          "0.0656496, 0.0742053, 0.0894607, 0.114512, 0.154387, 0.257524, 0.541678, 1.21137", \
          "0.101093, 0.113568, 0.136418, 0.174183, 0.231701, 0.321354, 0.560671, 1.21159", \
          "0.157825, 0.17586, 0.208964, 0.264896, 0.351522, 0.477641, 0.679578, 1.23842", \
          "0.252455, 0.277647, 0.324655, 0.405495, 0.533648, 0.723747, 0.995085, 1.45166" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0195407, 0.0264352, 0.0419022, 0.0766392, 0.1552, 0.332672, 0.733445, 1.63904", \
          "0.0195628, 0.0264398, 0.0418829, 0.0767026, 0.155211, 0.332694, 0.733631, 1.63934", \
          "0.0195693, 0.0264074, 0.0419087, 0.0766905, 0.155238, 0.332657, 0.733769, 1.6395", \
          "0.0210708, 0.0270079, 0.0418798, 0.076684, 0.155211, 0.332812, 0.733784, 1.63927", \
          "0.029958, 0.0345321, 0.0461342, 0.0772747, 0.155261, 0.332714, 0.733534, 1.63877", \
          "0.044301, 0.0510686, 0.0636934, 0.0883263, 0.157146, 0.332673, 0.733796, 1.63918", \
          "0.0667286, 0.0763668, 0.0939574, 0.123944, 0.179781, 0.335867, 0.733874, 1.63903", \
          "0.10134, 0.115113, 0.140445, 0.18303, 0.251108, 0.378513, 0.73761, 1.63967", \
          "0.156978, 0.176413, 0.212081, 0.273238, 0.370353, 0.520024, 0.812583, 1.64191", \
          "0.250327, 0.277092, 0.326948, 0.412987, 0.551946, 0.765417, 1.089, 1.76842" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0208136, 0.0245474, 0.0327297, 0.0508034, 0.091078, 0.181525, 0.385525, 0.845966", \
          "0.022673, 0.0264443, 0.0346883, 0.0528044, 0.0931242, 0.183582, 0.387585, 0.848049", \
          "0.0266148, 0.0304302, 0.0387288, 0.0569329, 0.0973193, 0.187845, 0.391842, 0.85232", \
          "0.0349326, 0.0387208, 0.0470425, 0.0653086, 0.10577, 0.19637, 0.400379, 0.860894", \
          "0.0485353, 0.0538809, 0.0638613, 0.082281, 0.122787, 0.213456, 0.417536, 0.877999", \
          "0.066319, 0.0742605, 0.0891916, 0.114716, 0.157027, 0.247674, 0.451779, 0.912284", \
          "0.0884218, 0.100055, 0.122201, 0.160473, 0.220989, 0.316369, 0.520355, 0.980849", \
          "0.114514, 0.131048, 0.162927, 0.219262, 0.309988, 0.445783, 0.657735, 1.1178", \
          "0.143215, 0.166182, 0.210888, 0.291198, 0.424092, 0.627606, 0.922251, 1.39222", \
          "0.170189, 0.201703, 0.263254, 0.375021, 0.563591, 0.861477, 1.30352, 1.93193" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0298965, 0.0352243, 0.0469908, 0.073229, 0.132239, 0.265351, 0.565916, 1.24489", \
          "0.0317098, 0.0371067, 0.0490044, 0.0753656, 0.13445, 0.267604, 0.568205, 1.24713", \
          "0.035585, 0.0410492, 0.053074, 0.0796012, 0.138833, 0.272077, 0.572684, 1.25165", \
          "0.0430892, 0.0485376, 0.0606363, 0.0873292, 0.146739, 0.280116, 0.580848, 1.25982", \
          "0.0562521, 0.062536, 0.0749719, 0.101749, 0.161361, 0.294939, 0.5958, 1.27487", \
          "0.0746191, 0.0831573, 0.0995995, 0.130138, 0.190063, 0.323926, 0.625098, 1.30424", \
          "0.0981342, 0.110858, 0.134564, 0.175805, 0.246563, 0.381547, 0.683011, 1.36243", \
          "0.126951, 0.14591, 0.181036, 0.240886, 0.337274, 0.495431, 0.798592, 1.47835", \
          "0.167045, 0.193586, 0.243397, 0.329439, 0.467464, 0.681612, 1.02824, 1.70956", \
          "0.225729, 0.262168, 0.330993, 0.451246, 0.647313, 0.951454, 1.41573, 2.17004" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0182944, 0.0233696, 0.0347758, 0.0605881, 0.118705, 0.249768, 0.546373, 1.21516", \
          "0.0182847, 0.0233531, 0.0347645, 0.0605879, 0.118688, 0.249766, 0.546416, 1.21546", \
          "0.0182612, 0.0233558, 0.0347879, 0.060585, 0.118705, 0.250019, 0.546281, 1.21559", \
          "0.020242, 0.0245496, 0.0350485, 0.0605694, 0.118742, 0.250007, 0.545977, 1.21529", \
          "0.0294278, 0.0329965, 0.041074, 0.0627176, 0.118737, 0.249843, 0.546325, 1.21515", \
          "0.0449406, 0.0502895, 0.0601993, 0.0778681, 0.124324, 0.249794, 0.545828, 1.21477", \
          "0.0689511, 0.0770443, 0.0916892, 0.116208, 0.156381, 0.261047, 0.54589, 1.21547", \
          "0.104962, 0.117167, 0.139618, 0.176594, 0.233324, 0.323455, 0.564119, 1.21479", \
          "0.159845, 0.178142, 0.211536, 0.267592, 0.353683, 0.479494, 0.68098, 1.23982", \
          "0.247641, 0.273919, 0.32267, 0.405324, 0.534732, 0.725151, 0.995883, 1.45377" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0195445, 0.026422, 0.0418617, 0.0766639, 0.15527, 0.332646, 0.733747, 1.6395", \
          "0.0195641, 0.0264245, 0.0418517, 0.0766338, 0.155239, 0.332631, 0.733767, 1.63924", \
          "0.0195671, 0.0264081, 0.0418333, 0.0767023, 0.155291, 0.332789, 0.733765, 1.63918", \
          "0.0196602, 0.0264088, 0.0419045, 0.0766572, 0.155245, 0.332763, 0.733385, 1.63928", \
          "0.024156, 0.0297767, 0.0435646, 0.0766953, 0.155273, 0.332734, 0.733662, 1.63939", \
          "0.0348416, 0.0412729, 0.054675, 0.0834468, 0.156373, 0.332811, 0.733596, 1.6394", \
          "0.0552925, 0.063178, 0.0785921, 0.108728, 0.171789, 0.335158, 0.733589, 1.63933", \
          "0.0915706, 0.101729, 0.121422, 0.157556, 0.224626, 0.365764, 0.737091, 1.63969", \
          "0.148977, 0.163356, 0.190799, 0.239661, 0.322803, 0.471972, 0.793228, 1.64222", \
          "0.236858, 0.257234, 0.297005, 0.367667, 0.48341, 0.670358, 1.00027, 1.73937" \
          );
        }
      }
    }
  }
}
