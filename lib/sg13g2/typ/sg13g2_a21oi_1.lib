/* sg13g2_a21oi_1 at typ, written by opal-ring caps from its own ngspice session. */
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
      capacitance : 0.00298571;
      rise_capacitance : 0.00275479;
      fall_capacitance : 0.00298571;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00329118;
      rise_capacitance : 0.00329118;
      fall_capacitance : 0.00297845;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0033078;
      rise_capacitance : 0.0033078;
      fall_capacitance : 0.00269439;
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
          "0.0410802, 0.0474079, 0.0599711, 0.0851725, 0.136131, 0.239672, 0.450601, 0.8806, 1.75762", \
          "0.0431891, 0.0496064, 0.0623316, 0.0877018, 0.138779, 0.242422, 0.453409, 0.883384, 1.76035", \
          "0.0473561, 0.0538415, 0.0667279, 0.0923099, 0.143606, 0.247395, 0.458466, 0.888521, 1.76562", \
          "0.0551428, 0.0616273, 0.0745618, 0.10031, 0.151891, 0.25593, 0.467198, 0.89744, 1.77457", \
          "0.0668936, 0.0745151, 0.0888163, 0.114844, 0.166619, 0.270957, 0.482486, 0.912885, 1.79015", \
          "0.0824525, 0.0916716, 0.108742, 0.13972, 0.194698, 0.299419, 0.511322, 0.941963, 1.81946", \
          "0.101792, 0.11419, 0.136338, 0.174508, 0.240415, 0.354977, 0.56766, 0.998908, 1.87657", \
          "0.123255, 0.14063, 0.171142, 0.222181, 0.305212, 0.442954, 0.678439, 1.11149, 1.99019", \
          "0.135109, 0.15542, 0.191282, 0.250964, 0.346696, 0.500389, 0.757865, 1.20431, 2.08378", \
          "0.14809, 0.171877, 0.213646, 0.283337, 0.39452, 0.569167, 0.852624, 1.33333, 2.21562", \
          "0.162182, 0.189805, 0.238535, 0.319651, 0.44901, 0.65015, 0.966829, 1.49228, 2.40134", \
          "0.176616, 0.208641, 0.265331, 0.360043, 0.510687, 0.743832, 1.10364, 1.68207, 2.65994" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.03427, 0.039029, 0.0484035, 0.0668726, 0.103616, 0.177528, 0.327337, 0.63217, 1.25346", \
          "0.0360679, 0.0408634, 0.0502701, 0.0687781, 0.10555, 0.179472, 0.329304, 0.634131, 1.2554", \
          "0.0401037, 0.0449451, 0.0544297, 0.0730169, 0.109852, 0.183827, 0.333667, 0.638491, 1.25984", \
          "0.0488428, 0.0536583, 0.063188, 0.0818859, 0.118831, 0.19289, 0.34278, 0.647637, 1.26899", \
          "0.0639429, 0.0699869, 0.0809816, 0.100117, 0.137148, 0.211301, 0.361256, 0.666194, 1.28752", \
          "0.0844987, 0.0923249, 0.106776, 0.132144, 0.17422, 0.248465, 0.398441, 0.703395, 1.32469", \
          "0.113252, 0.123627, 0.142592, 0.175757, 0.231681, 0.321971, 0.473198, 0.777948, 1.39921", \
          "0.152094, 0.166075, 0.191802, 0.236395, 0.310257, 0.429726, 0.618729, 0.927692, 1.54838", \
          "0.176054, 0.192391, 0.222344, 0.274394, 0.360403, 0.497683, 0.715511, 1.05238, 1.67213", \
          "0.203728, 0.222653, 0.257607, 0.31835, 0.418821, 0.578032, 0.827765, 1.21733, 1.84757", \
          "0.23554, 0.257695, 0.298301, 0.369139, 0.486422, 0.672362, 0.960159, 1.40867, 2.09669", \
          "0.272407, 0.298129, 0.345506, 0.427869, 0.56471, 0.781978, 1.11645, 1.63087, 2.42639" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.029489, 0.0378286, 0.0549293, 0.0896579, 0.160441, 0.304777, 0.599227, 1.19974, 2.42508", \
          "0.0294914, 0.0378622, 0.0549261, 0.0896474, 0.16045, 0.304703, 0.59912, 1.19955, 2.42511", \
          "0.0295223, 0.0378872, 0.0549278, 0.0896558, 0.160445, 0.304781, 0.599226, 1.19967, 2.42479", \
          "0.0303225, 0.0382463, 0.0549888, 0.0896765, 0.160429, 0.304767, 0.599071, 1.19982, 2.42501", \
          "0.0368249, 0.0440041, 0.0590422, 0.091401, 0.160445, 0.304733, 0.599128, 1.19961, 2.42483", \
          "0.0469615, 0.0552134, 0.0715666, 0.102738, 0.166866, 0.305468, 0.599258, 1.19985, 2.42517", \
          "0.0672664, 0.0758912, 0.0931195, 0.126889, 0.192136, 0.321081, 0.601757, 1.19985, 2.4246", \
          "0.103843, 0.11397, 0.133221, 0.169927, 0.239515, 0.373028, 0.635098, 1.20576, 2.42512", \
          "0.130457, 0.141641, 0.163033, 0.20253, 0.275532, 0.41374, 0.67626, 1.22772, 2.42534", \
          "0.163718, 0.176332, 0.200362, 0.244385, 0.322979, 0.46692, 0.740027, 1.27386, 2.43715", \
          "0.204841, 0.219226, 0.246939, 0.296948, 0.384213, 0.537276, 0.821157, 1.35604, 2.4815", \
          "0.255745, 0.272698, 0.304756, 0.362561, 0.461595, 0.628977, 0.925936, 1.48348, 2.57311" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289932, 0.0347567, 0.0464312, 0.0700267, 0.118079, 0.215887, 0.415227, 0.821524, 1.64994", \
          "0.0289897, 0.0347369, 0.0464356, 0.0700586, 0.118067, 0.215908, 0.415149, 0.821564, 1.65009", \
          "0.0289287, 0.0347129, 0.046431, 0.0700388, 0.118109, 0.21589, 0.415242, 0.821494, 1.64958", \
          "0.0305105, 0.0357161, 0.0467565, 0.0700714, 0.118113, 0.2159, 0.41501, 0.821484, 1.64973", \
          "0.039092, 0.0442228, 0.0536073, 0.0740682, 0.118817, 0.215931, 0.415236, 0.821498, 1.64987", \
          "0.0527241, 0.0592428, 0.0712045, 0.0924013, 0.131277, 0.219178, 0.41505, 0.821301, 1.65013", \
          "0.0750857, 0.0831686, 0.0979162, 0.124333, 0.169887, 0.248377, 0.423915, 0.821416, 1.64996", \
          "0.111086, 0.121985, 0.141455, 0.174601, 0.230672, 0.325879, 0.486198, 0.841061, 1.64969", \
          "0.135885, 0.14889, 0.171807, 0.210282, 0.273459, 0.379241, 0.55417, 0.88473, 1.65426", \
          "0.167057, 0.182575, 0.209708, 0.254841, 0.327463, 0.444971, 0.640992, 0.967692, 1.68971", \
          "0.206066, 0.224552, 0.257018, 0.310661, 0.395375, 0.528652, 0.746282, 1.10403, 1.77745", \
          "0.255961, 0.277883, 0.31663, 0.380252, 0.480534, 0.634403, 0.876566, 1.27763, 1.94234" \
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
          "0.0494945, 0.0557991, 0.0684408, 0.0938276, 0.145026, 0.248814, 0.459951, 0.890082, 1.76717", \
          "0.0517446, 0.0580847, 0.0707718, 0.0961994, 0.147441, 0.251269, 0.462381, 0.892541, 1.76953", \
          "0.0562305, 0.062623, 0.0753855, 0.100906, 0.152233, 0.256107, 0.467275, 0.897478, 1.77446", \
          "0.0643668, 0.0707852, 0.083614, 0.109248, 0.160709, 0.264722, 0.476001, 0.906276, 1.78341", \
          "0.0780116, 0.0851099, 0.0985079, 0.124233, 0.175835, 0.280001, 0.491421, 0.921719, 1.799", \
          "0.0965331, 0.104992, 0.121069, 0.150752, 0.204434, 0.308863, 0.520496, 0.95101, 1.82837", \
          "0.121281, 0.132202, 0.152321, 0.188408, 0.252415, 0.365042, 0.577279, 1.00821, 1.88573", \
          "0.151344, 0.166256, 0.193512, 0.240784, 0.320441, 0.455606, 0.688851, 1.12134, 1.99973", \
          "0.16863, 0.186087, 0.217939, 0.272971, 0.364304, 0.514543, 0.769519, 1.21435, 2.09342", \
          "0.188184, 0.208469, 0.245493, 0.309566, 0.415222, 0.585319, 0.86569, 1.34391, 2.22538", \
          "0.210155, 0.233771, 0.276811, 0.351154, 0.4737, 0.669005, 0.981484, 1.50414, 2.41147", \
          "0.23436, 0.261752, 0.311774, 0.398308, 0.5406, 0.766346, 1.12054, 1.6954, 2.67061" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0385384, 0.0432846, 0.0526297, 0.0710795, 0.10781, 0.181708, 0.33152, 0.636342, 1.25762", \
          "0.040964, 0.0457161, 0.055086, 0.07355, 0.110289, 0.184197, 0.33401, 0.63884, 1.26014", \
          "0.0456154, 0.0503981, 0.0598114, 0.0783171, 0.115091, 0.189014, 0.338846, 0.643655, 1.265", \
          "0.0541177, 0.0589186, 0.0683812, 0.0869776, 0.123834, 0.197823, 0.347664, 0.652533, 1.27379", \
          "0.0687421, 0.0742263, 0.0845633, 0.103562, 0.140588, 0.214701, 0.364669, 0.669582, 1.29092", \
          "0.0899312, 0.0966921, 0.109397, 0.13246, 0.173162, 0.247895, 0.398039, 0.703152, 1.32446", \
          "0.120045, 0.129058, 0.145557, 0.17478, 0.225207, 0.311566, 0.464252, 0.769709, 1.39137", \
          "0.159591, 0.172344, 0.195599, 0.235616, 0.30157, 0.409637, 0.589776, 0.901978, 1.52444", \
          "0.183472, 0.198725, 0.226438, 0.274027, 0.351621, 0.475096, 0.676015, 1.01062, 1.63425", \
          "0.211287, 0.229248, 0.262065, 0.318574, 0.410482, 0.554172, 0.780548, 1.15142, 1.78866", \
          "0.244189, 0.265237, 0.303678, 0.370393, 0.479161, 0.648406, 0.908194, 1.32202, 2.00574", \
          "0.282987, 0.30765, 0.352721, 0.430934, 0.55945, 0.759452, 1.06237, 1.52903, 2.28689" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379943, 0.0464219, 0.0636573, 0.0985318, 0.169561, 0.314155, 0.608828, 1.20972, 2.43501", \
          "0.0379948, 0.0464691, 0.0636177, 0.0985663, 0.16953, 0.314104, 0.608847, 1.20973, 2.43538", \
          "0.038004, 0.0464732, 0.0636648, 0.0985343, 0.169571, 0.314162, 0.608854, 1.20972, 2.43538", \
          "0.0382234, 0.0465732, 0.0636868, 0.0985375, 0.169582, 0.314108, 0.608777, 1.20976, 2.43513", \
          "0.0433305, 0.0508961, 0.0667255, 0.0998291, 0.169592, 0.314075, 0.608782, 1.20958, 2.43522", \
          "0.0537998, 0.0621947, 0.0785635, 0.109867, 0.175236, 0.314673, 0.608824, 1.20961, 2.43509", \
          "0.0733814, 0.0823242, 0.099823, 0.133985, 0.199221, 0.329508, 0.611109, 1.20965, 2.43535", \
          "0.109282, 0.119655, 0.139454, 0.176436, 0.246643, 0.380358, 0.643538, 1.21554, 2.43542", \
          "0.135116, 0.146821, 0.168774, 0.208969, 0.282212, 0.421237, 0.683854, 1.23688, 2.43492", \
          "0.166771, 0.180366, 0.205393, 0.250317, 0.329579, 0.474172, 0.747633, 1.28262, 2.44688", \
          "0.205542, 0.221333, 0.250454, 0.302059, 0.39028, 0.544361, 0.828735, 1.36434, 2.49098", \
          "0.253096, 0.271815, 0.305614, 0.365722, 0.466671, 0.63554, 0.933221, 1.49158, 2.58155" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289731, 0.0347147, 0.0464254, 0.0700795, 0.11812, 0.215809, 0.415196, 0.821561, 1.65008", \
          "0.0289487, 0.0347199, 0.046405, 0.0700538, 0.118109, 0.215803, 0.415214, 0.821541, 1.64985", \
          "0.0289283, 0.0347191, 0.0463977, 0.070088, 0.118104, 0.215874, 0.415227, 0.821475, 1.64944", \
          "0.0294682, 0.0350197, 0.0464392, 0.0700779, 0.11802, 0.215923, 0.415233, 0.821551, 1.65011", \
          "0.0345472, 0.039797, 0.0503091, 0.0722925, 0.118464, 0.215886, 0.415217, 0.821502, 1.64975", \
          "0.0443384, 0.0503426, 0.0620557, 0.0839918, 0.126493, 0.218333, 0.415254, 0.821588, 1.65014", \
          "0.0627792, 0.0696616, 0.082699, 0.10732, 0.152949, 0.23826, 0.422094, 0.821546, 1.64939", \
          "0.0971229, 0.105571, 0.121291, 0.149183, 0.199669, 0.293005, 0.465773, 0.83737, 1.65022", \
          "0.122296, 0.132155, 0.150035, 0.181468, 0.235562, 0.33343, 0.513768, 0.868591, 1.65455", \
          "0.15384, 0.165536, 0.186438, 0.222755, 0.283242, 0.386936, 0.576453, 0.927251, 1.68224", \
          "0.192213, 0.206252, 0.231823, 0.27457, 0.344186, 0.458156, 0.657501, 1.02403, 1.74615", \
          "0.239193, 0.256463, 0.287149, 0.338982, 0.421335, 0.550882, 0.764083, 1.15027, 1.86391" \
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
          "0.0246664, 0.0294515, 0.0387863, 0.0573364, 0.0947768, 0.170761, 0.325582, 0.641349, 1.28558", \
          "0.0262482, 0.031046, 0.0405219, 0.0592271, 0.0967971, 0.172894, 0.32779, 0.643582, 1.28768", \
          "0.0302397, 0.0349889, 0.0444895, 0.0633441, 0.101081, 0.177312, 0.332312, 0.648177, 1.29218", \
          "0.038199, 0.043755, 0.0532375, 0.0720511, 0.109912, 0.186339, 0.341435, 0.657349, 1.30167", \
          "0.0482659, 0.0556014, 0.0686483, 0.0903237, 0.128106, 0.204628, 0.359896, 0.676003, 1.32027", \
          "0.061888, 0.0716104, 0.0887198, 0.117672, 0.1644, 0.241676, 0.396994, 0.713111, 1.35747", \
          "0.0792455, 0.0924322, 0.115552, 0.153968, 0.215971, 0.31372, 0.471666, 0.787773, 1.43218", \
          "0.100926, 0.118647, 0.149933, 0.202005, 0.284799, 0.41433, 0.615445, 0.937538, 1.58138", \
          "0.113491, 0.134044, 0.170254, 0.230757, 0.32723, 0.476608, 0.708674, 1.06163, 1.70551", \
          "0.127145, 0.150928, 0.192912, 0.263054, 0.375275, 0.548783, 0.815146, 1.22534, 1.88115", \
          "0.141875, 0.169201, 0.217762, 0.299028, 0.42939, 0.631352, 0.938856, 1.41219, 2.12928", \
          "0.157347, 0.188886, 0.244803, 0.338895, 0.48996, 0.72496, 1.08219, 1.62548, 2.45804" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0148097, 0.0172929, 0.0221507, 0.0318201, 0.051288, 0.090846, 0.171452, 0.33585, 0.671137", \
          "0.0172382, 0.0197701, 0.0247128, 0.0344416, 0.0539862, 0.0935566, 0.174183, 0.338527, 0.674035", \
          "0.0222956, 0.0248597, 0.0298505, 0.0396903, 0.0593337, 0.0989964, 0.179663, 0.344117, 0.679486", \
          "0.0294079, 0.0332497, 0.0397824, 0.0502198, 0.069933, 0.109716, 0.190377, 0.354793, 0.690062", \
          "0.0392061, 0.044451, 0.0535466, 0.0684757, 0.0913021, 0.13113, 0.211939, 0.376392, 0.711697", \
          "0.0526761, 0.0600777, 0.0727515, 0.0933164, 0.125648, 0.173964, 0.254926, 0.41937, 0.754766", \
          "0.0701901, 0.080856, 0.0990746, 0.12824, 0.172893, 0.240621, 0.340539, 0.505542, 0.840822", \
          "0.0922228, 0.107378, 0.13347, 0.175381, 0.239077, 0.333006, 0.472587, 0.676629, 1.01288", \
          "0.104976, 0.123004, 0.153971, 0.204099, 0.280519, 0.392542, 0.556205, 0.79858, 1.1553", \
          "0.118742, 0.140021, 0.176817, 0.236445, 0.327944, 0.462314, 0.656004, 0.940722, 1.3554", \
          "0.133605, 0.158509, 0.201902, 0.272744, 0.3819, 0.543037, 0.774265, 1.10815, 1.60002", \
          "0.149016, 0.17829, 0.229128, 0.312895, 0.442586, 0.635322, 0.912637, 1.30794, 1.88582" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0210275, 0.0272728, 0.0400082, 0.0658578, 0.118589, 0.226218, 0.445957, 0.893871, 1.80787", \
          "0.0210423, 0.0272939, 0.040007, 0.0658378, 0.118594, 0.22633, 0.446005, 0.893863, 1.8083", \
          "0.0212326, 0.0272765, 0.0400138, 0.0658888, 0.118633, 0.226281, 0.445978, 0.894129, 1.80837", \
          "0.0261549, 0.0310571, 0.0419141, 0.0659626, 0.11868, 0.226364, 0.445994, 0.89385, 1.80779", \
          "0.0351893, 0.0413781, 0.052166, 0.0728452, 0.120222, 0.226352, 0.446017, 0.894119, 1.80808", \
          "0.0483847, 0.0557312, 0.0695705, 0.0938695, 0.135969, 0.230815, 0.446062, 0.893897, 1.80837", \
          "0.0690573, 0.0787637, 0.0959315, 0.125804, 0.17717, 0.263962, 0.456293, 0.894079, 1.80796", \
          "0.101061, 0.113989, 0.136987, 0.17538, 0.238823, 0.345271, 0.523299, 0.915163, 1.80789", \
          "0.12351, 0.138588, 0.165164, 0.209591, 0.281606, 0.400023, 0.59422, 0.961737, 1.81313", \
          "0.152375, 0.169627, 0.200493, 0.252064, 0.334818, 0.466935, 0.685316, 1.04891, 1.8492", \
          "0.189607, 0.209776, 0.245287, 0.304786, 0.400544, 0.550988, 0.794049, 1.18988, 1.94183", \
          "0.237978, 0.261547, 0.3025, 0.371641, 0.482251, 0.655652, 0.927193, 1.37222, 2.11387" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00991742, 0.0129966, 0.0193087, 0.0322131, 0.058534, 0.112129, 0.221428, 0.44482, 0.900399", \
          "0.0099176, 0.0129946, 0.0193262, 0.032225, 0.0585082, 0.112225, 0.221634, 0.444972, 0.899406", \
          "0.0113489, 0.0138862, 0.0195487, 0.0322072, 0.0585195, 0.112196, 0.221484, 0.44462, 0.900072", \
          "0.0163716, 0.0190474, 0.0236774, 0.0341743, 0.0587039, 0.112168, 0.221682, 0.444943, 0.900505", \
          "0.0237557, 0.0273429, 0.0337316, 0.0444389, 0.0646335, 0.113166, 0.221541, 0.444819, 0.900393", \
          "0.0363148, 0.0407886, 0.0488908, 0.0630528, 0.0862679, 0.126896, 0.223984, 0.444919, 0.900376", \
          "0.0565075, 0.0628953, 0.0738211, 0.0918613, 0.121953, 0.170577, 0.252823, 0.450476, 0.900089", \
          "0.0886477, 0.0979895, 0.113867, 0.13905, 0.178087, 0.24096, 0.3408, 0.50842, 0.911524", \
          "0.111479, 0.122824, 0.141986, 0.172417, 0.218552, 0.289278, 0.403865, 0.579174, 0.949446", \
          "0.140878, 0.154461, 0.177673, 0.214361, 0.269573, 0.351741, 0.480812, 0.684333, 1.02808", \
          "0.178811, 0.195248, 0.222977, 0.267445, 0.334116, 0.431315, 0.576874, 0.810586, 1.1676", \
          "0.228016, 0.247741, 0.28137, 0.334618, 0.415054, 0.531798, 0.701369, 0.964141, 1.37806" \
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
          "0.0321943, 0.0387038, 0.0514361, 0.0767266, 0.127664, 0.231131, 0.441907, 0.871672, 1.74845", \
          "0.0331784, 0.0397695, 0.0526706, 0.0781679, 0.129314, 0.232904, 0.443739, 0.873564, 1.75031", \
          "0.0363732, 0.0429128, 0.0558691, 0.0815793, 0.132959, 0.236759, 0.447694, 0.87766, 1.75442", \
          "0.0444217, 0.0507121, 0.0634874, 0.0891961, 0.140758, 0.244805, 0.455964, 0.886018, 1.76293", \
          "0.0550422, 0.0637801, 0.0793658, 0.105671, 0.157167, 0.26136, 0.472748, 0.90303, 1.78005", \
          "0.0696165, 0.0807851, 0.100758, 0.135195, 0.191241, 0.295192, 0.50667, 0.937118, 1.81414", \
          "0.0886882, 0.103504, 0.129707, 0.174016, 0.247334, 0.364286, 0.575269, 1.0055, 1.8827", \
          "0.113473, 0.132985, 0.167585, 0.226067, 0.321043, 0.473717, 0.714186, 1.14345, 2.02008", \
          "0.128551, 0.150915, 0.190664, 0.257864, 0.366961, 0.540233, 0.816041, 1.25851, 2.13442", \
          "0.145606, 0.171344, 0.21692, 0.29412, 0.419567, 0.617786, 0.931436, 1.42178, 2.29644", \
          "0.164833, 0.194381, 0.246832, 0.335446, 0.479533, 0.707468, 1.06363, 1.62595, 2.52654", \
          "0.186628, 0.220414, 0.28062, 0.382515, 0.548055, 0.810077, 1.21773, 1.85727, 2.85261" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0148816, 0.0173634, 0.0222215, 0.0318693, 0.0513489, 0.0908709, 0.171495, 0.33582, 0.671302", \
          "0.0173624, 0.0198923, 0.0248375, 0.0345745, 0.0540817, 0.0937085, 0.174261, 0.338734, 0.673876", \
          "0.0224921, 0.0250472, 0.0300481, 0.0398738, 0.0595157, 0.0991606, 0.179821, 0.34422, 0.679481", \
          "0.0297164, 0.0335516, 0.040059, 0.050475, 0.0701815, 0.109948, 0.190629, 0.355118, 0.690383", \
          "0.0395484, 0.044811, 0.0539327, 0.0688355, 0.0915881, 0.131402, 0.212189, 0.376706, 0.71204", \
          "0.0529401, 0.0603765, 0.0731034, 0.0937121, 0.126054, 0.174255, 0.255134, 0.419726, 0.755191", \
          "0.0701195, 0.0808727, 0.0992063, 0.128497, 0.173259, 0.241017, 0.340871, 0.505733, 0.840965", \
          "0.0911341, 0.106486, 0.132883, 0.175121, 0.239123, 0.333276, 0.472921, 0.676969, 1.01304", \
          "0.102777, 0.121126, 0.152571, 0.203228, 0.280167, 0.392588, 0.556477, 0.798806, 1.15584", \
          "0.114937, 0.136667, 0.174082, 0.234528, 0.326886, 0.461931, 0.656067, 0.941016, 1.35569", \
          "0.127151, 0.152662, 0.196989, 0.269096, 0.379564, 0.54183, 0.773888, 1.10826, 1.60028", \
          "0.138551, 0.168609, 0.220837, 0.306315, 0.438007, 0.632652, 0.91139, 1.30759, 1.8862" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.029433, 0.0378261, 0.0549159, 0.0896375, 0.160446, 0.304698, 0.599133, 1.19969, 2.4247", \
          "0.0294025, 0.037793, 0.054922, 0.0896462, 0.160446, 0.30478, 0.599221, 1.19976, 2.42511", \
          "0.0292278, 0.0377435, 0.0549066, 0.0896638, 0.160441, 0.304785, 0.599204, 1.19979, 2.42514", \
          "0.0326796, 0.0398695, 0.0553939, 0.0895897, 0.160452, 0.30476, 0.599143, 1.1998, 2.42471", \
          "0.0423071, 0.050367, 0.0636414, 0.0934986, 0.160539, 0.3048, 0.599083, 1.1998, 2.42508", \
          "0.0551453, 0.0645639, 0.0820141, 0.112379, 0.171444, 0.305742, 0.599151, 1.19979, 2.42472", \
          "0.076178, 0.0876737, 0.108528, 0.145848, 0.210397, 0.329992, 0.601988, 1.19992, 2.42484", \
          "0.108539, 0.123611, 0.150283, 0.196198, 0.274548, 0.407652, 0.651741, 1.20548, 2.42513", \
          "0.131429, 0.148469, 0.178987, 0.23107, 0.317759, 0.465091, 0.713069, 1.23671, 2.42481", \
          "0.16064, 0.180204, 0.214811, 0.274144, 0.371974, 0.534353, 0.806941, 1.30521, 2.43663", \
          "0.198551, 0.220699, 0.260436, 0.327955, 0.439222, 0.619859, 0.921516, 1.42716, 2.49653", \
          "0.248028, 0.273665, 0.318696, 0.395899, 0.522718, 0.726448, 1.05936, 1.61438, 2.63258" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990288, 0.0130119, 0.0193112, 0.0321807, 0.0585204, 0.112182, 0.221577, 0.444928, 0.899855", \
          "0.00990289, 0.0130084, 0.0193174, 0.0321972, 0.0585135, 0.112076, 0.221676, 0.444892, 0.900501", \
          "0.011239, 0.0138078, 0.0195038, 0.0322222, 0.0585463, 0.11223, 0.221735, 0.444955, 0.900495", \
          "0.0161749, 0.0188508, 0.0235004, 0.0341082, 0.0585788, 0.11223, 0.221664, 0.444716, 0.900481", \
          "0.0234905, 0.0270654, 0.0334561, 0.0441582, 0.0645242, 0.113046, 0.221741, 0.444905, 0.900248", \
          "0.0360356, 0.0404795, 0.048551, 0.0627423, 0.0859105, 0.126625, 0.22425, 0.445008, 0.899843", \
          "0.0565135, 0.0628454, 0.0736685, 0.091596, 0.121629, 0.170258, 0.25275, 0.450195, 0.900603", \
          "0.0893468, 0.0986187, 0.114357, 0.139312, 0.178036, 0.24071, 0.340485, 0.50798, 0.912433", \
          "0.112595, 0.124038, 0.143067, 0.173235, 0.218921, 0.289234, 0.403604, 0.578468, 0.949231", \
          "0.142662, 0.156312, 0.179521, 0.215976, 0.270668, 0.35215, 0.480718, 0.684235, 1.02694", \
          "0.18119, 0.197828, 0.225895, 0.270229, 0.336303, 0.432586, 0.577262, 0.810358, 1.16609", \
          "0.231419, 0.251565, 0.285486, 0.339078, 0.418947, 0.534528, 0.702703, 0.964495, 1.37813" \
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
          "0.0421165, 0.0486171, 0.0614914, 0.0870585, 0.138334, 0.242104, 0.453092, 0.883078, 1.75981", \
          "0.0433226, 0.0498797, 0.0628614, 0.0885762, 0.140003, 0.243875, 0.454948, 0.884945, 1.76181", \
          "0.0465655, 0.0531392, 0.0661894, 0.0920678, 0.1437, 0.247744, 0.458936, 0.889015, 1.76589", \
          "0.0542949, 0.0607959, 0.0738072, 0.0997356, 0.15155, 0.255831, 0.467208, 0.897352, 1.77436", \
          "0.0688097, 0.0765291, 0.0905607, 0.116175, 0.167955, 0.272394, 0.484003, 0.914391, 1.79146", \
          "0.0876154, 0.097452, 0.115749, 0.147963, 0.201987, 0.306209, 0.517897, 0.948427, 1.82563", \
          "0.112911, 0.125787, 0.149305, 0.190707, 0.261187, 0.375276, 0.586468, 1.01692, 1.89416", \
          "0.14597, 0.162911, 0.193983, 0.248257, 0.339059, 0.48824, 0.725365, 1.15481, 2.03151", \
          "0.166065, 0.185514, 0.221137, 0.283493, 0.38764, 0.556797, 0.829016, 1.26986, 2.14585", \
          "0.189041, 0.211204, 0.252075, 0.323674, 0.443402, 0.636643, 0.946332, 1.43305, 2.30785", \
          "0.215014, 0.240564, 0.287407, 0.369537, 0.507161, 0.729082, 1.08059, 1.63908, 2.53795", \
          "0.244356, 0.273689, 0.32752, 0.421796, 0.57985, 0.834984, 1.23698, 1.87237, 2.86402" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0150618, 0.0175461, 0.0224054, 0.0320637, 0.0515466, 0.0911388, 0.171826, 0.336369, 0.67196", \
          "0.0175438, 0.0200769, 0.0250237, 0.0347673, 0.0543125, 0.0939455, 0.174661, 0.339213, 0.674793", \
          "0.0226857, 0.0252323, 0.0302352, 0.0400772, 0.0597186, 0.0994161, 0.180165, 0.344741, 0.680333", \
          "0.0300325, 0.0338302, 0.0403, 0.0506751, 0.0704049, 0.110185, 0.190983, 0.355586, 0.6912", \
          "0.0400263, 0.045226, 0.0542979, 0.0691409, 0.0918164, 0.13166, 0.212512, 0.377168, 0.712784", \
          "0.0536893, 0.0610562, 0.0736716, 0.0941938, 0.126445, 0.174593, 0.255564, 0.420196, 0.755848", \
          "0.0714303, 0.0820298, 0.100199, 0.129302, 0.173902, 0.241611, 0.341354, 0.506324, 0.841774", \
          "0.093522, 0.108617, 0.13466, 0.176591, 0.240337, 0.334302, 0.473861, 0.677811, 1.01387", \
          "0.106123, 0.124098, 0.155068, 0.20528, 0.281829, 0.393914, 0.557745, 0.799932, 1.15655", \
          "0.11968, 0.140863, 0.177653, 0.237438, 0.329203, 0.463813, 0.65774, 0.942548, 1.35674", \
          "0.134092, 0.158806, 0.202175, 0.273238, 0.382892, 0.544519, 0.776038, 1.11032, 1.60189", \
          "0.149163, 0.177824, 0.228443, 0.312415, 0.442872, 0.636493, 0.914573, 1.31038, 1.88851" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379425, 0.0464165, 0.063627, 0.0985709, 0.169556, 0.314072, 0.608837, 1.20975, 2.43538", \
          "0.0379753, 0.0464286, 0.0636382, 0.0985723, 0.169508, 0.314105, 0.608695, 1.20953, 2.43526", \
          "0.0379333, 0.0464442, 0.0636169, 0.0985369, 0.16956, 0.314143, 0.608765, 1.20965, 2.4353", \
          "0.0390585, 0.0469206, 0.0634643, 0.0985702, 0.169576, 0.314096, 0.608788, 1.2096, 2.4352", \
          "0.0484403, 0.055187, 0.0696366, 0.10095, 0.169542, 0.31416, 0.608706, 1.20977, 2.43527", \
          "0.0621104, 0.0713902, 0.0883772, 0.11781, 0.178616, 0.314718, 0.608876, 1.20951, 2.43534", \
          "0.084228, 0.0953785, 0.115714, 0.152606, 0.216163, 0.337216, 0.611073, 1.20977, 2.43518", \
          "0.118741, 0.133027, 0.158946, 0.204024, 0.281695, 0.413846, 0.659148, 1.21494, 2.43524", \
          "0.142622, 0.159025, 0.188573, 0.239541, 0.325466, 0.472017, 0.719621, 1.24483, 2.43516", \
          "0.172985, 0.19182, 0.225684, 0.2837, 0.380456, 0.541956, 0.81351, 1.31294, 2.44606", \
          "0.211613, 0.233315, 0.272369, 0.338671, 0.448452, 0.627909, 0.928602, 1.43373, 2.50532", \
          "0.262107, 0.286964, 0.331631, 0.407654, 0.533079, 0.73545, 1.0674, 1.62087, 2.6402" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0125808, 0.0162149, 0.0234617, 0.0374979, 0.0642529, 0.117688, 0.226862, 0.449837, 0.904475", \
          "0.0125859, 0.016206, 0.023456, 0.0374983, 0.0642523, 0.11769, 0.226789, 0.449787, 0.905015", \
          "0.0138855, 0.0169926, 0.0236542, 0.0374975, 0.0642507, 0.117695, 0.226843, 0.450165, 0.904406", \
          "0.0203809, 0.0225744, 0.0275972, 0.0393703, 0.0643388, 0.117688, 0.226791, 0.449812, 0.904023", \
          "0.0316081, 0.0344379, 0.0398704, 0.0494969, 0.0702047, 0.118602, 0.22677, 0.45001, 0.904532", \
          "0.0487712, 0.0518886, 0.0584294, 0.070778, 0.0920753, 0.132157, 0.229063, 0.45019, 0.905435", \
          "0.0757298, 0.079813, 0.0877203, 0.102729, 0.130196, 0.1764, 0.258009, 0.455866, 0.904506", \
          "0.118298, 0.124016, 0.135179, 0.155307, 0.189929, 0.24938, 0.346577, 0.513602, 0.916894", \
          "0.148228, 0.155227, 0.168522, 0.19259, 0.232998, 0.299667, 0.410868, 0.583636, 0.952893", \
          "0.186048, 0.194531, 0.210782, 0.239775, 0.28787, 0.364331, 0.489614, 0.690433, 1.03182", \
          "0.234389, 0.244411, 0.26412, 0.299225, 0.357225, 0.447194, 0.587751, 0.817753, 1.17123", \
          "0.296001, 0.308426, 0.332103, 0.374684, 0.444393, 0.552232, 0.71507, 0.973569, 1.38384" \
          );
        }
      }
    }
  }
}
