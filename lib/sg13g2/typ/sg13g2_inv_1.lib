/* sg13g2_inv_1 at typ, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 718ebdd45d9850a6abb611c365e53679595ecdb8c28d148d16b03b73b9cc5b98
 */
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
      capacitance : 0.00283241;
      rise_capacitance : 0.00283241;
      fall_capacitance : 0.00272369;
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
          "0.0149177, 0.0181401, 0.0243451, 0.036546, 0.0610272, 0.110736, 0.212006, 0.418581, 0.839661", \
          "0.017444, 0.0206395, 0.0268744, 0.0392079, 0.0637526, 0.11354, 0.214874, 0.421386, 0.84263", \
          "0.0220307, 0.0258841, 0.0322395, 0.0446179, 0.069298, 0.119155, 0.220489, 0.427116, 0.848188", \
          "0.0277542, 0.0327718, 0.0415252, 0.0556792, 0.080427, 0.130414, 0.231849, 0.438397, 0.859934", \
          "0.0360903, 0.0425469, 0.0535836, 0.0725074, 0.10265, 0.152954, 0.254569, 0.461276, 0.882591", \
          "0.0467803, 0.0558442, 0.070962, 0.0950972, 0.134759, 0.197254, 0.299961, 0.506758, 0.92825", \
          "0.0597303, 0.072419, 0.0936644, 0.127336, 0.178677, 0.260435, 0.388401, 0.597694, 1.01911", \
          "0.0746962, 0.0921279, 0.121577, 0.168735, 0.240572, 0.347333, 0.514395, 0.774771, 1.20098", \
          "0.0825568, 0.102872, 0.137451, 0.192952, 0.27802, 0.403992, 0.592938, 0.892826, 1.35126", \
          "0.0902797, 0.11389, 0.154254, 0.219366, 0.319794, 0.469136, 0.687959, 1.02784, 1.55576", \
          "0.0972143, 0.124759, 0.171582, 0.247902, 0.365961, 0.54281, 0.80093, 1.18546, 1.79372", \
          "0.102767, 0.134438, 0.189021, 0.277855, 0.416331, 0.624915, 0.930929, 1.376, 2.06574" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0133228, 0.0158775, 0.0207672, 0.0304725, 0.0499188, 0.0894761, 0.170095, 0.334503, 0.669725", \
          "0.0159773, 0.0185564, 0.023549, 0.0333069, 0.0528486, 0.0924399, 0.173079, 0.337504, 0.672874", \
          "0.0204911, 0.0237934, 0.0292105, 0.0390622, 0.0586945, 0.0983222, 0.178981, 0.343357, 0.6788", \
          "0.0263901, 0.030741, 0.0383039, 0.0505013, 0.0704346, 0.110151, 0.190848, 0.355376, 0.690493", \
          "0.0352506, 0.040934, 0.0505849, 0.066936, 0.0929447, 0.133913, 0.214647, 0.379036, 0.714292", \
          "0.0472283, 0.0553616, 0.0688633, 0.0901315, 0.124433, 0.17846, 0.262383, 0.426821, 0.762226", \
          "0.0628323, 0.0745021, 0.0938605, 0.124115, 0.169619, 0.240366, 0.35107, 0.522114, 0.857201", \
          "0.0829459, 0.0993796, 0.126828, 0.170145, 0.235071, 0.329832, 0.474546, 0.699855, 1.048", \
          "0.0949393, 0.114288, 0.146854, 0.198445, 0.27613, 0.389127, 0.554436, 0.813963, 1.20582", \
          "0.108489, 0.131124, 0.169529, 0.230707, 0.323412, 0.458731, 0.653078, 0.947531, 1.40464", \
          "0.123815, 0.150177, 0.195219, 0.267434, 0.377688, 0.539512, 0.771341, 1.1077, 1.63433", \
          "0.140801, 0.171632, 0.224022, 0.308966, 0.439436, 0.632493, 0.909979, 1.3055, 1.90305" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0107823, 0.0149704, 0.0234696, 0.0408105, 0.0761918, 0.148286, 0.295255, 0.595204, 1.20743", \
          "0.0109459, 0.0149403, 0.0234851, 0.040808, 0.0762119, 0.148265, 0.295451, 0.595577, 1.20715", \
          "0.0139599, 0.0171804, 0.024503, 0.0408641, 0.0762155, 0.148312, 0.295429, 0.595516, 1.20791", \
          "0.0184393, 0.0227743, 0.0303403, 0.0445764, 0.0769358, 0.148307, 0.295261, 0.595603, 1.20759", \
          "0.025407, 0.0303144, 0.0397798, 0.0565559, 0.0855326, 0.150545, 0.29552, 0.595421, 1.20817", \
          "0.0375766, 0.04372, 0.0543189, 0.0741407, 0.109111, 0.16868, 0.30028, 0.595258, 1.2077", \
          "0.0562054, 0.0648176, 0.0792377, 0.102595, 0.143374, 0.215283, 0.337227, 0.604952, 1.20814", \
          "0.0853574, 0.0973413, 0.117647, 0.149834, 0.199654, 0.283359, 0.43017, 0.678819, 1.22722", \
          "0.106, 0.120215, 0.144218, 0.182356, 0.240386, 0.331006, 0.491415, 0.757845, 1.27719", \
          "0.132602, 0.149434, 0.177549, 0.222519, 0.291356, 0.394876, 0.56615, 0.864862, 1.37304", \
          "0.167163, 0.186806, 0.22024, 0.273213, 0.35461, 0.475781, 0.661279, 0.988232, 1.52928", \
          "0.213393, 0.235444, 0.274551, 0.337123, 0.433227, 0.576408, 0.788582, 1.13695, 1.74355" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00789155, 0.0109865, 0.0173267, 0.0302494, 0.0565557, 0.110128, 0.219811, 0.442404, 0.898601", \
          "0.00817291, 0.0110102, 0.0173256, 0.0302369, 0.0565414, 0.110307, 0.219666, 0.442967, 0.897962", \
          "0.0110602, 0.013401, 0.0185913, 0.0304517, 0.0565569, 0.110263, 0.219457, 0.442961, 0.898332", \
          "0.0148801, 0.0183454, 0.0244705, 0.0347171, 0.0578396, 0.110297, 0.219411, 0.443076, 0.898668", \
          "0.0214584, 0.0253083, 0.0328146, 0.0461173, 0.0676852, 0.11386, 0.219627, 0.443076, 0.898688", \
          "0.0329825, 0.0379974, 0.0465613, 0.0621382, 0.0899941, 0.134303, 0.227953, 0.443167, 0.89785", \
          "0.0513092, 0.0585677, 0.0704182, 0.0893145, 0.121434, 0.178638, 0.269566, 0.459616, 0.898903", \
          "0.0802963, 0.0908995, 0.108253, 0.134923, 0.175302, 0.241322, 0.357758, 0.543483, 0.930876", \
          "0.10123, 0.113753, 0.134647, 0.166932, 0.214819, 0.286815, 0.413474, 0.624882, 0.991276", \
          "0.128037, 0.143253, 0.168192, 0.207003, 0.264357, 0.348268, 0.483023, 0.720262, 1.09639", \
          "0.163105, 0.181037, 0.21093, 0.25774, 0.326848, 0.42644, 0.574219, 0.831799, 1.26037", \
          "0.209046, 0.230478, 0.266258, 0.321848, 0.405, 0.524543, 0.696821, 0.970777, 1.45295" \
          );
        }
      }
    }
  }
}
