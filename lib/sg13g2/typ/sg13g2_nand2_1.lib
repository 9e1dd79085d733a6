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
      capacitance : 0.00290294;
      rise_capacitance : 0.00268968;
      fall_capacitance : 0.00290294;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00304852;
      rise_capacitance : 0.00304852;
      fall_capacitance : 0.00280799;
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
          "0.0174336, 0.0205768, 0.0267031, 0.0388619, 0.0633532, 0.113052, 0.214287, 0.420889, 0.842225", \
          "0.0196921, 0.0228706, 0.0290941, 0.0413507, 0.065904, 0.115685, 0.216961, 0.423545, 0.844703", \
          "0.0244858, 0.0276378, 0.0338902, 0.0462821, 0.0709394, 0.120805, 0.222166, 0.428713, 0.849865", \
          "0.0318492, 0.0362129, 0.0437083, 0.0562082, 0.0810281, 0.13099, 0.232438, 0.439014, 0.860422", \
          "0.0413694, 0.0472252, 0.057578, 0.0746713, 0.101253, 0.151371, 0.252941, 0.459662, 0.88103", \
          "0.0539284, 0.0620676, 0.0761315, 0.0993612, 0.136369, 0.192161, 0.293844, 0.50072, 0.922035", \
          "0.0692151, 0.0806681, 0.100502, 0.132731, 0.182986, 0.260591, 0.375759, 0.582722, 1.00404", \
          "0.0864964, 0.10245, 0.130172, 0.175547, 0.245852, 0.351502, 0.511282, 0.746534, 1.16831", \
          "0.0951886, 0.113973, 0.146642, 0.200289, 0.283747, 0.408422, 0.594621, 0.872552, 1.30439", \
          "0.103294, 0.125237, 0.163637, 0.226889, 0.325705, 0.47377, 0.691715, 1.01771, 1.49568", \
          "0.109825, 0.135479, 0.180387, 0.254866, 0.371533, 0.547301, 0.804653, 1.18449, 1.74865", \
          "0.113498, 0.143279, 0.195898, 0.283058, 0.420508, 0.628498, 0.934107, 1.37896, 2.04065" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0257106, 0.0302535, 0.0391913, 0.0570286, 0.0930574, 0.166306, 0.315585, 0.620072, 1.24112", \
          "0.0272752, 0.0318998, 0.0409753, 0.058964, 0.0951086, 0.168453, 0.317774, 0.622229, 1.24339", \
          "0.0311408, 0.0357751, 0.0449623, 0.0631298, 0.0994483, 0.172919, 0.322323, 0.626834, 1.24801", \
          "0.0391738, 0.0444134, 0.0535726, 0.0718127, 0.108337, 0.181984, 0.331516, 0.636135, 1.25721", \
          "0.0499797, 0.0568828, 0.0692166, 0.0899583, 0.126445, 0.200234, 0.34993, 0.654691, 1.27581", \
          "0.0653249, 0.0743637, 0.0904771, 0.117972, 0.16267, 0.237214, 0.386942, 0.691726, 1.31301", \
          "0.0861438, 0.0985448, 0.120275, 0.156629, 0.215611, 0.309281, 0.461514, 0.766192, 1.38738", \
          "0.1144, 0.131231, 0.160864, 0.210333, 0.288996, 0.412516, 0.605404, 0.915661, 1.53634", \
          "0.132217, 0.151766, 0.186305, 0.243965, 0.335838, 0.478202, 0.70003, 1.04031, 1.66008", \
          "0.153005, 0.175789, 0.215975, 0.283216, 0.390446, 0.555862, 0.810131, 1.20381, 1.83547", \
          "0.177504, 0.203991, 0.250757, 0.328926, 0.454003, 0.647053, 0.94054, 1.39315, 2.08473", \
          "0.206579, 0.237018, 0.291403, 0.382404, 0.52809, 0.753506, 1.09467, 1.61361, 2.41308" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0141366, 0.0183207, 0.0267688, 0.0441803, 0.0795499, 0.151496, 0.298609, 0.598423, 1.21117", \
          "0.0141118, 0.0182936, 0.0268367, 0.0441965, 0.079544, 0.151532, 0.298828, 0.598832, 1.21142", \
          "0.0152777, 0.0188578, 0.0268166, 0.0440981, 0.0795575, 0.151519, 0.298845, 0.598977, 1.21076", \
          "0.0209385, 0.0240106, 0.0305327, 0.0455239, 0.0795027, 0.151582, 0.298859, 0.598986, 1.21143", \
          "0.0291804, 0.0335798, 0.0415479, 0.0549586, 0.0842544, 0.151904, 0.298846, 0.59849, 1.21145", \
          "0.0426824, 0.0481657, 0.0580785, 0.0757335, 0.104819, 0.16332, 0.299588, 0.598506, 1.21152", \
          "0.0639565, 0.0713947, 0.084476, 0.106598, 0.144425, 0.205564, 0.323703, 0.601464, 1.21122", \
          "0.097074, 0.107647, 0.125975, 0.156108, 0.204166, 0.282944, 0.409087, 0.649923, 1.21494", \
          "0.120397, 0.132931, 0.154752, 0.190507, 0.24624, 0.334449, 0.478809, 0.713408, 1.24266", \
          "0.150288, 0.165112, 0.190959, 0.233194, 0.299213, 0.400329, 0.562446, 0.820034, 1.31086", \
          "0.188324, 0.206136, 0.236821, 0.287024, 0.365179, 0.483009, 0.664964, 0.959178, 1.4381", \
          "0.238339, 0.258909, 0.295337, 0.354806, 0.447422, 0.586829, 0.79552, 1.12616, 1.64963" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195423, 0.0252317, 0.0367912, 0.0602431, 0.108047, 0.205679, 0.404672, 0.810663, 1.6392", \
          "0.0195583, 0.0252502, 0.0367761, 0.0602022, 0.108098, 0.205559, 0.404606, 0.810741, 1.6395", \
          "0.0195417, 0.0252133, 0.0367975, 0.0602667, 0.108103, 0.205641, 0.404606, 0.81071, 1.63949", \
          "0.0238551, 0.028357, 0.038283, 0.0602707, 0.108024, 0.205564, 0.404771, 0.810851, 1.63874", \
          "0.0322329, 0.0378019, 0.0476639, 0.0664131, 0.109466, 0.205714, 0.404583, 0.810498, 1.63906", \
          "0.0450383, 0.0517509, 0.0641535, 0.0860874, 0.124151, 0.21003, 0.404719, 0.810976, 1.63878", \
          "0.0657189, 0.0744269, 0.0898213, 0.116743, 0.163182, 0.241402, 0.414761, 0.810956, 1.63891", \
          "0.0982449, 0.110088, 0.130687, 0.165216, 0.222388, 0.318834, 0.479046, 0.831623, 1.63952", \
          "0.121228, 0.135055, 0.159191, 0.199196, 0.263954, 0.370903, 0.547559, 0.876301, 1.64455", \
          "0.15062, 0.166796, 0.195052, 0.241859, 0.316408, 0.435372, 0.633392, 0.960445, 1.67987", \
          "0.188768, 0.207483, 0.240659, 0.295156, 0.381755, 0.517374, 0.737063, 1.09692, 1.76908", \
          "0.238587, 0.260715, 0.298935, 0.363084, 0.464101, 0.620402, 0.865188, 1.26925, 1.93539" \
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
          "0.0212863, 0.0243743, 0.0305151, 0.0427699, 0.0673878, 0.117264, 0.218616, 0.425195, 0.846346", \
          "0.0235932, 0.0267163, 0.0328993, 0.0451958, 0.0698551, 0.119734, 0.221124, 0.42767, 0.848958", \
          "0.0284236, 0.0315711, 0.0378075, 0.0501637, 0.074876, 0.124795, 0.226233, 0.432794, 0.854018", \
          "0.0375125, 0.0412483, 0.0478176, 0.0602412, 0.0850392, 0.135031, 0.236483, 0.443099, 0.864344", \
          "0.0495786, 0.0547236, 0.0639983, 0.0797271, 0.105446, 0.155504, 0.257032, 0.463647, 0.884899", \
          "0.0659468, 0.0728943, 0.0854428, 0.106955, 0.142126, 0.196529, 0.298128, 0.504804, 0.926082", \
          "0.0869649, 0.0966833, 0.114126, 0.143645, 0.191441, 0.266794, 0.38022, 0.587072, 1.00833", \
          "0.112231, 0.125802, 0.150277, 0.191741, 0.258122, 0.360525, 0.517803, 0.751153, 1.17263", \
          "0.126209, 0.142164, 0.170927, 0.219957, 0.298667, 0.41934, 0.602518, 0.878039, 1.30855", \
          "0.140539, 0.159291, 0.193084, 0.250808, 0.34396, 0.487038, 0.701151, 1.0244, 1.50037", \
          "0.154831, 0.176622, 0.216226, 0.284118, 0.394048, 0.563571, 0.816101, 1.19271, 1.75427", \
          "0.168075, 0.193589, 0.239701, 0.319229, 0.448407, 0.648788, 0.948285, 1.38873, 2.04754" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0303923, 0.0347838, 0.0435905, 0.0613385, 0.0973087, 0.170527, 0.319799, 0.624233, 1.24536", \
          "0.0326536, 0.037134, 0.0460385, 0.0638824, 0.099943, 0.173193, 0.322492, 0.626928, 1.24809", \
          "0.0371018, 0.0416281, 0.0506533, 0.0686349, 0.104818, 0.17818, 0.327524, 0.632046, 1.25303", \
          "0.0453768, 0.049967, 0.0590375, 0.0771417, 0.113485, 0.186993, 0.336445, 0.640976, 1.26215", \
          "0.0572815, 0.0630966, 0.073947, 0.093493, 0.130041, 0.203755, 0.3534, 0.658023, 1.27921", \
          "0.0743639, 0.0818553, 0.0954715, 0.119706, 0.161827, 0.236696, 0.386617, 0.691553, 1.31292", \
          "0.0968373, 0.107502, 0.126294, 0.157961, 0.210641, 0.299128, 0.452576, 0.758028, 1.37963", \
          "0.12454, 0.140145, 0.167322, 0.212048, 0.282435, 0.393801, 0.576639, 0.890015, 1.51256", \
          "0.14164, 0.160162, 0.192613, 0.245876, 0.329134, 0.457198, 0.661257, 0.998484, 1.62221", \
          "0.162544, 0.184292, 0.222411, 0.2855, 0.384194, 0.533707, 0.764065, 1.13797, 1.77654", \
          "0.18811, 0.213479, 0.258148, 0.332195, 0.448682, 0.624875, 0.889849, 1.30716, 1.99352", \
          "0.21871, 0.2483, 0.300612, 0.387562, 0.524656, 0.732626, 1.04185, 1.51274, 2.27344" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0182757, 0.0224699, 0.0310254, 0.04839, 0.0837874, 0.156019, 0.303043, 0.602964, 1.2149", \
          "0.0182805, 0.0224877, 0.0310246, 0.0483807, 0.0838059, 0.156028, 0.302979, 0.603308, 1.21551", \
          "0.018681, 0.0226443, 0.0310353, 0.0484188, 0.0838341, 0.155882, 0.303021, 0.603278, 1.2143", \
          "0.0232604, 0.0265595, 0.033671, 0.0493427, 0.0837825, 0.155997, 0.303095, 0.603241, 1.21545", \
          "0.0322743, 0.0365109, 0.0442508, 0.0577865, 0.087946, 0.156148, 0.303259, 0.60323, 1.21518", \
          "0.0459015, 0.0512364, 0.061193, 0.0786671, 0.107395, 0.166806, 0.304117, 0.603235, 1.21486", \
          "0.0678115, 0.0750744, 0.0878726, 0.109909, 0.14752, 0.208105, 0.327205, 0.605609, 1.21544", \
          "0.101484, 0.111879, 0.13001, 0.15978, 0.207487, 0.286076, 0.411346, 0.65248, 1.21993", \
          "0.124519, 0.137061, 0.158688, 0.194183, 0.249814, 0.33811, 0.481848, 0.71669, 1.24672", \
          "0.153154, 0.168109, 0.19426, 0.236866, 0.302829, 0.403752, 0.56562, 0.82173, 1.31486", \
          "0.189321, 0.207368, 0.23849, 0.289436, 0.368288, 0.486223, 0.668459, 0.961959, 1.44146", \
          "0.235346, 0.256872, 0.294393, 0.35516, 0.449016, 0.58949, 0.798942, 1.12872, 1.65054" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195642, 0.0252179, 0.0367389, 0.0602426, 0.108022, 0.205557, 0.404687, 0.810621, 1.63949", \
          "0.0195521, 0.0252251, 0.0367445, 0.0602336, 0.108044, 0.205683, 0.404773, 0.81083, 1.63944", \
          "0.0195289, 0.0251978, 0.0367659, 0.0602062, 0.108037, 0.205636, 0.404621, 0.810853, 1.63871", \
          "0.0210593, 0.0262906, 0.0372159, 0.0602491, 0.108075, 0.205667, 0.404581, 0.810755, 1.63945", \
          "0.0266578, 0.0321892, 0.042562, 0.0635881, 0.108778, 0.205717, 0.404794, 0.810932, 1.63923", \
          "0.0360767, 0.0422568, 0.0541208, 0.0764768, 0.118213, 0.208742, 0.40466, 0.810686, 1.63952", \
          "0.0546845, 0.0617891, 0.0750838, 0.0995472, 0.145385, 0.230062, 0.412309, 0.810683, 1.63896", \
          "0.0883308, 0.0971835, 0.113247, 0.141744, 0.192058, 0.285417, 0.457688, 0.82767, 1.6393", \
          "0.112875, 0.122987, 0.14139, 0.173247, 0.227987, 0.325692, 0.506145, 0.859775, 1.64546", \
          "0.142978, 0.154833, 0.176513, 0.213345, 0.274905, 0.378769, 0.56874, 0.919453, 1.67285", \
          "0.179989, 0.194064, 0.219711, 0.263495, 0.334318, 0.449314, 0.649128, 1.01643, 1.73721", \
          "0.226316, 0.24276, 0.273492, 0.32558, 0.409063, 0.540337, 0.754924, 1.14218, 1.85628" \
          );
        }
      }
    }
  }
}
