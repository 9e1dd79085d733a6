/* sg13g2_nor2_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_nor2_1_typ) {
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
  lu_table_template (opal_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
  }
  normalized_driver_waveform (opal_driver_template) {
    driver_waveform_name : "opal_driver";
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
    values ( \
      "0, 0.00058958, 0.00107681, 0.00151294, 0.00191905, 0.00230646, 0.0026829, 0.00305453, 0.00342567, 0.00379945, 0.00417848, 0.00456591, 0.00496619, 0.00538543, 0.00583232, 0.00632756, 0.00691905, 0.00983384", \
      "0, 0.00117644, 0.00214867, 0.00301892, 0.00382926, 0.00460229, 0.00535344, 0.00609499, 0.00683556, 0.00758138, 0.0083377, 0.00911079, 0.00990949, 0.010746, 0.0116378, 0.012626, 0.0138062, 0.0196224", \
      "0, 0.00234746, 0.00428743, 0.00602392, 0.00764087, 0.00918337, 0.0106822, 0.0121619, 0.0136396, 0.0151278, 0.016637, 0.0181796, 0.0197733, 0.0214426, 0.0232219, 0.0251938, 0.0275488, 0.0391543", \
      "0, 0.00468411, 0.00855511, 0.0120201, 0.0152465, 0.0183244, 0.0213152, 0.0242678, 0.0272164, 0.0301859, 0.0331973, 0.0362754, 0.0394555, 0.0427863, 0.0463368, 0.0502714, 0.0549707, 0.0781282", \
      "0, 0.00934664, 0.0170708, 0.0239848, 0.0304228, 0.0365644, 0.0425321, 0.0484237, 0.0543074, 0.0602328, 0.0662416, 0.0723837, 0.0787292, 0.0853755, 0.09246, 0.100311, 0.109688, 0.155896", \
      "0, 0.0186502, 0.0340629, 0.047859, 0.0607054, 0.0729603, 0.0848683, 0.0966242, 0.108365, 0.120188, 0.132178, 0.144434, 0.157096, 0.170358, 0.184494, 0.20016, 0.218871, 0.311074", \
      "0, 0.0372145, 0.0679689, 0.0954975, 0.121131, 0.145584, 0.169345, 0.192803, 0.21623, 0.239822, 0.263747, 0.288202, 0.313467, 0.33993, 0.368138, 0.399398, 0.436733, 0.620715", \
      "0, 0.0742574, 0.135625, 0.190555, 0.241704, 0.290498, 0.337911, 0.384718, 0.431463, 0.478539, 0.526278, 0.575076, 0.62549, 0.678293, 0.734579, 0.796955, 0.871453, 1.23857", \
      "0, 0.104895, 0.191581, 0.269175, 0.341427, 0.410353, 0.477327, 0.543446, 0.609477, 0.675976, 0.743412, 0.812342, 0.883557, 0.958146, 1.03765, 1.12577, 1.231, 1.74958", \
      "0, 0.148173, 0.270624, 0.380232, 0.482294, 0.579657, 0.674264, 0.767663, 0.860937, 0.954873, 1.05013, 1.1475, 1.2481, 1.35346, 1.46577, 1.59024, 1.73889, 2.47143", \
      "0, 0.209306, 0.382279, 0.537109, 0.68128, 0.818814, 0.952454, 1.08439, 1.21615, 1.34884, 1.4834, 1.62094, 1.76304, 1.91188, 2.07053, 2.24634, 2.45633, 3.4911", \
      "0, 0.295663, 0.540001, 0.758712, 0.962365, 1.15664, 1.34542, 1.53179, 1.71791, 1.90535, 2.09542, 2.28972, 2.49044, 2.70069, 2.92479, 3.17315, 3.46977, 4.93148" \
    );
  }
  cell (sg13g2_nor2_1) {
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
      capacitance : 0.0029727;
      rise_capacitance : 0.0029727;
      fall_capacitance : 0.00288509;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319352;
      rise_capacitance : 0.00319352;
      fall_capacitance : 0.00253485;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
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
          "0.0379437, 0.0441826, 0.0566575, 0.0817997, 0.132691, 0.236177, 0.447003, 0.876949, 1.75385", \
          "0.0399974, 0.0463, 0.0589089, 0.084162, 0.13516, 0.238743, 0.449621, 0.879545, 1.75654", \
          "0.0441785, 0.050508, 0.0631774, 0.0885949, 0.139773, 0.243488, 0.454454, 0.884499, 1.76143", \
          "0.051875, 0.0581787, 0.0708543, 0.0963287, 0.147684, 0.25158, 0.462752, 0.892861, 1.76991", \
          "0.062938, 0.0705282, 0.0848056, 0.110741, 0.162179, 0.266276, 0.477637, 0.907938, 1.78509", \
          "0.0777143, 0.0870365, 0.104143, 0.135176, 0.190223, 0.294573, 0.506245, 0.93672, 1.81408", \
          "0.0961498, 0.108722, 0.131086, 0.169484, 0.235529, 0.3502, 0.562574, 0.993583, 1.87112", \
          "0.117951, 0.13532, 0.165853, 0.217008, 0.300187, 0.437991, 0.673537, 1.10632, 1.98477", \
          "0.131243, 0.151349, 0.186895, 0.246288, 0.341917, 0.495555, 0.752941, 1.1992, 2.07847", \
          "0.14664, 0.169975, 0.211107, 0.280027, 0.390525, 0.56475, 0.847921, 1.32854, 2.21027", \
          "0.163967, 0.190986, 0.238779, 0.318646, 0.446666, 0.646734, 0.962652, 1.48764, 2.39634", \
          "0.182859, 0.214083, 0.269504, 0.362507, 0.511128, 0.742321, 1.10067, 1.67807, 2.65545" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0180579, 0.02063, 0.0256818, 0.035619, 0.0554027, 0.095226, 0.176044, 0.340536, 0.675849", \
          "0.0205365, 0.0231257, 0.0281997, 0.0381646, 0.0579634, 0.0978127, 0.178623, 0.343119, 0.6784", \
          "0.0257155, 0.0282948, 0.0333868, 0.0433906, 0.0632252, 0.103093, 0.183925, 0.348409, 0.68374", \
          "0.035029, 0.0382629, 0.0439695, 0.0540102, 0.0738904, 0.113798, 0.194643, 0.359137, 0.694468", \
          "0.0476638, 0.0521488, 0.060213, 0.0737927, 0.095353, 0.135287, 0.216137, 0.380681, 0.716009", \
          "0.0655048, 0.0716464, 0.0826574, 0.101412, 0.131861, 0.178402, 0.259248, 0.423704, 0.759017", \
          "0.0896762, 0.0984429, 0.113975, 0.14016, 0.182042, 0.247481, 0.345336, 0.509889, 0.845029", \
          "0.121116, 0.133507, 0.155787, 0.193252, 0.252598, 0.342943, 0.479853, 0.68169, 1.01718", \
          "0.13989, 0.154546, 0.181051, 0.225815, 0.29697, 0.404479, 0.56494, 0.804628, 1.15991", \
          "0.160793, 0.178217, 0.209523, 0.262863, 0.347941, 0.476808, 0.66638, 0.948266, 1.36031", \
          "0.183877, 0.204445, 0.24149, 0.304682, 0.406221, 0.560582, 0.786552, 1.11709, 1.60614", \
          "0.209473, 0.233473, 0.277051, 0.351787, 0.472251, 0.656639, 0.927526, 1.31841, 1.89343" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.028945, 0.0373015, 0.0543534, 0.0890606, 0.159806, 0.304089, 0.598578, 1.19916, 2.42392", \
          "0.02896, 0.0373195, 0.0543632, 0.0890568, 0.159842, 0.304146, 0.598594, 1.19894, 2.42439", \
          "0.0289578, 0.0373506, 0.0543614, 0.089072, 0.159831, 0.304124, 0.598546, 1.19904, 2.42451", \
          "0.030196, 0.0380364, 0.05444, 0.0890684, 0.159776, 0.304119, 0.598572, 1.1992, 2.42451", \
          "0.0367427, 0.0442484, 0.0591262, 0.0913473, 0.159881, 0.304175, 0.59855, 1.19899, 2.42449", \
          "0.046886, 0.0552396, 0.0717071, 0.103159, 0.167003, 0.305172, 0.598543, 1.19919, 2.42449", \
          "0.0670726, 0.0759105, 0.0933187, 0.127227, 0.19262, 0.321317, 0.60143, 1.19929, 2.42439", \
          "0.102156, 0.112701, 0.132573, 0.169782, 0.239765, 0.373679, 0.635445, 1.20567, 2.4241", \
          "0.126805, 0.138556, 0.160819, 0.201368, 0.275285, 0.414189, 0.676783, 1.22805, 2.42412", \
          "0.156805, 0.170354, 0.195765, 0.241505, 0.321675, 0.466786, 0.740443, 1.27408, 2.43707", \
          "0.194378, 0.209782, 0.239078, 0.291049, 0.380737, 0.535888, 0.821084, 1.35647, 2.48108", \
          "0.242019, 0.259849, 0.293198, 0.353372, 0.454987, 0.625424, 0.924894, 1.48391, 2.57328" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0142264, 0.017338, 0.0236977, 0.0366222, 0.062901, 0.116462, 0.225715, 0.448624, 0.902986", \
          "0.0141612, 0.0173, 0.023696, 0.0366141, 0.0628566, 0.116479, 0.225712, 0.448582, 0.903247", \
          "0.0146674, 0.0175559, 0.0237019, 0.0366218, 0.062856, 0.116473, 0.225646, 0.44847, 0.903182", \
          "0.0192788, 0.0216529, 0.0267089, 0.0379787, 0.0629256, 0.116462, 0.225632, 0.448521, 0.903164", \
          "0.0273605, 0.0307262, 0.0368293, 0.0470372, 0.06816, 0.11724, 0.225725, 0.448606, 0.903156", \
          "0.040127, 0.0444982, 0.052403, 0.0663282, 0.0890013, 0.13012, 0.227933, 0.448553, 0.902916", \
          "0.0614168, 0.0674104, 0.0778531, 0.0954884, 0.125438, 0.173317, 0.256235, 0.453734, 0.903171", \
          "0.0953376, 0.104133, 0.119226, 0.143621, 0.182046, 0.244404, 0.343514, 0.511749, 0.913068", \
          "0.118911, 0.129655, 0.148057, 0.177579, 0.222816, 0.293127, 0.407163, 0.581249, 0.95146", \
          "0.148444, 0.161659, 0.184224, 0.220227, 0.274609, 0.356015, 0.48432, 0.686941, 1.02903", \
          "0.186094, 0.202158, 0.229522, 0.273551, 0.339725, 0.436142, 0.581031, 0.813953, 1.16841", \
          "0.233878, 0.2534, 0.287069, 0.340745, 0.421127, 0.537097, 0.7058, 0.967625, 1.37962" \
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
          "0.0329257, 0.0394177, 0.0521356, 0.0774002, 0.128344, 0.231802, 0.442549, 0.87238, 1.74909", \
          "0.033855, 0.0404352, 0.0533279, 0.0788239, 0.129943, 0.233504, 0.444354, 0.874202, 1.7509", \
          "0.0370662, 0.0435669, 0.0565219, 0.0822182, 0.133579, 0.237363, 0.448335, 0.878256, 1.75503", \
          "0.0450619, 0.0513709, 0.0641487, 0.0898342, 0.141398, 0.245422, 0.456616, 0.886672, 1.76355", \
          "0.0555608, 0.064334, 0.0799742, 0.106334, 0.157799, 0.261973, 0.47337, 0.903648, 1.78052", \
          "0.0700274, 0.0812302, 0.101255, 0.135757, 0.191896, 0.29582, 0.507299, 0.937651, 1.81489", \
          "0.0889988, 0.103856, 0.130098, 0.174476, 0.247872, 0.364918, 0.575888, 1.00613, 1.88341", \
          "0.113708, 0.133243, 0.167886, 0.226431, 0.321481, 0.474236, 0.71481, 1.14412, 2.02081", \
          "0.128772, 0.15114, 0.190924, 0.258183, 0.367354, 0.540709, 0.816609, 1.25919, 2.135", \
          "0.145797, 0.171558, 0.217144, 0.294399, 0.419914, 0.618216, 0.931953, 1.42238, 2.29706", \
          "0.164982, 0.194565, 0.247041, 0.335683, 0.479848, 0.707854, 1.0641, 1.62652, 2.52716", \
          "0.186757, 0.220559, 0.280812, 0.382721, 0.548318, 0.810414, 1.21816, 1.85778, 2.85323" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0149555, 0.0174414, 0.0223046, 0.0319593, 0.0514376, 0.0909892, 0.171537, 0.336015, 0.6713", \
          "0.0174245, 0.0199669, 0.0249083, 0.0346501, 0.0541934, 0.093795, 0.174417, 0.338844, 0.674182", \
          "0.0225337, 0.0250889, 0.030095, 0.0399344, 0.0595513, 0.0992424, 0.179856, 0.344289, 0.679734", \
          "0.0297357, 0.0335711, 0.0400918, 0.0504986, 0.0702176, 0.10999, 0.190656, 0.355186, 0.690387", \
          "0.0395405, 0.0448089, 0.0539382, 0.0688454, 0.0916039, 0.131419, 0.212223, 0.376742, 0.712062", \
          "0.0529223, 0.060363, 0.0730951, 0.0937102, 0.12604, 0.174281, 0.255232, 0.419724, 0.755201", \
          "0.070104, 0.0808589, 0.0991937, 0.128489, 0.173255, 0.241031, 0.340851, 0.505677, 0.841144", \
          "0.091131, 0.106481, 0.132875, 0.175113, 0.239116, 0.333272, 0.472932, 0.676977, 1.01299", \
          "0.102778, 0.121128, 0.152568, 0.203222, 0.28016, 0.392582, 0.55647, 0.798741, 1.15564", \
          "0.114942, 0.136672, 0.174084, 0.234526, 0.326881, 0.461925, 0.656064, 0.94111, 1.35537", \
          "0.12716, 0.152671, 0.196995, 0.269099, 0.379562, 0.541824, 0.773884, 1.10825, 1.60014", \
          "0.138564, 0.168619, 0.220847, 0.306322, 0.438009, 0.632648, 0.911385, 1.30759, 1.88597" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289739, 0.0373214, 0.054342, 0.0890682, 0.159795, 0.304143, 0.598599, 1.19913, 2.42451", \
          "0.0289812, 0.0373077, 0.0543537, 0.0890613, 0.159805, 0.304116, 0.598596, 1.19921, 2.42445", \
          "0.0289248, 0.0373085, 0.0543358, 0.0890428, 0.15984, 0.304068, 0.598434, 1.19908, 2.4241", \
          "0.0323908, 0.039543, 0.0549245, 0.0890803, 0.159844, 0.304076, 0.598596, 1.19915, 2.42412", \
          "0.0422772, 0.0501941, 0.0633577, 0.0931109, 0.159949, 0.304162, 0.598441, 1.19923, 2.42433", \
          "0.0551495, 0.0645191, 0.0819322, 0.112075, 0.171014, 0.305222, 0.598574, 1.19919, 2.42453", \
          "0.0761888, 0.0877236, 0.108536, 0.145726, 0.210192, 0.329577, 0.601384, 1.19916, 2.42451", \
          "0.10852, 0.123594, 0.150273, 0.196153, 0.27442, 0.407408, 0.651446, 1.20521, 2.42442", \
          "0.131391, 0.148445, 0.178961, 0.231054, 0.317688, 0.464928, 0.71272, 1.23583, 2.42409", \
          "0.16058, 0.180147, 0.214779, 0.274121, 0.371916, 0.53423, 0.806702, 1.30498, 2.43619", \
          "0.198487, 0.220633, 0.260384, 0.327927, 0.439183, 0.619786, 0.921343, 1.42679, 2.49628", \
          "0.247942, 0.273594, 0.318626, 0.395867, 0.52269, 0.726399, 1.05921, 1.61412, 2.63191" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990323, 0.0130068, 0.0193149, 0.0321861, 0.0585123, 0.112059, 0.221696, 0.444687, 0.900374", \
          "0.00990127, 0.0129944, 0.0193224, 0.0322197, 0.0585549, 0.112181, 0.221437, 0.444751, 0.900238", \
          "0.0112107, 0.0137728, 0.0194952, 0.032212, 0.0584714, 0.112122, 0.221649, 0.444828, 0.89958", \
          "0.0161599, 0.0188286, 0.0234806, 0.0340654, 0.0586532, 0.112184, 0.22172, 0.444425, 0.900388", \
          "0.0234963, 0.0270632, 0.0334518, 0.0441497, 0.06451, 0.113063, 0.221596, 0.444811, 0.900242", \
          "0.0360565, 0.0404951, 0.0485658, 0.0627439, 0.0859601, 0.12662, 0.224053, 0.445005, 0.899523", \
          "0.0565427, 0.062868, 0.0736881, 0.0916089, 0.121632, 0.170237, 0.252773, 0.450283, 0.899861", \
          "0.089388, 0.0986509, 0.114382, 0.139331, 0.178034, 0.24071, 0.340505, 0.508332, 0.911401", \
          "0.112638, 0.124075, 0.143096, 0.173255, 0.21893, 0.289243, 0.403602, 0.57856, 0.947601", \
          "0.142713, 0.156354, 0.179555, 0.215999, 0.270684, 0.352139, 0.48071, 0.684318, 1.02664", \
          "0.18124, 0.197877, 0.225934, 0.270259, 0.33632, 0.432596, 0.577276, 0.8104, 1.16677", \
          "0.231469, 0.251622, 0.28553, 0.339112, 0.418967, 0.53454, 0.702702, 0.964501, 1.37813" \
          );
        }
      }
    }
  }
}
