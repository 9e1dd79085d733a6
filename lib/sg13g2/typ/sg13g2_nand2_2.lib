/* sg13g2_nand2_2 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 8846162812c140d02830cda5d7b506f0ac14ed83c829b74ca5158c6d5e4b8f2a
 */
library (opal_ring_sg13g2_nand2_2_typ) {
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
  lu_table_template (opal_delay_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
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
      "0, 0.00058958, 0.00107681, 0.00151294, 0.00191905, 0.00230646, 0.0026829, 0.00305453, 0.00342567, 0.00379945, 0.00417848, 0.00456591, 0.00496619, 0.00538543, 0.00583232, 0.00632756, 0.00691905, 0.0109862", \
      "0, 0.00117644, 0.00214867, 0.00301892, 0.00382926, 0.00460229, 0.00535344, 0.00609499, 0.00683556, 0.00758138, 0.0083377, 0.00911079, 0.00990949, 0.010746, 0.0116378, 0.012626, 0.0138062, 0.0219217", \
      "0, 0.00234746, 0.00428743, 0.00602392, 0.00764087, 0.00918337, 0.0106822, 0.0121619, 0.0136396, 0.0151278, 0.016637, 0.0181796, 0.0197733, 0.0214426, 0.0232219, 0.0251938, 0.0275488, 0.0437425", \
      "0, 0.00468411, 0.00855511, 0.0120201, 0.0152465, 0.0183244, 0.0213152, 0.0242678, 0.0272164, 0.0301859, 0.0331973, 0.0362754, 0.0394555, 0.0427863, 0.0463368, 0.0502714, 0.0549707, 0.0872834", \
      "0, 0.00934664, 0.0170708, 0.0239848, 0.0304228, 0.0365644, 0.0425321, 0.0484237, 0.0543074, 0.0602328, 0.0662416, 0.0723837, 0.0787292, 0.0853755, 0.09246, 0.100311, 0.109688, 0.174164", \
      "0, 0.0186502, 0.0340629, 0.047859, 0.0607054, 0.0729603, 0.0848683, 0.0966242, 0.108365, 0.120188, 0.132178, 0.144434, 0.157096, 0.170358, 0.184494, 0.20016, 0.218871, 0.347526", \
      "0, 0.0372145, 0.0679689, 0.0954975, 0.121131, 0.145584, 0.169345, 0.192803, 0.21623, 0.239822, 0.263747, 0.288202, 0.313467, 0.33993, 0.368138, 0.399398, 0.436733, 0.693451", \
      "0, 0.0742574, 0.135625, 0.190555, 0.241704, 0.290498, 0.337911, 0.384718, 0.431463, 0.478539, 0.526278, 0.575076, 0.62549, 0.678293, 0.734579, 0.796955, 0.871453, 1.38371", \
      "0, 0.104895, 0.191581, 0.269175, 0.341427, 0.410353, 0.477327, 0.543446, 0.609477, 0.675976, 0.743412, 0.812342, 0.883557, 0.958146, 1.03765, 1.12577, 1.231, 1.9546", \
      "0, 0.148173, 0.270624, 0.380232, 0.482294, 0.579657, 0.674264, 0.767663, 0.860937, 0.954873, 1.05013, 1.1475, 1.2481, 1.35346, 1.46577, 1.59024, 1.73889, 2.76104", \
      "0, 0.209306, 0.382279, 0.537109, 0.68128, 0.818814, 0.952454, 1.08439, 1.21615, 1.34884, 1.4834, 1.62094, 1.76304, 1.91188, 2.07053, 2.24634, 2.45633, 3.9002", \
      "0, 0.295663, 0.540001, 0.758712, 0.962365, 1.15664, 1.34542, 1.53179, 1.71791, 1.90535, 2.09542, 2.28972, 2.49044, 2.70069, 2.92479, 3.17315, 3.46977, 5.50935" \
    );
  }
  cell (sg13g2_nand2_2) {
    area : 10.8864;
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
      capacitance : 0.00518565;
      rise_capacitance : 0.00482327;
      fall_capacitance : 0.00518565;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00536873;
      rise_capacitance : 0.00536873;
      fall_capacitance : 0.00501272;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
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
        cell_rise (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136256, 0.015288, 0.0184882, 0.0246946, 0.0369312, 0.061551, 0.111436, 0.212902, 0.419459, 0.839834", \
          "0.0161992, 0.0178562, 0.0210845, 0.0273741, 0.0397053, 0.0643942, 0.114338, 0.215819, 0.422439, 0.842763", \
          "0.0204447, 0.0225959, 0.0264145, 0.0327885, 0.0452277, 0.0699997, 0.120034, 0.221559, 0.428154, 0.848538", \
          "0.0257462, 0.0284751, 0.0335209, 0.0422676, 0.0563209, 0.0812359, 0.131352, 0.232948, 0.439539, 0.860146", \
          "0.0333874, 0.0369541, 0.0433985, 0.0544892, 0.0734535, 0.103509, 0.153997, 0.255694, 0.462342, 0.882848", \
          "0.0428294, 0.0478869, 0.0568787, 0.0719604, 0.0961654, 0.135949, 0.198368, 0.301121, 0.507862, 0.928308", \
          "0.0537452, 0.0608197, 0.0734712, 0.0947345, 0.128448, 0.179915, 0.261907, 0.389764, 0.598795, 1.01926", \
          "0.0649202, 0.0747008, 0.0923033, 0.122036, 0.169524, 0.241672, 0.348713, 0.5161, 0.776138, 1.20105", \
          "0.0697649, 0.0811865, 0.10184, 0.136912, 0.193057, 0.278741, 0.4052, 0.594548, 0.894385, 1.35131", \
          "0.0732172, 0.0866023, 0.110706, 0.151914, 0.218106, 0.319611, 0.469879, 0.689172, 1.02931, 1.55611", \
          "0.0742085, 0.0898249, 0.117991, 0.166164, 0.244129, 0.364017, 0.542415, 0.801625, 1.18655, 1.79406", \
          "0.0713079, 0.089324, 0.12218, 0.178468, 0.26974, 0.41111, 0.622345, 0.930319, 1.37622, 2.06554" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0201703, 0.0226483, 0.0274483, 0.0368206, 0.0553966, 0.0927691, 0.168673, 0.32293, 0.637044, 1.27623", \
          "0.0219964, 0.0244945, 0.0293752, 0.0388888, 0.0575954, 0.0950923, 0.171076, 0.325383, 0.639512, 1.27873", \
          "0.0264241, 0.0289361, 0.0337869, 0.0433707, 0.0622732, 0.0999422, 0.176001, 0.330402, 0.644513, 1.2833", \
          "0.0323467, 0.0357323, 0.0420015, 0.052956, 0.071955, 0.109823, 0.186068, 0.340613, 0.654774, 1.29399", \
          "0.04128, 0.045381, 0.053022, 0.0669332, 0.0906972, 0.129858, 0.206226, 0.36089, 0.675182, 1.3145", \
          "0.0539169, 0.0594665, 0.069557, 0.0869511, 0.116547, 0.166496, 0.247013, 0.401618, 0.716037, 1.35543", \
          "0.0710402, 0.0786368, 0.0923452, 0.115862, 0.154258, 0.216338, 0.319366, 0.483754, 0.797904, 1.43676", \
          "0.0945665, 0.104822, 0.123448, 0.155448, 0.207643, 0.289381, 0.417621, 0.628031, 0.96238, 1.60088", \
          "0.109578, 0.12149, 0.143134, 0.18033, 0.241163, 0.336495, 0.482912, 0.717797, 1.09544, 1.73674", \
          "0.127334, 0.141167, 0.166333, 0.209584, 0.280437, 0.391647, 0.561632, 0.823892, 1.25159, 1.9302", \
          "0.148584, 0.164557, 0.193711, 0.244054, 0.326392, 0.456011, 0.654206, 0.954033, 1.43135, 2.1968", \
          "0.174348, 0.192741, 0.226333, 0.284697, 0.380511, 0.531374, 0.762545, 1.11073, 1.64421, 2.51096" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.00954468, 0.0116148, 0.0158296, 0.0244038, 0.0419002, 0.0774545, 0.149801, 0.297105, 0.596985, 1.20745", \
          "0.00987175, 0.0117263, 0.0158283, 0.0244134, 0.0418833, 0.077429, 0.14974, 0.297119, 0.597175, 1.20789", \
          "0.0130624, 0.0145277, 0.0178303, 0.025301, 0.0418812, 0.0774176, 0.149807, 0.29711, 0.597138, 1.20785", \
          "0.0170227, 0.0192923, 0.0235548, 0.0309296, 0.0453617, 0.0780674, 0.149812, 0.297094, 0.596888, 1.20706", \
          "0.0240357, 0.0264773, 0.0313389, 0.0407166, 0.057263, 0.0863715, 0.151873, 0.297084, 0.597004, 1.20759", \
          "0.0359524, 0.0392018, 0.045141, 0.0555467, 0.0752258, 0.109936, 0.169614, 0.301924, 0.597186, 1.20763", \
          "0.0544458, 0.0590148, 0.0673709, 0.0812709, 0.10416, 0.144752, 0.216243, 0.338393, 0.607083, 1.2075", \
          "0.0836827, 0.0901519, 0.101938, 0.121523, 0.153037, 0.20214, 0.285231, 0.431325, 0.679801, 1.22766", \
          "0.104616, 0.112366, 0.126145, 0.14961, 0.186778, 0.24386, 0.333686, 0.493489, 0.758153, 1.27613", \
          "0.131322, 0.140477, 0.157085, 0.184787, 0.22908, 0.296669, 0.398917, 0.568972, 0.865384, 1.37145", \
          "0.166509, 0.176949, 0.196451, 0.229659, 0.282127, 0.362304, 0.481614, 0.665146, 0.989704, 1.52743", \
          "0.212831, 0.225127, 0.24762, 0.286632, 0.3492, 0.444336, 0.585138, 0.794722, 1.14159, 1.74299" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136182, 0.0165459, 0.0224686, 0.0344721, 0.0589176, 0.108744, 0.209926, 0.416167, 0.835398, 1.68958", \
          "0.0136114, 0.0165472, 0.0224545, 0.0344824, 0.0589675, 0.108715, 0.209979, 0.416164, 0.835504, 1.68941", \
          "0.0153015, 0.0177496, 0.0230064, 0.0344815, 0.0589572, 0.108726, 0.209954, 0.416186, 0.835789, 1.69036", \
          "0.0198147, 0.0228504, 0.0282012, 0.0380232, 0.0600466, 0.10868, 0.209869, 0.415889, 0.835488, 1.68987", \
          "0.026043, 0.0294161, 0.0359541, 0.0481355, 0.0690784, 0.112556, 0.209833, 0.416131, 0.835522, 1.68963", \
          "0.0375164, 0.0414511, 0.048722, 0.0624224, 0.0880657, 0.132014, 0.219272, 0.416181, 0.835537, 1.68956", \
          "0.055553, 0.0608932, 0.0704927, 0.0870831, 0.115807, 0.168605, 0.259405, 0.436351, 0.835792, 1.69027", \
          "0.0841565, 0.0914856, 0.104635, 0.126994, 0.163466, 0.223327, 0.331626, 0.516898, 0.876846, 1.6908", \
          "0.104688, 0.113319, 0.128556, 0.154747, 0.197119, 0.264688, 0.379092, 0.583578, 0.937314, 1.71002", \
          "0.131363, 0.141241, 0.159236, 0.189684, 0.239251, 0.316824, 0.440171, 0.660786, 1.03717, 1.77078", \
          "0.166115, 0.17769, 0.198701, 0.234209, 0.292016, 0.382089, 0.522198, 0.75585, 1.17115, 1.88975", \
          "0.212033, 0.225272, 0.249955, 0.291545, 0.358909, 0.46413, 0.625269, 0.877493, 1.32656, 2.08904" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0169999, 0.0185852, 0.0217211, 0.0279138, 0.0402396, 0.0649787, 0.115007, 0.216589, 0.423193, 0.843624", \
          "0.019594, 0.0211978, 0.0243677, 0.0306079, 0.0429688, 0.0677484, 0.117793, 0.219375, 0.426035, 0.846442", \
          "0.0248414, 0.026624, 0.0298258, 0.0361131, 0.0485434, 0.0733656, 0.123435, 0.225067, 0.431704, 0.852133", \
          "0.0318293, 0.0342205, 0.038682, 0.0465714, 0.0597495, 0.0846514, 0.134796, 0.236439, 0.443076, 0.863703", \
          "0.0416688, 0.0446549, 0.0502807, 0.0606024, 0.0784241, 0.107226, 0.157534, 0.25922, 0.465861, 0.886399", \
          "0.0551089, 0.0592434, 0.0668939, 0.0803005, 0.103003, 0.1414, 0.202349, 0.30478, 0.511456, 0.93186", \
          "0.0717271, 0.0775359, 0.0882597, 0.107048, 0.138066, 0.187279, 0.267682, 0.393917, 0.60253, 1.02291", \
          "0.0908838, 0.0989335, 0.113846, 0.140159, 0.183805, 0.252325, 0.356449, 0.522066, 0.780375, 1.2048", \
          "0.100865, 0.110307, 0.127843, 0.158806, 0.210453, 0.291727, 0.41452, 0.601533, 0.899502, 1.35517", \
          "0.110577, 0.12165, 0.142191, 0.178547, 0.239347, 0.335531, 0.481268, 0.697182, 1.0354, 1.56038", \
          "0.119363, 0.132224, 0.156165, 0.198772, 0.270191, 0.383744, 0.556493, 0.811364, 1.19369, 1.79922", \
          "0.126076, 0.141016, 0.168985, 0.218577, 0.302264, 0.435702, 0.639925, 0.942451, 1.38447, 2.07171" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0244988, 0.0268661, 0.0315222, 0.0407468, 0.0592133, 0.0965651, 0.172407, 0.326703, 0.640779, 1.27995", \
          "0.0268789, 0.0292871, 0.0340321, 0.0433737, 0.0619651, 0.0994038, 0.175266, 0.329614, 0.643701, 1.2829", \
          "0.0313936, 0.0338054, 0.0385862, 0.0480201, 0.0667668, 0.104348, 0.180332, 0.334689, 0.648708, 1.28757", \
          "0.0383142, 0.0411976, 0.0467069, 0.0568331, 0.0756996, 0.11346, 0.189626, 0.34411, 0.658228, 1.29742", \
          "0.0483714, 0.0517556, 0.0582623, 0.0703952, 0.0922817, 0.131134, 0.207582, 0.362252, 0.676531, 1.31585", \
          "0.0628082, 0.067386, 0.0757584, 0.0905961, 0.116709, 0.16281, 0.242899, 0.397942, 0.712596, 1.35214", \
          "0.0807602, 0.0874465, 0.0995621, 0.120191, 0.153989, 0.2094, 0.304897, 0.468901, 0.78424, 1.42377", \
          "0.103155, 0.112832, 0.130315, 0.159956, 0.20752, 0.280984, 0.396392, 0.59197, 0.926012, 1.56688", \
          "0.117906, 0.129272, 0.149803, 0.184912, 0.241281, 0.327976, 0.459964, 0.673468, 1.03761, 1.68517", \
          "0.136308, 0.149535, 0.17354, 0.214639, 0.28112, 0.383596, 0.53741, 0.774105, 1.17223, 1.85088", \
          "0.158718, 0.174135, 0.202165, 0.250306, 0.328283, 0.449022, 0.629932, 0.900832, 1.33529, 2.07467", \
          "0.185745, 0.203636, 0.236301, 0.292665, 0.384285, 0.526429, 0.739585, 1.05505, 1.53702, 2.34524" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.013057, 0.0151365, 0.0194015, 0.0280204, 0.0455392, 0.081197, 0.153639, 0.300987, 0.600952, 1.21157", \
          "0.0130075, 0.015131, 0.0194011, 0.0280109, 0.0455558, 0.0811709, 0.153646, 0.300941, 0.601256, 1.21199", \
          "0.0151653, 0.0169174, 0.0206269, 0.0285433, 0.0455707, 0.0811293, 0.153584, 0.300921, 0.601056, 1.21197", \
          "0.0200159, 0.0222143, 0.0263187, 0.0334154, 0.0484462, 0.081641, 0.15364, 0.301136, 0.600895, 1.21138", \
          "0.0267366, 0.0293596, 0.0343946, 0.0437308, 0.0599061, 0.0894656, 0.155396, 0.301124, 0.601087, 1.21173", \
          "0.0388989, 0.0420766, 0.0478349, 0.0584991, 0.078361, 0.112833, 0.172774, 0.305762, 0.601208, 1.21185", \
          "0.0581773, 0.0626328, 0.0705748, 0.0842149, 0.107033, 0.148044, 0.219407, 0.341453, 0.610759, 1.21175", \
          "0.0875156, 0.0939717, 0.105415, 0.125027, 0.156166, 0.204848, 0.288711, 0.434265, 0.683023, 1.23153", \
          "0.107729, 0.115442, 0.129272, 0.152659, 0.189923, 0.246876, 0.336865, 0.496962, 0.761228, 1.27994", \
          "0.133178, 0.142514, 0.159036, 0.187143, 0.231731, 0.299484, 0.401743, 0.572161, 0.868831, 1.37498", \
          "0.165375, 0.176479, 0.196626, 0.230111, 0.283714, 0.364642, 0.484044, 0.668526, 0.993391, 1.53069", \
          "0.206905, 0.220051, 0.244092, 0.284692, 0.348394, 0.445022, 0.587561, 0.79752, 1.14493, 1.74629" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136112, 0.0165401, 0.0224422, 0.0344875, 0.0589062, 0.108629, 0.209986, 0.416067, 0.83523, 1.68968", \
          "0.013623, 0.0165374, 0.022443, 0.0344662, 0.0589562, 0.108658, 0.209987, 0.416048, 0.835283, 1.68954", \
          "0.0140114, 0.0167648, 0.022487, 0.0344863, 0.0589471, 0.108679, 0.209838, 0.416082, 0.835861, 1.69037", \
          "0.0170852, 0.0199362, 0.0252457, 0.0362056, 0.0594161, 0.108678, 0.209924, 0.416003, 0.835614, 1.68995", \
          "0.0211936, 0.0243822, 0.0306428, 0.042782, 0.0649635, 0.111114, 0.209888, 0.416078, 0.835571, 1.68966", \
          "0.0302307, 0.033608, 0.0400881, 0.0529884, 0.0778377, 0.123985, 0.216569, 0.416389, 0.835693, 1.68968", \
          "0.0479671, 0.0520141, 0.0597421, 0.0736238, 0.0993043, 0.149536, 0.243892, 0.431049, 0.836344, 1.69027", \
          "0.0793848, 0.0844896, 0.0941345, 0.11135, 0.141369, 0.1936, 0.294844, 0.486852, 0.866612, 1.69198", \
          "0.101382, 0.107274, 0.118608, 0.138515, 0.172318, 0.229427, 0.332084, 0.5321, 0.908407, 1.70771", \
          "0.128077, 0.135188, 0.14848, 0.172227, 0.211711, 0.275957, 0.383615, 0.588624, 0.978543, 1.7512", \
          "0.161165, 0.169772, 0.185575, 0.213714, 0.260522, 0.334936, 0.454081, 0.66367, 1.06949, 1.83552", \
          "0.203756, 0.213728, 0.232228, 0.265802, 0.321338, 0.408931, 0.544836, 0.766367, 1.1836, 1.97369" \
          );
        }
      }
    }
  }
}
