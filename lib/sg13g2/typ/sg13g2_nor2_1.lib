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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
    index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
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
      capacitance : 0.00292028;
      rise_capacitance : 0.00292028;
      fall_capacitance : 0.0027989;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00309914;
      rise_capacitance : 0.00309914;
      fall_capacitance : 0.00249113;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0374367, 0.0449841, 0.0616595, 0.0988378, 0.182286, 0.370333, 0.794855, 1.7534", \
          "0.0390542, 0.0466823, 0.0634945, 0.100832, 0.184388, 0.372521, 0.797031, 1.7556", \
          "0.0426889, 0.05034, 0.0672659, 0.104777, 0.188518, 0.376773, 0.80134, 1.75985", \
          "0.0497766, 0.0573781, 0.0743047, 0.111938, 0.195896, 0.384379, 0.809058, 1.76781", \
          "0.0621911, 0.0703536, 0.0871997, 0.124813, 0.208929, 0.397652, 0.822602, 1.78135", \
          "0.0780408, 0.0888115, 0.109848, 0.149666, 0.233875, 0.422778, 0.84791, 1.80698", \
          "0.0973036, 0.112375, 0.140771, 0.191729, 0.283164, 0.472493, 0.897951, 1.85723", \
          "0.120003, 0.141104, 0.180709, 0.249964, 0.367045, 0.571283, 0.997585, 1.95717", \
          "0.149811, 0.178389, 0.232354, 0.327181, 0.485051, 0.744354, 1.19587, 2.15691", \
          "0.18665, 0.225222, 0.298464, 0.427763, 0.64318, 0.990686, 1.55584, 2.55411" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0175818, 0.0206835, 0.0273907, 0.0419843, 0.0742336, 0.146385, 0.30883, 0.675366", \
          "0.019593, 0.0227175, 0.0294575, 0.0440757, 0.0763421, 0.148515, 0.310935, 0.677507", \
          "0.0237987, 0.0269442, 0.0337364, 0.048408, 0.0807122, 0.152893, 0.315364, 0.681923", \
          "0.0326284, 0.0357398, 0.0424964, 0.0572204, 0.0895693, 0.161806, 0.324285, 0.69083", \
          "0.0465745, 0.0512247, 0.0598468, 0.0750565, 0.107424, 0.179674, 0.34219, 0.70873", \
          "0.0658259, 0.0727976, 0.0858703, 0.108033, 0.143393, 0.215527, 0.377989, 0.744582", \
          "0.0913068, 0.101679, 0.121332, 0.155051, 0.207896, 0.287593, 0.449704, 0.816142", \
          "0.123996, 0.139126, 0.167966, 0.218493, 0.298963, 0.417923, 0.593683, 0.959329", \
          "0.164905, 0.186328, 0.227647, 0.301345, 0.421542, 0.602701, 0.861257, 1.24666", \
          "0.214929, 0.244552, 0.302501, 0.407072, 0.581477, 0.85203, 1.2458, 1.79717" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0289654, 0.0390742, 0.0619009, 0.113381, 0.22963, 0.492049, 1.08501, 2.42397", \
          "0.0289509, 0.039057, 0.061896, 0.113344, 0.22961, 0.492125, 1.08489, 2.42394", \
          "0.0289658, 0.0390834, 0.0619178, 0.113387, 0.229587, 0.492119, 1.08487, 2.42441", \
          "0.029092, 0.0390925, 0.0619289, 0.113402, 0.229633, 0.492162, 1.08505, 2.42452", \
          "0.0333749, 0.0421138, 0.0630728, 0.113425, 0.229632, 0.492034, 1.08505, 2.42441", \
          "0.0457493, 0.0547797, 0.0734416, 0.118397, 0.229655, 0.492192, 1.08516, 2.42449", \
          "0.067969, 0.0779887, 0.0989792, 0.142299, 0.241483, 0.492527, 1.08492, 2.42457", \
          "0.105642, 0.117868, 0.142802, 0.192247, 0.290192, 0.514698, 1.08533, 2.42453", \
          "0.163444, 0.179683, 0.212235, 0.274332, 0.389056, 0.608922, 1.12304, 2.42478", \
          "0.2533, 0.275255, 0.319454, 0.402364, 0.549061, 0.808445, 1.30011, 2.48258" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0142277, 0.0180129, 0.0265046, 0.0456348, 0.0887814, 0.186201, 0.406246, 0.903169", \
          "0.0141965, 0.0179927, 0.0265028, 0.0456254, 0.0887545, 0.186235, 0.406105, 0.90312", \
          "0.0140563, 0.0179161, 0.0264868, 0.0456094, 0.0887651, 0.18625, 0.406089, 0.903163", \
          "0.0161938, 0.0192868, 0.0269228, 0.0456768, 0.0887689, 0.186255, 0.406303, 0.903152", \
          "0.0246281, 0.027533, 0.0331827, 0.0484362, 0.0888051, 0.186236, 0.406282, 0.903249", \
          "0.0390842, 0.0433144, 0.0510315, 0.0642815, 0.0962364, 0.186405, 0.406179, 0.902784", \
          "0.062243, 0.0688112, 0.0805373, 0.0997389, 0.130148, 0.201437, 0.40634, 0.90318", \
          "0.0984444, 0.108659, 0.127086, 0.156719, 0.201444, 0.268082, 0.432576, 0.902822", \
          "0.155007, 0.170938, 0.199556, 0.246081, 0.315347, 0.413964, 0.559354, 0.944301", \
          "0.245619, 0.269625, 0.313362, 0.385061, 0.493173, 0.64611, 0.85733, 1.17899" \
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
          "0.0325258, 0.0403412, 0.0572812, 0.0945899, 0.17804, 0.36603, 0.790391, 1.74871", \
          "0.0330704, 0.0409878, 0.0581455, 0.0957061, 0.17933, 0.367446, 0.791861, 1.75028", \
          "0.035522, 0.0433996, 0.0606417, 0.0984809, 0.1824, 0.370678, 0.795202, 1.75368", \
          "0.0421478, 0.0497942, 0.0668646, 0.104765, 0.188968, 0.377522, 0.802207, 1.76069", \
          "0.0547857, 0.0639873, 0.0808646, 0.118434, 0.202665, 0.391485, 0.816401, 1.77507", \
          "0.0705321, 0.0833804, 0.107022, 0.147437, 0.231122, 0.419862, 0.844998, 1.80392", \
          "0.09048, 0.108178, 0.141227, 0.197895, 0.289863, 0.477706, 0.902559, 1.86148", \
          "0.116214, 0.139881, 0.184728, 0.263563, 0.392075, 0.595735, 1.01895, 1.9771", \
          "0.149336, 0.180814, 0.240602, 0.34709, 0.525653, 0.807579, 1.25492, 2.21022", \
          "0.191396, 0.233048, 0.312556, 0.454468, 0.695738, 1.08816, 1.696, 2.6813" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0144887, 0.0174801, 0.0239526, 0.0382139, 0.0701065, 0.141953, 0.304299, 0.670785", \
          "0.016483, 0.0195492, 0.0261201, 0.0404556, 0.0724213, 0.144334, 0.306677, 0.672994", \
          "0.0206578, 0.0237422, 0.0304023, 0.0448579, 0.0769382, 0.148927, 0.311289, 0.677628", \
          "0.0286219, 0.0323564, 0.0390875, 0.0536348, 0.0858345, 0.157895, 0.320178, 0.686934", \
          "0.0394175, 0.0451594, 0.0551932, 0.0713587, 0.103562, 0.175736, 0.338155, 0.704762", \
          "0.0535991, 0.0623227, 0.0777001, 0.102365, 0.139358, 0.211477, 0.374003, 0.740746", \
          "0.0715164, 0.0845099, 0.107706, 0.145428, 0.20166, 0.283338, 0.445551, 0.812237", \
          "0.0931405, 0.111954, 0.146092, 0.202568, 0.288477, 0.411517, 0.589277, 0.955403", \
          "0.117271, 0.143976, 0.19303, 0.275651, 0.404215, 0.591965, 0.854831, 1.24244", \
          "0.140393, 0.177555, 0.24655, 0.364649, 0.552436, 0.833872, 1.2351, 1.79078" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.0289439, 0.0390706, 0.0618587, 0.113364, 0.229581, 0.492142, 1.08515, 2.4243", \
          "0.028944, 0.0390665, 0.0618747, 0.113361, 0.229631, 0.492146, 1.08514, 2.42451", \
          "0.0289719, 0.0390896, 0.0618929, 0.113397, 0.229618, 0.492111, 1.08513, 2.42448", \
          "0.0297531, 0.0390461, 0.0618879, 0.113369, 0.229639, 0.492119, 1.0851, 2.42417", \
          "0.038787, 0.0459232, 0.0646776, 0.113353, 0.229623, 0.492179, 1.08495, 2.42447", \
          "0.0547045, 0.0643236, 0.0814508, 0.121536, 0.22963, 0.492195, 1.08505, 2.42454", \
          "0.0772306, 0.0903011, 0.114484, 0.15638, 0.246551, 0.492259, 1.08518, 2.42407", \
          "0.111772, 0.129381, 0.162501, 0.219965, 0.314667, 0.521937, 1.08512, 2.42461", \
          "0.167214, 0.190614, 0.234966, 0.31366, 0.443521, 0.652239, 1.13284, 2.42476", \
          "0.260325, 0.291208, 0.349956, 0.455114, 0.633298, 0.918335, 1.37637, 2.49368" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.00225878, 0.0051021, 0.0115245, 0.0260314, 0.0587993, 0.132815, 0.3");
          values ( \
          "0.00990299, 0.0136619, 0.0221208, 0.0412622, 0.08451, 0.1821, 0.402322, 0.900462", \
          "0.00991449, 0.0136521, 0.022127, 0.0412541, 0.0844527, 0.182146, 0.402516, 0.900482", \
          "0.0100262, 0.0136447, 0.022099, 0.0412536, 0.0845101, 0.182001, 0.402459, 0.900459", \
          "0.0137103, 0.016159, 0.0230323, 0.041252, 0.0844595, 0.181981, 0.402555, 0.900172", \
          "0.0222832, 0.0253207, 0.0308345, 0.0447853, 0.0845076, 0.182077, 0.402483, 0.900364", \
          "0.036133, 0.0407077, 0.0487642, 0.0622967, 0.0928633, 0.182109, 0.40263, 0.899609", \
          "0.0581274, 0.0652694, 0.0776987, 0.0974732, 0.128174, 0.197958, 0.402693, 0.900107", \
          "0.093249, 0.104145, 0.123416, 0.153945, 0.199241, 0.266184, 0.429138, 0.900543", \
          "0.150142, 0.166704, 0.19607, 0.243133, 0.312909, 0.411876, 0.557666, 0.941356", \
          "0.245161, 0.269588, 0.313484, 0.385043, 0.492231, 0.644388, 0.856175, 1.1782" \
          );
        }
      }
    }
  }
}
