/* sg13g2_nand2_2 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_nand2_2_typ) {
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
  lu_table_template (opal_delay_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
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
  cell (sg13g2_nand2_2) {
    area : 10.8864;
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
      capacitance : 0.00517023;
      rise_capacitance : 0.00479861;
      fall_capacitance : 0.00517023;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00539629;
      rise_capacitance : 0.00539629;
      fall_capacitance : 0.00500704;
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
        cell_rise (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0133377, 0.0149979, 0.0182049, 0.0244226, 0.036681, 0.061321, 0.11133, 0.212916, 0.419876, 0.840379", \
          "0.0156214, 0.0172821, 0.0205236, 0.0268122, 0.0391543, 0.0639164, 0.11388, 0.215688, 0.422527, 0.843724", \
          "0.0201503, 0.0220971, 0.0253454, 0.0316582, 0.0441034, 0.0689691, 0.119104, 0.220865, 0.427797, 0.848922", \
          "0.0257829, 0.0284444, 0.0332284, 0.0412559, 0.0540874, 0.0790392, 0.129264, 0.231044, 0.438141, 0.859053", \
          "0.0333862, 0.0369565, 0.0434, 0.0543598, 0.0721523, 0.0993032, 0.149623, 0.251564, 0.458378, 0.8797", \
          "0.0428235, 0.047897, 0.0568787, 0.0719594, 0.0961175, 0.133979, 0.190454, 0.292337, 0.499517, 0.921042", \
          "0.0537452, 0.0608053, 0.0734861, 0.094726, 0.128417, 0.179918, 0.258468, 0.374294, 0.581219, 1.0029", \
          "0.064914, 0.0746934, 0.0922912, 0.122044, 0.16951, 0.241622, 0.348743, 0.509475, 0.745153, 1.16649", \
          "0.069764, 0.0812037, 0.101835, 0.136914, 0.193045, 0.278731, 0.405176, 0.592472, 0.871068, 1.30199", \
          "0.0732108, 0.0865793, 0.110713, 0.151929, 0.218102, 0.319611, 0.469758, 0.689277, 1.01589, 1.49345", \
          "0.074204, 0.0897629, 0.117998, 0.166146, 0.244068, 0.363992, 0.542358, 0.801624, 1.18217, 1.74641", \
          "0.0712402, 0.0892782, 0.122121, 0.178527, 0.269796, 0.411111, 0.622348, 0.930136, 1.37627, 2.03757" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0199568, 0.0224368, 0.0272425, 0.036599, 0.0551678, 0.0925432, 0.168443, 0.322721, 0.636643, 1.27598", \
          "0.0215332, 0.0240368, 0.0289207, 0.0384236, 0.0571241, 0.0946551, 0.170593, 0.324892, 0.638976, 1.27829", \
          "0.0255421, 0.0279894, 0.0328574, 0.0424436, 0.0613282, 0.0990463, 0.175121, 0.329558, 0.643571, 1.28276", \
          "0.0322409, 0.0354427, 0.0412584, 0.0511285, 0.0700876, 0.107929, 0.184213, 0.33866, 0.652912, 1.29222", \
          "0.0412727, 0.0454048, 0.0529707, 0.0662927, 0.0882234, 0.126126, 0.202518, 0.357216, 0.671331, 1.31076", \
          "0.0539098, 0.0594427, 0.0695415, 0.0869337, 0.1159, 0.162426, 0.239469, 0.394243, 0.708614, 1.34806", \
          "0.0710241, 0.0786189, 0.0923065, 0.115829, 0.154217, 0.215525, 0.311993, 0.468902, 0.782764, 1.42185", \
          "0.0945394, 0.104805, 0.123394, 0.155418, 0.207609, 0.289322, 0.416354, 0.613786, 0.932489, 1.57143", \
          "0.109522, 0.121494, 0.143122, 0.180312, 0.241131, 0.336493, 0.482801, 0.709756, 1.05721, 1.69466", \
          "0.127258, 0.141104, 0.16632, 0.209577, 0.280445, 0.391695, 0.561573, 0.821487, 1.22271, 1.87067", \
          "0.148584, 0.164489, 0.193653, 0.244022, 0.326397, 0.45603, 0.654164, 0.953909, 1.41513, 2.11953", \
          "0.174246, 0.192777, 0.226334, 0.284715, 0.380527, 0.5314, 0.7625, 1.11064, 1.63916, 2.45201" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.00955056, 0.0116284, 0.0158518, 0.0244598, 0.0419536, 0.0776109, 0.150114, 0.297726, 0.598037, 1.20896", \
          "0.00956157, 0.0116119, 0.0158314, 0.0244523, 0.0419055, 0.0775897, 0.150075, 0.297748, 0.598041, 1.20991", \
          "0.0118467, 0.0133907, 0.0168123, 0.0246351, 0.0419255, 0.0776165, 0.150122, 0.297764, 0.598195, 1.20975", \
          "0.0168192, 0.0188058, 0.0224447, 0.0287986, 0.043581, 0.0775889, 0.150115, 0.297762, 0.598272, 1.20965", \
          "0.024061, 0.0265273, 0.0311518, 0.039543, 0.0534376, 0.0825903, 0.150272, 0.297702, 0.597928, 1.20943", \
          "0.0359672, 0.0392034, 0.0451663, 0.0555276, 0.0737653, 0.103488, 0.16205, 0.298141, 0.59795, 1.21006", \
          "0.0544577, 0.0590202, 0.0673487, 0.0812524, 0.104232, 0.142606, 0.204457, 0.322925, 0.599743, 1.20981", \
          "0.0837249, 0.0901714, 0.1019, 0.12156, 0.153078, 0.202146, 0.281639, 0.408219, 0.649003, 1.21386", \
          "0.104586, 0.112363, 0.126097, 0.149636, 0.186855, 0.243973, 0.333137, 0.477667, 0.713805, 1.24142", \
          "0.131315, 0.140494, 0.157115, 0.184863, 0.229196, 0.296771, 0.399005, 0.561858, 0.819151, 1.31088", \
          "0.166424, 0.177131, 0.19648, 0.229594, 0.282199, 0.362323, 0.481713, 0.664125, 0.958484, 1.43742", \
          "0.212887, 0.22521, 0.24782, 0.286662, 0.349177, 0.444528, 0.585447, 0.795257, 1.12658, 1.6478" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136401, 0.0165427, 0.0224699, 0.0344783, 0.0589395, 0.108724, 0.209935, 0.416141, 0.835911, 1.6897", \
          "0.0136378, 0.0165571, 0.0224582, 0.0344742, 0.0589639, 0.108733, 0.210014, 0.416213, 0.835938, 1.68889", \
          "0.0144017, 0.0169422, 0.0224482, 0.0344959, 0.0589748, 0.10869, 0.209924, 0.415902, 0.835972, 1.6901", \
          "0.01931, 0.0218077, 0.0262931, 0.0363967, 0.0590568, 0.108743, 0.209903, 0.416184, 0.835622, 1.68934", \
          "0.0260708, 0.0292946, 0.0353275, 0.0461456, 0.0655629, 0.110152, 0.209859, 0.415916, 0.835909, 1.68993", \
          "0.0375824, 0.0414767, 0.048779, 0.0619927, 0.0851272, 0.124812, 0.214179, 0.415987, 0.83569, 1.68903", \
          "0.0556067, 0.0609814, 0.0705483, 0.0871202, 0.115502, 0.163942, 0.244976, 0.425394, 0.836016, 1.6902", \
          "0.0843001, 0.0915532, 0.104684, 0.12708, 0.163632, 0.223053, 0.322876, 0.48814, 0.8551, 1.68935", \
          "0.104772, 0.113288, 0.128617, 0.154829, 0.197196, 0.264714, 0.375055, 0.55674, 0.898377, 1.69486", \
          "0.131502, 0.141346, 0.159266, 0.189772, 0.239365, 0.317021, 0.43988, 0.643789, 0.979976, 1.72732", \
          "0.166058, 0.177937, 0.198805, 0.234403, 0.292087, 0.382137, 0.522123, 0.748195, 1.11665, 1.81345", \
          "0.212135, 0.225789, 0.250158, 0.291303, 0.359143, 0.46432, 0.625495, 0.876837, 1.29101, 1.9753" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0167191, 0.0183066, 0.021443, 0.0276371, 0.0399595, 0.0647009, 0.114727, 0.216297, 0.422953, 0.843347", \
          "0.0190276, 0.0206349, 0.0238009, 0.0300424, 0.0424141, 0.0671793, 0.117232, 0.218802, 0.425439, 0.845862", \
          "0.0239143, 0.0255104, 0.0287001, 0.0349871, 0.0474122, 0.0722368, 0.122324, 0.223936, 0.430542, 0.850994", \
          "0.0315781, 0.0338165, 0.0379171, 0.0450401, 0.0575363, 0.0824275, 0.132561, 0.2342, 0.440842, 0.861458", \
          "0.0416573, 0.044664, 0.0502326, 0.0601494, 0.0766309, 0.102881, 0.153085, 0.254777, 0.461401, 0.882066", \
          "0.0551129, 0.0592499, 0.0668921, 0.0803067, 0.102785, 0.138958, 0.194116, 0.295896, 0.502535, 0.922986", \
          "0.0717355, 0.077543, 0.0882452, 0.107048, 0.138069, 0.187199, 0.26375, 0.378012, 0.584767, 1.00518", \
          "0.0908829, 0.098941, 0.113853, 0.140166, 0.183795, 0.252311, 0.356423, 0.514952, 0.748872, 1.16933", \
          "0.100897, 0.110314, 0.12786, 0.158808, 0.210442, 0.291729, 0.414516, 0.599154, 0.875505, 1.3054", \
          "0.110598, 0.121659, 0.142218, 0.178568, 0.239353, 0.335541, 0.481271, 0.697205, 1.02144, 1.4972", \
          "0.119364, 0.132246, 0.156208, 0.198832, 0.270227, 0.383758, 0.556493, 0.811373, 1.18915, 1.75076", \
          "0.126041, 0.141018, 0.169009, 0.218619, 0.302313, 0.435719, 0.639938, 0.942426, 1.3844, 2.04331" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0242089, 0.0265755, 0.0312292, 0.0404528, 0.0589185, 0.0962811, 0.172065, 0.326435, 0.640441, 1.27951", \
          "0.0263784, 0.0287945, 0.0335257, 0.0428641, 0.0614483, 0.0988985, 0.174775, 0.329082, 0.643183, 1.28242", \
          "0.0306649, 0.033081, 0.0378667, 0.0473112, 0.0660415, 0.103609, 0.179577, 0.334002, 0.64807, 1.2873", \
          "0.038086, 0.0408382, 0.0460241, 0.0555202, 0.0743828, 0.112096, 0.188232, 0.342758, 0.656792, 1.29617", \
          "0.0484044, 0.0517803, 0.0581732, 0.0698711, 0.0906183, 0.1286, 0.204931, 0.35961, 0.673732, 1.313", \
          "0.0628027, 0.0673835, 0.0757543, 0.0906046, 0.116295, 0.160292, 0.237823, 0.392749, 0.707152, 1.34631", \
          "0.0807591, 0.0874464, 0.0995603, 0.120192, 0.153988, 0.209023, 0.30055, 0.458754, 0.773629, 1.41346", \
          "0.103159, 0.112831, 0.130314, 0.159952, 0.207519, 0.280983, 0.39592, 0.583841, 0.905987, 1.54628", \
          "0.11791, 0.12928, 0.149804, 0.18491, 0.241277, 0.327958, 0.459978, 0.669482, 1.01476, 1.6559", \
          "0.136301, 0.149538, 0.173557, 0.214642, 0.281117, 0.383607, 0.537411, 0.773493, 1.15603, 1.81102", \
          "0.158716, 0.174135, 0.202178, 0.250347, 0.328283, 0.449022, 0.629932, 0.900763, 1.32735, 2.02832", \
          "0.18576, 0.203637, 0.236306, 0.292692, 0.384351, 0.52644, 0.739574, 1.05506, 1.53553, 2.31227" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0130692, 0.0151568, 0.0193918, 0.0280245, 0.0455593, 0.0811775, 0.153634, 0.301082, 0.600694, 1.21148", \
          "0.0130554, 0.0151463, 0.0194012, 0.0280182, 0.0455579, 0.0811553, 0.153636, 0.301042, 0.600968, 1.21169", \
          "0.0141526, 0.0159942, 0.0198452, 0.028032, 0.0455192, 0.081166, 0.15366, 0.301046, 0.600975, 1.21153", \
          "0.0192413, 0.0211135, 0.0243756, 0.0313456, 0.046831, 0.0811775, 0.15363, 0.300874, 0.601069, 1.21199", \
          "0.0266893, 0.0291509, 0.0337586, 0.0419494, 0.0558014, 0.0857205, 0.153858, 0.300958, 0.600906, 1.21172", \
          "0.0389464, 0.0420547, 0.0478334, 0.0582501, 0.0763775, 0.10575, 0.16486, 0.301899, 0.601199, 1.21189", \
          "0.0581597, 0.0626308, 0.0705987, 0.0842355, 0.107009, 0.145289, 0.206583, 0.32587, 0.603217, 1.21152", \
          "0.0874878, 0.0939507, 0.105412, 0.125026, 0.156122, 0.204863, 0.284232, 0.410122, 0.651613, 1.21599", \
          "0.107752, 0.115425, 0.129286, 0.152653, 0.189921, 0.246824, 0.335927, 0.480323, 0.715237, 1.24357", \
          "0.133206, 0.142352, 0.158977, 0.187088, 0.231727, 0.299493, 0.401855, 0.563882, 0.820597, 1.31294", \
          "0.165454, 0.176524, 0.196554, 0.230202, 0.283718, 0.364643, 0.484052, 0.666949, 0.960716, 1.43883", \
          "0.207002, 0.220097, 0.244168, 0.284553, 0.34815, 0.445002, 0.587571, 0.797372, 1.12875, 1.6479" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136417, 0.0165352, 0.0224709, 0.0345002, 0.058962, 0.108699, 0.209979, 0.415849, 0.835657, 1.6901", \
          "0.0136284, 0.016562, 0.0224725, 0.0345078, 0.0589636, 0.108672, 0.209996, 0.416159, 0.835607, 1.68914", \
          "0.0136766, 0.0165645, 0.0224733, 0.0344767, 0.0589624, 0.108679, 0.209937, 0.415986, 0.835503, 1.68952", \
          "0.0162664, 0.018768, 0.0240294, 0.0352084, 0.0589784, 0.108738, 0.209962, 0.416008, 0.835853, 1.6892", \
          "0.0210621, 0.0240868, 0.029967, 0.0411207, 0.0626546, 0.109533, 0.209806, 0.416065, 0.835886, 1.69022", \
          "0.0302362, 0.0336278, 0.0401134, 0.0526086, 0.075846, 0.119164, 0.213038, 0.416224, 0.835864, 1.69041", \
          "0.04798, 0.0520226, 0.0597419, 0.0736163, 0.0991398, 0.146529, 0.234345, 0.423501, 0.83593, 1.68996", \
          "0.0794039, 0.084496, 0.0941357, 0.111358, 0.14137, 0.193588, 0.289846, 0.467545, 0.850745, 1.69003", \
          "0.10134, 0.107266, 0.11862, 0.138492, 0.172308, 0.229388, 0.330175, 0.516359, 0.882614, 1.69507", \
          "0.128011, 0.135207, 0.148554, 0.172228, 0.211713, 0.275956, 0.38361, 0.579462, 0.94079, 1.72064", \
          "0.161203, 0.169789, 0.18542, 0.213589, 0.260522, 0.334936, 0.454082, 0.660134, 1.03869, 1.78376", \
          "0.203843, 0.213774, 0.232227, 0.265698, 0.321286, 0.40893, 0.544878, 0.766409, 1.16483, 1.8987" \
          );
        }
      }
    }
  }
}
