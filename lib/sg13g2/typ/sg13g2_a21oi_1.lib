/* sg13g2_a21oi_1 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 5c2f8e12d407e3469704f5f62d34e7abce19492c5b3655c2e9017575e9057d8f
 */
library (opal_ring_sg13g2_a21oi_1_typ) {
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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00299824;
      rise_capacitance : 0.00275893;
      fall_capacitance : 0.00299824;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00318317;
      rise_capacitance : 0.00318317;
      fall_capacitance : 0.00298692;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331515;
      rise_capacitance : 0.00331515;
      fall_capacitance : 0.00271148;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.041358, 0.0476859, 0.0602417, 0.085459, 0.136407, 0.23997, 0.450899, 0.880933, 1.75779", \
          "0.0437089, 0.0501467, 0.0628733, 0.0882376, 0.13932, 0.242951, 0.453935, 0.883941, 1.76101", \
          "0.0481577, 0.0546552, 0.0675468, 0.0931268, 0.144428, 0.248251, 0.459299, 0.889438, 1.76649", \
          "0.0562059, 0.0628003, 0.0757408, 0.101515, 0.153085, 0.25714, 0.468378, 0.898649, 1.77578", \
          "0.0669528, 0.0747794, 0.0896447, 0.116953, 0.16877, 0.273157, 0.484684, 0.915103, 1.79235", \
          "0.0824315, 0.0916367, 0.108749, 0.140504, 0.198106, 0.303594, 0.515593, 0.94631, 1.82382", \
          "0.101751, 0.114152, 0.136313, 0.174492, 0.241223, 0.360495, 0.575939, 1.00746, 1.88534", \
          "0.123264, 0.14057, 0.171089, 0.222146, 0.305194, 0.443997, 0.68869, 1.12792, 2.00715", \
          "0.13517, 0.155478, 0.191266, 0.25092, 0.346667, 0.500378, 0.763718, 1.22696, 2.10732", \
          "0.148104, 0.17189, 0.213667, 0.283312, 0.394488, 0.569152, 0.854334, 1.35352, 2.24831", \
          "0.162185, 0.18981, 0.238527, 0.319659, 0.44898, 0.650139, 0.966817, 1.50371, 2.44647", \
          "0.176609, 0.208639, 0.265298, 0.36001, 0.51064, 0.743811, 1.10363, 1.68537, 2.70088" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0345071, 0.0392613, 0.0486282, 0.0670943, 0.103831, 0.177736, 0.327535, 0.632334, 1.25359", \
          "0.0365387, 0.0413259, 0.0507323, 0.0692357, 0.106, 0.179916, 0.329731, 0.634532, 1.25585", \
          "0.0410446, 0.045878, 0.0553556, 0.0739384, 0.110768, 0.184726, 0.334566, 0.639377, 1.2607", \
          "0.0506689, 0.0556208, 0.0650761, 0.0837459, 0.120681, 0.194723, 0.344609, 0.649447, 1.27078", \
          "0.0646359, 0.0710912, 0.0829712, 0.103782, 0.140886, 0.215009, 0.364941, 0.669838, 1.29119", \
          "0.0845344, 0.0923623, 0.107156, 0.133879, 0.179563, 0.255956, 0.405879, 0.710746, 1.33206", \
          "0.113291, 0.123673, 0.142618, 0.175779, 0.233252, 0.330323, 0.488163, 0.792816, 1.41399", \
          "0.152118, 0.166138, 0.191847, 0.236439, 0.310307, 0.431463, 0.633453, 0.95757, 1.57801", \
          "0.176077, 0.192443, 0.22236, 0.274457, 0.360462, 0.497725, 0.7238, 1.09029, 1.71412", \
          "0.203737, 0.222732, 0.257648, 0.318382, 0.418832, 0.5781, 0.830261, 1.24544, 1.9072", \
          "0.235688, 0.257778, 0.29833, 0.36921, 0.486463, 0.672419, 0.960194, 1.42418, 2.17254", \
          "0.272517, 0.298247, 0.345477, 0.427873, 0.564761, 0.781996, 1.11643, 1.63519, 2.48251" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0294541, 0.0378331, 0.0549174, 0.0896577, 0.160421, 0.30476, 0.599203, 1.19984, 2.42515", \
          "0.0294644, 0.0378549, 0.054915, 0.0896517, 0.160381, 0.304785, 0.599192, 1.19968, 2.42477", \
          "0.0295126, 0.0378794, 0.054923, 0.0896492, 0.160435, 0.304715, 0.599218, 1.19967, 2.4249", \
          "0.0315068, 0.0392331, 0.0553997, 0.0896459, 0.160453, 0.30479, 0.599227, 1.19986, 2.42465", \
          "0.0376706, 0.0457858, 0.0612435, 0.0932356, 0.161183, 0.304794, 0.599207, 1.19979, 2.42489", \
          "0.0469489, 0.055392, 0.0725202, 0.106077, 0.170781, 0.307776, 0.599163, 1.19962, 2.42482", \
          "0.0672766, 0.0759195, 0.0930317, 0.127534, 0.196454, 0.328916, 0.606847, 1.19988, 2.42507", \
          "0.103799, 0.113975, 0.133258, 0.169897, 0.239982, 0.380193, 0.650613, 1.2161, 2.42518", \
          "0.130357, 0.141522, 0.16302, 0.202519, 0.275514, 0.417082, 0.695705, 1.24779, 2.42968", \
          "0.163614, 0.176276, 0.200285, 0.244409, 0.322957, 0.467398, 0.75317, 1.30442, 2.45823", \
          "0.204799, 0.219234, 0.246803, 0.296886, 0.384129, 0.537394, 0.827016, 1.39477, 2.5216", \
          "0.255803, 0.272795, 0.304495, 0.362602, 0.461441, 0.629052, 0.926772, 1.50974, 2.63376" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289737, 0.0346908, 0.0463078, 0.0698972, 0.117902, 0.215649, 0.414892, 0.820957, 1.64913", \
          "0.0289607, 0.0346936, 0.0463077, 0.0699034, 0.117903, 0.215673, 0.414903, 0.820984, 1.64912", \
          "0.0288146, 0.0346141, 0.0462882, 0.0698941, 0.117889, 0.215659, 0.414909, 0.821005, 1.64913", \
          "0.0320839, 0.0371247, 0.0477139, 0.0701785, 0.11791, 0.215674, 0.414856, 0.821009, 1.64913", \
          "0.0406622, 0.0465032, 0.0571948, 0.0771007, 0.120491, 0.215693, 0.414874, 0.821012, 1.64915", \
          "0.0528841, 0.0597737, 0.072869, 0.096763, 0.138297, 0.223875, 0.415009, 0.821011, 1.64909", \
          "0.0750458, 0.0831144, 0.0978139, 0.125369, 0.175926, 0.262797, 0.434617, 0.821494, 1.64908", \
          "0.110982, 0.121889, 0.141313, 0.174446, 0.231374, 0.33579, 0.514768, 0.863002, 1.64989", \
          "0.135816, 0.148827, 0.171709, 0.210143, 0.273245, 0.383569, 0.581216, 0.923816, 1.67138", \
          "0.166951, 0.182403, 0.209516, 0.254702, 0.327341, 0.445405, 0.658745, 1.02461, 1.73362", \
          "0.205949, 0.224493, 0.25686, 0.31046, 0.395227, 0.528482, 0.75397, 1.15706, 1.85545", \
          "0.255582, 0.277646, 0.316458, 0.380094, 0.480303, 0.634178, 0.877095, 1.31213, 2.05648" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0497797, 0.0560866, 0.0687286, 0.094109, 0.14531, 0.249121, 0.460246, 0.890394, 1.76736", \
          "0.0522782, 0.0586204, 0.0713101, 0.0967424, 0.147981, 0.25181, 0.462949, 0.893103, 1.77021", \
          "0.0570457, 0.0634374, 0.0762053, 0.10173, 0.153052, 0.256958, 0.468163, 0.898314, 1.77548", \
          "0.0655571, 0.0719791, 0.0848086, 0.110439, 0.161895, 0.265902, 0.477209, 0.907475, 1.78465", \
          "0.0784962, 0.0858628, 0.0999997, 0.126368, 0.177991, 0.282174, 0.493601, 0.923984, 1.80122", \
          "0.096499, 0.105, 0.121342, 0.152012, 0.208202, 0.313077, 0.524832, 0.955375, 1.83274", \
          "0.121249, 0.132159, 0.152285, 0.188391, 0.253624, 0.371122, 0.585573, 1.01675, 1.89444", \
          "0.151355, 0.166199, 0.19346, 0.240748, 0.320441, 0.45699, 0.699631, 1.13775, 2.01657", \
          "0.168685, 0.186134, 0.217919, 0.272925, 0.364275, 0.514567, 0.775843, 1.23703, 2.11687", \
          "0.188178, 0.208495, 0.245492, 0.309543, 0.415189, 0.585297, 0.867687, 1.36464, 2.2582", \
          "0.210171, 0.233766, 0.276793, 0.35115, 0.473668, 0.668975, 0.981482, 1.51605, 2.45662", \
          "0.234377, 0.261779, 0.311745, 0.398277, 0.540617, 0.766323, 1.12051, 1.699, 2.7121" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0388466, 0.0435845, 0.052931, 0.0713777, 0.1081, 0.181992, 0.33179, 0.636595, 1.25785", \
          "0.0415186, 0.0462683, 0.0556309, 0.0740926, 0.110827, 0.184731, 0.334526, 0.639332, 1.26062", \
          "0.0463954, 0.0511767, 0.0605823, 0.0790855, 0.115852, 0.189775, 0.339587, 0.644398, 1.26568", \
          "0.0554425, 0.0602577, 0.0697071, 0.0883044, 0.125162, 0.199139, 0.348985, 0.653822, 1.27512", \
          "0.0693374, 0.0750978, 0.0859667, 0.10596, 0.143144, 0.217318, 0.367258, 0.67214, 1.29349", \
          "0.0899414, 0.0967295, 0.109678, 0.133591, 0.176453, 0.252892, 0.403261, 0.708299, 1.32972", \
          "0.120062, 0.129079, 0.145584, 0.174776, 0.226075, 0.316489, 0.47419, 0.780083, 1.40189", \
          "0.159625, 0.172405, 0.195663, 0.235648, 0.301598, 0.410361, 0.598129, 0.921754, 1.5451", \
          "0.183532, 0.198781, 0.226464, 0.274098, 0.351646, 0.475083, 0.68024, 1.03289, 1.6627", \
          "0.211284, 0.22927, 0.26211, 0.318619, 0.410527, 0.554156, 0.781307, 1.16703, 1.82807", \
          "0.244265, 0.265278, 0.303703, 0.370462, 0.479243, 0.648463, 0.908179, 1.32962, 2.04995", \
          "0.283124, 0.307699, 0.35275, 0.430982, 0.559471, 0.759533, 1.06232, 1.53017, 2.31776" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379811, 0.0464666, 0.0636337, 0.0985676, 0.169561, 0.314121, 0.60879, 1.20965, 2.43537", \
          "0.0379918, 0.0464697, 0.0636569, 0.0985434, 0.169569, 0.314154, 0.608784, 1.20975, 2.43475", \
          "0.0380046, 0.0464432, 0.0636596, 0.0985367, 0.169546, 0.314119, 0.608748, 1.2096, 2.43487", \
          "0.0390779, 0.0472173, 0.0638018, 0.0985595, 0.169514, 0.314163, 0.60875, 1.20967, 2.4349", \
          "0.045088, 0.0530437, 0.0687258, 0.101478, 0.17008, 0.314173, 0.608766, 1.20977, 2.43484", \
          "0.0541568, 0.0629199, 0.0801835, 0.113722, 0.178938, 0.316856, 0.60886, 1.20966, 2.43474", \
          "0.0733359, 0.0823574, 0.0998387, 0.135115, 0.20429, 0.337257, 0.61597, 1.20978, 2.43511", \
          "0.109316, 0.119715, 0.139479, 0.17644, 0.247453, 0.388282, 0.659005, 1.22543, 2.43544", \
          "0.135048, 0.146808, 0.168815, 0.209006, 0.282238, 0.425154, 0.703757, 1.25719, 2.43998", \
          "0.166804, 0.180314, 0.205347, 0.250337, 0.32952, 0.475017, 0.761719, 1.31318, 2.46803", \
          "0.205604, 0.22139, 0.250473, 0.301923, 0.390309, 0.544391, 0.835213, 1.40302, 2.53097", \
          "0.253314, 0.271835, 0.305908, 0.365752, 0.466459, 0.635582, 0.934227, 1.51835, 2.64314" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289575, 0.0346749, 0.0463099, 0.0699013, 0.117906, 0.215662, 0.414887, 0.820971, 1.64918", \
          "0.028939, 0.0346666, 0.0463042, 0.0699028, 0.117888, 0.215669, 0.414881, 0.820952, 1.64903", \
          "0.0288954, 0.0346487, 0.0462931, 0.0699034, 0.117903, 0.215647, 0.414871, 0.820926, 1.64904", \
          "0.0303409, 0.03579, 0.0469235, 0.0699852, 0.117903, 0.215671, 0.414905, 0.820946, 1.64906", \
          "0.0359776, 0.0416334, 0.0525276, 0.0741078, 0.119507, 0.215689, 0.414886, 0.821035, 1.64911", \
          "0.0445656, 0.0508657, 0.0632773, 0.0869144, 0.131031, 0.221354, 0.415118, 0.820978, 1.64904", \
          "0.0627971, 0.0696061, 0.0825593, 0.107828, 0.156664, 0.247591, 0.429173, 0.821902, 1.64921", \
          "0.0970704, 0.105513, 0.121117, 0.14907, 0.19982, 0.298576, 0.484088, 0.852047, 1.65109", \
          "0.122203, 0.132026, 0.149907, 0.181262, 0.235472, 0.335433, 0.52944, 0.894378, 1.66805", \
          "0.153752, 0.165354, 0.186349, 0.222581, 0.283058, 0.386846, 0.586006, 0.963784, 1.71259", \
          "0.19203, 0.206188, 0.231646, 0.274586, 0.344066, 0.457971, 0.660773, 1.05444, 1.79716", \
          "0.239004, 0.256133, 0.286951, 0.338941, 0.421369, 0.550618, 0.763979, 1.16816, 1.93697" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0248942, 0.0296566, 0.0390101, 0.057573, 0.095017, 0.171025, 0.325835, 0.641602, 1.2858", \
          "0.0267198, 0.0315258, 0.0409805, 0.0597281, 0.0972842, 0.173382, 0.328288, 0.644066, 1.28814", \
          "0.0312176, 0.0359704, 0.0454618, 0.0643311, 0.102064, 0.178287, 0.33329, 0.649158, 1.29317", \
          "0.0385778, 0.0445965, 0.0551901, 0.0740142, 0.111893, 0.188278, 0.343425, 0.659361, 1.30358", \
          "0.048214, 0.0556594, 0.0693416, 0.0929472, 0.132029, 0.208552, 0.363832, 0.679867, 1.32417", \
          "0.0618885, 0.0716159, 0.0887085, 0.118302, 0.168539, 0.249461, 0.404853, 0.720973, 1.36545", \
          "0.0792502, 0.0924465, 0.115563, 0.153984, 0.216698, 0.321134, 0.487189, 0.803396, 1.44784", \
          "0.100925, 0.118647, 0.14994, 0.202019, 0.284823, 0.415381, 0.629689, 0.968531, 1.61266", \
          "0.113462, 0.134038, 0.170244, 0.230762, 0.327245, 0.476632, 0.716247, 1.10099, 1.74942", \
          "0.127134, 0.150947, 0.192887, 0.263045, 0.375278, 0.548803, 0.817037, 1.25391, 1.94281", \
          "0.1419, 0.169253, 0.21776, 0.299006, 0.429392, 0.631406, 0.938895, 1.42736, 2.20877", \
          "0.157365, 0.188921, 0.244789, 0.338938, 0.489901, 0.724964, 1.0822, 1.62932, 2.51676" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0150939, 0.0175765, 0.0224317, 0.0320758, 0.0515245, 0.091048, 0.171599, 0.335882, 0.670995", \
          "0.0178225, 0.0203514, 0.0252865, 0.0350173, 0.0545292, 0.0940971, 0.174665, 0.338967, 0.674088", \
          "0.0229201, 0.0259295, 0.0310236, 0.0408454, 0.0604497, 0.100079, 0.180688, 0.345004, 0.680133", \
          "0.0295223, 0.033608, 0.0407697, 0.0524838, 0.0722579, 0.111965, 0.192633, 0.356976, 0.692111", \
          "0.0392106, 0.04445, 0.0537024, 0.069623, 0.0950545, 0.135749, 0.21645, 0.380829, 0.715999", \
          "0.0526827, 0.0600946, 0.0727764, 0.093369, 0.127224, 0.180638, 0.264176, 0.428487, 0.763635", \
          "0.0702143, 0.0808778, 0.0991224, 0.128285, 0.172931, 0.243215, 0.353337, 0.523964, 0.858867", \
          "0.0922572, 0.107411, 0.133495, 0.175425, 0.23915, 0.333101, 0.477358, 0.702145, 1.04962", \
          "0.104981, 0.122993, 0.153981, 0.204124, 0.280582, 0.392586, 0.557396, 0.816523, 1.2075", \
          "0.118792, 0.140055, 0.176843, 0.236483, 0.327982, 0.46236, 0.656176, 0.950236, 1.4068", \
          "0.133566, 0.158506, 0.20192, 0.272754, 0.381941, 0.543086, 0.774301, 1.11048, 1.63671", \
          "0.148981, 0.178222, 0.229138, 0.312871, 0.442631, 0.635377, 0.91275, 1.30818, 1.90544" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0210296, 0.0272323, 0.0399978, 0.0658712, 0.118657, 0.226358, 0.446007, 0.894096, 1.80809", \
          "0.0210053, 0.0272479, 0.0399692, 0.06589, 0.118675, 0.226363, 0.445958, 0.893817, 1.80826", \
          "0.0220167, 0.0276903, 0.0399803, 0.0658918, 0.118623, 0.226231, 0.445997, 0.894038, 1.80834", \
          "0.0281265, 0.0330302, 0.0436245, 0.0669416, 0.118613, 0.226309, 0.446017, 0.894111, 1.80815", \
          "0.0353584, 0.0421218, 0.0547495, 0.0765562, 0.122826, 0.22634, 0.445881, 0.89403, 1.80825", \
          "0.0483827, 0.0556665, 0.0699844, 0.0968846, 0.143317, 0.236683, 0.446046, 0.893969, 1.80794", \
          "0.0690397, 0.0787904, 0.0959281, 0.126138, 0.182101, 0.278405, 0.468088, 0.894536, 1.80764", \
          "0.101005, 0.113988, 0.136968, 0.175353, 0.239031, 0.354282, 0.551947, 0.93884, 1.80941", \
          "0.123563, 0.138623, 0.165113, 0.209536, 0.281562, 0.403807, 0.621808, 1.00228, 1.83132", \
          "0.152228, 0.169609, 0.200439, 0.252022, 0.334706, 0.46724, 0.7027, 1.10545, 1.89655", \
          "0.189439, 0.209616, 0.245145, 0.304667, 0.400475, 0.551025, 0.801342, 1.24523, 2.02228", \
          "0.237782, 0.261362, 0.302513, 0.371242, 0.482254, 0.65545, 0.927889, 1.40796, 2.22736" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990221, 0.0129821, 0.0192803, 0.0321311, 0.05833, 0.111815, 0.221035, 0.443909, 0.898312", \
          "0.00994907, 0.0129836, 0.0192802, 0.0321293, 0.0583325, 0.1118, 0.221036, 0.443977, 0.899474", \
          "0.0124424, 0.0148371, 0.020207, 0.0322178, 0.0583335, 0.111806, 0.221027, 0.443983, 0.899376", \
          "0.0170043, 0.020232, 0.025897, 0.036035, 0.0593731, 0.111811, 0.221092, 0.443865, 0.899162", \
          "0.0237618, 0.0275542, 0.0347902, 0.0476062, 0.0687452, 0.115037, 0.221185, 0.444106, 0.899611", \
          "0.0362523, 0.040729, 0.0487743, 0.0640864, 0.091314, 0.135221, 0.228805, 0.443791, 0.898743", \
          "0.0564099, 0.0627913, 0.0737591, 0.0917097, 0.123279, 0.17979, 0.270283, 0.460417, 0.899167", \
          "0.0885031, 0.0978912, 0.113743, 0.138896, 0.177899, 0.243123, 0.358758, 0.543305, 0.931113", \
          "0.111421, 0.122765, 0.141868, 0.17225, 0.218365, 0.289197, 0.415179, 0.625082, 0.990345", \
          "0.1408, 0.154396, 0.177572, 0.214231, 0.269433, 0.351544, 0.484758, 0.720749, 1.09552", \
          "0.178727, 0.195033, 0.222882, 0.267363, 0.33401, 0.431077, 0.576773, 0.833542, 1.25941", \
          "0.227798, 0.247574, 0.281231, 0.334664, 0.414947, 0.531612, 0.70079, 0.973087, 1.45213" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0324014, 0.0388983, 0.0516399, 0.0769378, 0.127884, 0.23134, 0.442104, 0.871928, 1.74865", \
          "0.0336192, 0.0402, 0.0531011, 0.078613, 0.129749, 0.233341, 0.44419, 0.874006, 1.75083", \
          "0.0372678, 0.0437846, 0.0567536, 0.0824554, 0.13385, 0.237631, 0.448611, 0.87854, 1.75533", \
          "0.0450761, 0.052404, 0.0652358, 0.090944, 0.142524, 0.246567, 0.457739, 0.887779, 1.76469", \
          "0.0550208, 0.0640581, 0.0806199, 0.109214, 0.160656, 0.264838, 0.476219, 0.906451, 1.78349", \
          "0.0696224, 0.0807889, 0.100784, 0.136621, 0.197391, 0.302194, 0.51361, 0.943968, 1.82121", \
          "0.0886833, 0.103516, 0.12971, 0.174025, 0.24927, 0.375462, 0.589197, 1.01944, 1.89666", \
          "0.113473, 0.132984, 0.167591, 0.22608, 0.321061, 0.476924, 0.735757, 1.17131, 2.04799", \
          "0.12856, 0.150909, 0.190677, 0.257868, 0.366976, 0.540632, 0.829988, 1.29774, 2.17372", \
          "0.145614, 0.171333, 0.216918, 0.294125, 0.419573, 0.617814, 0.937462, 1.46503, 2.35201", \
          "0.164904, 0.194411, 0.246856, 0.335435, 0.479536, 0.707474, 1.06428, 1.65402, 2.60473", \
          "0.186668, 0.220455, 0.280653, 0.382548, 0.548069, 0.810056, 1.21774, 1.86952, 2.94109" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0151658, 0.0176499, 0.0225061, 0.0321491, 0.0515967, 0.0911195, 0.17167, 0.335953, 0.671066", \
          "0.017946, 0.0204795, 0.0254178, 0.0351475, 0.0546579, 0.0942227, 0.174789, 0.33909, 0.67421", \
          "0.0231367, 0.0261357, 0.031219, 0.0410414, 0.0606423, 0.100266, 0.180872, 0.345185, 0.680313", \
          "0.0298465, 0.0339365, 0.0410822, 0.0527491, 0.0725079, 0.112207, 0.192869, 0.357207, 0.692339", \
          "0.039557, 0.0448079, 0.0540962, 0.0700128, 0.0953775, 0.136032, 0.216724, 0.381094, 0.716258", \
          "0.052948, 0.0603971, 0.073129, 0.0937715, 0.127647, 0.180989, 0.264473, 0.428774, 0.763915", \
          "0.070146, 0.0808945, 0.0992546, 0.128546, 0.173295, 0.243633, 0.353692, 0.524266, 0.859161", \
          "0.0911508, 0.106527, 0.132898, 0.175161, 0.239195, 0.33337, 0.477734, 0.702484, 1.04991", \
          "0.10281, 0.121153, 0.15258, 0.203261, 0.28023, 0.392632, 0.55768, 0.816867, 1.20778", \
          "0.114956, 0.136648, 0.174114, 0.234579, 0.326914, 0.461973, 0.656239, 0.950516, 1.40709", \
          "0.127119, 0.15268, 0.197021, 0.269075, 0.379591, 0.541894, 0.773924, 1.11056, 1.63696", \
          "0.138566, 0.168647, 0.220851, 0.306307, 0.438058, 0.632716, 0.911515, 1.30783, 1.90553" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0294089, 0.0377987, 0.0548778, 0.0896521, 0.160433, 0.304785, 0.599183, 1.19979, 2.42506", \
          "0.0293368, 0.037815, 0.0548924, 0.0896369, 0.16043, 0.304777, 0.599103, 1.1996, 2.42495", \
          "0.0294627, 0.0376684, 0.054863, 0.0896505, 0.160441, 0.304719, 0.599069, 1.19982, 2.42505", \
          "0.034498, 0.0415731, 0.056724, 0.0896138, 0.160418, 0.304758, 0.599069, 1.19978, 2.42487", \
          "0.0425584, 0.0513255, 0.0670747, 0.0966668, 0.161927, 0.304698, 0.599203, 1.19964, 2.42502", \
          "0.0550073, 0.0645009, 0.0830075, 0.117198, 0.178101, 0.309282, 0.599119, 1.19967, 2.42487", \
          "0.0761634, 0.0876977, 0.108489, 0.14689, 0.217784, 0.343255, 0.609418, 1.19986, 2.42493", \
          "0.108528, 0.12358, 0.150252, 0.196191, 0.275875, 0.421524, 0.678262, 1.22104, 2.42499", \
          "0.131494, 0.148435, 0.17895, 0.231042, 0.317753, 0.472851, 0.747577, 1.26957, 2.42868", \
          "0.160651, 0.180182, 0.214777, 0.274087, 0.372039, 0.536537, 0.834406, 1.35784, 2.46651", \
          "0.198498, 0.220636, 0.26049, 0.327942, 0.43918, 0.619804, 0.93675, 1.49618, 2.56153", \
          "0.247942, 0.273508, 0.318582, 0.395933, 0.522636, 0.726264, 1.0638, 1.67041, 2.738" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990131, 0.0129827, 0.0192799, 0.0321312, 0.0583314, 0.111815, 0.221033, 0.443907, 0.898316", \
          "0.00992049, 0.0129844, 0.0192816, 0.0321278, 0.0583306, 0.111803, 0.221033, 0.443973, 0.899472", \
          "0.012332, 0.0147445, 0.0201468, 0.0321955, 0.0583315, 0.111803, 0.221021, 0.443975, 0.899369", \
          "0.0168334, 0.0200743, 0.0257153, 0.0359041, 0.0593113, 0.111809, 0.2211, 0.443855, 0.899155", \
          "0.0234926, 0.0272927, 0.0345447, 0.0473877, 0.0685495, 0.114968, 0.221183, 0.444098, 0.899607", \
          "0.0359761, 0.0404353, 0.0484672, 0.0637732, 0.0910586, 0.135018, 0.228712, 0.443778, 0.898759", \
          "0.0564182, 0.0627416, 0.0736128, 0.0914554, 0.12297, 0.179504, 0.270057, 0.460305, 0.899156", \
          "0.0892322, 0.0985187, 0.114226, 0.139138, 0.177853, 0.242878, 0.358484, 0.543072, 0.931016", \
          "0.112521, 0.123941, 0.14294, 0.173062, 0.218727, 0.289152, 0.414959, 0.624845, 0.990201", \
          "0.142536, 0.156266, 0.179391, 0.215855, 0.270529, 0.351969, 0.484698, 0.720555, 1.09531", \
          "0.181079, 0.19787, 0.225891, 0.27007, 0.336186, 0.43235, 0.577158, 0.83348, 1.25924", \
          "0.231275, 0.251361, 0.285368, 0.338892, 0.418842, 0.534323, 0.702149, 0.973421, 1.45208" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0423234, 0.0488284, 0.061704, 0.0872732, 0.138553, 0.242299, 0.453315, 0.8833, 1.76003", \
          "0.0437608, 0.050318, 0.063298, 0.0890151, 0.140445, 0.244308, 0.455359, 0.885351, 1.7623", \
          "0.0474448, 0.0540181, 0.0670702, 0.0929426, 0.144568, 0.248623, 0.459778, 0.889877, 1.76681", \
          "0.0561937, 0.0625791, 0.0755641, 0.101487, 0.153292, 0.257571, 0.468922, 0.899155, 1.77615", \
          "0.0694194, 0.0776555, 0.0929049, 0.119696, 0.171458, 0.275878, 0.487473, 0.917855, 1.79496", \
          "0.0876087, 0.0974316, 0.11622, 0.150315, 0.208805, 0.313223, 0.524872, 0.955394, 1.83266", \
          "0.112932, 0.125815, 0.149326, 0.190775, 0.263953, 0.387439, 0.600457, 1.03079, 1.90811", \
          "0.146, 0.162901, 0.193988, 0.248264, 0.339079, 0.492213, 0.748066, 1.18269, 2.0594", \
          "0.166049, 0.185468, 0.221138, 0.2835, 0.387653, 0.557496, 0.843936, 1.30909, 2.18515", \
          "0.188999, 0.211225, 0.25211, 0.323673, 0.443411, 0.636667, 0.953098, 1.47745, 2.36346", \
          "0.215021, 0.240536, 0.287404, 0.369561, 0.50714, 0.729101, 1.0815, 1.66812, 2.61611", \
          "0.244371, 0.273664, 0.327499, 0.421766, 0.579823, 0.834986, 1.23704, 1.88529, 2.95357" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.015352, 0.0178348, 0.0226971, 0.0323538, 0.0518393, 0.0914325, 0.17212, 0.336666, 0.672249", \
          "0.0181333, 0.0206666, 0.025611, 0.0353541, 0.0549021, 0.0945359, 0.175239, 0.339803, 0.675391", \
          "0.0233781, 0.0263499, 0.0314127, 0.0412481, 0.0608859, 0.100577, 0.181322, 0.345892, 0.681494", \
          "0.030186, 0.0342465, 0.0413553, 0.0529771, 0.0727498, 0.112517, 0.19332, 0.357919, 0.693519", \
          "0.0400299, 0.0452194, 0.0544852, 0.0703549, 0.0956704, 0.136345, 0.217174, 0.381806, 0.717442", \
          "0.0536916, 0.0610635, 0.0736928, 0.0942554, 0.128095, 0.181394, 0.264925, 0.42948, 0.7651", \
          "0.0714482, 0.0820417, 0.100222, 0.129334, 0.173945, 0.244278, 0.354302, 0.524978, 0.860342", \
          "0.0935549, 0.108637, 0.134684, 0.176616, 0.240374, 0.334357, 0.478738, 0.703465, 1.05109", \
          "0.10612, 0.12411, 0.155065, 0.205294, 0.281858, 0.393955, 0.558926, 0.818148, 1.209", \
          "0.119682, 0.140862, 0.177658, 0.237464, 0.32922, 0.463845, 0.65783, 0.95216, 1.40872", \
          "0.134096, 0.158795, 0.20216, 0.273212, 0.382899, 0.544535, 0.776089, 1.11262, 1.63908", \
          "0.149128, 0.177723, 0.228419, 0.312385, 0.442853, 0.6365, 0.91459, 1.31046, 1.90823" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379588, 0.0464483, 0.0636546, 0.0985589, 0.169568, 0.314147, 0.60875, 1.20973, 2.43538", \
          "0.037945, 0.0464284, 0.0636551, 0.0985686, 0.16957, 0.314129, 0.608851, 1.20968, 2.43488", \
          "0.0378363, 0.046371, 0.0636414, 0.0985601, 0.169531, 0.31412, 0.608851, 1.20951, 2.43505", \
          "0.0406045, 0.0482627, 0.0642963, 0.0985242, 0.169538, 0.314117, 0.608857, 1.20975, 2.43476", \
          "0.0499866, 0.0585448, 0.073071, 0.103764, 0.170365, 0.314084, 0.608762, 1.20976, 2.43498", \
          "0.0621479, 0.071873, 0.0902881, 0.12407, 0.184987, 0.317825, 0.60886, 1.20966, 2.43474", \
          "0.0841822, 0.095368, 0.115672, 0.154397, 0.224991, 0.350353, 0.618177, 1.20954, 2.43483", \
          "0.118708, 0.133009, 0.158963, 0.203996, 0.283739, 0.428955, 0.685544, 1.22963, 2.43488", \
          "0.142593, 0.15906, 0.188527, 0.239536, 0.325469, 0.480821, 0.754493, 1.27758, 2.43829", \
          "0.173043, 0.191802, 0.225612, 0.283705, 0.380378, 0.544775, 0.842061, 1.36561, 2.47568", \
          "0.211737, 0.233502, 0.27225, 0.33877, 0.44853, 0.627821, 0.945111, 1.50329, 2.57021", \
          "0.262025, 0.28684, 0.331534, 0.407695, 0.53305, 0.735279, 1.07243, 1.67829, 2.74586" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0125748, 0.0162081, 0.0234603, 0.0374993, 0.0642509, 0.117672, 0.226854, 0.449365, 0.904363", \
          "0.0126014, 0.0162079, 0.0234563, 0.0374983, 0.0642504, 0.117693, 0.226848, 0.449439, 0.904979", \
          "0.015019, 0.0179315, 0.0243061, 0.0375585, 0.0642485, 0.117695, 0.22688, 0.449442, 0.90485", \
          "0.0219854, 0.0249175, 0.0300482, 0.0412509, 0.0652147, 0.117694, 0.226994, 0.449391, 0.904624", \
          "0.0321477, 0.0354267, 0.041905, 0.0537215, 0.0744252, 0.12085, 0.226823, 0.449605, 0.905189", \
          "0.0487468, 0.0518561, 0.0586707, 0.0725765, 0.0980767, 0.140858, 0.234503, 0.449645, 0.904693", \
          "0.0756701, 0.0797477, 0.0877266, 0.102701, 0.132274, 0.186751, 0.275667, 0.465848, 0.904601", \
          "0.118224, 0.123985, 0.135144, 0.155266, 0.1899, 0.25244, 0.365802, 0.548518, 0.936871", \
          "0.148184, 0.155209, 0.168484, 0.19257, 0.232964, 0.299841, 0.423187, 0.631062, 0.996017", \
          "0.186107, 0.19454, 0.210728, 0.239739, 0.287844, 0.364249, 0.494259, 0.72775, 1.1009", \
          "0.234337, 0.244556, 0.264186, 0.299255, 0.357173, 0.447061, 0.587908, 0.841717, 1.26543", \
          "0.296013, 0.30842, 0.332059, 0.374575, 0.444402, 0.552126, 0.714652, 0.982739, 1.4592" \
          );
        }
      }
    }
  }
}
