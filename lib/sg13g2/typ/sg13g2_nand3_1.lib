/* sg13g2_nand3_1 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : f6f6c5104acd7375e07653f4f0f8f0413cabb8f1a55a1ed055fa5313ec8a976f
 */
library (opal_ring_sg13g2_nand3_1_typ) {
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
  cell (sg13g2_nand3_1) {
    area : 9.072;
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
      capacitance : 0.00308169;
      rise_capacitance : 0.00266919;
      fall_capacitance : 0.00308169;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00295754;
      rise_capacitance : 0.00289865;
      fall_capacitance : 0.00295754;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00309068;
      rise_capacitance : 0.00309068;
      fall_capacitance : 0.00288248;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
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
          "0.0201546, 0.023207, 0.0292699, 0.0413661, 0.0658157, 0.115494, 0.216733, 0.423203, 0.844383", \
          "0.0227931, 0.0259035, 0.0320371, 0.0442284, 0.0687535, 0.118459, 0.219723, 0.426208, 0.84741", \
          "0.0282305, 0.0313407, 0.0375292, 0.0498299, 0.0744514, 0.124257, 0.225559, 0.432057, 0.853177", \
          "0.035959, 0.0402939, 0.0480296, 0.0609806, 0.0857324, 0.13562, 0.237015, 0.443566, 0.864727", \
          "0.0461921, 0.0516908, 0.061882, 0.0795776, 0.108205, 0.158296, 0.259787, 0.466372, 0.887549", \
          "0.0604108, 0.0679102, 0.0811464, 0.103743, 0.142112, 0.202971, 0.305239, 0.511929, 0.933197", \
          "0.0778977, 0.0884268, 0.107076, 0.138069, 0.187339, 0.267823, 0.394152, 0.602865, 1.02422", \
          "0.0975068, 0.112275, 0.138564, 0.182354, 0.251166, 0.355724, 0.521655, 0.780432, 1.20589", \
          "0.107197, 0.124683, 0.155738, 0.207713, 0.289558, 0.413009, 0.600628, 0.899271, 1.35608", \
          "0.115906, 0.136467, 0.173165, 0.234615, 0.331821, 0.478674, 0.695656, 1.03474, 1.56121", \
          "0.12244, 0.146565, 0.189707, 0.262376, 0.37759, 0.552135, 0.808668, 1.19243, 1.7999", \
          "0.124888, 0.153214, 0.20386, 0.289369, 0.425547, 0.632746, 0.937838, 1.38228, 2.07197" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0411791, 0.0476421, 0.0605807, 0.0865781, 0.139208, 0.246251, 0.464402, 0.909328, 1.817", \
          "0.0424087, 0.0489928, 0.0621012, 0.0882867, 0.141084, 0.248233, 0.46645, 0.911409, 1.81908", \
          "0.0457505, 0.0524112, 0.0656804, 0.0921115, 0.145148, 0.252485, 0.470798, 0.915852, 1.82352", \
          "0.0540076, 0.0605113, 0.073767, 0.10036, 0.153663, 0.26126, 0.479775, 0.924925, 1.83269", \
          "0.0661584, 0.0745832, 0.0902454, 0.117936, 0.171287, 0.279121, 0.49789, 0.943201, 1.85106", \
          "0.0840652, 0.0940803, 0.113126, 0.147836, 0.207685, 0.31549, 0.53438, 0.979858, 1.88782", \
          "0.109881, 0.123022, 0.146956, 0.188954, 0.263004, 0.388478, 0.608105, 1.05344, 1.96147", \
          "0.145766, 0.163128, 0.194788, 0.249648, 0.341024, 0.495275, 0.754134, 1.20175, 2.10903", \
          "0.168886, 0.18892, 0.225274, 0.288376, 0.392899, 0.563348, 0.851857, 1.32572, 2.23171", \
          "0.196563, 0.219527, 0.261454, 0.333979, 0.454114, 0.647249, 0.964908, 1.49411, 2.40593", \
          "0.229775, 0.25635, 0.304538, 0.388101, 0.526254, 0.74754, 1.09966, 1.68922, 2.65412", \
          "0.269888, 0.300552, 0.356237, 0.452335, 0.611379, 0.865656, 1.26562, 1.91492, 2.99188" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0174926, 0.0216396, 0.0301375, 0.0474442, 0.0827969, 0.154805, 0.301924, 0.601807, 1.2139", \
          "0.0174673, 0.0216577, 0.0301383, 0.0474628, 0.0827588, 0.154781, 0.301731, 0.601482, 1.21381", \
          "0.0190165, 0.0226612, 0.0304753, 0.0474172, 0.0827858, 0.154875, 0.301822, 0.601972, 1.21377", \
          "0.0249526, 0.0285532, 0.0351912, 0.0500056, 0.0831327, 0.154785, 0.301713, 0.601828, 1.21372", \
          "0.0329348, 0.0374722, 0.0461708, 0.0615391, 0.0906066, 0.156466, 0.301671, 0.601406, 1.21286", \
          "0.0471171, 0.0520198, 0.0618129, 0.0807625, 0.114282, 0.173584, 0.30587, 0.60193, 1.21366", \
          "0.0704659, 0.0771909, 0.0892781, 0.110478, 0.150164, 0.220437, 0.342106, 0.611009, 1.214", \
          "0.107173, 0.116598, 0.13358, 0.161996, 0.208336, 0.29047, 0.435329, 0.683399, 1.23154", \
          "0.132907, 0.144299, 0.164298, 0.197924, 0.251724, 0.339454, 0.497937, 0.761758, 1.28117", \
          "0.165807, 0.179183, 0.203083, 0.24295, 0.306354, 0.40532, 0.573526, 0.86951, 1.37614", \
          "0.207437, 0.223669, 0.252078, 0.299628, 0.374854, 0.489655, 0.670787, 0.994908, 1.53227", \
          "0.261382, 0.28052, 0.314588, 0.371244, 0.460612, 0.596181, 0.801735, 1.14589, 1.74848" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361645, 0.0444104, 0.0611311, 0.0952658, 0.164697, 0.306454, 0.595483, 1.18496, 2.38754", \
          "0.0361535, 0.0444036, 0.0611562, 0.0952354, 0.16471, 0.306457, 0.59549, 1.18508, 2.38779", \
          "0.0360853, 0.0443867, 0.061141, 0.0952297, 0.164747, 0.30644, 0.595469, 1.18511, 2.38787", \
          "0.0389709, 0.0462682, 0.0617887, 0.0951889, 0.164761, 0.30638, 0.595492, 1.1851, 2.38738", \
          "0.0477407, 0.0558829, 0.0701992, 0.100046, 0.165389, 0.306437, 0.595435, 1.18509, 2.38777", \
          "0.0600612, 0.0691341, 0.0865771, 0.11908, 0.178717, 0.309392, 0.595426, 1.18484, 2.38782", \
          "0.0823968, 0.0926229, 0.111643, 0.148467, 0.216508, 0.338929, 0.603061, 1.18505, 2.38801", \
          "0.118031, 0.13103, 0.155045, 0.197173, 0.273274, 0.413773, 0.664452, 1.20137, 2.38763", \
          "0.143023, 0.158023, 0.185193, 0.232675, 0.314022, 0.463707, 0.730081, 1.24372, 2.38983", \
          "0.174906, 0.192123, 0.223339, 0.277256, 0.368183, 0.525503, 0.813508, 1.325, 2.42035", \
          "0.21587, 0.235736, 0.27149, 0.333324, 0.436297, 0.606383, 0.912666, 1.45583, 2.50445", \
          "0.268766, 0.291851, 0.333215, 0.404073, 0.521593, 0.712652, 1.03576, 1.62318, 2.66603" \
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
          "0.0243119, 0.0273586, 0.0334529, 0.0456618, 0.0702719, 0.120131, 0.221489, 0.428065, 0.849325", \
          "0.0269923, 0.0300728, 0.0362067, 0.0484616, 0.0731106, 0.122984, 0.224362, 0.43091, 0.852199", \
          "0.0324138, 0.0355244, 0.04172, 0.054044, 0.0787466, 0.128651, 0.230077, 0.43668, 0.857884", \
          "0.0418928, 0.0457302, 0.0527301, 0.0652352, 0.0900206, 0.14003, 0.241477, 0.448111, 0.86935", \
          "0.0541194, 0.0591819, 0.0686063, 0.0851996, 0.112571, 0.162733, 0.264238, 0.470921, 0.892124", \
          "0.0715811, 0.0781037, 0.0900748, 0.111504, 0.148424, 0.207722, 0.309752, 0.516479, 0.937781", \
          "0.0943802, 0.103528, 0.120117, 0.1487, 0.195854, 0.274614, 0.399159, 0.607483, 1.0288", \
          "0.121613, 0.13443, 0.157835, 0.198058, 0.263215, 0.364763, 0.528748, 0.785579, 1.21058", \
          "0.136296, 0.151429, 0.179087, 0.226797, 0.304221, 0.423812, 0.608889, 0.90541, 1.36078", \
          "0.151027, 0.168858, 0.201507, 0.257906, 0.34977, 0.491764, 0.705062, 1.04198, 1.56642", \
          "0.164827, 0.185757, 0.2242, 0.290807, 0.39958, 0.568225, 0.819988, 1.20088, 1.80611", \
          "0.176542, 0.201043, 0.245987, 0.324471, 0.452795, 0.652684, 0.951851, 1.39197, 2.07932" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.050852, 0.0571987, 0.0699994, 0.0958921, 0.148445, 0.255444, 0.47358, 0.918495, 1.82614", \
          "0.0527553, 0.0591941, 0.0721127, 0.0981302, 0.150792, 0.257866, 0.476041, 0.920999, 1.82861", \
          "0.0568804, 0.0633937, 0.0764526, 0.102642, 0.155477, 0.262678, 0.48094, 0.92594, 1.83354", \
          "0.0648828, 0.0714253, 0.0845697, 0.110937, 0.163995, 0.271389, 0.489788, 0.934874, 1.84259", \
          "0.0776961, 0.0853385, 0.100011, 0.127121, 0.180421, 0.288124, 0.506749, 0.951982, 1.85978", \
          "0.0963694, 0.10534, 0.122577, 0.154693, 0.212877, 0.321127, 0.54023, 0.985785, 1.8937", \
          "0.123269, 0.135107, 0.156731, 0.195086, 0.263855, 0.385393, 0.606626, 1.05289, 1.96131", \
          "0.158263, 0.174732, 0.204544, 0.255709, 0.340461, 0.484259, 0.734854, 1.18619, 2.09571", \
          "0.18055, 0.199851, 0.234688, 0.294477, 0.392187, 0.550759, 0.823439, 1.29609, 2.20652", \
          "0.208094, 0.230403, 0.270905, 0.340372, 0.453783, 0.634038, 0.930619, 1.44294, 2.36277", \
          "0.242534, 0.268294, 0.314993, 0.395458, 0.527055, 0.734767, 1.06286, 1.6201, 2.58289", \
          "0.284686, 0.3146, 0.368783, 0.461865, 0.614372, 0.854785, 1.22827, 1.83445, 2.87755" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0216773, 0.0258761, 0.0344056, 0.0517845, 0.0871964, 0.159401, 0.306426, 0.606342, 1.21889", \
          "0.0216761, 0.0258718, 0.034405, 0.0517559, 0.0871403, 0.159401, 0.306478, 0.606492, 1.21882", \
          "0.0224337, 0.0263349, 0.0344862, 0.0517983, 0.0871684, 0.159301, 0.306326, 0.606741, 1.21874", \
          "0.0278088, 0.0311796, 0.0383192, 0.0537684, 0.0874309, 0.159407, 0.306461, 0.606408, 1.21874", \
          "0.0364505, 0.0409896, 0.0494919, 0.0644024, 0.0942341, 0.160811, 0.306538, 0.60646, 1.21806", \
          "0.0501102, 0.0553066, 0.0654168, 0.0842947, 0.117482, 0.177217, 0.310296, 0.606559, 1.21872", \
          "0.0739997, 0.080584, 0.0926194, 0.114008, 0.153959, 0.223968, 0.345723, 0.615636, 1.21884", \
          "0.111263, 0.120647, 0.1373, 0.165441, 0.211746, 0.294248, 0.43885, 0.68736, 1.23647", \
          "0.136907, 0.14815, 0.168175, 0.201573, 0.255239, 0.34319, 0.501674, 0.765342, 1.28529", \
          "0.168788, 0.182332, 0.206438, 0.246585, 0.309987, 0.408662, 0.577795, 0.873547, 1.37989", \
          "0.208976, 0.225344, 0.254183, 0.302433, 0.378082, 0.493077, 0.674901, 0.998827, 1.53584", \
          "0.259578, 0.279454, 0.314206, 0.37197, 0.462663, 0.599168, 0.805264, 1.1503, 1.75258" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361794, 0.0443892, 0.0611698, 0.0952685, 0.164739, 0.306403, 0.595335, 1.18509, 2.38772", \
          "0.0362128, 0.0444081, 0.0611694, 0.0952527, 0.164751, 0.306417, 0.595365, 1.18511, 2.38789", \
          "0.0362025, 0.04444, 0.0611632, 0.095232, 0.164758, 0.306378, 0.595382, 1.18507, 2.38794", \
          "0.0372403, 0.0449981, 0.0612851, 0.0952291, 0.164709, 0.306418, 0.595411, 1.18509, 2.38753", \
          "0.0437624, 0.051443, 0.0664307, 0.0980746, 0.164993, 0.306414, 0.595439, 1.18512, 2.38761", \
          "0.0529928, 0.0616553, 0.078609, 0.111304, 0.174111, 0.308588, 0.595404, 1.18498, 2.3879", \
          "0.0727172, 0.0816998, 0.0991331, 0.133939, 0.201205, 0.329345, 0.601333, 1.18506, 2.38801", \
          "0.109229, 0.119859, 0.140015, 0.17696, 0.246923, 0.383977, 0.644902, 1.19795, 2.38754", \
          "0.135769, 0.147748, 0.169908, 0.210389, 0.28303, 0.423434, 0.692544, 1.22864, 2.38995", \
          "0.168675, 0.182276, 0.207707, 0.252989, 0.332258, 0.475675, 0.754478, 1.28687, 2.41308", \
          "0.20884, 0.224742, 0.25441, 0.306473, 0.395218, 0.547332, 0.833407, 1.38186, 2.47453", \
          "0.259186, 0.277649, 0.311951, 0.37242, 0.474145, 0.642714, 0.9373, 1.50625, 2.59094" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0263196, 0.0295517, 0.0359435, 0.0485665, 0.0736332, 0.123918, 0.225679, 0.432509, 0.853999", \
          "0.0289732, 0.0322181, 0.0386247, 0.0512685, 0.0763381, 0.126633, 0.228404, 0.435229, 0.856719", \
          "0.0344696, 0.0377084, 0.0441305, 0.0568003, 0.0819197, 0.132246, 0.233982, 0.440879, 0.862317", \
          "0.0450021, 0.0486879, 0.055399, 0.0680353, 0.0932063, 0.143569, 0.245339, 0.452237, 0.873703", \
          "0.0589378, 0.0638381, 0.0729528, 0.0890187, 0.115825, 0.166308, 0.268132, 0.475044, 0.896468", \
          "0.0786437, 0.0847959, 0.0962528, 0.117184, 0.15327, 0.211554, 0.313704, 0.520606, 0.942093", \
          "0.105491, 0.113922, 0.129524, 0.156749, 0.202698, 0.280281, 0.403487, 0.611717, 1.03311", \
          "0.138723, 0.150574, 0.172315, 0.210409, 0.273113, 0.372557, 0.53503, 0.790271, 1.21502", \
          "0.157461, 0.171312, 0.197073, 0.242088, 0.316419, 0.433185, 0.616273, 0.911059, 1.36528", \
          "0.177165, 0.193427, 0.223691, 0.276916, 0.364981, 0.503234, 0.713577, 1.0487, 1.57133", \
          "0.197176, 0.21636, 0.251809, 0.314323, 0.418487, 0.58246, 0.830352, 1.20878, 1.81202", \
          "0.216778, 0.239057, 0.280544, 0.354027, 0.476522, 0.670626, 0.964659, 1.40106, 2.08634" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0549187, 0.061265, 0.0740691, 0.0999585, 0.152511, 0.259513, 0.477654, 0.922574, 1.83021", \
          "0.0573156, 0.0637422, 0.0766641, 0.102686, 0.155348, 0.262416, 0.4806, 0.925555, 1.83315", \
          "0.061679, 0.0681961, 0.0812577, 0.107447, 0.160288, 0.267487, 0.485746, 0.930745, 1.83834", \
          "0.0695609, 0.0760949, 0.0892328, 0.115599, 0.168659, 0.276063, 0.494461, 0.93954, 1.84725", \
          "0.0823678, 0.0895161, 0.103528, 0.130226, 0.183486, 0.291153, 0.509763, 0.954999, 1.8628", \
          "0.101131, 0.109072, 0.124653, 0.154615, 0.211156, 0.319242, 0.538247, 0.98374, 1.89165", \
          "0.12859, 0.138431, 0.156951, 0.191051, 0.254503, 0.372135, 0.593013, 1.03909, 1.94736", \
          "0.163078, 0.17699, 0.202346, 0.246538, 0.322081, 0.4548, 0.697266, 1.14821, 2.05739", \
          "0.182536, 0.199409, 0.229811, 0.281989, 0.368334, 0.512696, 0.769869, 1.23823, 2.1479", \
          "0.204413, 0.224684, 0.261178, 0.323141, 0.423792, 0.585843, 0.860279, 1.35633, 2.27576", \
          "0.231358, 0.255266, 0.298245, 0.371541, 0.48962, 0.675365, 0.975573, 1.50136, 2.45629", \
          "0.26618, 0.293925, 0.34405, 0.429536, 0.567922, 0.78343, 1.12059, 1.68221, 2.69314" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.025442, 0.0296714, 0.0382502, 0.0556928, 0.0911149, 0.163389, 0.310558, 0.61051, 1.22334", \
          "0.0253841, 0.0296189, 0.0382294, 0.0556579, 0.0911442, 0.163377, 0.310768, 0.610917, 1.22329", \
          "0.0256566, 0.0297085, 0.0381257, 0.055677, 0.0911349, 0.16349, 0.31068, 0.61096, 1.22318", \
          "0.0303107, 0.0338719, 0.041291, 0.0571521, 0.0912417, 0.163401, 0.310736, 0.610466, 1.22322", \
          "0.039646, 0.0441083, 0.0524117, 0.0671144, 0.0975251, 0.164673, 0.310773, 0.610926, 1.22271", \
          "0.0530533, 0.058352, 0.0686132, 0.0875333, 0.120245, 0.180344, 0.314388, 0.610658, 1.22324", \
          "0.0770734, 0.0835025, 0.095435, 0.11707, 0.157306, 0.226792, 0.348751, 0.619702, 1.22316", \
          "0.115129, 0.124234, 0.140532, 0.168318, 0.214533, 0.297763, 0.441958, 0.690929, 1.24085", \
          "0.141053, 0.152012, 0.171731, 0.20476, 0.258189, 0.346548, 0.505219, 0.768408, 1.28891", \
          "0.173127, 0.186434, 0.210007, 0.249809, 0.312928, 0.411579, 0.581191, 0.876989, 1.38372", \
          "0.213232, 0.229032, 0.257485, 0.305312, 0.380943, 0.495782, 0.678228, 1.00211, 1.53893", \
          "0.263312, 0.282333, 0.316664, 0.374108, 0.464832, 0.601742, 0.807758, 1.15394, 1.75615" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0362096, 0.044419, 0.0611706, 0.0952501, 0.164739, 0.306456, 0.595404, 1.18511, 2.38778", \
          "0.0361831, 0.0444175, 0.0611745, 0.095265, 0.164713, 0.306458, 0.59539, 1.18508, 2.38792", \
          "0.036214, 0.0443933, 0.061135, 0.0952471, 0.164737, 0.30646, 0.595469, 1.18501, 2.38795", \
          "0.0364636, 0.0445455, 0.0611929, 0.0952435, 0.164766, 0.306424, 0.595355, 1.18504, 2.38763", \
          "0.0407221, 0.0484398, 0.0641362, 0.0968359, 0.164846, 0.306407, 0.595481, 1.18511, 2.38754", \
          "0.0467568, 0.0553326, 0.07244, 0.105811, 0.171051, 0.308006, 0.595348, 1.18494, 2.38787", \
          "0.0607112, 0.069452, 0.0868336, 0.121655, 0.190249, 0.323089, 0.600414, 1.18518, 2.38796", \
          "0.0919614, 0.101654, 0.120238, 0.155643, 0.224365, 0.362966, 0.633243, 1.19665, 2.38808", \
          "0.117783, 0.128254, 0.148031, 0.184963, 0.254388, 0.392846, 0.668546, 1.22057, 2.39126", \
          "0.153059, 0.164277, 0.185648, 0.224927, 0.297134, 0.435119, 0.714646, 1.26433, 2.41153", \
          "0.197843, 0.210416, 0.234531, 0.277758, 0.355124, 0.49677, 0.77563, 1.33596, 2.46011", \
          "0.251979, 0.266692, 0.294455, 0.344718, 0.431115, 0.581769, 0.861554, 1.42895, 2.54806" \
          );
        }
      }
    }
  }
}
