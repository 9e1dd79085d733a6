/* sg13g2_nor2_1 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 41a55134aaea8e0b5ce8f9db11094f281bb0174c586b2a8dffbd24013a57cdf4
 */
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
      capacitance : 0.00297625;
      rise_capacitance : 0.00297625;
      fall_capacitance : 0.00290988;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319808;
      rise_capacitance : 0.00319808;
      fall_capacitance : 0.00254491;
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
          "0.0382302, 0.0444648, 0.0569548, 0.0820893, 0.132983, 0.236467, 0.447332, 0.877264, 1.75414", \
          "0.0405063, 0.0468165, 0.0594212, 0.0846974, 0.13569, 0.239274, 0.450168, 0.880149, 1.75703", \
          "0.0449083, 0.0512367, 0.0639219, 0.0893341, 0.140515, 0.244222, 0.455242, 0.885264, 1.76218", \
          "0.05273, 0.0592835, 0.0719813, 0.0974692, 0.14882, 0.252715, 0.463873, 0.893949, 1.77102", \
          "0.0629316, 0.0707029, 0.0854867, 0.11281, 0.164315, 0.268453, 0.479811, 0.910063, 1.78728", \
          "0.077702, 0.0870251, 0.104116, 0.135836, 0.193412, 0.298741, 0.510525, 0.941091, 1.8184", \
          "0.0961143, 0.108692, 0.131064, 0.169483, 0.236232, 0.355513, 0.570809, 1.00203, 1.87981", \
          "0.117945, 0.135276, 0.165815, 0.216976, 0.300182, 0.438968, 0.683585, 1.12269, 2.00165", \
          "0.131249, 0.151359, 0.186873, 0.246258, 0.341889, 0.49555, 0.758679, 1.2219, 2.10187", \
          "0.146625, 0.169964, 0.211097, 0.280017, 0.390496, 0.564754, 0.849583, 1.3485, 2.24297", \
          "0.163975, 0.190966, 0.23875, 0.318637, 0.446649, 0.646713, 0.962698, 1.49901, 2.44148", \
          "0.182875, 0.214082, 0.269481, 0.362448, 0.511065, 0.742308, 1.10069, 1.6814, 2.69621" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0183489, 0.0209195, 0.0259691, 0.0359088, 0.0556926, 0.0955255, 0.176333, 0.340812, 0.676122", \
          "0.0211285, 0.0237124, 0.0287826, 0.0387473, 0.0585475, 0.098386, 0.179199, 0.343687, 0.678996", \
          "0.0269495, 0.0295049, 0.0345656, 0.0445603, 0.0643956, 0.104261, 0.185087, 0.34959, 0.684908", \
          "0.0356878, 0.0392466, 0.0456028, 0.0563555, 0.076225, 0.116121, 0.196964, 0.361458, 0.696796", \
          "0.0476901, 0.0523106, 0.0607992, 0.0755499, 0.099624, 0.139955, 0.220786, 0.385303, 0.720612", \
          "0.0655015, 0.0716454, 0.0826483, 0.101641, 0.134001, 0.185699, 0.268562, 0.432974, 0.768244", \
          "0.0897104, 0.0984233, 0.113975, 0.14016, 0.182081, 0.250558, 0.358712, 0.528472, 0.863462", \
          "0.121102, 0.133506, 0.155787, 0.193249, 0.252606, 0.34294, 0.485032, 0.707713, 1.05427", \
          "0.139884, 0.154535, 0.181072, 0.225815, 0.296969, 0.404471, 0.566278, 0.823148, 1.21227", \
          "0.160767, 0.178197, 0.209506, 0.262872, 0.347939, 0.476803, 0.666374, 0.958048, 1.41247", \
          "0.183859, 0.204406, 0.241515, 0.3047, 0.406221, 0.560581, 0.786551, 1.11945, 1.64344", \
          "0.209453, 0.233487, 0.277051, 0.351764, 0.472254, 0.656638, 0.927525, 1.31843, 1.91332" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289484, 0.0373401, 0.0543291, 0.0890656, 0.159807, 0.304172, 0.598544, 1.19923, 2.42397", \
          "0.0289944, 0.037347, 0.0543738, 0.0890709, 0.159842, 0.304138, 0.598597, 1.19915, 2.42451", \
          "0.0290119, 0.0373657, 0.0543519, 0.0890356, 0.159817, 0.304163, 0.59854, 1.19911, 2.4241", \
          "0.0314281, 0.0391387, 0.0552309, 0.0890688, 0.159824, 0.304137, 0.598432, 1.19905, 2.42395", \
          "0.0373492, 0.0456761, 0.061408, 0.0932325, 0.160888, 0.304155, 0.59851, 1.19915, 2.42447", \
          "0.0468239, 0.0553238, 0.0724743, 0.106195, 0.170954, 0.307598, 0.598611, 1.1991, 2.42435", \
          "0.0671147, 0.0759369, 0.0933075, 0.127785, 0.196716, 0.329214, 0.606644, 1.19928, 2.42456", \
          "0.102136, 0.112743, 0.13261, 0.169799, 0.240175, 0.380581, 0.650779, 1.21607, 2.42466", \
          "0.126732, 0.138562, 0.160837, 0.201406, 0.275294, 0.417478, 0.696103, 1.24803, 2.4298", \
          "0.156854, 0.170364, 0.195765, 0.241508, 0.321703, 0.467243, 0.753499, 1.30481, 2.45796", \
          "0.194483, 0.209934, 0.238987, 0.291174, 0.380752, 0.535922, 0.82706, 1.39516, 2.52188", \
          "0.242015, 0.259713, 0.293409, 0.353432, 0.454984, 0.625436, 0.925455, 1.5101, 2.63464" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0142043, 0.0173385, 0.0236845, 0.0366296, 0.0628613, 0.116425, 0.225711, 0.448568, 0.902738", \
          "0.0140946, 0.0172809, 0.0236745, 0.0366321, 0.0628633, 0.116489, 0.225674, 0.448477, 0.903139", \
          "0.0155291, 0.0182914, 0.024144, 0.0366292, 0.0628973, 0.11648, 0.225724, 0.44859, 0.903004", \
          "0.0207551, 0.0236822, 0.0288468, 0.0396814, 0.0637098, 0.116465, 0.225743, 0.448516, 0.903024", \
          "0.0278036, 0.0316177, 0.0387391, 0.0510801, 0.0722242, 0.119407, 0.22573, 0.448633, 0.902883", \
          "0.0401264, 0.0444839, 0.0527095, 0.0682316, 0.0951561, 0.138739, 0.232862, 0.44866, 0.902926", \
          "0.0614041, 0.0673933, 0.0778195, 0.0955303, 0.127621, 0.183726, 0.273738, 0.464465, 0.903225", \
          "0.0953188, 0.104117, 0.11917, 0.1436, 0.182046, 0.247464, 0.362917, 0.546775, 0.935261", \
          "0.118927, 0.129626, 0.148044, 0.177579, 0.222828, 0.293558, 0.419555, 0.628721, 0.994208", \
          "0.148472, 0.161694, 0.184193, 0.220195, 0.274608, 0.356007, 0.489535, 0.724884, 1.09928", \
          "0.186107, 0.201962, 0.229666, 0.273539, 0.339703, 0.436143, 0.581521, 0.838298, 1.26296", \
          "0.233922, 0.253567, 0.287182, 0.340784, 0.421117, 0.537096, 0.705842, 0.978323, 1.45666" \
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
          "0.0331276, 0.0396154, 0.0523283, 0.0776168, 0.128541, 0.231994, 0.442768, 0.872597, 1.74934", \
          "0.0342888, 0.0408683, 0.0537593, 0.0792569, 0.130376, 0.233948, 0.444757, 0.874633, 1.75137", \
          "0.0379212, 0.0444529, 0.057392, 0.0830881, 0.134469, 0.238243, 0.449208, 0.879112, 1.75593", \
          "0.0456869, 0.0530516, 0.0659024, 0.0915903, 0.14315, 0.247182, 0.458356, 0.888366, 1.76528", \
          "0.0555268, 0.0645918, 0.0811975, 0.10984, 0.161299, 0.265472, 0.47687, 0.907068, 1.78413", \
          "0.0700356, 0.0812391, 0.10127, 0.137152, 0.198006, 0.302804, 0.514257, 0.944651, 1.82179", \
          "0.089001, 0.103863, 0.130108, 0.174483, 0.249786, 0.376065, 0.589863, 1.0201, 1.89719", \
          "0.113715, 0.133244, 0.16789, 0.22644, 0.321508, 0.477425, 0.736329, 1.17192, 2.04855", \
          "0.12877, 0.151139, 0.190934, 0.258184, 0.367366, 0.541084, 0.830507, 1.29835, 2.17419", \
          "0.145784, 0.171536, 0.217139, 0.294399, 0.41992, 0.618234, 0.937971, 1.4656, 2.35262", \
          "0.165042, 0.194573, 0.24704, 0.335665, 0.479836, 0.70786, 1.06475, 1.65456, 2.60546", \
          "0.186823, 0.220614, 0.280823, 0.382766, 0.548333, 0.810417, 1.21817, 1.87001, 2.94167" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.015247, 0.0177357, 0.0225901, 0.0322482, 0.0517011, 0.0912264, 0.171779, 0.336119, 0.671275", \
          "0.0180184, 0.0205564, 0.0254991, 0.0352406, 0.0547572, 0.0943227, 0.174901, 0.339232, 0.674436", \
          "0.0231893, 0.0261908, 0.0312743, 0.0411045, 0.06072, 0.100342, 0.18096, 0.345306, 0.680526", \
          "0.0298631, 0.0339648, 0.0411137, 0.0527843, 0.0725366, 0.112246, 0.192926, 0.35731, 0.692546", \
          "0.0395412, 0.0447973, 0.0540896, 0.0700097, 0.0953873, 0.136039, 0.216761, 0.38117, 0.716387", \
          "0.0529224, 0.0603605, 0.0730988, 0.0937394, 0.127625, 0.180978, 0.264441, 0.428805, 0.764035", \
          "0.070104, 0.0808589, 0.0991937, 0.128488, 0.173254, 0.243578, 0.353661, 0.524233, 0.859226", \
          "0.0911069, 0.10648, 0.132875, 0.175112, 0.239116, 0.33331, 0.477642, 0.70246, 1.0499", \
          "0.10276, 0.121101, 0.152559, 0.203222, 0.280159, 0.392582, 0.557571, 0.816803, 1.20782", \
          "0.114924, 0.136593, 0.174071, 0.234522, 0.326881, 0.461931, 0.65613, 0.950432, 1.40708", \
          "0.127141, 0.152658, 0.197012, 0.269043, 0.379562, 0.541834, 0.773884, 1.11044, 1.63693", \
          "0.138653, 0.168685, 0.220797, 0.30627, 0.437985, 0.632648, 0.911446, 1.30777, 1.90555" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289458, 0.0373148, 0.0543364, 0.0890733, 0.159838, 0.304104, 0.598592, 1.19923, 2.42399", \
          "0.0289643, 0.0373282, 0.0543435, 0.0890686, 0.15981, 0.304163, 0.598559, 1.19906, 2.42449", \
          "0.0290825, 0.037297, 0.0543701, 0.0890648, 0.159768, 0.304113, 0.598596, 1.19898, 2.42393", \
          "0.0343056, 0.0412237, 0.056316, 0.089078, 0.159787, 0.304143, 0.598547, 1.19915, 2.42405", \
          "0.0424967, 0.0511913, 0.0668268, 0.0963016, 0.161393, 0.304087, 0.598559, 1.19919, 2.42449", \
          "0.0549817, 0.0644583, 0.0828704, 0.117016, 0.177683, 0.308811, 0.59863, 1.19903, 2.4243", \
          "0.0761938, 0.0877024, 0.108448, 0.146728, 0.217606, 0.342814, 0.608975, 1.19914, 2.42431", \
          "0.10853, 0.123575, 0.150248, 0.196141, 0.275778, 0.421455, 0.677754, 1.22031, 2.42419", \
          "0.131473, 0.148431, 0.179002, 0.231052, 0.317736, 0.472698, 0.747526, 1.26906, 2.4282", \
          "0.160668, 0.180177, 0.214774, 0.274116, 0.371915, 0.53651, 0.834216, 1.35752, 2.466", \
          "0.198431, 0.220669, 0.260511, 0.328009, 0.439195, 0.619745, 0.936726, 1.4958, 2.5615", \
          "0.247849, 0.273372, 0.31845, 0.395978, 0.522626, 0.726396, 1.06391, 1.67026, 2.73742" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990111, 0.0129998, 0.0193292, 0.0322231, 0.0584239, 0.111911, 0.221053, 0.443734, 0.898034", \
          "0.00991942, 0.0129937, 0.0193107, 0.0322118, 0.0584238, 0.111917, 0.221116, 0.443849, 0.898105", \
          "0.0123199, 0.0147377, 0.0201601, 0.0322838, 0.0584393, 0.111888, 0.221041, 0.443655, 0.898184", \
          "0.0168459, 0.020089, 0.0257376, 0.0359483, 0.0594281, 0.111936, 0.221067, 0.443665, 0.897952", \
          "0.023505, 0.0273368, 0.0345932, 0.0474612, 0.0686052, 0.115141, 0.221085, 0.443845, 0.897803", \
          "0.0360655, 0.0404926, 0.0485829, 0.0639327, 0.0911798, 0.135152, 0.228723, 0.443787, 0.898137", \
          "0.0565409, 0.0628613, 0.0736939, 0.091608, 0.123118, 0.179727, 0.27002, 0.460144, 0.89824", \
          "0.0893848, 0.0986453, 0.114353, 0.1393, 0.177997, 0.243045, 0.358723, 0.543133, 0.930565", \
          "0.112757, 0.124033, 0.143101, 0.173203, 0.218875, 0.289342, 0.415042, 0.624789, 0.990052", \
          "0.142704, 0.156417, 0.179561, 0.215988, 0.270675, 0.352042, 0.485074, 0.720578, 1.09539", \
          "0.181288, 0.198063, 0.226018, 0.270205, 0.336231, 0.432375, 0.577394, 0.833403, 1.25911", \
          "0.231466, 0.251558, 0.285536, 0.339014, 0.418917, 0.534359, 0.702429, 0.973423, 1.4519" \
          );
        }
      }
    }
  }
}
