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
      capacitance : 0.00297553;
      rise_capacitance : 0.00297553;
      fall_capacitance : 0.00291038;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319772;
      rise_capacitance : 0.00319772;
      fall_capacitance : 0.00254523;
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
          "0.0382348, 0.0444668, 0.0569452, 0.0820908, 0.132982, 0.236467, 0.447306, 0.87722, 1.75414", \
          "0.0405202, 0.0468173, 0.0594188, 0.0847005, 0.135709, 0.239256, 0.450175, 0.880092, 1.757", \
          "0.0449074, 0.0512176, 0.0639111, 0.089333, 0.140518, 0.244228, 0.45524, 0.885223, 1.76218", \
          "0.0527377, 0.0592808, 0.0719829, 0.0974711, 0.148815, 0.252728, 0.463855, 0.893981, 1.771", \
          "0.062925, 0.070701, 0.0854834, 0.112809, 0.164311, 0.268452, 0.47983, 0.910059, 1.78726", \
          "0.0776999, 0.0870237, 0.104116, 0.135829, 0.193412, 0.29875, 0.510522, 0.941126, 1.8184", \
          "0.0961127, 0.108691, 0.131062, 0.169462, 0.236234, 0.355502, 0.570784, 1.00206, 1.87983", \
          "0.117944, 0.135275, 0.165816, 0.216986, 0.300169, 0.438945, 0.68358, 1.12267, 2.00151", \
          "0.131249, 0.151359, 0.186872, 0.246257, 0.341894, 0.495535, 0.758676, 1.2219, 2.10191", \
          "0.146625, 0.169964, 0.211097, 0.280017, 0.390497, 0.564734, 0.849545, 1.34852, 2.24306", \
          "0.163975, 0.190966, 0.23875, 0.318637, 0.446649, 0.646719, 0.96264, 1.499, 2.44145", \
          "0.182873, 0.214077, 0.269496, 0.362448, 0.511065, 0.74231, 1.10067, 1.6813, 2.6962" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0183488, 0.0209208, 0.0259716, 0.035909, 0.0556937, 0.0955301, 0.176335, 0.340811, 0.676112", \
          "0.0211279, 0.0237122, 0.028784, 0.0387465, 0.0585479, 0.0983918, 0.179204, 0.343689, 0.678974", \
          "0.0269482, 0.0295052, 0.0345653, 0.0445612, 0.0643929, 0.104252, 0.185085, 0.349584, 0.684869", \
          "0.0356869, 0.0392485, 0.0456009, 0.0563566, 0.076226, 0.116111, 0.196964, 0.36147, 0.696816", \
          "0.0476829, 0.0523037, 0.0608046, 0.0755452, 0.0996226, 0.139959, 0.220786, 0.385299, 0.720599", \
          "0.0655048, 0.0716464, 0.0826574, 0.101641, 0.133986, 0.185719, 0.268556, 0.432945, 0.768243", \
          "0.0896762, 0.0984429, 0.113975, 0.14016, 0.182079, 0.250547, 0.358709, 0.528455, 0.863452", \
          "0.121095, 0.133506, 0.155787, 0.193252, 0.252598, 0.342943, 0.485057, 0.707725, 1.05424", \
          "0.139885, 0.154538, 0.181072, 0.225815, 0.29697, 0.404479, 0.566286, 0.823149, 1.21227", \
          "0.160775, 0.178195, 0.20951, 0.262872, 0.347941, 0.476808, 0.66638, 0.958088, 1.41246", \
          "0.183922, 0.204391, 0.241513, 0.304703, 0.406221, 0.560582, 0.786552, 1.11946, 1.64334", \
          "0.20943, 0.233471, 0.277041, 0.351772, 0.472254, 0.656639, 0.927526, 1.31841, 1.91325" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289322, 0.0373383, 0.0543417, 0.0890605, 0.159817, 0.304172, 0.59852, 1.19908, 2.42393", \
          "0.028953, 0.0373385, 0.0543564, 0.0890558, 0.15981, 0.304124, 0.598597, 1.19906, 2.42448", \
          "0.0289848, 0.0373595, 0.0543564, 0.0890452, 0.159782, 0.304173, 0.598517, 1.19891, 2.42412", \
          "0.0314081, 0.0391538, 0.0552256, 0.0890839, 0.159803, 0.304172, 0.598503, 1.19914, 2.42403", \
          "0.0373537, 0.0456648, 0.0614114, 0.0932374, 0.160871, 0.304152, 0.5986, 1.19909, 2.42425", \
          "0.0468072, 0.0553417, 0.0725076, 0.106205, 0.170942, 0.307533, 0.598612, 1.1991, 2.42435", \
          "0.0671013, 0.0759298, 0.093306, 0.127777, 0.196737, 0.329224, 0.606715, 1.19913, 2.42458", \
          "0.102171, 0.112744, 0.132608, 0.169808, 0.24022, 0.380611, 0.65094, 1.21604, 2.42453", \
          "0.126754, 0.138563, 0.160838, 0.201395, 0.275302, 0.417359, 0.696058, 1.24798, 2.42957", \
          "0.156866, 0.170384, 0.195765, 0.241463, 0.3217, 0.467221, 0.753418, 1.30489, 2.45824", \
          "0.194494, 0.209933, 0.239024, 0.291174, 0.380753, 0.535899, 0.82698, 1.3952, 2.52185", \
          "0.242052, 0.259688, 0.293428, 0.353432, 0.454984, 0.625434, 0.925636, 1.50963, 2.63465" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0142147, 0.0173437, 0.0236836, 0.0366224, 0.0629041, 0.116489, 0.225716, 0.448396, 0.902906", \
          "0.0141075, 0.0172885, 0.0236918, 0.0366198, 0.062873, 0.116474, 0.22572, 0.448489, 0.903237", \
          "0.0155251, 0.0182831, 0.0241435, 0.0365848, 0.0628913, 0.116463, 0.225723, 0.448538, 0.903239", \
          "0.020763, 0.0236816, 0.0288706, 0.0396616, 0.0636157, 0.116468, 0.22574, 0.448493, 0.903146", \
          "0.0278279, 0.0316293, 0.0387814, 0.051076, 0.0722555, 0.119341, 0.225735, 0.448581, 0.903204", \
          "0.040127, 0.0444886, 0.0527189, 0.0682174, 0.095176, 0.138806, 0.232962, 0.448409, 0.902826", \
          "0.0614168, 0.0674104, 0.0778531, 0.0955116, 0.127591, 0.183792, 0.273668, 0.464294, 0.903214", \
          "0.0953365, 0.104134, 0.119226, 0.143621, 0.182046, 0.247451, 0.362992, 0.546902, 0.934884", \
          "0.118992, 0.129673, 0.148088, 0.177579, 0.222816, 0.293472, 0.419529, 0.628721, 0.993981", \
          "0.148512, 0.161751, 0.184231, 0.220223, 0.274609, 0.356015, 0.489609, 0.725071, 1.09987", \
          "0.186135, 0.202001, 0.229749, 0.273567, 0.339725, 0.436142, 0.581595, 0.83822, 1.26337", \
          "0.233668, 0.253745, 0.287251, 0.340805, 0.421152, 0.537097, 0.7058, 0.977626, 1.4569" \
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
          "0.0331225, 0.0396148, 0.0523453, 0.0776206, 0.128557, 0.232008, 0.442767, 0.872538, 1.74937", \
          "0.034314, 0.0408749, 0.0537585, 0.07926, 0.130373, 0.233939, 0.444796, 0.874576, 1.75139", \
          "0.0379404, 0.0444641, 0.0574, 0.083096, 0.13447, 0.238249, 0.449218, 0.879144, 1.75598", \
          "0.045697, 0.0530591, 0.0659177, 0.0915831, 0.143157, 0.247169, 0.458346, 0.88841, 1.76531", \
          "0.055522, 0.0645857, 0.0811956, 0.109838, 0.161295, 0.265482, 0.476884, 0.907076, 1.78413", \
          "0.0700274, 0.0812302, 0.101262, 0.137143, 0.197998, 0.302794, 0.514242, 0.944635, 1.82183", \
          "0.0889988, 0.103856, 0.130098, 0.174467, 0.249767, 0.376022, 0.589815, 1.02003, 1.89727", \
          "0.113708, 0.133242, 0.167886, 0.226431, 0.321481, 0.477381, 0.736281, 1.17193, 2.0484", \
          "0.128776, 0.151132, 0.190934, 0.258183, 0.367354, 0.54106, 0.830472, 1.29834, 2.17409", \
          "0.145762, 0.171503, 0.21715, 0.294403, 0.419914, 0.618216, 0.937924, 1.46554, 2.35239", \
          "0.165013, 0.194578, 0.24707, 0.335665, 0.479848, 0.707854, 1.06472, 1.65447, 2.6053", \
          "0.186766, 0.22055, 0.28082, 0.382695, 0.548354, 0.810414, 1.21816, 1.86992, 2.94161" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0152465, 0.0177324, 0.0225918, 0.0322474, 0.0517278, 0.0912615, 0.171899, 0.336292, 0.671359", \
          "0.0180155, 0.0205557, 0.0254919, 0.03524, 0.0547816, 0.0943406, 0.174972, 0.339413, 0.674491", \
          "0.0231912, 0.0261927, 0.0312751, 0.0410994, 0.0607284, 0.100401, 0.181075, 0.345505, 0.680762", \
          "0.0298644, 0.0339631, 0.0411201, 0.0527891, 0.0725369, 0.112288, 0.192979, 0.357404, 0.69282", \
          "0.0395405, 0.0447979, 0.0540887, 0.0700131, 0.0953818, 0.136061, 0.216836, 0.38137, 0.716652", \
          "0.0529223, 0.060363, 0.0730951, 0.0937396, 0.127624, 0.180947, 0.264504, 0.429012, 0.764257", \
          "0.070104, 0.0808589, 0.0991937, 0.128489, 0.173254, 0.243566, 0.353607, 0.524409, 0.859626", \
          "0.0911076, 0.10648, 0.132875, 0.175113, 0.239116, 0.333272, 0.477622, 0.702464, 1.05024", \
          "0.10276, 0.121101, 0.152559, 0.203222, 0.28016, 0.392582, 0.557585, 0.816704, 1.20797", \
          "0.114925, 0.136594, 0.174071, 0.234522, 0.326881, 0.461925, 0.656064, 0.950352, 1.40685", \
          "0.127142, 0.152659, 0.197042, 0.269045, 0.379562, 0.541824, 0.773884, 1.11035, 1.63666", \
          "0.138547, 0.168678, 0.220797, 0.306245, 0.437985, 0.632648, 0.911385, 1.30759, 1.90526" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.028982, 0.0373332, 0.0543675, 0.0890707, 0.159823, 0.304168, 0.598593, 1.19891, 2.42435", \
          "0.0289173, 0.0373211, 0.0543749, 0.0890427, 0.15984, 0.304143, 0.598455, 1.19899, 2.42451", \
          "0.0291201, 0.0373064, 0.0543442, 0.0890296, 0.159784, 0.304168, 0.598534, 1.19919, 2.42441", \
          "0.0343331, 0.0412666, 0.0563259, 0.0891426, 0.159831, 0.304074, 0.598436, 1.19911, 2.42421", \
          "0.042503, 0.0512371, 0.0668269, 0.0963146, 0.161392, 0.30418, 0.598594, 1.19918, 2.42451", \
          "0.0550387, 0.0644687, 0.082858, 0.116958, 0.177722, 0.30883, 0.598436, 1.19912, 2.42449", \
          "0.0761888, 0.0877236, 0.108462, 0.1468, 0.217574, 0.342911, 0.608991, 1.19929, 2.42457", \
          "0.108534, 0.123598, 0.150273, 0.196153, 0.275857, 0.421418, 0.677989, 1.22038, 2.42448", \
          "0.131536, 0.148448, 0.179006, 0.231054, 0.31773, 0.472775, 0.747382, 1.26905, 2.42831", \
          "0.160557, 0.180186, 0.214815, 0.274112, 0.371916, 0.536431, 0.834221, 1.3576, 2.4657", \
          "0.198702, 0.220841, 0.260617, 0.32802, 0.439183, 0.619759, 0.936687, 1.49593, 2.56155", \
          "0.248159, 0.273694, 0.318769, 0.396135, 0.522618, 0.726399, 1.06366, 1.67049, 2.73769" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990341, 0.0130084, 0.019323, 0.0321795, 0.058529, 0.112231, 0.221575, 0.444814, 0.900471", \
          "0.00991998, 0.0129982, 0.0193303, 0.0321901, 0.0584839, 0.112187, 0.221611, 0.444832, 0.90047", \
          "0.0123212, 0.0147407, 0.02017, 0.0322902, 0.0585443, 0.112062, 0.221588, 0.444488, 0.900254", \
          "0.0168466, 0.0200786, 0.0257465, 0.035978, 0.0594805, 0.112213, 0.221718, 0.444982, 0.90037", \
          "0.0235027, 0.0273298, 0.0345914, 0.0474881, 0.0687296, 0.115284, 0.221434, 0.444568, 0.900299", \
          "0.0360565, 0.0404951, 0.0485922, 0.063943, 0.0913162, 0.135235, 0.229441, 0.444611, 0.900431", \
          "0.0565427, 0.062868, 0.0736881, 0.0916089, 0.12322, 0.179875, 0.27048, 0.460911, 0.899892", \
          "0.0893809, 0.0986552, 0.114382, 0.139331, 0.178034, 0.243227, 0.359152, 0.54418, 0.93163", \
          "0.112778, 0.124047, 0.143097, 0.173255, 0.21893, 0.289354, 0.415315, 0.625597, 0.991248", \
          "0.142758, 0.156457, 0.179582, 0.21598, 0.270684, 0.352139, 0.485472, 0.721593, 1.09788", \
          "0.181351, 0.198131, 0.226068, 0.270327, 0.33632, 0.432596, 0.577516, 0.834147, 1.26105", \
          "0.231552, 0.251639, 0.285666, 0.33908, 0.419015, 0.53454, 0.702702, 0.974242, 1.45415" \
          );
        }
      }
    }
  }
}
