/* sg13g2_nand2_1 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : cb8ddfead3674c5aa6a848f63e6f2a1ab636eb9d71f5d4b615f8ce6b6a994b1a
 */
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
      capacitance : 0.00291182;
      rise_capacitance : 0.00270482;
      fall_capacitance : 0.00291182;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00302594;
      rise_capacitance : 0.00302594;
      fall_capacitance : 0.00281227;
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
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0177161, 0.0208575, 0.0269822, 0.0391229, 0.0635981, 0.113277, 0.214528, 0.420946, 0.84215", \
          "0.0202608, 0.0234397, 0.029634, 0.0419041, 0.0664405, 0.116204, 0.217436, 0.423945, 0.84505", \
          "0.0254272, 0.0287811, 0.0350242, 0.0473933, 0.0720606, 0.121887, 0.223206, 0.429663, 0.850866", \
          "0.0320209, 0.0367007, 0.0449454, 0.058438, 0.0832346, 0.133185, 0.234573, 0.441091, 0.862333", \
          "0.0413705, 0.0472013, 0.057818, 0.0761574, 0.105555, 0.155772, 0.257304, 0.463933, 0.885187", \
          "0.0539284, 0.0620627, 0.0761348, 0.0994544, 0.138516, 0.200231, 0.302698, 0.509416, 0.930724", \
          "0.0692151, 0.0806681, 0.100501, 0.13273, 0.183009, 0.264186, 0.391372, 0.600348, 1.0217", \
          "0.0865148, 0.102447, 0.130173, 0.175546, 0.245845, 0.351502, 0.518072, 0.777699, 1.20344", \
          "0.0951724, 0.113934, 0.146641, 0.200289, 0.283747, 0.408439, 0.596767, 0.896136, 1.35359", \
          "0.103283, 0.125205, 0.163646, 0.226882, 0.325708, 0.473771, 0.691715, 1.0313, 1.55855", \
          "0.109828, 0.135467, 0.180389, 0.25482, 0.371533, 0.547301, 0.804652, 1.1889, 1.79687", \
          "0.113479, 0.143328, 0.195873, 0.283051, 0.420486, 0.628498, 0.934127, 1.37896, 2.06887" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0259245, 0.0304701, 0.0394088, 0.0572561, 0.0932865, 0.166537, 0.315831, 0.620268, 1.24139", \
          "0.0277287, 0.0323581, 0.04143, 0.0594317, 0.0955845, 0.168893, 0.318249, 0.622734, 1.24375", \
          "0.0320734, 0.0367079, 0.0458926, 0.0640589, 0.100388, 0.173834, 0.323259, 0.627778, 1.24891", \
          "0.0396885, 0.0453819, 0.0554719, 0.073693, 0.110198, 0.183826, 0.333363, 0.637937, 1.25911", \
          "0.0499563, 0.057017, 0.0700233, 0.0925582, 0.130225, 0.203987, 0.353636, 0.658385, 1.27961", \
          "0.0653094, 0.074375, 0.0904743, 0.118686, 0.166732, 0.244756, 0.39442, 0.699161, 1.32048", \
          "0.0861589, 0.0985668, 0.120294, 0.156637, 0.21641, 0.316383, 0.476555, 0.781065, 1.40224", \
          "0.114405, 0.131242, 0.160885, 0.210354, 0.289035, 0.413591, 0.618939, 0.945763, 1.56615", \
          "0.132205, 0.151758, 0.186306, 0.243975, 0.335871, 0.478215, 0.7073, 1.07744, 1.70222", \
          "0.15304, 0.175823, 0.215987, 0.283223, 0.390459, 0.555886, 0.812052, 1.23066, 1.89532", \
          "0.177517, 0.203981, 0.250739, 0.328925, 0.45401, 0.647068, 0.940589, 1.40775, 2.15985", \
          "0.206596, 0.237104, 0.291393, 0.38247, 0.5281, 0.753489, 1.09468, 1.61738, 2.46817" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0141217, 0.0182944, 0.0267827, 0.0441074, 0.0793977, 0.151433, 0.298553, 0.598351, 1.21049", \
          "0.0141135, 0.0182926, 0.0267746, 0.0441042, 0.0794285, 0.151523, 0.298579, 0.59826, 1.2099", \
          "0.0163284, 0.0197534, 0.0273412, 0.0441009, 0.079382, 0.151515, 0.298335, 0.59835, 1.20958", \
          "0.0217935, 0.0258201, 0.032644, 0.0471744, 0.0798807, 0.15149, 0.29861, 0.598377, 1.21045", \
          "0.0292284, 0.0339957, 0.0430413, 0.0590318, 0.0879386, 0.153246, 0.298316, 0.598484, 1.21015", \
          "0.0426722, 0.0481598, 0.058164, 0.0774445, 0.111566, 0.170983, 0.303001, 0.598598, 1.21035", \
          "0.0639511, 0.0714061, 0.084469, 0.106566, 0.146716, 0.217764, 0.33945, 0.607687, 1.21036", \
          "0.0970441, 0.107654, 0.125985, 0.156071, 0.204162, 0.286919, 0.432461, 0.68058, 1.22861", \
          "0.120448, 0.132965, 0.154668, 0.190426, 0.246188, 0.335285, 0.49469, 0.759148, 1.27811", \
          "0.15013, 0.164996, 0.190796, 0.23317, 0.299212, 0.400236, 0.569988, 0.866949, 1.37342", \
          "0.188308, 0.206101, 0.236713, 0.286949, 0.365125, 0.482908, 0.666114, 0.99149, 1.52971", \
          "0.238169, 0.258701, 0.295284, 0.354634, 0.447445, 0.586674, 0.795266, 1.14151, 1.74557" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195405, 0.0252202, 0.0367313, 0.0602345, 0.108068, 0.205601, 0.404705, 0.810665, 1.63942", \
          "0.0195369, 0.0252415, 0.0367297, 0.0602178, 0.10804, 0.205683, 0.404669, 0.810908, 1.63875", \
          "0.0202676, 0.0254765, 0.0367855, 0.0602502, 0.108057, 0.205691, 0.404668, 0.810562, 1.6393", \
          "0.0256199, 0.0301953, 0.0398615, 0.0611783, 0.10809, 0.205683, 0.404588, 0.810756, 1.63914", \
          "0.0325759, 0.0387069, 0.0501537, 0.0700294, 0.111875, 0.205608, 0.404619, 0.810533, 1.63949", \
          "0.0450495, 0.0516572, 0.0647392, 0.0892146, 0.131452, 0.215532, 0.404962, 0.810972, 1.639", \
          "0.0656877, 0.0744116, 0.0897801, 0.117054, 0.168066, 0.25594, 0.42609, 0.811692, 1.63881", \
          "0.0982128, 0.110032, 0.130661, 0.165196, 0.222638, 0.327373, 0.507762, 0.854619, 1.64092", \
          "0.121242, 0.135014, 0.159197, 0.199189, 0.263919, 0.374548, 0.573378, 0.916316, 1.66288", \
          "0.15054, 0.166748, 0.195023, 0.241829, 0.316377, 0.435669, 0.649815, 1.0175, 1.72578", \
          "0.188653, 0.207637, 0.240553, 0.295193, 0.381743, 0.517284, 0.743685, 1.14878, 1.84743", \
          "0.23828, 0.260642, 0.299068, 0.362918, 0.464134, 0.620383, 0.865658, 1.30265, 2.04948" \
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
          "0.0215671, 0.0246559, 0.0307991, 0.0430395, 0.0676821, 0.117545, 0.218913, 0.425468, 0.846724", \
          "0.0241584, 0.027281, 0.0334632, 0.0457594, 0.070422, 0.120286, 0.221695, 0.428262, 0.849422", \
          "0.0295619, 0.0326985, 0.0389298, 0.0512922, 0.0760139, 0.125921, 0.227345, 0.433925, 0.855132", \
          "0.0382231, 0.0423309, 0.0497202, 0.0624694, 0.0872834, 0.137264, 0.238727, 0.445317, 0.866592", \
          "0.0496054, 0.0548947, 0.0647017, 0.0818135, 0.109831, 0.15998, 0.261476, 0.468147, 0.889429", \
          "0.0659639, 0.0728889, 0.0854444, 0.107306, 0.144836, 0.204887, 0.307006, 0.513702, 0.934973", \
          "0.0869739, 0.0966779, 0.114117, 0.143643, 0.191574, 0.270947, 0.396276, 0.604732, 1.02605", \
          "0.112217, 0.125789, 0.150267, 0.191735, 0.258115, 0.360571, 0.525121, 0.782717, 1.20789", \
          "0.126157, 0.142145, 0.170921, 0.219945, 0.298661, 0.419325, 0.605019, 0.9022, 1.35815", \
          "0.140528, 0.159247, 0.193005, 0.250809, 0.343953, 0.487026, 0.70114, 1.03851, 1.56364", \
          "0.154783, 0.176599, 0.216185, 0.284091, 0.394035, 0.563567, 0.816068, 1.19734, 1.803", \
          "0.168075, 0.193545, 0.239635, 0.319204, 0.448394, 0.648772, 0.948261, 1.38868, 2.07618" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0306747, 0.0350875, 0.0438877, 0.0616358, 0.0976023, 0.170826, 0.320097, 0.624544, 1.24563", \
          "0.0331979, 0.0376807, 0.0465921, 0.0644399, 0.100476, 0.173762, 0.323056, 0.627518, 1.24857", \
          "0.0378723, 0.0424082, 0.0514187, 0.0694123, 0.105591, 0.17895, 0.3283, 0.632814, 1.25393", \
          "0.0459558, 0.051011, 0.0603558, 0.0784728, 0.114825, 0.188351, 0.337777, 0.642344, 1.26349", \
          "0.0573228, 0.0633066, 0.0746202, 0.095335, 0.132619, 0.206407, 0.356014, 0.660772, 1.28197", \
          "0.0743674, 0.0818486, 0.0954582, 0.120204, 0.164367, 0.241774, 0.391885, 0.696814, 1.31823", \
          "0.0968389, 0.107503, 0.126295, 0.157962, 0.211017, 0.303312, 0.462639, 0.768377, 1.39014", \
          "0.124535, 0.140147, 0.167323, 0.212049, 0.282437, 0.394184, 0.584296, 0.910024, 1.53335", \
          "0.141629, 0.160157, 0.192613, 0.245877, 0.329134, 0.457198, 0.664922, 1.02021, 1.65111", \
          "0.162537, 0.18426, 0.222379, 0.285489, 0.384195, 0.533707, 0.76461, 1.153, 1.81653", \
          "0.188095, 0.213451, 0.258105, 0.332171, 0.448682, 0.624875, 0.889837, 1.31419, 2.03748", \
          "0.21869, 0.248273, 0.300558, 0.387487, 0.524698, 0.732629, 1.04184, 1.51364, 2.304" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0182783, 0.0224845, 0.0310235, 0.048381, 0.08377, 0.156019, 0.303003, 0.603277, 1.21553", \
          "0.0182692, 0.0224864, 0.0310267, 0.0483854, 0.0837952, 0.155884, 0.303267, 0.602773, 1.21502", \
          "0.019463, 0.0232556, 0.0312941, 0.0483971, 0.0837741, 0.155959, 0.303096, 0.603273, 1.21438", \
          "0.0250833, 0.028672, 0.0356709, 0.0507729, 0.0840694, 0.156015, 0.303169, 0.603284, 1.21546", \
          "0.032803, 0.0375655, 0.0464901, 0.0619474, 0.0915339, 0.157525, 0.303182, 0.603087, 1.21482", \
          "0.045893, 0.0512435, 0.0616867, 0.0810723, 0.114897, 0.17458, 0.307336, 0.603261, 1.21512", \
          "0.0678226, 0.0751034, 0.0878707, 0.110039, 0.150576, 0.221224, 0.343039, 0.612397, 1.21543", \
          "0.101462, 0.111865, 0.130036, 0.159771, 0.207464, 0.290629, 0.436091, 0.684732, 1.23334", \
          "0.124477, 0.136945, 0.158691, 0.194171, 0.249812, 0.339089, 0.498421, 0.762568, 1.28234", \
          "0.153202, 0.168099, 0.194272, 0.236862, 0.302826, 0.403793, 0.573956, 0.870791, 1.37765", \
          "0.189249, 0.207459, 0.238509, 0.289508, 0.368292, 0.486215, 0.670145, 0.995579, 1.53357", \
          "0.235286, 0.256907, 0.294295, 0.355056, 0.449206, 0.589495, 0.79894, 1.14587, 1.74971" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195546, 0.025229, 0.0367642, 0.0602568, 0.108066, 0.205646, 0.404591, 0.810532, 1.63936", \
          "0.0195446, 0.0252218, 0.0367945, 0.0602275, 0.108098, 0.205565, 0.40456, 0.810913, 1.63893", \
          "0.0195842, 0.0252276, 0.036747, 0.0602465, 0.108061, 0.205622, 0.404581, 0.810609, 1.63939", \
          "0.0223523, 0.0274314, 0.0381108, 0.0605446, 0.108098, 0.205561, 0.404667, 0.810635, 1.63925", \
          "0.0271829, 0.0331462, 0.0446416, 0.0658183, 0.110376, 0.205618, 0.404693, 0.810619, 1.63947", \
          "0.0360733, 0.0423173, 0.0546884, 0.0787186, 0.123104, 0.212391, 0.405053, 0.81096, 1.63892", \
          "0.0546662, 0.0617679, 0.075077, 0.0997499, 0.148315, 0.239821, 0.420294, 0.811838, 1.63915", \
          "0.0883441, 0.0971618, 0.113245, 0.141746, 0.192073, 0.290181, 0.476257, 0.843194, 1.64097", \
          "0.11286, 0.122948, 0.1414, 0.173246, 0.227986, 0.327146, 0.521172, 0.88625, 1.65876", \
          "0.143075, 0.154852, 0.17659, 0.213386, 0.274902, 0.378754, 0.577573, 0.956116, 1.70461", \
          "0.179945, 0.193901, 0.219775, 0.263452, 0.334318, 0.449314, 0.651928, 1.04611, 1.78977", \
          "0.226237, 0.243046, 0.273438, 0.325622, 0.409286, 0.540336, 0.75491, 1.15902, 1.93025" \
          );
        }
      }
    }
  }
}
