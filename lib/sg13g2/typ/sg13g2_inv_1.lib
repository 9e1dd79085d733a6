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
      capacitance : 0.00282292;
      rise_capacitance : 0.00282292;
      fall_capacitance : 0.00271051;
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
          "0.0146366, 0.0178551, 0.0240516, 0.0362533, 0.0607477, 0.110466, 0.211665, 0.418282, 0.839507", \
          "0.0168615, 0.0200756, 0.0263139, 0.0386451, 0.0631813, 0.112958, 0.214313, 0.42069, 0.842231", \
          "0.0216334, 0.0248845, 0.0311271, 0.0434808, 0.0681806, 0.118025, 0.219421, 0.425829, 0.84728", \
          "0.0277658, 0.0325539, 0.0406199, 0.0534666, 0.0781732, 0.128152, 0.229654, 0.436313, 0.857387", \
          "0.0360904, 0.0425494, 0.0534988, 0.0713112, 0.0985035, 0.148501, 0.250018, 0.456659, 0.878272", \
          "0.0467637, 0.0558442, 0.0709637, 0.0950817, 0.132881, 0.189386, 0.291107, 0.497811, 0.919062", \
          "0.0597188, 0.0724098, 0.0936644, 0.127336, 0.178687, 0.257074, 0.372986, 0.580038, 1.00151", \
          "0.0746705, 0.0921243, 0.121573, 0.16874, 0.240579, 0.347358, 0.507888, 0.743867, 1.16545", \
          "0.082527, 0.102865, 0.137446, 0.192952, 0.278028, 0.403999, 0.590992, 0.869599, 1.3017", \
          "0.0901836, 0.113891, 0.154222, 0.219366, 0.3198, 0.469144, 0.687987, 1.01455, 1.4931", \
          "0.0972524, 0.124653, 0.171605, 0.247875, 0.366013, 0.542824, 0.800948, 1.18135, 1.74594", \
          "0.102725, 0.134518, 0.189043, 0.277801, 0.416391, 0.625033, 0.930943, 1.37602, 2.03788" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0130235, 0.0155801, 0.0204784, 0.0301594, 0.0496491, 0.089135, 0.169762, 0.334081, 0.669389", \
          "0.0153893, 0.0179634, 0.0229491, 0.0327235, 0.0522743, 0.0918498, 0.172459, 0.336685, 0.672031", \
          "0.0201104, 0.0230303, 0.0280252, 0.0379062, 0.0575423, 0.0971764, 0.177742, 0.342142, 0.677474", \
          "0.026399, 0.0305644, 0.0375451, 0.0483946, 0.0681268, 0.107817, 0.188544, 0.352968, 0.688153", \
          "0.0352567, 0.0409389, 0.050541, 0.0660337, 0.0894574, 0.129214, 0.210026, 0.374472, 0.709807", \
          "0.0472563, 0.0553935, 0.0688755, 0.0901474, 0.123042, 0.171973, 0.253009, 0.417383, 0.752795", \
          "0.0628597, 0.0745066, 0.0938646, 0.124117, 0.169615, 0.238021, 0.338435, 0.503554, 0.838733", \
          "0.0830322, 0.0994127, 0.126865, 0.170165, 0.23508, 0.32983, 0.46998, 0.674511, 1.01077", \
          "0.0951471, 0.114379, 0.14691, 0.198482, 0.27615, 0.38914, 0.553414, 0.796131, 1.15321", \
          "0.108732, 0.131227, 0.169649, 0.230736, 0.323458, 0.458769, 0.653069, 0.938214, 1.35318", \
          "0.123828, 0.150404, 0.195254, 0.267579, 0.377754, 0.539579, 0.771364, 1.10559, 1.59756", \
          "0.140934, 0.171845, 0.224233, 0.30921, 0.439526, 0.632564, 0.910052, 1.30551, 1.88346" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0107651, 0.0149319, 0.0235042, 0.0408553, 0.0761861, 0.148138, 0.295254, 0.595264, 1.20701", \
          "0.0107708, 0.0149378, 0.0234723, 0.0408109, 0.0762255, 0.148315, 0.295439, 0.595612, 1.20776", \
          "0.0127554, 0.0161068, 0.0237361, 0.0408913, 0.0761764, 0.148315, 0.295337, 0.595623, 1.20698", \
          "0.0180906, 0.0218198, 0.0281566, 0.0427577, 0.0762453, 0.148338, 0.295519, 0.595107, 1.20793", \
          "0.0254756, 0.030204, 0.0387907, 0.0528463, 0.0815366, 0.148731, 0.295162, 0.595644, 1.20794", \
          "0.0375259, 0.04372, 0.0543406, 0.0727921, 0.102783, 0.160678, 0.296579, 0.59549, 1.20778", \
          "0.0561422, 0.0647992, 0.0792377, 0.102604, 0.141267, 0.203536, 0.320907, 0.597714, 1.2078", \
          "0.0851413, 0.097216, 0.117627, 0.149829, 0.199646, 0.279633, 0.406752, 0.64657, 1.2119", \
          "0.105933, 0.120046, 0.144224, 0.182356, 0.240377, 0.330411, 0.475858, 0.711531, 1.24065", \
          "0.132543, 0.149005, 0.17752, 0.22253, 0.291349, 0.394868, 0.558681, 0.817783, 1.30785", \
          "0.167042, 0.186411, 0.219809, 0.273219, 0.354548, 0.475765, 0.660082, 0.956231, 1.43691", \
          "0.213197, 0.235002, 0.274068, 0.336958, 0.433136, 0.576271, 0.788568, 1.12199, 1.64675" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00788861, 0.0109903, 0.0172861, 0.0302394, 0.0565273, 0.110194, 0.219406, 0.442837, 0.897352", \
          "0.0078904, 0.0109746, 0.0172809, 0.0302128, 0.0565337, 0.110048, 0.219448, 0.442767, 0.897891", \
          "0.00996359, 0.0123089, 0.0177581, 0.0301805, 0.0564959, 0.110177, 0.219369, 0.442435, 0.897727", \
          "0.0145529, 0.0175074, 0.0223942, 0.0326189, 0.0568255, 0.110208, 0.219673, 0.442495, 0.898003", \
          "0.0214585, 0.0252175, 0.0319711, 0.0431878, 0.0632211, 0.111371, 0.219584, 0.442592, 0.897582", \
          "0.0329484, 0.0379408, 0.0465395, 0.0611539, 0.0848843, 0.125404, 0.222351, 0.442236, 0.897749", \
          "0.0513161, 0.0585706, 0.0704045, 0.0893011, 0.119991, 0.169085, 0.251528, 0.448697, 0.89763", \
          "0.0802898, 0.0909183, 0.108203, 0.134895, 0.175245, 0.238857, 0.339158, 0.507613, 0.910325", \
          "0.100937, 0.113774, 0.134619, 0.166758, 0.214646, 0.286549, 0.401924, 0.577627, 0.947276", \
          "0.127813, 0.14318, 0.168128, 0.206872, 0.264187, 0.348133, 0.478514, 0.682788, 1.02667", \
          "0.162766, 0.181032, 0.210828, 0.257403, 0.326526, 0.426228, 0.573457, 0.808437, 1.16512", \
          "0.209038, 0.230271, 0.266072, 0.321572, 0.4046, 0.524305, 0.696607, 0.961305, 1.37581" \
          );
        }
      }
    }
  }
}
