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
      capacitance : 0.00291148;
      rise_capacitance : 0.00270506;
      fall_capacitance : 0.00291148;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00302544;
      rise_capacitance : 0.00302544;
      fall_capacitance : 0.00281247;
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
          "0.0177133, 0.0208508, 0.026997, 0.0391626, 0.0636112, 0.113345, 0.214611, 0.421003, 0.842409", \
          "0.0202521, 0.023434, 0.0296471, 0.0419224, 0.0664631, 0.116241, 0.217523, 0.423946, 0.845464", \
          "0.0254237, 0.0287795, 0.0350282, 0.0474124, 0.0720573, 0.121933, 0.22327, 0.429679, 0.851241", \
          "0.0320209, 0.0367026, 0.0449536, 0.0584526, 0.0832698, 0.133225, 0.234673, 0.441116, 0.862367", \
          "0.0413694, 0.0472004, 0.0578174, 0.0761687, 0.105595, 0.155838, 0.257394, 0.46401, 0.885515", \
          "0.0539284, 0.0620676, 0.0761315, 0.0994545, 0.138523, 0.200251, 0.302791, 0.509605, 0.9309", \
          "0.0692151, 0.0806681, 0.100502, 0.132731, 0.183009, 0.264198, 0.391416, 0.60044, 1.02193", \
          "0.0865148, 0.102449, 0.130172, 0.175547, 0.245852, 0.351501, 0.518098, 0.777759, 1.20388", \
          "0.0951726, 0.113937, 0.146642, 0.200289, 0.283747, 0.408422, 0.596763, 0.896096, 1.35354", \
          "0.103283, 0.125186, 0.163649, 0.226882, 0.325705, 0.47377, 0.691714, 1.03128, 1.55862", \
          "0.109828, 0.135488, 0.18042, 0.25482, 0.371533, 0.547301, 0.804652, 1.18888, 1.79687", \
          "0.113391, 0.14332, 0.195886, 0.283021, 0.420486, 0.628498, 0.934107, 1.37896, 2.06888" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0259358, 0.0304723, 0.0394133, 0.057253, 0.0932806, 0.166531, 0.315814, 0.620254, 1.24138", \
          "0.0277422, 0.0323542, 0.0414403, 0.059434, 0.0955756, 0.16891, 0.318217, 0.622725, 1.24382", \
          "0.0320926, 0.0367268, 0.0458966, 0.0640542, 0.100381, 0.173855, 0.323252, 0.627803, 1.24892", \
          "0.0396928, 0.0453845, 0.0554747, 0.0736974, 0.110192, 0.18385, 0.333373, 0.637947, 1.25916", \
          "0.0499488, 0.057013, 0.0700154, 0.0925394, 0.130215, 0.203975, 0.353642, 0.658406, 1.27955", \
          "0.0653249, 0.0743637, 0.0904561, 0.118662, 0.166705, 0.24472, 0.394392, 0.699213, 1.32052", \
          "0.0861438, 0.0985448, 0.120275, 0.156629, 0.216358, 0.31633, 0.476502, 0.781044, 1.40226", \
          "0.114386, 0.131232, 0.160864, 0.210333, 0.288996, 0.413532, 0.618787, 0.94561, 1.56602", \
          "0.132178, 0.151744, 0.186294, 0.243965, 0.335838, 0.478202, 0.707231, 1.07727, 1.70213", \
          "0.153004, 0.175838, 0.215975, 0.283214, 0.390446, 0.555862, 0.811972, 1.2305, 1.89522", \
          "0.177476, 0.20388, 0.250687, 0.328889, 0.454003, 0.647053, 0.94054, 1.40757, 2.15947", \
          "0.206606, 0.236997, 0.291322, 0.382366, 0.528086, 0.753506, 1.09467, 1.61734, 2.4678" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0141454, 0.018318, 0.0268332, 0.0441315, 0.0794358, 0.151631, 0.298833, 0.598984, 1.21147", \
          "0.0141446, 0.0182966, 0.0268182, 0.0441461, 0.0794455, 0.151669, 0.298514, 0.598927, 1.21087", \
          "0.0163506, 0.0198013, 0.0274164, 0.0441017, 0.0795529, 0.151498, 0.298504, 0.598967, 1.21087", \
          "0.0217988, 0.0258374, 0.0326441, 0.0472828, 0.0800913, 0.151687, 0.298658, 0.598978, 1.21121", \
          "0.0292348, 0.0339762, 0.0430464, 0.0590842, 0.0880871, 0.153389, 0.298865, 0.598975, 1.21055", \
          "0.0426824, 0.0481657, 0.0581894, 0.0775153, 0.111647, 0.171202, 0.303415, 0.598812, 1.21077", \
          "0.0639565, 0.0713947, 0.084476, 0.106595, 0.146844, 0.217979, 0.339681, 0.608824, 1.21101", \
          "0.0970522, 0.107648, 0.125975, 0.156108, 0.204166, 0.286988, 0.432722, 0.681545, 1.22954", \
          "0.120467, 0.132966, 0.154712, 0.190507, 0.24624, 0.335162, 0.49476, 0.759988, 1.27991", \
          "0.150178, 0.165054, 0.190908, 0.23318, 0.299213, 0.400329, 0.570137, 0.867497, 1.37521", \
          "0.188368, 0.206193, 0.236861, 0.28706, 0.365179, 0.483009, 0.666378, 0.991508, 1.53117", \
          "0.238305, 0.25885, 0.295498, 0.354785, 0.447562, 0.586829, 0.79552, 1.14179, 1.7473" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195483, 0.0252116, 0.0367364, 0.0602616, 0.108095, 0.205642, 0.404773, 0.810866, 1.63929", \
          "0.0195582, 0.0252207, 0.0368001, 0.0602599, 0.108092, 0.205633, 0.404765, 0.810566, 1.63931", \
          "0.0202919, 0.0254931, 0.036751, 0.0602293, 0.108102, 0.205609, 0.404776, 0.810746, 1.63942", \
          "0.0256648, 0.0301845, 0.0399101, 0.0611756, 0.108111, 0.205547, 0.404581, 0.810776, 1.6395", \
          "0.0326044, 0.0387095, 0.0501436, 0.069992, 0.111886, 0.205638, 0.40474, 0.81064, 1.63919", \
          "0.0450383, 0.0517227, 0.0647738, 0.0892366, 0.131575, 0.215539, 0.404968, 0.810678, 1.63937", \
          "0.0657189, 0.0744269, 0.0898213, 0.117067, 0.167971, 0.255992, 0.426095, 0.811561, 1.63927", \
          "0.0982663, 0.110087, 0.130687, 0.165216, 0.222681, 0.327499, 0.507823, 0.854559, 1.64069", \
          "0.121338, 0.135072, 0.159213, 0.199196, 0.263954, 0.374445, 0.573459, 0.916422, 1.66296", \
          "0.150691, 0.16686, 0.195113, 0.241857, 0.316408, 0.435721, 0.649915, 1.01759, 1.72545", \
          "0.189025, 0.207755, 0.240669, 0.295206, 0.381755, 0.517374, 0.743926, 1.14919, 1.8478", \
          "0.238839, 0.260795, 0.299222, 0.363122, 0.464234, 0.620402, 0.865745, 1.3027, 2.04956" \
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
          "0.0215699, 0.0246593, 0.0308015, 0.0430464, 0.0676672, 0.117513, 0.218917, 0.425473, 0.846725", \
          "0.02416, 0.0272823, 0.0334594, 0.0457505, 0.0704178, 0.120284, 0.221691, 0.428214, 0.84946", \
          "0.0295625, 0.0326981, 0.0389354, 0.0512822, 0.0760022, 0.125924, 0.227356, 0.433937, 0.855185", \
          "0.0382229, 0.042331, 0.0497217, 0.0624717, 0.0872816, 0.137274, 0.238723, 0.445346, 0.866558", \
          "0.0496006, 0.0548906, 0.0646918, 0.0818214, 0.10983, 0.159981, 0.26148, 0.46812, 0.889428", \
          "0.0659468, 0.0728943, 0.0854429, 0.107321, 0.144842, 0.204893, 0.307027, 0.513699, 0.934991", \
          "0.0869649, 0.0966833, 0.114126, 0.143645, 0.191586, 0.270969, 0.396275, 0.604777, 1.026", \
          "0.112227, 0.125801, 0.150277, 0.191741, 0.258122, 0.360568, 0.525115, 0.782739, 1.20796", \
          "0.126216, 0.142158, 0.170934, 0.219957, 0.298667, 0.41934, 0.60502, 0.902199, 1.35817", \
          "0.140529, 0.159272, 0.193021, 0.250817, 0.34396, 0.487038, 0.701171, 1.03852, 1.56366", \
          "0.154799, 0.176582, 0.216215, 0.28411, 0.394048, 0.563571, 0.816101, 1.19738, 1.80302", \
          "0.168089, 0.193567, 0.239694, 0.319242, 0.448409, 0.648788, 0.948285, 1.38875, 2.07621" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0306926, 0.0350853, 0.0438934, 0.0616388, 0.0976031, 0.170826, 0.3201, 0.624529, 1.24565", \
          "0.0331941, 0.037688, 0.0465962, 0.0644298, 0.100476, 0.173761, 0.323053, 0.627545, 1.24854", \
          "0.0378782, 0.042413, 0.0514226, 0.0694061, 0.105588, 0.17894, 0.3283, 0.632762, 1.25393", \
          "0.0459545, 0.0510103, 0.060357, 0.0784812, 0.114833, 0.188336, 0.337803, 0.642369, 1.26342", \
          "0.0573241, 0.0633074, 0.0746206, 0.0953368, 0.132624, 0.206409, 0.356038, 0.660745, 1.28195", \
          "0.0743639, 0.0818553, 0.0954566, 0.120203, 0.164367, 0.241776, 0.391862, 0.696817, 1.31829", \
          "0.0968373, 0.107502, 0.126294, 0.157961, 0.211016, 0.303314, 0.462628, 0.768443, 1.39024", \
          "0.124534, 0.140144, 0.167322, 0.212048, 0.282435, 0.394176, 0.584295, 0.910042, 1.53328", \
          "0.141629, 0.160157, 0.192613, 0.245876, 0.329134, 0.457198, 0.664918, 1.02021, 1.65107", \
          "0.162537, 0.18426, 0.222379, 0.285489, 0.384194, 0.533707, 0.764612, 1.15298, 1.81654", \
          "0.188095, 0.213451, 0.258105, 0.332163, 0.448682, 0.624875, 0.889849, 1.31424, 2.03752", \
          "0.218691, 0.248272, 0.300559, 0.387488, 0.524699, 0.732626, 1.04185, 1.51366, 2.30404" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0182931, 0.0224884, 0.0310245, 0.0484008, 0.0838256, 0.155918, 0.303254, 0.60322, 1.2155", \
          "0.0182641, 0.0224883, 0.0309878, 0.0483708, 0.0838027, 0.155909, 0.302968, 0.603239, 1.2153", \
          "0.0194718, 0.0232317, 0.0313014, 0.0483872, 0.0838455, 0.15595, 0.303171, 0.603299, 1.21555", \
          "0.025082, 0.0286931, 0.0356467, 0.0508111, 0.0840696, 0.156043, 0.302984, 0.603009, 1.21535", \
          "0.0328033, 0.0375597, 0.0464853, 0.0619583, 0.0915084, 0.157636, 0.303182, 0.602912, 1.21446", \
          "0.0459015, 0.051225, 0.0616424, 0.0810559, 0.114812, 0.174572, 0.307468, 0.603187, 1.21548", \
          "0.0678115, 0.0750744, 0.0878726, 0.109996, 0.150618, 0.221287, 0.343193, 0.612044, 1.21542", \
          "0.101476, 0.11188, 0.13001, 0.15978, 0.207483, 0.290647, 0.436126, 0.685088, 1.23431", \
          "0.124474, 0.136996, 0.158684, 0.194183, 0.249814, 0.339069, 0.498668, 0.762704, 1.28247", \
          "0.153227, 0.168173, 0.194338, 0.236856, 0.302829, 0.403752, 0.573911, 0.870214, 1.37841", \
          "0.189507, 0.207453, 0.238504, 0.289501, 0.368288, 0.486223, 0.670055, 0.995215, 1.53332", \
          "0.235349, 0.256852, 0.294302, 0.35513, 0.449128, 0.58949, 0.798942, 1.14542, 1.74967" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0195659, 0.0252165, 0.0367294, 0.0601912, 0.108092, 0.205586, 0.404708, 0.810655, 1.63946", \
          "0.0195324, 0.0252453, 0.0367759, 0.0602232, 0.108095, 0.205648, 0.404608, 0.810809, 1.63893", \
          "0.0196068, 0.02522, 0.0367416, 0.0602644, 0.108083, 0.205691, 0.404585, 0.810867, 1.63942", \
          "0.0223469, 0.0274162, 0.038096, 0.0605721, 0.108098, 0.205685, 0.404731, 0.810802, 1.63872", \
          "0.0272106, 0.0331798, 0.0446294, 0.0658659, 0.110339, 0.205628, 0.404569, 0.810892, 1.63935", \
          "0.0360817, 0.0423016, 0.0546714, 0.0786601, 0.123091, 0.21238, 0.404949, 0.810913, 1.63952", \
          "0.0546845, 0.0617891, 0.0750838, 0.099707, 0.148333, 0.23979, 0.420325, 0.811457, 1.63877", \
          "0.0883715, 0.0971801, 0.113247, 0.141744, 0.192025, 0.290212, 0.476257, 0.84353, 1.64145", \
          "0.112903, 0.122945, 0.141401, 0.173247, 0.227987, 0.327219, 0.521198, 0.88622, 1.65908", \
          "0.143092, 0.154865, 0.17659, 0.213387, 0.274905, 0.378765, 0.577416, 0.955904, 1.70454", \
          "0.18, 0.193935, 0.219775, 0.263451, 0.334318, 0.449314, 0.651969, 1.04597, 1.7893", \
          "0.226274, 0.243103, 0.273444, 0.325621, 0.409286, 0.540337, 0.754908, 1.159, 1.93024" \
          );
        }
      }
    }
  }
}
