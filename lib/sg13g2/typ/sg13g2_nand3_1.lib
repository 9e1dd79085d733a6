/* sg13g2_nand3_1 at typ, written by opal-ring caps from its own ngspice session. */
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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
    index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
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
      capacitance : 0.00300216;
      rise_capacitance : 0.0026191;
      fall_capacitance : 0.00300216;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00290576;
      rise_capacitance : 0.00280488;
      fall_capacitance : 0.00290576;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00306839;
      rise_capacitance : 0.00306839;
      fall_capacitance : 0.00284446;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0194064, 0.0231019, 0.0311926, 0.0490799, 0.0891474, 0.179485, 0.383433, 0.843983", \
          "0.0213013, 0.0250631, 0.0332485, 0.0512563, 0.0914105, 0.181708, 0.38567, 0.846016", \
          "0.025287, 0.0290592, 0.0373222, 0.0554267, 0.0957206, 0.186144, 0.390123, 0.850682", \
          "0.0335893, 0.0373082, 0.0455636, 0.0637816, 0.104188, 0.194743, 0.39866, 0.859403", \
          "0.0456855, 0.0514641, 0.062045, 0.0806232, 0.121146, 0.211748, 0.415941, 0.876502", \
          "0.0609467, 0.0696197, 0.0855914, 0.112307, 0.155165, 0.2459, 0.450034, 0.910599", \
          "0.0791684, 0.0918476, 0.115592, 0.155856, 0.218192, 0.314376, 0.518541, 0.979361", \
          "0.0991422, 0.117235, 0.15153, 0.210886, 0.304667, 0.442762, 0.655784, 1.11599", \
          "0.117076, 0.142497, 0.190992, 0.276101, 0.413933, 0.62163, 0.919214, 1.39005", \
          "0.123818, 0.15889, 0.226448, 0.346234, 0.54357, 0.849262, 1.29677, 1.92862" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0405959, 0.0483961, 0.065667, 0.104117, 0.190426, 0.384998, 0.824282, 1.81642", \
          "0.0412383, 0.0491934, 0.0666781, 0.10534, 0.191802, 0.386472, 0.825803, 1.81794", \
          "0.0434956, 0.051546, 0.0692467, 0.10821, 0.194933, 0.389756, 0.829184, 1.82133", \
          "0.0495041, 0.0574908, 0.075224, 0.114445, 0.201509, 0.396581, 0.836167, 1.82847", \
          "0.063365, 0.0712213, 0.0886332, 0.127732, 0.215023, 0.410446, 0.85026, 1.84267", \
          "0.0838133, 0.0949516, 0.116401, 0.156055, 0.242885, 0.438423, 0.878522, 1.87098", \
          "0.111408, 0.126824, 0.156608, 0.209679, 0.300854, 0.495315, 0.93523, 1.92794", \
          "0.149064, 0.169979, 0.210764, 0.284401, 0.40773, 0.612226, 1.0499, 2.04206", \
          "0.202149, 0.230242, 0.285082, 0.385127, 0.555862, 0.830641, 1.28408, 2.27166", \
          "0.278922, 0.316568, 0.389996, 0.524312, 0.755905, 1.13605, 1.73367, 2.7391" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0174913, 0.022514, 0.0339144, 0.0596516, 0.117766, 0.24899, 0.544849, 1.21413", \
          "0.0175207, 0.0225477, 0.0339388, 0.0596215, 0.117728, 0.248923, 0.545087, 1.21459", \
          "0.0174913, 0.0225212, 0.0339592, 0.0596968, 0.117687, 0.249008, 0.544914, 1.21475", \
          "0.020066, 0.0241199, 0.0343243, 0.0596941, 0.117742, 0.249023, 0.545261, 1.21461", \
          "0.0302548, 0.0335234, 0.0408478, 0.0619878, 0.117757, 0.248856, 0.545129, 1.21371", \
          "0.0466873, 0.0516369, 0.0609513, 0.0778337, 0.123719, 0.248972, 0.545309, 1.2147", \
          "0.0720431, 0.079563, 0.0934904, 0.117157, 0.156309, 0.260406, 0.545044, 1.21376", \
          "0.111412, 0.122555, 0.143429, 0.178979, 0.234536, 0.323879, 0.563659, 1.21504", \
          "0.17391, 0.190214, 0.220951, 0.273765, 0.357077, 0.480955, 0.682005, 1.24013", \
          "0.27649, 0.299834, 0.344321, 0.421632, 0.545272, 0.73084, 0.998771, 1.45407" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0361712, 0.0461614, 0.0685397, 0.119132, 0.233265, 0.490919, 1.07295, 2.38784", \
          "0.0361725, 0.0461208, 0.0685874, 0.119152, 0.233277, 0.490966, 1.07311, 2.38792", \
          "0.03616, 0.0461643, 0.0685753, 0.119143, 0.233204, 0.490999, 1.07311, 2.38795", \
          "0.0359709, 0.0460691, 0.0685894, 0.11913, 0.233291, 0.491007, 1.07305, 2.38734", \
          "0.0415412, 0.0496184, 0.0696055, 0.119125, 0.233253, 0.491027, 1.07309, 2.3876", \
          "0.057562, 0.066128, 0.0824933, 0.124324, 0.233281, 0.491049, 1.07315, 2.38793", \
          "0.0822557, 0.09331, 0.11463, 0.1539, 0.245527, 0.490986, 1.07316, 2.38757", \
          "0.120355, 0.135418, 0.164467, 0.216347, 0.306138, 0.513978, 1.07317, 2.38807", \
          "0.180778, 0.201117, 0.240624, 0.311642, 0.431327, 0.630842, 1.11004, 2.38797", \
          "0.280676, 0.308122, 0.361447, 0.457609, 0.62154, 0.886916, 1.32917, 2.44147" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0235708, 0.0272563, 0.0353925, 0.0534241, 0.0936948, 0.184155, 0.388118, 0.848594", \
          "0.0255123, 0.0292294, 0.0374268, 0.0555103, 0.095812, 0.186298, 0.390265, 0.850686", \
          "0.0294759, 0.0332421, 0.0415039, 0.0596855, 0.10004, 0.190579, 0.394553, 0.855061", \
          "0.0376956, 0.041483, 0.0497975, 0.0680498, 0.108518, 0.199129, 0.403139, 0.863659", \
          "0.0523451, 0.0572748, 0.0666537, 0.0849655, 0.125514, 0.216196, 0.420314, 0.880801", \
          "0.0716615, 0.0790591, 0.093175, 0.117777, 0.159686, 0.25039, 0.454568, 0.915143", \
          "0.0957564, 0.106644, 0.127674, 0.164706, 0.224089, 0.319011, 0.523079, 0.983593", \
          "0.123884, 0.139533, 0.170048, 0.224825, 0.314109, 0.448735, 0.660349, 1.12052", \
          "0.153502, 0.175501, 0.218819, 0.29752, 0.428952, 0.631243, 0.924946, 1.39473", \
          "0.177761, 0.208257, 0.268506, 0.379209, 0.567158, 0.864738, 1.30631, 1.93416" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0502173, 0.0578902, 0.07502, 0.113347, 0.199577, 0.394116, 0.833386, 1.82555", \
          "0.0514694, 0.0592502, 0.0765172, 0.114991, 0.201332, 0.395937, 0.835242, 1.82735", \
          "0.0545522, 0.0624263, 0.0798652, 0.118561, 0.205081, 0.399781, 0.839138, 1.83136", \
          "0.0612614, 0.0691624, 0.0867117, 0.125633, 0.21242, 0.407322, 0.846779, 1.83899", \
          "0.0745395, 0.0823886, 0.09989, 0.138918, 0.225978, 0.421163, 0.860817, 1.85315", \
          "0.0956956, 0.105632, 0.125774, 0.165394, 0.252671, 0.448235, 0.888254, 1.88076", \
          "0.124257, 0.138127, 0.165103, 0.214788, 0.306213, 0.502138, 0.942541, 1.93539", \
          "0.160951, 0.18084, 0.219194, 0.28777, 0.404414, 0.610229, 1.05119, 2.04447", \
          "0.213734, 0.240878, 0.293712, 0.389075, 0.549435, 0.810779, 1.26856, 2.26221", \
          "0.294229, 0.330905, 0.402405, 0.532128, 0.752606, 1.10958, 1.68102, 2.69795" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0216934, 0.0267636, 0.0381822, 0.0639004, 0.122087, 0.253344, 0.549684, 1.2187", \
          "0.0216864, 0.0267666, 0.0381807, 0.0639434, 0.1221, 0.253262, 0.549519, 1.21786", \
          "0.0216655, 0.0267331, 0.0381875, 0.0639687, 0.122106, 0.253391, 0.54969, 1.21889", \
          "0.022953, 0.0274653, 0.0382274, 0.0639721, 0.122108, 0.253366, 0.549324, 1.2189", \
          "0.0316542, 0.034947, 0.0434367, 0.0656302, 0.122043, 0.253254, 0.549443, 1.2177", \
          "0.0485377, 0.0533284, 0.0625201, 0.0799234, 0.12726, 0.25316, 0.549485, 1.21889", \
          "0.0748652, 0.0820392, 0.0955078, 0.118792, 0.158467, 0.263669, 0.549611, 1.21871", \
          "0.114858, 0.125813, 0.146335, 0.181179, 0.236271, 0.325451, 0.567456, 1.21795", \
          "0.176131, 0.192526, 0.223418, 0.276463, 0.359401, 0.482356, 0.68342, 1.2441", \
          "0.273089, 0.297398, 0.342823, 0.421775, 0.546793, 0.732343, 0.9997, 1.45528" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0361642, 0.0461553, 0.0685779, 0.119125, 0.233276, 0.490979, 1.0729, 2.38747", \
          "0.0361843, 0.0461122, 0.0685496, 0.119154, 0.233279, 0.490949, 1.07311, 2.38791", \
          "0.0362181, 0.0461647, 0.0685604, 0.119104, 0.233274, 0.490976, 1.07285, 2.38744", \
          "0.0362198, 0.0461787, 0.0685485, 0.119114, 0.233285, 0.490902, 1.07304, 2.38796", \
          "0.0381831, 0.0473338, 0.0687449, 0.119136, 0.233304, 0.490935, 1.07306, 2.38778", \
          "0.0496731, 0.058253, 0.0765826, 0.122102, 0.233304, 0.491017, 1.07308, 2.38798", \
          "0.0720935, 0.0817842, 0.101939, 0.142847, 0.241769, 0.49106, 1.07315, 2.38744", \
          "0.11171, 0.123792, 0.148129, 0.195028, 0.28705, 0.50785, 1.07329, 2.38813", \
          "0.174315, 0.190455, 0.222717, 0.282959, 0.391492, 0.597207, 1.10143, 2.38826", \
          "0.269524, 0.291968, 0.336217, 0.418894, 0.56229, 0.807736, 1.26892, 2.43069" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0255781, 0.0294826, 0.0379936, 0.0565106, 0.0973054, 0.188196, 0.392544, 0.853218", \
          "0.0274996, 0.0314218, 0.0399529, 0.0584988, 0.099299, 0.190234, 0.394511, 0.855177", \
          "0.031507, 0.0354621, 0.0440364, 0.0626394, 0.103452, 0.194436, 0.398763, 0.859436", \
          "0.0398468, 0.0437842, 0.0523789, 0.0710271, 0.111932, 0.202938, 0.407247, 0.867933", \
          "0.0559476, 0.0605557, 0.0694206, 0.0880223, 0.128991, 0.220033, 0.424427, 0.885151", \
          "0.0782154, 0.0850073, 0.0981882, 0.12166, 0.16323, 0.254257, 0.458704, 0.919444", \
          "0.106756, 0.116756, 0.136284, 0.171353, 0.228775, 0.323015, 0.527266, 0.987967", \
          "0.141354, 0.155709, 0.184086, 0.235879, 0.321989, 0.453866, 0.664651, 1.12499", \
          "0.180616, 0.200654, 0.240778, 0.315221, 0.44181, 0.639769, 0.930212, 1.39925", \
          "0.220127, 0.247742, 0.30331, 0.407479, 0.588118, 0.87875, 1.31499, 1.93938" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0541189, 0.0617983, 0.0789159, 0.117254, 0.203489, 0.39801, 0.837305, 1.82939", \
          "0.0558007, 0.0635818, 0.080842, 0.119325, 0.20567, 0.400252, 0.839573, 1.83173", \
          "0.0594367, 0.0673112, 0.0847593, 0.123449, 0.20997, 0.404668, 0.844045, 1.8362", \
          "0.0664914, 0.0743906, 0.0919434, 0.130868, 0.217664, 0.412549, 0.852008, 1.84421", \
          "0.0795695, 0.0874045, 0.104898, 0.143926, 0.230983, 0.426175, 0.865825, 1.85814", \
          "0.100661, 0.109656, 0.128649, 0.167846, 0.255024, 0.450537, 0.890477, 1.88298", \
          "0.12959, 0.1412, 0.164733, 0.210905, 0.301367, 0.497215, 0.937584, 1.93038", \
          "0.165286, 0.182186, 0.215131, 0.275587, 0.384707, 0.589615, 1.0306, 2.02385", \
          "0.208323, 0.233196, 0.281113, 0.366577, 0.510938, 0.758319, 1.2162, 2.21022", \
          "0.274325, 0.308359, 0.37447, 0.493306, 0.693017, 1.017, 1.56316, 2.58239" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0254682, 0.0305561, 0.0421114, 0.0679215, 0.126195, 0.257565, 0.553643, 1.223", \
          "0.0254376, 0.0305805, 0.0421034, 0.0678969, 0.126199, 0.257504, 0.55384, 1.22309", \
          "0.025367, 0.0305271, 0.0420581, 0.0679079, 0.126202, 0.257369, 0.553921, 1.22299", \
          "0.025872, 0.0307043, 0.0419297, 0.0679261, 0.126121, 0.257353, 0.553839, 1.22316", \
          "0.0331132, 0.0368197, 0.0460338, 0.0690749, 0.126183, 0.257374, 0.554023, 1.22283", \
          "0.0502361, 0.0549463, 0.0640012, 0.0819823, 0.130751, 0.257567, 0.553912, 1.22277", \
          "0.077134, 0.0841317, 0.0973014, 0.120226, 0.160334, 0.267379, 0.553768, 1.22314", \
          "0.118153, 0.128737, 0.148736, 0.183099, 0.237785, 0.32786, 0.570733, 1.22335", \
          "0.180112, 0.19608, 0.226432, 0.278754, 0.361161, 0.4842, 0.685678, 1.24776", \
          "0.275861, 0.299423, 0.344452, 0.422762, 0.548029, 0.733936, 1.00154, 1.45824" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0361918, 0.0461359, 0.0685526, 0.119154, 0.233233, 0.491004, 1.07309, 2.38794", \
          "0.0361931, 0.0461527, 0.0685671, 0.119153, 0.233205, 0.491004, 1.07309, 2.38766", \
          "0.0361819, 0.0461273, 0.0685672, 0.119131, 0.233251, 0.490992, 1.07311, 2.38791", \
          "0.0361756, 0.0461458, 0.0685909, 0.119149, 0.23329, 0.490968, 1.07299, 2.38796", \
          "0.0367804, 0.046368, 0.0686052, 0.119121, 0.233291, 0.491025, 1.07302, 2.38786", \
          "0.0440259, 0.0530315, 0.0731268, 0.120862, 0.233325, 0.49102, 1.07294, 2.38763", \
          "0.0599313, 0.0698033, 0.0909722, 0.135672, 0.239637, 0.49108, 1.07296, 2.38757", \
          "0.0942284, 0.105392, 0.128462, 0.175639, 0.274824, 0.505466, 1.0731, 2.38801", \
          "0.16014, 0.173282, 0.20028, 0.253536, 0.358821, 0.577883, 1.09962, 2.38762", \
          "0.263486, 0.281136, 0.317696, 0.38652, 0.512206, 0.749003, 1.23815, 2.43058" \
          );
        }
      }
    }
  }
}
