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
      capacitance : 0.00299879;
      rise_capacitance : 0.00276047;
      fall_capacitance : 0.00299879;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00318314;
      rise_capacitance : 0.00318314;
      fall_capacitance : 0.00298748;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00331533;
      rise_capacitance : 0.00331533;
      fall_capacitance : 0.00271176;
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
          "0.0413788, 0.0476833, 0.0602487, 0.0854462, 0.136417, 0.239981, 0.45091, 0.880895, 1.75791", \
          "0.0437238, 0.0501347, 0.0628691, 0.0882394, 0.139331, 0.242971, 0.453936, 0.883999, 1.76094", \
          "0.048174, 0.0546729, 0.0675411, 0.0931366, 0.144447, 0.248253, 0.459345, 0.889453, 1.76641", \
          "0.0562085, 0.0627945, 0.0757533, 0.101511, 0.153091, 0.257142, 0.468381, 0.898651, 1.77577", \
          "0.06696, 0.0747866, 0.0896473, 0.116947, 0.168776, 0.273155, 0.484676, 0.915077, 1.79227", \
          "0.0824378, 0.0916311, 0.108747, 0.140496, 0.198101, 0.303583, 0.515601, 0.946361, 1.82374", \
          "0.101749, 0.114154, 0.136311, 0.174487, 0.241213, 0.36048, 0.57593, 1.00746, 1.88523", \
          "0.123261, 0.140569, 0.171089, 0.222144, 0.30519, 0.44399, 0.688694, 1.12796, 2.00722", \
          "0.135168, 0.155478, 0.191266, 0.250919, 0.346666, 0.500365, 0.763705, 1.22694, 2.10733", \
          "0.148101, 0.17189, 0.213668, 0.283311, 0.394486, 0.569145, 0.854318, 1.3535, 2.24839", \
          "0.162183, 0.189792, 0.238527, 0.319661, 0.44898, 0.650126, 0.966814, 1.5037, 2.44643", \
          "0.176615, 0.20864, 0.265299, 0.36001, 0.51064, 0.74381, 1.10362, 1.68535, 2.70087" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0344987, 0.0392565, 0.0486296, 0.0671003, 0.103844, 0.177748, 0.32757, 0.632379, 1.25365", \
          "0.0365342, 0.0413211, 0.0507336, 0.0692427, 0.106016, 0.179944, 0.329765, 0.634599, 1.25585", \
          "0.041046, 0.0458776, 0.055363, 0.0739482, 0.110784, 0.184754, 0.3346, 0.639425, 1.26073", \
          "0.0506604, 0.0556206, 0.0650787, 0.0837562, 0.120696, 0.19474, 0.344619, 0.649506, 1.27083", \
          "0.0646083, 0.0710533, 0.0829364, 0.103776, 0.140896, 0.21502, 0.364981, 0.669892, 1.29126", \
          "0.0844987, 0.0923301, 0.10713, 0.133848, 0.179519, 0.255964, 0.405885, 0.710816, 1.33216", \
          "0.113252, 0.123627, 0.142592, 0.175757, 0.233215, 0.330277, 0.488192, 0.792788, 1.41401", \
          "0.152089, 0.166074, 0.191802, 0.236395, 0.310257, 0.431393, 0.633427, 0.95763, 1.57801", \
          "0.175997, 0.192359, 0.222343, 0.274394, 0.360403, 0.497697, 0.723726, 1.09031, 1.71415", \
          "0.203705, 0.22265, 0.25756, 0.318352, 0.418821, 0.578032, 0.830171, 1.2454, 1.90732", \
          "0.235576, 0.257774, 0.298276, 0.369134, 0.486422, 0.672362, 0.960159, 1.42408, 2.17251", \
          "0.272398, 0.298086, 0.34545, 0.427862, 0.564703, 0.781978, 1.11645, 1.63507, 2.48246" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.02948, 0.037859, 0.0548926, 0.0896427, 0.160444, 0.304741, 0.599066, 1.19976, 2.42508", \
          "0.0294995, 0.0378839, 0.0549038, 0.0896607, 0.160436, 0.30469, 0.599229, 1.19984, 2.42514", \
          "0.0295529, 0.0378622, 0.0549384, 0.0896151, 0.160382, 0.304772, 0.599172, 1.19981, 2.42511", \
          "0.0314862, 0.0392253, 0.0554421, 0.0897008, 0.160431, 0.304788, 0.599196, 1.19978, 2.42512", \
          "0.0376893, 0.0458097, 0.06122, 0.0932148, 0.161139, 0.304755, 0.599202, 1.1996, 2.42509", \
          "0.0469471, 0.0554139, 0.0725368, 0.106101, 0.170714, 0.307812, 0.599251, 1.19971, 2.42506", \
          "0.0673005, 0.075916, 0.0930265, 0.12751, 0.196393, 0.328931, 0.606777, 1.19973, 2.42464", \
          "0.103832, 0.114029, 0.13327, 0.169957, 0.239949, 0.380222, 0.650652, 1.21608, 2.42514", \
          "0.130371, 0.141568, 0.163076, 0.20257, 0.275554, 0.417178, 0.695799, 1.24812, 2.43009", \
          "0.163645, 0.176302, 0.200314, 0.244507, 0.323007, 0.467269, 0.753211, 1.3045, 2.45837", \
          "0.204863, 0.219212, 0.246851, 0.297025, 0.384242, 0.53729, 0.827183, 1.39463, 2.52099", \
          "0.255929, 0.27283, 0.304556, 0.362674, 0.461622, 0.628996, 0.9267, 1.51012, 2.63375" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0290049, 0.0347537, 0.0464349, 0.070048, 0.118103, 0.215856, 0.415196, 0.821534, 1.65005", \
          "0.0289726, 0.0347589, 0.0464257, 0.070093, 0.118102, 0.215894, 0.415213, 0.821547, 1.65012", \
          "0.0288491, 0.0346758, 0.0463732, 0.0700792, 0.118089, 0.215913, 0.415182, 0.821493, 1.65012", \
          "0.0321388, 0.0371773, 0.0478565, 0.0704099, 0.118116, 0.215908, 0.415188, 0.821571, 1.64941", \
          "0.040689, 0.0465618, 0.0572787, 0.0772602, 0.120753, 0.215945, 0.415236, 0.821332, 1.64955", \
          "0.0529084, 0.0598645, 0.073017, 0.0970017, 0.138496, 0.224159, 0.415298, 0.821301, 1.64938", \
          "0.0750857, 0.0831686, 0.0978905, 0.125575, 0.176188, 0.263053, 0.434827, 0.82194, 1.65011", \
          "0.111055, 0.121985, 0.141455, 0.174601, 0.231563, 0.336076, 0.515024, 0.863526, 1.65138", \
          "0.135941, 0.148913, 0.171857, 0.210282, 0.273459, 0.383906, 0.581532, 0.924393, 1.67225", \
          "0.167054, 0.182555, 0.209669, 0.254832, 0.327463, 0.445597, 0.659078, 1.02496, 1.7345", \
          "0.206251, 0.224701, 0.257042, 0.310656, 0.395375, 0.528652, 0.754017, 1.1579, 1.85581", \
          "0.255734, 0.278101, 0.31662, 0.380304, 0.480479, 0.634403, 0.877291, 1.31287, 2.05701" \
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
          "0.0497827, 0.0560871, 0.0687281, 0.0941112, 0.145317, 0.249112, 0.460234, 0.890345, 1.76745", \
          "0.0522795, 0.0586215, 0.0713102, 0.0967398, 0.147986, 0.251802, 0.462951, 0.893076, 1.77019", \
          "0.057051, 0.0634402, 0.0762058, 0.101727, 0.153066, 0.256966, 0.468164, 0.898332, 1.77537", \
          "0.0655651, 0.0719817, 0.0848074, 0.110442, 0.161904, 0.265905, 0.477183, 0.907481, 1.78464", \
          "0.0784934, 0.0858664, 0.0999991, 0.126368, 0.177983, 0.282181, 0.493606, 0.92397, 1.80115", \
          "0.0964975, 0.104992, 0.121339, 0.152008, 0.208196, 0.313061, 0.524781, 0.955384, 1.8326", \
          "0.121244, 0.132169, 0.152295, 0.188387, 0.253616, 0.371104, 0.585576, 1.01672, 1.89443", \
          "0.151363, 0.166197, 0.193461, 0.240747, 0.320419, 0.456978, 0.699629, 1.13774, 2.01657", \
          "0.168686, 0.186149, 0.217919, 0.272927, 0.364274, 0.514552, 0.77583, 1.23699, 2.11693", \
          "0.188177, 0.208485, 0.245524, 0.309547, 0.415188, 0.585297, 0.867688, 1.36461, 2.25819", \
          "0.210135, 0.233752, 0.27678, 0.351171, 0.473672, 0.668981, 0.981469, 1.51604, 2.45657", \
          "0.234342, 0.261717, 0.311752, 0.398281, 0.540619, 0.766324, 1.12052, 1.69898, 2.71208" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0388398, 0.0435834, 0.05293, 0.0713818, 0.108114, 0.182014, 0.331827, 0.636624, 1.25795", \
          "0.0415106, 0.0462643, 0.0556293, 0.0740972, 0.110841, 0.184749, 0.334558, 0.639358, 1.26065", \
          "0.0463939, 0.0511693, 0.0605797, 0.0790904, 0.115865, 0.189796, 0.33962, 0.644423, 1.26575", \
          "0.0554494, 0.0602672, 0.0697138, 0.0883121, 0.125174, 0.199168, 0.34902, 0.653879, 1.27518", \
          "0.0693256, 0.0750988, 0.0859797, 0.105984, 0.143184, 0.217354, 0.367312, 0.672236, 1.29359", \
          "0.0899317, 0.0967291, 0.109668, 0.133589, 0.176487, 0.252974, 0.403304, 0.708371, 1.32985", \
          "0.120045, 0.129058, 0.145557, 0.17478, 0.226082, 0.316543, 0.47434, 0.780161, 1.40195", \
          "0.159589, 0.172344, 0.195599, 0.235616, 0.30157, 0.410358, 0.598243, 0.922055, 1.5452", \
          "0.183458, 0.198716, 0.226432, 0.274027, 0.351621, 0.475096, 0.680293, 1.03316, 1.66306", \
          "0.211256, 0.22921, 0.262063, 0.31858, 0.410482, 0.554172, 0.781322, 1.16723, 1.82868", \
          "0.244162, 0.265227, 0.303653, 0.370414, 0.479161, 0.648406, 0.908194, 1.32978, 2.0505", \
          "0.282941, 0.307565, 0.352689, 0.430885, 0.55938, 0.759452, 1.06237, 1.53028, 2.31815" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379944, 0.0464564, 0.0636501, 0.0985636, 0.169568, 0.314134, 0.608819, 1.20955, 2.43513", \
          "0.0379983, 0.0464462, 0.0636609, 0.0985715, 0.169559, 0.314162, 0.608797, 1.20946, 2.43507", \
          "0.0379741, 0.0464697, 0.0636344, 0.0985722, 0.169574, 0.314076, 0.608755, 1.20969, 2.43538", \
          "0.0391134, 0.0472149, 0.0638562, 0.0985785, 0.169573, 0.314164, 0.608851, 1.20975, 2.43504", \
          "0.0450796, 0.0530615, 0.0687017, 0.101485, 0.17011, 0.314167, 0.608712, 1.20973, 2.43534", \
          "0.0541454, 0.0628861, 0.0801909, 0.113727, 0.178983, 0.316818, 0.608789, 1.2097, 2.43536", \
          "0.0734075, 0.0823436, 0.0998943, 0.135136, 0.204258, 0.337226, 0.616045, 1.20971, 2.43485", \
          "0.109308, 0.119718, 0.1395, 0.176465, 0.247468, 0.388306, 0.659136, 1.22556, 2.43536", \
          "0.135041, 0.146758, 0.168812, 0.209005, 0.282228, 0.425149, 0.703887, 1.25715, 2.44036", \
          "0.166766, 0.180334, 0.20535, 0.250343, 0.329606, 0.474958, 0.761733, 1.31345, 2.46763", \
          "0.205558, 0.221177, 0.250484, 0.301932, 0.390305, 0.544381, 0.835125, 1.40322, 2.53093", \
          "0.253464, 0.271852, 0.305914, 0.365778, 0.466581, 0.635558, 0.934273, 1.5184, 2.64332" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289664, 0.0347287, 0.0463716, 0.0700851, 0.118119, 0.21581, 0.415058, 0.821488, 1.64979", \
          "0.0289723, 0.0347331, 0.0463682, 0.0700893, 0.118062, 0.215887, 0.415166, 0.821457, 1.65013", \
          "0.0288991, 0.0346997, 0.0464085, 0.070091, 0.118122, 0.215909, 0.415222, 0.821488, 1.64931", \
          "0.0303891, 0.0358471, 0.0470432, 0.0701561, 0.118099, 0.215905, 0.415014, 0.821375, 1.65", \
          "0.0359931, 0.0416977, 0.0526115, 0.0743116, 0.119779, 0.215941, 0.415243, 0.821332, 1.64958", \
          "0.0446059, 0.0509404, 0.0633737, 0.0871125, 0.131237, 0.221597, 0.415175, 0.821384, 1.64968", \
          "0.0627792, 0.0696616, 0.0826787, 0.108056, 0.156848, 0.24772, 0.429682, 0.822469, 1.64968", \
          "0.0971228, 0.105572, 0.121291, 0.149183, 0.20002, 0.298639, 0.484386, 0.852842, 1.65184", \
          "0.122261, 0.132093, 0.15007, 0.181468, 0.235562, 0.335474, 0.529785, 0.895162, 1.66863", \
          "0.153795, 0.165437, 0.186502, 0.222802, 0.283242, 0.386908, 0.586277, 0.964523, 1.71356", \
          "0.192165, 0.206263, 0.231801, 0.27475, 0.344186, 0.458156, 0.660885, 1.05512, 1.79886", \
          "0.23942, 0.256377, 0.287154, 0.339122, 0.421445, 0.550882, 0.764107, 1.16878, 1.93756" \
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
          "0.0249239, 0.0296931, 0.0390263, 0.0575871, 0.0950019, 0.170994, 0.325814, 0.64165, 1.28571", \
          "0.0267488, 0.0315436, 0.0410165, 0.0597345, 0.0972911, 0.173384, 0.328261, 0.644071, 1.28808", \
          "0.0312308, 0.0359917, 0.0454899, 0.0643263, 0.102046, 0.178284, 0.333293, 0.649047, 1.29333", \
          "0.038593, 0.044618, 0.0552085, 0.0740378, 0.111899, 0.188284, 0.343415, 0.659392, 1.30346", \
          "0.048212, 0.0556575, 0.0693435, 0.0929488, 0.132049, 0.208551, 0.363833, 0.679908, 1.32412", \
          "0.061888, 0.0716104, 0.0887019, 0.11829, 0.168526, 0.249477, 0.404769, 0.720998, 1.36537", \
          "0.0792455, 0.0924322, 0.115552, 0.153968, 0.216675, 0.321087, 0.487222, 0.803318, 1.44762", \
          "0.100924, 0.118646, 0.149933, 0.202005, 0.284799, 0.415335, 0.629625, 0.968455, 1.61253", \
          "0.113459, 0.134032, 0.170242, 0.230757, 0.32723, 0.476608, 0.716178, 1.10091, 1.74944", \
          "0.127145, 0.150926, 0.192885, 0.263043, 0.375275, 0.548783, 0.816987, 1.25382, 1.94276", \
          "0.141887, 0.169187, 0.217745, 0.299006, 0.42939, 0.631352, 0.938856, 1.4273, 2.20852", \
          "0.157262, 0.188878, 0.244719, 0.338874, 0.489901, 0.72496, 1.08219, 1.62928, 2.5167" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0151017, 0.0175802, 0.0224465, 0.0321135, 0.051573, 0.0910842, 0.171751, 0.336128, 0.671298", \
          "0.017827, 0.0203523, 0.025296, 0.0350249, 0.0545539, 0.0941676, 0.174796, 0.339205, 0.674616", \
          "0.022923, 0.025933, 0.0310284, 0.040855, 0.0604833, 0.10016, 0.180838, 0.345271, 0.680592", \
          "0.0295242, 0.0336121, 0.0407748, 0.0524796, 0.0722636, 0.112035, 0.1927, 0.357247, 0.692651", \
          "0.0392061, 0.0444421, 0.0536864, 0.0696023, 0.0950603, 0.135762, 0.216567, 0.381071, 0.716506", \
          "0.0526761, 0.0600777, 0.0727515, 0.0933381, 0.127201, 0.180596, 0.264216, 0.428691, 0.764113", \
          "0.0701901, 0.080856, 0.0990746, 0.12824, 0.172893, 0.243146, 0.353278, 0.524104, 0.859203", \
          "0.092241, 0.107377, 0.13347, 0.175381, 0.239077, 0.333006, 0.477262, 0.702055, 1.04989", \
          "0.10493, 0.122947, 0.153973, 0.204099, 0.280519, 0.392542, 0.557288, 0.816435, 1.20769", \
          "0.118734, 0.140051, 0.176853, 0.236437, 0.327944, 0.462314, 0.656004, 0.950087, 1.40681", \
          "0.133571, 0.158465, 0.201859, 0.272704, 0.3819, 0.543037, 0.774265, 1.11031, 1.63636", \
          "0.148994, 0.178177, 0.229164, 0.312799, 0.442539, 0.635322, 0.912637, 1.30794, 1.90536" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0210188, 0.0272661, 0.0400079, 0.0658802, 0.118671, 0.226283, 0.445981, 0.893934, 1.80831", \
          "0.0210127, 0.0273069, 0.0400043, 0.065855, 0.118607, 0.226366, 0.446018, 0.894145, 1.80837", \
          "0.0220467, 0.0277475, 0.0399486, 0.0658748, 0.118679, 0.226232, 0.445967, 0.893953, 1.80798", \
          "0.0281803, 0.0331295, 0.043698, 0.0670211, 0.118609, 0.226269, 0.44602, 0.894143, 1.80837", \
          "0.0353752, 0.0421313, 0.0548084, 0.0766087, 0.122891, 0.226358, 0.445876, 0.894189, 1.80835", \
          "0.0483847, 0.0556792, 0.0700264, 0.0969401, 0.143366, 0.236757, 0.446163, 0.894217, 1.80829", \
          "0.0690573, 0.0787637, 0.0959315, 0.126114, 0.182079, 0.27861, 0.468256, 0.894355, 1.80802", \
          "0.101047, 0.113989, 0.136987, 0.17538, 0.239091, 0.35433, 0.551996, 0.939209, 1.80871", \
          "0.123569, 0.1387, 0.165178, 0.209591, 0.281606, 0.403878, 0.621891, 1.00274, 1.83088", \
          "0.152438, 0.169679, 0.200533, 0.252057, 0.334818, 0.467292, 0.702848, 1.10589, 1.89672", \
          "0.189656, 0.209884, 0.245236, 0.304766, 0.400544, 0.550988, 0.801481, 1.24599, 2.02319", \
          "0.238016, 0.261536, 0.302886, 0.371449, 0.482402, 0.655652, 0.927791, 1.40844, 2.22815" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00991903, 0.0130126, 0.0193168, 0.0322413, 0.0585375, 0.112199, 0.221437, 0.444712, 0.9004", \
          "0.00995433, 0.0130023, 0.0193033, 0.0322226, 0.0585344, 0.112139, 0.221532, 0.444712, 0.899391", \
          "0.0124623, 0.0148673, 0.0202418, 0.0323161, 0.0585483, 0.1121, 0.221485, 0.444494, 0.900332", \
          "0.0170272, 0.0202605, 0.0259627, 0.036099, 0.0596373, 0.11209, 0.221692, 0.444549, 0.899771", \
          "0.0237737, 0.0275851, 0.0348447, 0.0477152, 0.068926, 0.115364, 0.22143, 0.444853, 0.899852", \
          "0.0363148, 0.0407886, 0.0488787, 0.0642236, 0.0915939, 0.13562, 0.229474, 0.444551, 0.899658", \
          "0.0565075, 0.0628953, 0.0738211, 0.0918613, 0.123522, 0.180179, 0.270666, 0.461085, 0.900506", \
          "0.0886841, 0.0979907, 0.113867, 0.13905, 0.178087, 0.243384, 0.359372, 0.544087, 0.933327", \
          "0.111418, 0.122854, 0.141986, 0.172417, 0.218552, 0.289456, 0.415412, 0.625995, 0.992184", \
          "0.140984, 0.154538, 0.177747, 0.214328, 0.269573, 0.351741, 0.485523, 0.721774, 1.09786", \
          "0.178918, 0.195227, 0.223041, 0.267582, 0.334116, 0.431315, 0.577009, 0.833926, 1.26129", \
          "0.228049, 0.247758, 0.281493, 0.334827, 0.415099, 0.531798, 0.701369, 0.973766, 1.45448" \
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
          "0.0324232, 0.0389168, 0.0516497, 0.0769443, 0.127893, 0.23135, 0.442121, 0.871947, 1.74866", \
          "0.0336379, 0.0402134, 0.053109, 0.0786237, 0.129761, 0.233338, 0.444166, 0.874017, 1.75083", \
          "0.03729, 0.0437881, 0.0567656, 0.0824587, 0.13385, 0.237641, 0.448596, 0.878519, 1.75527", \
          "0.0450981, 0.0524202, 0.0652508, 0.090956, 0.142511, 0.24656, 0.457738, 0.887797, 1.7647", \
          "0.0550196, 0.0640571, 0.0806206, 0.109212, 0.160672, 0.26486, 0.476261, 0.906465, 1.78341", \
          "0.0696165, 0.0807851, 0.100777, 0.136609, 0.197384, 0.302177, 0.51363, 0.944059, 1.82117", \
          "0.0886882, 0.103504, 0.129707, 0.17401, 0.249254, 0.375423, 0.589209, 1.01942, 1.89653", \
          "0.113466, 0.132984, 0.167585, 0.226067, 0.321043, 0.476877, 0.735698, 1.17132, 2.04783", \
          "0.128567, 0.150901, 0.190675, 0.257864, 0.366961, 0.54059, 0.829926, 1.29771, 2.17353", \
          "0.145569, 0.171298, 0.216927, 0.294124, 0.419567, 0.617786, 0.93742, 1.46497, 2.35194", \
          "0.164866, 0.194383, 0.246872, 0.335424, 0.479533, 0.707468, 1.06425, 1.65393, 2.60462", \
          "0.186635, 0.220401, 0.280629, 0.382489, 0.548088, 0.810077, 1.21773, 1.86943, 2.94101" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0151693, 0.0176573, 0.0225147, 0.0321627, 0.0516402, 0.0911827, 0.171811, 0.336204, 0.671593", \
          "0.0179522, 0.0204869, 0.0254244, 0.0351545, 0.054662, 0.0942784, 0.174933, 0.339322, 0.67471", \
          "0.0231436, 0.0261426, 0.031222, 0.0410492, 0.0606803, 0.100344, 0.18101, 0.345338, 0.680754", \
          "0.0298457, 0.0339399, 0.0410858, 0.052753, 0.0725163, 0.112272, 0.192953, 0.357445, 0.69279", \
          "0.0395484, 0.0447999, 0.0540807, 0.0700027, 0.0953654, 0.136036, 0.216797, 0.381195, 0.716646", \
          "0.0529401, 0.0603765, 0.0731034, 0.0937425, 0.127623, 0.180949, 0.264463, 0.429016, 0.764424", \
          "0.0701195, 0.0808727, 0.0992063, 0.128497, 0.173258, 0.243556, 0.353695, 0.52442, 0.859625", \
          "0.0911126, 0.106485, 0.132883, 0.175121, 0.239123, 0.333276, 0.47766, 0.702531, 1.0501", \
          "0.102759, 0.121102, 0.152562, 0.203228, 0.280167, 0.392588, 0.55758, 0.816845, 1.20799", \
          "0.114919, 0.136589, 0.174067, 0.234524, 0.326886, 0.461931, 0.656067, 0.95034, 1.407", \
          "0.127127, 0.15265, 0.197036, 0.269042, 0.379564, 0.54183, 0.773888, 1.11035, 1.63678", \
          "0.138542, 0.168673, 0.220787, 0.30624, 0.437983, 0.632652, 0.91139, 1.30759, 1.90529" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0294282, 0.037807, 0.054906, 0.0896479, 0.160417, 0.304788, 0.5992, 1.19986, 2.42515", \
          "0.0293884, 0.037809, 0.0549129, 0.0896135, 0.160398, 0.304687, 0.59923, 1.19966, 2.42514", \
          "0.0294574, 0.0376852, 0.0548759, 0.0896646, 0.160412, 0.304779, 0.599092, 1.19967, 2.4249", \
          "0.0345437, 0.0415735, 0.0567594, 0.0896704, 0.160458, 0.304777, 0.599132, 1.19978, 2.42493", \
          "0.0425865, 0.051388, 0.0671514, 0.0967386, 0.161897, 0.304795, 0.599221, 1.19984, 2.42483", \
          "0.0550514, 0.0645407, 0.0829867, 0.117203, 0.178128, 0.309291, 0.599255, 1.19982, 2.42493", \
          "0.076178, 0.0876737, 0.108473, 0.14692, 0.217838, 0.343298, 0.609512, 1.19979, 2.42471", \
          "0.108562, 0.123615, 0.150283, 0.196198, 0.275971, 0.421662, 0.678437, 1.22101, 2.42506", \
          "0.131578, 0.148506, 0.179029, 0.23107, 0.317803, 0.472943, 0.74774, 1.26959, 2.42854", \
          "0.160634, 0.180233, 0.214844, 0.274132, 0.371974, 0.536564, 0.834439, 1.35811, 2.4666", \
          "0.198769, 0.220935, 0.260654, 0.328046, 0.439222, 0.619833, 0.936864, 1.49615, 2.56223", \
          "0.248244, 0.273745, 0.318844, 0.396173, 0.522654, 0.726448, 1.06384, 1.6707, 2.73814" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990999, 0.0130097, 0.0193128, 0.0321943, 0.0585217, 0.112126, 0.221569, 0.444616, 0.899859", \
          "0.00994525, 0.0130129, 0.0193127, 0.0322158, 0.0585076, 0.112139, 0.221627, 0.444697, 0.89975", \
          "0.0123468, 0.0147776, 0.0202022, 0.0322593, 0.058487, 0.112064, 0.221533, 0.444978, 0.900119", \
          "0.0168584, 0.0200902, 0.0257595, 0.0359665, 0.0595192, 0.112227, 0.22172, 0.444902, 0.900365", \
          "0.0235091, 0.0273296, 0.0346013, 0.0474934, 0.0687501, 0.115425, 0.221709, 0.445026, 0.900417", \
          "0.0360356, 0.0404795, 0.0485935, 0.0639276, 0.091256, 0.135323, 0.229448, 0.444851, 0.899426", \
          "0.0565135, 0.0628454, 0.0736685, 0.091596, 0.123215, 0.180025, 0.270367, 0.461111, 0.899777", \
          "0.0893415, 0.098623, 0.114357, 0.139312, 0.178036, 0.243203, 0.359131, 0.543812, 0.933349", \
          "0.112733, 0.124008, 0.143067, 0.173235, 0.218921, 0.289379, 0.415369, 0.625769, 0.992179", \
          "0.142716, 0.156416, 0.179549, 0.215973, 0.270668, 0.35215, 0.485469, 0.721424, 1.09681", \
          "0.181281, 0.198072, 0.226032, 0.270299, 0.336303, 0.432586, 0.577461, 0.834147, 1.26143", \
          "0.231492, 0.251602, 0.285618, 0.339048, 0.418993, 0.534528, 0.702703, 0.974247, 1.45435" \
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
          "0.0423316, 0.0488338, 0.0617085, 0.0872761, 0.138557, 0.242321, 0.453303, 0.883259, 1.76017", \
          "0.0437654, 0.0503236, 0.0633029, 0.0890204, 0.140443, 0.244315, 0.455375, 0.88536, 1.76229", \
          "0.0474508, 0.0540256, 0.067073, 0.0929477, 0.144572, 0.248612, 0.459795, 0.889841, 1.76669", \
          "0.0561988, 0.062585, 0.07557, 0.101495, 0.153302, 0.257559, 0.468947, 0.899148, 1.77609", \
          "0.069417, 0.0776542, 0.0929066, 0.119691, 0.171456, 0.275864, 0.487482, 0.917865, 1.79497", \
          "0.0876009, 0.0974185, 0.116211, 0.150303, 0.208795, 0.313209, 0.524849, 0.955378, 1.83258", \
          "0.112911, 0.125787, 0.149305, 0.190758, 0.263927, 0.387404, 0.600389, 1.03076, 1.90812", \
          "0.145972, 0.162911, 0.193983, 0.248257, 0.339059, 0.492163, 0.747999, 1.18261, 2.05937", \
          "0.166062, 0.185466, 0.221139, 0.283493, 0.38764, 0.557457, 0.843895, 1.30902, 2.18504", \
          "0.188998, 0.211193, 0.252107, 0.323653, 0.443402, 0.636643, 0.953045, 1.47739, 2.36335", \
          "0.215041, 0.240524, 0.287391, 0.369578, 0.507161, 0.729082, 1.08145, 1.66804, 2.61597", \
          "0.244363, 0.273657, 0.327548, 0.421763, 0.579786, 0.834984, 1.23698, 1.88526, 2.95347" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0153531, 0.0178377, 0.0226944, 0.0323552, 0.0518358, 0.091435, 0.172113, 0.336654, 0.672231", \
          "0.0181352, 0.0206681, 0.0256066, 0.0353565, 0.054897, 0.0945335, 0.175234, 0.339783, 0.67537", \
          "0.0233794, 0.0263548, 0.0314167, 0.0412512, 0.0608836, 0.100581, 0.181317, 0.345892, 0.681478", \
          "0.0301838, 0.0342456, 0.0413573, 0.0529779, 0.072744, 0.112517, 0.193307, 0.35792, 0.69351", \
          "0.0400263, 0.0452117, 0.0544714, 0.0703385, 0.095653, 0.136333, 0.217152, 0.381786, 0.717422", \
          "0.0536893, 0.0610562, 0.0736716, 0.0942247, 0.12806, 0.181354, 0.264893, 0.429457, 0.765065", \
          "0.0714303, 0.0820298, 0.100199, 0.129302, 0.1739, 0.244213, 0.354229, 0.524917, 0.86025", \
          "0.0935338, 0.108617, 0.13466, 0.176591, 0.240337, 0.334302, 0.478626, 0.703353, 1.05097", \
          "0.106128, 0.124081, 0.15505, 0.20528, 0.281829, 0.393914, 0.558824, 0.818015, 1.20884", \
          "0.11966, 0.140842, 0.177644, 0.237453, 0.329203, 0.463813, 0.65774, 0.952006, 1.40852", \
          "0.134093, 0.158791, 0.202149, 0.273207, 0.382892, 0.544519, 0.776038, 1.11247, 1.6388", \
          "0.149064, 0.177726, 0.228418, 0.312385, 0.442851, 0.636493, 0.914573, 1.31038, 1.90806" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0379785, 0.046463, 0.0636598, 0.0985708, 0.169568, 0.314092, 0.608827, 1.20946, 2.43495", \
          "0.0379613, 0.0464315, 0.0636167, 0.0985709, 0.169521, 0.314159, 0.608821, 1.20969, 2.43502", \
          "0.0378832, 0.0464244, 0.0636183, 0.0985203, 0.169537, 0.314156, 0.608846, 1.20964, 2.43537", \
          "0.0406423, 0.0482561, 0.0643326, 0.0985205, 0.16958, 0.314164, 0.608784, 1.20959, 2.43525", \
          "0.0499823, 0.0585699, 0.073085, 0.103719, 0.170402, 0.314166, 0.608744, 1.20976, 2.43484", \
          "0.0621703, 0.0719534, 0.0903535, 0.124076, 0.184994, 0.317851, 0.608776, 1.20953, 2.43521", \
          "0.084228, 0.0953785, 0.115701, 0.154438, 0.225035, 0.350374, 0.618106, 1.20973, 2.43508", \
          "0.118729, 0.133018, 0.158946, 0.204024, 0.283711, 0.42909, 0.685612, 1.22984, 2.43527", \
          "0.142639, 0.159099, 0.188552, 0.239541, 0.325527, 0.480895, 0.754678, 1.27772, 2.43832", \
          "0.173014, 0.191815, 0.225661, 0.28372, 0.380456, 0.544831, 0.842226, 1.36564, 2.47571", \
          "0.211837, 0.233518, 0.272335, 0.338802, 0.448452, 0.627916, 0.945088, 1.50334, 2.57043", \
          "0.26206, 0.28705, 0.331436, 0.407783, 0.533041, 0.73545, 1.07252, 1.67844, 2.74575" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0125862, 0.016215, 0.0234627, 0.0374971, 0.0642512, 0.117695, 0.226868, 0.449846, 0.904703", \
          "0.0126008, 0.0162151, 0.0234613, 0.0374986, 0.0642518, 0.117692, 0.226913, 0.449775, 0.904067", \
          "0.0150279, 0.0179528, 0.0243238, 0.0375657, 0.0642519, 0.117697, 0.226915, 0.449818, 0.904598", \
          "0.021997, 0.0249186, 0.0300668, 0.0412486, 0.0652434, 0.117686, 0.227114, 0.449932, 0.904513", \
          "0.0321575, 0.0354585, 0.0419153, 0.0537334, 0.0744367, 0.120975, 0.226906, 0.449917, 0.904903", \
          "0.0487712, 0.0518684, 0.0587344, 0.0726397, 0.0981613, 0.140907, 0.234718, 0.449704, 0.904369", \
          "0.0757298, 0.079813, 0.0877203, 0.102737, 0.132315, 0.186731, 0.275888, 0.46601, 0.905284", \
          "0.118313, 0.124016, 0.135179, 0.155307, 0.189929, 0.252389, 0.366024, 0.549158, 0.937741", \
          "0.148308, 0.155158, 0.168528, 0.19259, 0.232998, 0.299893, 0.423416, 0.631245, 0.997151", \
          "0.186173, 0.194608, 0.210792, 0.239799, 0.28787, 0.364331, 0.494697, 0.727976, 1.10206", \
          "0.234391, 0.244592, 0.264244, 0.299307, 0.357225, 0.447194, 0.588123, 0.841734, 1.26671", \
          "0.296091, 0.308498, 0.332159, 0.374713, 0.444396, 0.552232, 0.71507, 0.983455, 1.46053" \
          );
        }
      }
    }
  }
}
