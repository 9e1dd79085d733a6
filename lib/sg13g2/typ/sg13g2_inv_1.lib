/* sg13g2_inv_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_inv_1_typ) {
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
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
      capacitance : 0.00283246;
      rise_capacitance : 0.00283246;
      fall_capacitance : 0.00272442;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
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
          "0.014924, 0.0181395, 0.024319, 0.036546, 0.0610139, 0.110736, 0.21203, 0.418552, 0.839917", \
          "0.0174358, 0.0206349, 0.0268788, 0.0391783, 0.0637606, 0.113527, 0.214764, 0.421299, 0.842394", \
          "0.0220288, 0.0258828, 0.0322446, 0.0446115, 0.069312, 0.119156, 0.220546, 0.427128, 0.848221", \
          "0.0277557, 0.0327809, 0.0415249, 0.0556793, 0.0804275, 0.130429, 0.231783, 0.438351, 0.859659", \
          "0.0360904, 0.0425494, 0.0535863, 0.0725099, 0.102652, 0.153016, 0.254501, 0.461289, 0.882516", \
          "0.0467637, 0.0558442, 0.0709637, 0.0951025, 0.134758, 0.197257, 0.299994, 0.50674, 0.928113", \
          "0.0597188, 0.0724098, 0.0936644, 0.127336, 0.178687, 0.260435, 0.388409, 0.597749, 1.01886", \
          "0.0746739, 0.0921208, 0.121573, 0.16874, 0.240579, 0.347356, 0.51443, 0.774788, 1.20077", \
          "0.0825422, 0.102859, 0.137451, 0.192952, 0.278028, 0.403999, 0.592971, 0.892843, 1.35093", \
          "0.0902473, 0.113883, 0.154252, 0.219366, 0.3198, 0.469144, 0.687987, 1.02787, 1.55578", \
          "0.0971967, 0.124739, 0.171573, 0.247902, 0.366013, 0.542824, 0.800948, 1.18554, 1.79378", \
          "0.102741, 0.13442, 0.189007, 0.277853, 0.416331, 0.625033, 0.930943, 1.37602, 2.06583" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0133227, 0.0158779, 0.0207761, 0.0304523, 0.0499187, 0.0894746, 0.170043, 0.334339, 0.669349", \
          "0.0159773, 0.0185604, 0.0235378, 0.033324, 0.052824, 0.0923727, 0.173024, 0.337395, 0.67248", \
          "0.0204916, 0.0237913, 0.0292122, 0.0390442, 0.0586841, 0.0983276, 0.178976, 0.343341, 0.678501", \
          "0.0263972, 0.0307452, 0.038304, 0.0504973, 0.0704355, 0.110156, 0.190832, 0.355285, 0.690184", \
          "0.0352567, 0.0409389, 0.0505868, 0.0669566, 0.0929307, 0.133928, 0.214648, 0.379044, 0.714305", \
          "0.0472563, 0.0553935, 0.0688755, 0.0901426, 0.124429, 0.178414, 0.262326, 0.426713, 0.762", \
          "0.0628597, 0.0745066, 0.0938646, 0.124117, 0.169615, 0.240391, 0.350965, 0.522117, 0.857203", \
          "0.083014, 0.0994098, 0.126865, 0.170165, 0.23508, 0.32983, 0.474506, 0.699662, 1.04783", \
          "0.095134, 0.114351, 0.146897, 0.198482, 0.27615, 0.38914, 0.554434, 0.813855, 1.20536", \
          "0.108716, 0.131234, 0.169573, 0.230741, 0.323458, 0.458769, 0.653069, 0.94744, 1.40426", \
          "0.123818, 0.150445, 0.19527, 0.267517, 0.377754, 0.539579, 0.771364, 1.1077, 1.63418", \
          "0.140837, 0.171774, 0.224244, 0.309085, 0.439513, 0.632564, 0.910052, 1.30551, 1.90296" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0107883, 0.0149698, 0.0234707, 0.0408181, 0.076186, 0.148293, 0.295462, 0.595333, 1.20774", \
          "0.0109449, 0.0149581, 0.0234804, 0.0408869, 0.0762033, 0.148299, 0.295313, 0.595574, 1.20773", \
          "0.0139503, 0.0171706, 0.0244989, 0.0408616, 0.0761085, 0.148312, 0.295507, 0.595473, 1.20796", \
          "0.0184293, 0.0227652, 0.0303343, 0.0445924, 0.0769351, 0.148178, 0.295316, 0.59564, 1.208", \
          "0.025407, 0.0303134, 0.0397827, 0.0565467, 0.0855631, 0.150448, 0.29524, 0.595263, 1.20744", \
          "0.0375259, 0.04372, 0.0543173, 0.0741365, 0.109123, 0.168647, 0.300363, 0.595418, 1.20817", \
          "0.0561422, 0.0647992, 0.0792377, 0.102596, 0.143365, 0.215322, 0.337263, 0.605792, 1.20811", \
          "0.0851434, 0.0972127, 0.117627, 0.149829, 0.199646, 0.283342, 0.429961, 0.678816, 1.22724", \
          "0.105922, 0.120092, 0.144209, 0.182356, 0.240377, 0.331, 0.491392, 0.757834, 1.27642", \
          "0.132491, 0.149091, 0.177484, 0.222519, 0.291349, 0.394868, 0.566127, 0.864646, 1.37303", \
          "0.16707, 0.186701, 0.219886, 0.273203, 0.354548, 0.475765, 0.661262, 0.988179, 1.52924", \
          "0.213241, 0.235312, 0.274108, 0.337014, 0.433227, 0.576271, 0.788568, 1.13721, 1.74349" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00788975, 0.0109797, 0.01731, 0.0302372, 0.0564887, 0.110153, 0.21967, 0.442465, 0.897966", \
          "0.00817652, 0.0109969, 0.0172824, 0.0302074, 0.0564984, 0.110186, 0.219647, 0.44267, 0.898169", \
          "0.0110539, 0.0134004, 0.0186095, 0.0304693, 0.0565825, 0.110198, 0.219411, 0.442262, 0.89808", \
          "0.0148772, 0.0183308, 0.0244517, 0.0346067, 0.0578949, 0.110233, 0.219579, 0.442695, 0.897986", \
          "0.021436, 0.0252573, 0.0328015, 0.0460731, 0.0675386, 0.113748, 0.2197, 0.442187, 0.897913", \
          "0.0329484, 0.0379408, 0.0465221, 0.0621142, 0.0898363, 0.134218, 0.227809, 0.442655, 0.897231", \
          "0.0513161, 0.0585706, 0.0704045, 0.0893011, 0.121284, 0.178342, 0.269135, 0.45979, 0.897267", \
          "0.0803066, 0.0909196, 0.108203, 0.134895, 0.175245, 0.241236, 0.357558, 0.541998, 0.930517", \
          "0.101114, 0.113751, 0.134642, 0.166758, 0.214646, 0.286672, 0.413254, 0.624313, 0.989701", \
          "0.127888, 0.14329, 0.168162, 0.206887, 0.264187, 0.348133, 0.482897, 0.719645, 1.09489", \
          "0.162776, 0.181009, 0.210958, 0.257678, 0.326526, 0.426228, 0.573935, 0.83141, 1.25925", \
          "0.209034, 0.230381, 0.266329, 0.321543, 0.404657, 0.524305, 0.696607, 0.970643, 1.45215" \
          );
        }
      }
    }
  }
}
