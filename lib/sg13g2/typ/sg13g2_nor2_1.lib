/* sg13g2_nor2_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_nor2_1_typ) {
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
  cell (sg13g2_nor2_1) {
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
      capacitance : 0.00292116;
      rise_capacitance : 0.00292116;
      fall_capacitance : 0.00280114;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00310527;
      rise_capacitance : 0.00310527;
      fall_capacitance : 0.00249417;
    }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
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
          "0.0374367, 0.0436852, 0.0561779, 0.0813103, 0.132223, 0.2357, 0.446578, 0.876518, 1.7534", \
          "0.0390542, 0.045369, 0.057966, 0.0832556, 0.134273, 0.237843, 0.448708, 0.878701, 1.7556", \
          "0.0426889, 0.0490065, 0.0617046, 0.0871227, 0.138311, 0.242022, 0.453018, 0.883032, 1.75985", \
          "0.0497766, 0.056072, 0.068735, 0.0942232, 0.14559, 0.249508, 0.460671, 0.8908, 1.76781", \
          "0.0621911, 0.0690237, 0.0816664, 0.107095, 0.158513, 0.262615, 0.473986, 0.904233, 1.78135", \
          "0.0780408, 0.0870294, 0.103245, 0.13185, 0.183397, 0.287616, 0.499191, 0.929699, 1.80698", \
          "0.0973036, 0.109896, 0.132012, 0.169138, 0.230685, 0.337026, 0.548994, 0.979752, 1.85723", \
          "0.120003, 0.137642, 0.168522, 0.219605, 0.300819, 0.430066, 0.647956, 1.07945, 1.95717", \
          "0.133827, 0.154397, 0.190509, 0.250402, 0.345215, 0.492847, 0.729627, 1.16163, 2.03986", \
          "0.149811, 0.173691, 0.215726, 0.285652, 0.396441, 0.567232, 0.833481, 1.27787, 2.15691", \
          "0.167585, 0.195333, 0.244276, 0.325843, 0.455312, 0.65426, 0.958427, 1.44147, 2.32157", \
          "0.18665, 0.218872, 0.275857, 0.371037, 0.522368, 0.75479, 1.10657, 1.64968, 2.55411" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0175818, 0.0201523, 0.0252043, 0.0351423, 0.0549251, 0.0947496, 0.17557, 0.340036, 0.675366", \
          "0.019593, 0.0221854, 0.0272617, 0.037227, 0.0570357, 0.0968762, 0.177699, 0.342171, 0.677507", \
          "0.0237987, 0.02641, 0.0315251, 0.0415424, 0.0613798, 0.101258, 0.182095, 0.346574, 0.681923", \
          "0.0326284, 0.0352072, 0.0402878, 0.0503223, 0.0702172, 0.110134, 0.191005, 0.355517, 0.69083", \
          "0.0465745, 0.0504692, 0.0572181, 0.0681694, 0.0880715, 0.127986, 0.208876, 0.373413, 0.70873", \
          "0.0658259, 0.0716514, 0.0818669, 0.0984346, 0.123591, 0.163933, 0.244732, 0.4092, 0.744582", \
          "0.0913068, 0.099969, 0.115301, 0.140431, 0.178741, 0.233841, 0.316649, 0.480924, 0.816142", \
          "0.123996, 0.136582, 0.159051, 0.196479, 0.254468, 0.338499, 0.455045, 0.62475, 0.959329", \
          "0.143405, 0.158408, 0.18532, 0.230523, 0.301261, 0.404819, 0.548687, 0.744502, 1.07804", \
          "0.164905, 0.182774, 0.214805, 0.269052, 0.354694, 0.481579, 0.659259, 0.900334, 1.24666", \
          "0.188709, 0.209837, 0.247789, 0.312398, 0.415373, 0.569682, 0.788396, 1.08602, 1.48578", \
          "0.214929, 0.23955, 0.284409, 0.360948, 0.483941, 0.670224, 0.937827, 1.30523, 1.79717" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289654, 0.0373155, 0.0543692, 0.0890606, 0.159792, 0.304097, 0.598524, 1.19923, 2.42397", \
          "0.0289509, 0.0373334, 0.0543553, 0.0890676, 0.159782, 0.304164, 0.598571, 1.19911, 2.42394", \
          "0.0289658, 0.0373235, 0.0543252, 0.0890741, 0.15983, 0.304172, 0.598509, 1.19915, 2.42441", \
          "0.029092, 0.0373825, 0.054352, 0.0890871, 0.159807, 0.304167, 0.598587, 1.1991, 2.42452", \
          "0.0333749, 0.0405687, 0.0560083, 0.0891648, 0.159853, 0.304181, 0.598563, 1.19917, 2.42441", \
          "0.0457493, 0.0532376, 0.0674063, 0.0965331, 0.161835, 0.304201, 0.598472, 1.19901, 2.42449", \
          "0.067969, 0.0763266, 0.09225, 0.12232, 0.179957, 0.310462, 0.598632, 1.19916, 2.42457", \
          "0.105642, 0.115747, 0.134926, 0.169774, 0.232594, 0.350095, 0.612944, 1.19934, 2.42453", \
          "0.131639, 0.143207, 0.164922, 0.203948, 0.272426, 0.394862, 0.641024, 1.20437, 2.42458", \
          "0.163444, 0.176889, 0.201928, 0.246599, 0.322869, 0.454474, 0.694614, 1.22896, 2.42478", \
          "0.203106, 0.218712, 0.247861, 0.299524, 0.386358, 0.531618, 0.783449, 1.28541, 2.43505", \
          "0.2533, 0.271515, 0.305334, 0.365465, 0.465623, 0.629115, 0.901916, 1.39301, 2.48258" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0142277, 0.0173498, 0.0237164, 0.0366219, 0.0628828, 0.116463, 0.225717, 0.448521, 0.903169", \
          "0.0141965, 0.0173354, 0.0236939, 0.0366201, 0.0629042, 0.116456, 0.225727, 0.44849, 0.90312", \
          "0.0140563, 0.0172515, 0.0236552, 0.0366245, 0.0628907, 0.116426, 0.225733, 0.448535, 0.903163", \
          "0.0161938, 0.0187328, 0.024345, 0.0366296, 0.0628926, 0.116471, 0.225739, 0.448554, 0.903152", \
          "0.0246281, 0.0270727, 0.0312742, 0.0408704, 0.0638755, 0.116491, 0.225724, 0.448691, 0.903249", \
          "0.0390842, 0.042623, 0.0487037, 0.0584864, 0.075963, 0.120285, 0.225735, 0.448532, 0.902784", \
          "0.062243, 0.0677577, 0.076998, 0.091499, 0.113173, 0.147673, 0.235297, 0.448512, 0.90318", \
          "0.0984444, 0.107059, 0.121518, 0.144153, 0.17696, 0.223305, 0.293114, 0.468794, 0.902822", \
          "0.123451, 0.134281, 0.152438, 0.180668, 0.221656, 0.278603, 0.358038, 0.509433, 0.910722", \
          "0.155007, 0.168364, 0.190917, 0.226151, 0.277422, 0.348187, 0.444575, 0.586545, 0.944301", \
          "0.194832, 0.211203, 0.239081, 0.283032, 0.347202, 0.435445, 0.554367, 0.717131, 1.02453", \
          "0.245619, 0.26587, 0.300266, 0.354462, 0.434086, 0.544504, 0.69229, 0.889707, 1.17899" \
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
          "0.0325258, 0.0389961, 0.0517274, 0.0770284, 0.127984, 0.231437, 0.442216, 0.872026, 1.74871", \
          "0.0330704, 0.0396283, 0.0525435, 0.0780535, 0.129202, 0.232799, 0.443614, 0.873472, 1.75028", \
          "0.035522, 0.0420397, 0.0550059, 0.0807208, 0.132132, 0.235931, 0.446894, 0.87685, 1.75368", \
          "0.0421478, 0.0484687, 0.0612337, 0.0869379, 0.138529, 0.24259, 0.453763, 0.883861, 1.76069", \
          "0.0547857, 0.0624856, 0.0753621, 0.100701, 0.152186, 0.256407, 0.467846, 0.898066, 1.77507", \
          "0.0705321, 0.0812803, 0.0997989, 0.129846, 0.180846, 0.284746, 0.496273, 0.926687, 1.80392", \
          "0.09048, 0.105284, 0.131101, 0.173277, 0.238371, 0.343113, 0.55396, 0.984291, 1.86148", \
          "0.116214, 0.136005, 0.170884, 0.229078, 0.320508, 0.4572, 0.671499, 1.10053, 1.9771", \
          "0.131774, 0.154571, 0.194862, 0.262431, 0.36989, 0.532123, 0.76996, 1.19771, 2.07345", \
          "0.149336, 0.175666, 0.222111, 0.300225, 0.425537, 0.617373, 0.899038, 1.33611, 2.21022", \
          "0.16913, 0.199468, 0.253, 0.343166, 0.488421, 0.713536, 1.0478, 1.53291, 2.40467", \
          "0.191396, 0.226156, 0.287907, 0.391938, 0.559786, 0.821917, 1.21699, 1.79148, 2.6813" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0144887, 0.0169735, 0.0218378, 0.0314975, 0.050971, 0.0905321, 0.171124, 0.335525, 0.670785", \
          "0.016483, 0.0190282, 0.0239794, 0.033715, 0.053276, 0.0928836, 0.173513, 0.337826, 0.672994", \
          "0.0206578, 0.0232127, 0.028231, 0.0380884, 0.0577292, 0.0974051, 0.178001, 0.342456, 0.677628", \
          "0.0286219, 0.0317576, 0.0369106, 0.046791, 0.0665728, 0.106339, 0.187072, 0.351491, 0.686934", \
          "0.0394175, 0.0442303, 0.052188, 0.0644142, 0.0842767, 0.124136, 0.204954, 0.36935, 0.704762", \
          "0.0535991, 0.0609029, 0.0730825, 0.0918543, 0.119023, 0.159863, 0.240692, 0.405247, 0.740746", \
          "0.0715164, 0.0823877, 0.1007, 0.129299, 0.170955, 0.228656, 0.312337, 0.476849, 0.812237", \
          "0.0931405, 0.108882, 0.135752, 0.17831, 0.241472, 0.329762, 0.449422, 0.620413, 0.955403", \
          "0.105016, 0.123846, 0.156109, 0.207583, 0.284597, 0.393497, 0.54147, 0.740081, 1.07403", \
          "0.117271, 0.139639, 0.178113, 0.239959, 0.333402, 0.466992, 0.649985, 0.8945, 1.24244", \
          "0.129342, 0.155794, 0.201417, 0.275421, 0.387985, 0.550832, 0.776184, 1.07822, 1.48135", \
          "0.140393, 0.171472, 0.225429, 0.313463, 0.4484, 0.64573, 0.92186, 1.2955, 1.79078" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0289439, 0.0373385, 0.054333, 0.0890737, 0.15983, 0.304062, 0.598531, 1.19922, 2.4243", \
          "0.028944, 0.0373393, 0.0543695, 0.0890623, 0.159834, 0.304163, 0.598519, 1.19916, 2.42451", \
          "0.0289719, 0.0373356, 0.054379, 0.0890772, 0.159808, 0.304125, 0.598465, 1.19924, 2.42448", \
          "0.0297531, 0.0373569, 0.0543684, 0.0890728, 0.159837, 0.304088, 0.598536, 1.19904, 2.42417", \
          "0.038787, 0.0446349, 0.0582102, 0.089561, 0.159861, 0.30415, 0.598599, 1.19921, 2.42447", \
          "0.0547045, 0.0627294, 0.0764417, 0.101547, 0.162857, 0.304181, 0.598561, 1.19924, 2.42454", \
          "0.0772306, 0.0881801, 0.107044, 0.138031, 0.189929, 0.312291, 0.598489, 1.1993, 2.42407", \
          "0.111772, 0.126522, 0.152291, 0.194885, 0.261394, 0.368713, 0.616458, 1.19903, 2.42461", \
          "0.136142, 0.153057, 0.182928, 0.232703, 0.310944, 0.430405, 0.655603, 1.20382, 2.42475", \
          "0.167214, 0.186698, 0.221104, 0.279044, 0.371017, 0.510129, 0.73026, 1.23485, 2.42476", \
          "0.207644, 0.230026, 0.269584, 0.336423, 0.443873, 0.607718, 0.852727, 1.31278, 2.43246", \
          "0.260325, 0.286109, 0.331633, 0.408758, 0.533102, 0.725624, 1.01202, 1.46159, 2.49368" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.00990299, 0.0129917, 0.0193019, 0.0322092, 0.0584575, 0.112065, 0.221736, 0.444887, 0.900462", \
          "0.00991449, 0.0130001, 0.0193145, 0.0322222, 0.0584587, 0.112103, 0.221479, 0.444935, 0.900482", \
          "0.0100262, 0.0130079, 0.0193016, 0.032191, 0.0584627, 0.112055, 0.221705, 0.444856, 0.900459", \
          "0.0137103, 0.0157018, 0.0206554, 0.0322978, 0.0585168, 0.11211, 0.221726, 0.444968, 0.900172", \
          "0.0222832, 0.0248453, 0.0292576, 0.0376543, 0.0599552, 0.112152, 0.221581, 0.444999, 0.900364", \
          "0.036133, 0.0399886, 0.0463268, 0.056423, 0.0731059, 0.116351, 0.221613, 0.445018, 0.899609", \
          "0.0581274, 0.0641048, 0.0740004, 0.0890398, 0.111155, 0.14503, 0.231377, 0.445112, 0.900107", \
          "0.093249, 0.102434, 0.117676, 0.14098, 0.17452, 0.221248, 0.290532, 0.46486, 0.900543", \
          "0.118172, 0.129519, 0.148353, 0.177332, 0.219013, 0.276396, 0.356102, 0.507018, 0.908121", \
          "0.150142, 0.164011, 0.187225, 0.223051, 0.274724, 0.346108, 0.442586, 0.584354, 0.941356", \
          "0.191462, 0.208133, 0.23675, 0.280945, 0.345044, 0.433626, 0.552648, 0.715621, 1.02195", \
          "0.245161, 0.265689, 0.300154, 0.354439, 0.433491, 0.543573, 0.69107, 0.888525, 1.1782" \
          );
        }
      }
    }
  }
}
