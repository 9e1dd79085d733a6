/* sky130_fd_sc_hd__o211ai_1 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__o211ai_1_tt) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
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
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
    index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
  }
  cell (sky130_fd_sc_hd__o211ai_1) {
    area : 7.5072;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00239354;
      rise_capacitance : 0.00239354;
      fall_capacitance : 0.00212173;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00263048;
      rise_capacitance : 0.00263048;
      fall_capacitance : 0.00214066;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0023531;
      rise_capacitance : 0.0023531;
      fall_capacitance : 0.00219857;
    }
    pin (C1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00221757;
      rise_capacitance : 0.00220575;
      fall_capacitance : 0.00221757;
    }
    pin (Y) {
      direction : output;
      function : "(!A1&!A2) | (!B1) | (!C1)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.128995, 0.137397, 0.154359, 0.188526, 0.25729, 0.396176, 0.677961, 1.25168", \
          "0.13039, 0.138794, 0.155756, 0.189926, 0.258697, 0.397583, 0.679369, 1.25309", \
          "0.13363, 0.142048, 0.159034, 0.193223, 0.262023, 0.400932, 0.682732, 1.25646", \
          "0.140092, 0.148529, 0.165571, 0.199819, 0.268709, 0.407691, 0.689555, 1.26333", \
          "0.151834, 0.160297, 0.177375, 0.211712, 0.280727, 0.419859, 0.701839, 1.27571", \
          "0.173351, 0.181812, 0.198907, 0.233299, 0.302411, 0.441694, 0.723842, 1.29784", \
          "0.213544, 0.222011, 0.239107, 0.273535, 0.342715, 0.482159, 0.764539, 1.33871", \
          "0.283445, 0.293126, 0.312168, 0.348736, 0.41838, 0.55801, 0.840657, 1.41532", \
          "0.391898, 0.40406, 0.427698, 0.472265, 0.553837, 0.70053, 0.983787, 1.55885", \
          "0.555903, 0.572303, 0.603931, 0.662696, 0.766851, 0.945623, 1.25256, 1.82912" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0629431, 0.0671164, 0.0755443, 0.092517, 0.126744, 0.196056, 0.336994, 0.624306", \
          "0.0643942, 0.0685688, 0.0769977, 0.0939738, 0.128203, 0.197519, 0.338454, 0.625771", \
          "0.0673341, 0.0715138, 0.0799527, 0.0969403, 0.131181, 0.200505, 0.341451, 0.628768", \
          "0.0725564, 0.0767513, 0.0852086, 0.102224, 0.136498, 0.205844, 0.346806, 0.634131", \
          "0.0809965, 0.0852094, 0.093699, 0.110768, 0.145106, 0.214506, 0.355505, 0.642856", \
          "0.0945243, 0.0988944, 0.107553, 0.124686, 0.159112, 0.228621, 0.369697, 0.657085", \
          "0.113745, 0.118676, 0.128399, 0.147252, 0.183347, 0.253236, 0.394475, 0.681992", \
          "0.138631, 0.144818, 0.156756, 0.179192, 0.22055, 0.296711, 0.44, 0.727853", \
          "0.16264, 0.171312, 0.187885, 0.218212, 0.27105, 0.361272, 0.520151, 0.813298", \
          "0.170324, 0.182948, 0.206976, 0.250572, 0.325133, 0.445506, 0.63748, 0.964061" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.119176, 0.130135, 0.152483, 0.197988, 0.290754, 0.479877, 0.865625, 1.6527", \
          "0.119172, 0.13014, 0.152481, 0.197994, 0.290745, 0.479875, 0.865622, 1.65273", \
          "0.119179, 0.130137, 0.152481, 0.197991, 0.290751, 0.479868, 0.865613, 1.65272", \
          "0.119182, 0.130144, 0.152483, 0.198007, 0.29076, 0.47988, 0.865634, 1.65275", \
          "0.119189, 0.130151, 0.152487, 0.198012, 0.290757, 0.479862, 0.865607, 1.65271", \
          "0.119132, 0.130115, 0.15248, 0.198015, 0.290771, 0.479888, 0.865618, 1.65273", \
          "0.123683, 0.133982, 0.155224, 0.199116, 0.290771, 0.479875, 0.865623, 1.65276", \
          "0.144189, 0.153636, 0.172732, 0.213013, 0.298649, 0.481015, 0.865665, 1.65274", \
          "0.18738, 0.197716, 0.218169, 0.25829, 0.336428, 0.503338, 0.869746, 1.65284", \
          "0.260954, 0.273296, 0.297197, 0.342652, 0.427527, 0.587107, 0.918109, 1.66117" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0489115, 0.0542615, 0.0651384, 0.0873662, 0.132704, 0.225339, 0.41455, 0.800832", \
          "0.0489315, 0.0542603, 0.0651511, 0.0873536, 0.132715, 0.22535, 0.414541, 0.800895", \
          "0.0489109, 0.0542566, 0.0651518, 0.0873694, 0.132703, 0.225383, 0.414586, 0.800894", \
          "0.0489156, 0.0542351, 0.0651518, 0.0873419, 0.132698, 0.225381, 0.414582, 0.800898", \
          "0.0489469, 0.0542761, 0.0651464, 0.0873739, 0.132742, 0.22535, 0.414587, 0.800818", \
          "0.0513588, 0.0564131, 0.0668634, 0.0883982, 0.132946, 0.225363, 0.414555, 0.800926", \
          "0.0596243, 0.0646681, 0.0748979, 0.0954148, 0.137722, 0.227201, 0.414633, 0.800926", \
          "0.0777875, 0.0829933, 0.0935008, 0.114333, 0.155878, 0.23986, 0.41979, 0.800904", \
          "0.112872, 0.118924, 0.130757, 0.153166, 0.195955, 0.279217, 0.447634, 0.811895", \
          "0.172744, 0.180482, 0.195406, 0.222843, 0.271809, 0.359629, 0.526988, 0.866694" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.121015, 0.1294, 0.14633, 0.180423, 0.249083, 0.387811, 0.66941, 1.24294", \
          "0.121815, 0.130213, 0.147171, 0.181292, 0.249973, 0.388722, 0.670333, 1.24387", \
          "0.12409, 0.132514, 0.149526, 0.183715, 0.252472, 0.391281, 0.672935, 1.24649", \
          "0.129298, 0.137777, 0.154891, 0.189209, 0.258122, 0.397072, 0.678828, 1.25245", \
          "0.140329, 0.148834, 0.166014, 0.200498, 0.269619, 0.408802, 0.690749, 1.26449", \
          "0.162752, 0.171247, 0.188406, 0.222903, 0.292172, 0.431588, 0.713792, 1.28773", \
          "0.207077, 0.215479, 0.232518, 0.266825, 0.33593, 0.475358, 0.75775, 1.33193", \
          "0.286623, 0.296673, 0.316051, 0.352012, 0.420443, 0.559322, 0.841447, 1.41567", \
          "0.402104, 0.415805, 0.442179, 0.49086, 0.576306, 0.720242, 1.00109, 1.57454", \
          "0.569297, 0.587816, 0.623801, 0.690415, 0.807424, 1.0006, 1.30579, 1.87662" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0534111, 0.0574289, 0.0655946, 0.0821942, 0.115966, 0.184817, 0.32535, 0.612321", \
          "0.05519, 0.0592285, 0.0674429, 0.0840895, 0.117916, 0.186801, 0.327352, 0.614341", \
          "0.0583085, 0.0623929, 0.0706605, 0.0873922, 0.121298, 0.190249, 0.330845, 0.617843", \
          "0.0634423, 0.0675837, 0.0759366, 0.0927755, 0.126809, 0.195862, 0.336525, 0.62357", \
          "0.0715046, 0.0757034, 0.0841595, 0.101154, 0.135366, 0.204586, 0.34536, 0.632463", \
          "0.0837374, 0.0882901, 0.0972934, 0.114642, 0.14908, 0.218534, 0.359506, 0.646774", \
          "0.100108, 0.105401, 0.11571, 0.135385, 0.172482, 0.242811, 0.384117, 0.671592", \
          "0.119264, 0.126281, 0.139579, 0.163841, 0.207112, 0.284996, 0.429231, 0.717258", \
          "0.133273, 0.143352, 0.162276, 0.196027, 0.252918, 0.34662, 0.50789, 0.802275", \
          "0.125504, 0.140396, 0.168216, 0.217297, 0.298399, 0.42529, 0.622155, 0.951539" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.119172, 0.130137, 0.152477, 0.198002, 0.290754, 0.479877, 0.865594, 1.6527", \
          "0.119163, 0.130131, 0.152483, 0.197997, 0.290749, 0.479872, 0.865629, 1.65275", \
          "0.119178, 0.130133, 0.152479, 0.197987, 0.29076, 0.479873, 0.865629, 1.6527", \
          "0.119182, 0.130141, 0.152477, 0.198, 0.290762, 0.479875, 0.865595, 1.65275", \
          "0.119195, 0.130151, 0.152479, 0.198008, 0.290759, 0.479883, 0.865626, 1.65269", \
          "0.119081, 0.130114, 0.152506, 0.198024, 0.29075, 0.479892, 0.86561, 1.65275", \
          "0.125729, 0.135596, 0.156045, 0.199131, 0.290799, 0.479905, 0.865634, 1.65277", \
          "0.158308, 0.16675, 0.183987, 0.220772, 0.301562, 0.480602, 0.865667, 1.65272", \
          "0.214853, 0.226355, 0.248358, 0.288654, 0.35978, 0.513679, 0.869332, 1.65276", \
          "0.299872, 0.315525, 0.345121, 0.398377, 0.489117, 0.639463, 0.941679, 1.66061" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0398942, 0.0452378, 0.0560987, 0.0783392, 0.123706, 0.21628, 0.405294, 0.791412", \
          "0.039879, 0.0452306, 0.0561002, 0.0783337, 0.1237, 0.216279, 0.405324, 0.791425", \
          "0.0398986, 0.045231, 0.0561006, 0.0783215, 0.123707, 0.216284, 0.405313, 0.791378", \
          "0.0399168, 0.0452476, 0.0561163, 0.0783575, 0.123671, 0.216238, 0.405334, 0.791397", \
          "0.04014, 0.0453977, 0.0562034, 0.0783408, 0.123715, 0.216239, 0.40534, 0.791405", \
          "0.0436518, 0.0485564, 0.0586287, 0.0798901, 0.124087, 0.216307, 0.405303, 0.791373", \
          "0.0528242, 0.0577457, 0.067893, 0.0883399, 0.12971, 0.218443, 0.405358, 0.791319", \
          "0.0723126, 0.0775001, 0.0878226, 0.108244, 0.149297, 0.232258, 0.411012, 0.791485", \
          "0.108313, 0.114451, 0.12628, 0.148658, 0.190752, 0.273074, 0.440142, 0.802998", \
          "0.169731, 0.177546, 0.192308, 0.219609, 0.26817, 0.355125, 0.520848, 0.859082" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&C1";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1 && C1 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0462548, 0.0502109, 0.0582216, 0.0744658, 0.107412, 0.174414, 0.31098, 0.589711", \
          "0.0481106, 0.0520916, 0.060148, 0.076446, 0.109448, 0.176492, 0.313085, 0.591813", \
          "0.051567, 0.0555843, 0.063712, 0.0801009, 0.113199, 0.180326, 0.316981, 0.595735", \
          "0.0582322, 0.0622877, 0.0704828, 0.0869816, 0.12022, 0.18748, 0.324228, 0.603046", \
          "0.0713319, 0.0753954, 0.0836135, 0.100171, 0.133541, 0.200962, 0.337864, 0.616812", \
          "0.0969037, 0.101034, 0.10915, 0.125635, 0.159001, 0.226541, 0.363603, 0.642707", \
          "0.137294, 0.143134, 0.154106, 0.173798, 0.207802, 0.275222, 0.412344, 0.691571", \
          "0.196166, 0.20447, 0.220131, 0.248019, 0.294503, 0.367997, 0.504794, 0.783956", \
          "0.281757, 0.293644, 0.316053, 0.355962, 0.422399, 0.525804, 0.680365, 0.958853", \
          "0.408606, 0.425197, 0.456763, 0.513353, 0.608242, 0.756377, 0.974939, 1.29039" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.045187, 0.0492064, 0.0573671, 0.0739602, 0.107732, 0.176579, 0.317104, 0.604065", \
          "0.0465158, 0.0505586, 0.0587626, 0.0754031, 0.109217, 0.178097, 0.318648, 0.605614", \
          "0.0490433, 0.0531272, 0.0613902, 0.0781087, 0.111995, 0.180943, 0.321528, 0.608533", \
          "0.0535196, 0.0576386, 0.0659766, 0.0827944, 0.116808, 0.185847, 0.326499, 0.613549", \
          "0.0618308, 0.0660045, 0.0744154, 0.0913458, 0.125515, 0.194715, 0.335502, 0.62261", \
          "0.0751385, 0.0800235, 0.0895145, 0.107416, 0.141866, 0.211338, 0.352326, 0.639593", \
          "0.0929337, 0.0992714, 0.111222, 0.132929, 0.171687, 0.242413, 0.383927, 0.671494", \
          "0.111562, 0.120472, 0.137097, 0.166546, 0.215989, 0.298035, 0.44287, 0.731368", \
          "0.123899, 0.13661, 0.160263, 0.201849, 0.270503, 0.378271, 0.548064, 0.842946", \
          "0.11665, 0.134613, 0.16806, 0.226877, 0.323696, 0.473904, 0.698836, 1.04359" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0454122, 0.0508798, 0.0620884, 0.0849504, 0.131612, 0.226957, 0.421522, 0.818889", \
          "0.0453858, 0.0508743, 0.0620879, 0.0849407, 0.131624, 0.22696, 0.421509, 0.81882", \
          "0.0453989, 0.0508796, 0.0620702, 0.0849472, 0.131645, 0.226964, 0.421532, 0.818783", \
          "0.0454155, 0.0508997, 0.0620896, 0.0849514, 0.131639, 0.226962, 0.421561, 0.81881", \
          "0.0457863, 0.0510646, 0.062074, 0.0849377, 0.131651, 0.226941, 0.421565, 0.81888", \
          "0.0527414, 0.0571084, 0.066521, 0.0869441, 0.131665, 0.226981, 0.421538, 0.818824", \
          "0.073342, 0.0776877, 0.0857059, 0.102032, 0.140124, 0.227941, 0.42154, 0.818863", \
          "0.106693, 0.112507, 0.123316, 0.142469, 0.175455, 0.248415, 0.424394, 0.81896", \
          "0.156795, 0.165191, 0.180559, 0.207186, 0.250883, 0.320596, 0.46571, 0.82409", \
          "0.229209, 0.241587, 0.264282, 0.303291, 0.365793, 0.460504, 0.60444, 0.900158" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0398942, 0.0452143, 0.0560946, 0.0783494, 0.123687, 0.216287, 0.405328, 0.791323", \
          "0.0398626, 0.045237, 0.0561241, 0.0783441, 0.123671, 0.216277, 0.405331, 0.791289", \
          "0.0399089, 0.0452371, 0.0561009, 0.0783353, 0.12369, 0.21625, 0.405333, 0.791429", \
          "0.0399418, 0.045248, 0.056126, 0.0783251, 0.123677, 0.216269, 0.405334, 0.791427", \
          "0.0413517, 0.0463458, 0.0567382, 0.0784278, 0.123689, 0.216289, 0.405302, 0.791436", \
          "0.0483762, 0.0527779, 0.0619862, 0.081999, 0.124932, 0.216303, 0.405269, 0.791319", \
          "0.0627567, 0.0676559, 0.0773117, 0.0963634, 0.134388, 0.219833, 0.40534, 0.791363", \
          "0.0884996, 0.0942118, 0.105229, 0.125946, 0.164773, 0.240917, 0.412718, 0.791521", \
          "0.130186, 0.137476, 0.151279, 0.176481, 0.221062, 0.300738, 0.454648, 0.804568", \
          "0.195101, 0.204864, 0.223097, 0.256114, 0.312652, 0.406935, 0.569634, 0.88234" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2&C1";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0 && C1 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0465234, 0.0504714, 0.0584856, 0.0747294, 0.107683, 0.174707, 0.311297, 0.590047", \
          "0.0483782, 0.0523559, 0.0604101, 0.0767078, 0.109721, 0.176786, 0.3134, 0.592197", \
          "0.0518327, 0.0558514, 0.0639741, 0.080365, 0.113471, 0.180621, 0.317297, 0.59609", \
          "0.0584972, 0.0625524, 0.0707461, 0.0872442, 0.120493, 0.187781, 0.324544, 0.603438", \
          "0.0716033, 0.0756542, 0.0838766, 0.100432, 0.133809, 0.201263, 0.338175, 0.617155", \
          "0.0971938, 0.101293, 0.109412, 0.125896, 0.159269, 0.226842, 0.363945, 0.643047", \
          "0.13773, 0.143539, 0.154485, 0.174094, 0.20808, 0.275511, 0.412678, 0.691931", \
          "0.196832, 0.205117, 0.220695, 0.248467, 0.294858, 0.368282, 0.505105, 0.78434", \
          "0.282848, 0.294681, 0.316941, 0.356695, 0.422951, 0.526241, 0.680677, 0.959222", \
          "0.410324, 0.426869, 0.458132, 0.514489, 0.609196, 0.757057, 0.975448, 1.29076" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0567554, 0.0609532, 0.0694254, 0.086449, 0.120728, 0.190078, 0.331037, 0.618367", \
          "0.058136, 0.0623516, 0.0708473, 0.0879072, 0.122223, 0.191601, 0.332584, 0.619915", \
          "0.0607686, 0.0650062, 0.0735363, 0.0906482, 0.125019, 0.19445, 0.335464, 0.622819", \
          "0.0653965, 0.0696555, 0.0782245, 0.0953997, 0.129855, 0.199362, 0.340445, 0.627829", \
          "0.07391, 0.078187, 0.0867949, 0.104048, 0.13862, 0.208262, 0.349438, 0.636907", \
          "0.0892943, 0.093919, 0.102936, 0.120289, 0.155045, 0.224926, 0.36629, 0.653887", \
          "0.111575, 0.117163, 0.127949, 0.148221, 0.185677, 0.256069, 0.397917, 0.685797", \
          "0.138444, 0.146063, 0.160581, 0.187065, 0.233242, 0.312823, 0.456928, 0.745697", \
          "0.16319, 0.173892, 0.194255, 0.231192, 0.294367, 0.396989, 0.563348, 0.857327", \
          "0.173257, 0.188315, 0.217008, 0.269018, 0.357734, 0.499942, 0.718281, 1.0591" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0549351, 0.0607501, 0.072545, 0.0962464, 0.143829, 0.239706, 0.434566, 0.832101", \
          "0.0549195, 0.0607641, 0.0725477, 0.0962607, 0.143839, 0.239723, 0.434534, 0.832067", \
          "0.0549538, 0.0607658, 0.0725654, 0.0962673, 0.143833, 0.239728, 0.434549, 0.832115", \
          "0.054974, 0.060779, 0.0725841, 0.096281, 0.143845, 0.239729, 0.434584, 0.832019", \
          "0.0553884, 0.0609589, 0.0726211, 0.0963123, 0.143874, 0.239742, 0.434595, 0.832126", \
          "0.0623946, 0.0671104, 0.0770874, 0.0983358, 0.143936, 0.239752, 0.43455, 0.832152", \
          "0.0850278, 0.088886, 0.096412, 0.113505, 0.15242, 0.240818, 0.434622, 0.832155", \
          "0.124386, 0.129284, 0.138786, 0.156232, 0.1879, 0.261347, 0.437597, 0.832224", \
          "0.184005, 0.190817, 0.203764, 0.227113, 0.267069, 0.333555, 0.478821, 0.83736", \
          "0.270488, 0.280379, 0.299193, 0.332976, 0.389261, 0.478233, 0.617646, 0.913602" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0489365, 0.0542655, 0.0651379, 0.0873672, 0.132708, 0.225389, 0.41456, 0.800902", \
          "0.0489364, 0.054264, 0.0651174, 0.0873659, 0.132727, 0.225383, 0.414587, 0.800839", \
          "0.0489149, 0.0542476, 0.065142, 0.0873691, 0.132736, 0.225337, 0.414563, 0.800823", \
          "0.0489307, 0.0542453, 0.0651413, 0.0873682, 0.132723, 0.225377, 0.414557, 0.800825", \
          "0.0492342, 0.054416, 0.0651689, 0.0873723, 0.132716, 0.225346, 0.414596, 0.800914", \
          "0.0539353, 0.0587469, 0.0686524, 0.0895011, 0.133279, 0.225375, 0.414609, 0.800806", \
          "0.0675682, 0.0724664, 0.0822117, 0.101318, 0.140908, 0.227924, 0.414562, 0.800911", \
          "0.0924558, 0.0981214, 0.10905, 0.129782, 0.169083, 0.246708, 0.420791, 0.800829", \
          "0.133582, 0.14073, 0.154407, 0.179545, 0.224284, 0.304738, 0.460231, 0.812912", \
          "0.197714, 0.207407, 0.225622, 0.258665, 0.315163, 0.409937, 0.573423, 0.888577" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&A2&C1";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1 && C1 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0460439, 0.0499954, 0.0580114, 0.0742519, 0.107194, 0.174195, 0.310747, 0.589494", \
          "0.0477959, 0.0517678, 0.0598269, 0.0761194, 0.109115, 0.176154, 0.31275, 0.59149", \
          "0.0511705, 0.0551862, 0.063309, 0.0796868, 0.112779, 0.179901, 0.316545, 0.59532", \
          "0.0578229, 0.0618773, 0.0700563, 0.0865318, 0.119755, 0.187002, 0.323746, 0.602585", \
          "0.0710047, 0.0750408, 0.0832323, 0.0997537, 0.133076, 0.200476, 0.337351, 0.616264", \
          "0.0966731, 0.100802, 0.10888, 0.125307, 0.158604, 0.226084, 0.363102, 0.642179", \
          "0.137108, 0.142943, 0.153921, 0.17355, 0.207525, 0.274837, 0.411887, 0.691034", \
          "0.196049, 0.204368, 0.220023, 0.247863, 0.294289, 0.367746, 0.504396, 0.783492", \
          "0.281851, 0.293725, 0.316086, 0.355969, 0.422346, 0.525668, 0.680122, 0.958487", \
          "0.409282, 0.425762, 0.457214, 0.513678, 0.608496, 0.756469, 0.974857, 1.29018" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0385249, 0.0419223, 0.0488248, 0.0628579, 0.0914338, 0.149681, 0.268585, 0.511398", \
          "0.0399973, 0.0434139, 0.0503519, 0.064426, 0.093038, 0.15132, 0.270231, 0.513057", \
          "0.0426845, 0.0461344, 0.0531212, 0.0672595, 0.0959346, 0.154268, 0.273218, 0.51605", \
          "0.0473167, 0.0508054, 0.0578483, 0.072077, 0.100851, 0.159265, 0.278259, 0.521143", \
          "0.0557993, 0.0593527, 0.0664759, 0.0808088, 0.109716, 0.168269, 0.287377, 0.530324", \
          "0.0684637, 0.072797, 0.081142, 0.0968926, 0.126259, 0.185076, 0.304388, 0.547436", \
          "0.0848737, 0.0906397, 0.101496, 0.121033, 0.15531, 0.216371, 0.336236, 0.579595", \
          "0.101482, 0.109684, 0.124952, 0.151894, 0.196771, 0.269995, 0.395445, 0.639834", \
          "0.111316, 0.123101, 0.144997, 0.183364, 0.24634, 0.34451, 0.496525, 0.751823", \
          "0.100719, 0.117533, 0.148766, 0.203476, 0.293074, 0.431143, 0.636173, 0.944957" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0454155, 0.0508869, 0.0620866, 0.0849427, 0.131638, 0.226957, 0.421536, 0.818891", \
          "0.0453984, 0.0508908, 0.0620879, 0.0849456, 0.131624, 0.226952, 0.42155, 0.818865", \
          "0.0454023, 0.0508742, 0.0620896, 0.0849323, 0.131639, 0.226962, 0.421509, 0.818893", \
          "0.0454137, 0.0508772, 0.0620846, 0.084953, 0.131638, 0.226942, 0.421491, 0.818884", \
          "0.0458762, 0.0510616, 0.0620794, 0.0849472, 0.131638, 0.226968, 0.421565, 0.818883", \
          "0.0528535, 0.0572535, 0.0666798, 0.0870242, 0.131686, 0.226963, 0.421557, 0.818796", \
          "0.0735005, 0.0778365, 0.085865, 0.102251, 0.140227, 0.228037, 0.421584, 0.818822", \
          "0.106797, 0.112604, 0.123453, 0.142606, 0.175699, 0.248602, 0.424523, 0.818926", \
          "0.15668, 0.165109, 0.180444, 0.207148, 0.250944, 0.320811, 0.465742, 0.824103", \
          "0.228691, 0.241035, 0.26379, 0.302871, 0.365385, 0.460321, 0.604615, 0.9005" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0327868, 0.0373038, 0.046467, 0.0652745, 0.103543, 0.181788, 0.34147, 0.667808", \
          "0.0327811, 0.037276, 0.0464656, 0.0652735, 0.103577, 0.181738, 0.341506, 0.667776", \
          "0.0327808, 0.0372907, 0.0465003, 0.0652698, 0.103576, 0.181745, 0.341492, 0.667808", \
          "0.0328676, 0.0373098, 0.0464869, 0.0652424, 0.103577, 0.181798, 0.341506, 0.667794", \
          "0.0347214, 0.0388901, 0.0474933, 0.0655377, 0.103578, 0.181769, 0.341491, 0.667832", \
          "0.0420762, 0.0459921, 0.053642, 0.0698758, 0.105497, 0.1818, 0.341542, 0.66784", \
          "0.0564265, 0.0606229, 0.0688835, 0.0849888, 0.11665, 0.186971, 0.341785, 0.667749", \
          "0.0812214, 0.0862833, 0.0959438, 0.113929, 0.147339, 0.211311, 0.35238, 0.66815", \
          "0.121025, 0.127581, 0.140022, 0.162412, 0.201689, 0.270642, 0.400303, 0.687649", \
          "0.183689, 0.192348, 0.208849, 0.238531, 0.289167, 0.372447, 0.513775, 0.776939" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&B1";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0379456, 0.0419738, 0.0500769, 0.0663952, 0.099356, 0.166329, 0.302817, 0.581445", \
          "0.0395738, 0.0436698, 0.0518762, 0.0683213, 0.101423, 0.168497, 0.305053, 0.583728", \
          "0.0427806, 0.0469351, 0.055244, 0.0718408, 0.105119, 0.17236, 0.30901, 0.587767", \
          "0.0492825, 0.0534299, 0.0617803, 0.0785218, 0.112007, 0.179439, 0.316265, 0.595117", \
          "0.0623546, 0.0664326, 0.0747267, 0.0914469, 0.125074, 0.19277, 0.329807, 0.608789", \
          "0.0863835, 0.0912508, 0.100202, 0.116716, 0.150245, 0.218061, 0.355378, 0.634604", \
          "0.121684, 0.128565, 0.141208, 0.163081, 0.198806, 0.266409, 0.403805, 0.683314", \
          "0.172947, 0.182813, 0.200926, 0.232108, 0.282274, 0.3589, 0.4959, 0.775397", \
          "0.247782, 0.261824, 0.287682, 0.332396, 0.404257, 0.512772, 0.671184, 0.949918", \
          "0.360252, 0.379653, 0.415715, 0.478802, 0.581404, 0.736983, 0.961619, 1.28116" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0385051, 0.0425406, 0.0507308, 0.0673585, 0.101152, 0.170017, 0.310559, 0.59754", \
          "0.0395587, 0.0436318, 0.0518908, 0.0685883, 0.102452, 0.171363, 0.31193, 0.598927", \
          "0.0417345, 0.0458619, 0.0541949, 0.0710093, 0.104976, 0.173981, 0.314604, 0.601628", \
          "0.0461929, 0.0503694, 0.0587901, 0.0757234, 0.109845, 0.178988, 0.319699, 0.606772", \
          "0.0554391, 0.0595216, 0.0679228, 0.0849409, 0.119225, 0.18852, 0.329369, 0.616533", \
          "0.0700071, 0.0753344, 0.0853127, 0.103071, 0.137288, 0.206709, 0.347705, 0.634973", \
          "0.0865006, 0.0938167, 0.107433, 0.131544, 0.171907, 0.241576, 0.382505, 0.669834", \
          "0.102169, 0.112285, 0.131104, 0.164261, 0.219294, 0.306258, 0.44906, 0.735975", \
          "0.110609, 0.124514, 0.150493, 0.196315, 0.27222, 0.391091, 0.571335, 0.862081", \
          "0.0987979, 0.117767, 0.153176, 0.215987, 0.320536, 0.484502, 0.730971, 1.09547" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0376, 0.0430757, 0.0542352, 0.0770667, 0.123672, 0.218842, 0.413251, 0.810374", \
          "0.0375927, 0.0430756, 0.0542274, 0.0770564, 0.123671, 0.218831, 0.413265, 0.810414", \
          "0.0375889, 0.0430692, 0.0542549, 0.0770663, 0.123633, 0.218813, 0.413261, 0.810448", \
          "0.0376035, 0.0430854, 0.0542452, 0.0770449, 0.123679, 0.218856, 0.413238, 0.810361", \
          "0.0390802, 0.0439536, 0.0543943, 0.0770656, 0.12367, 0.218862, 0.413273, 0.810418", \
          "0.0488154, 0.0526076, 0.0610885, 0.0802731, 0.123885, 0.218871, 0.413301, 0.810454", \
          "0.0704795, 0.0748056, 0.0830996, 0.0981149, 0.134125, 0.220272, 0.413242, 0.81047", \
          "0.103319, 0.109319, 0.12028, 0.139713, 0.172533, 0.242757, 0.416765, 0.810447", \
          "0.151921, 0.160695, 0.176602, 0.203873, 0.24793, 0.317966, 0.459921, 0.816067", \
          "0.222465, 0.235158, 0.258539, 0.298662, 0.362078, 0.457483, 0.601664, 0.894148" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0398514, 0.0451881, 0.0560997, 0.0783346, 0.123687, 0.216276, 0.405329, 0.791418", \
          "0.039845, 0.0451711, 0.056113, 0.0783199, 0.123707, 0.21626, 0.405307, 0.791389", \
          "0.0397996, 0.0451747, 0.0560842, 0.0783397, 0.123709, 0.216271, 0.405247, 0.791428", \
          "0.0395485, 0.0449994, 0.056006, 0.0783183, 0.123714, 0.216282, 0.405305, 0.791419", \
          "0.0418196, 0.0465955, 0.0566124, 0.0781575, 0.123697, 0.216295, 0.40534, 0.79135", \
          "0.0527089, 0.0569492, 0.0653736, 0.0837174, 0.125002, 0.216239, 0.405345, 0.791386", \
          "0.0701863, 0.0755632, 0.0859001, 0.105136, 0.140207, 0.2211, 0.40536, 0.791326", \
          "0.0993878, 0.106196, 0.118916, 0.141863, 0.182216, 0.25369, 0.415932, 0.791483", \
          "0.143756, 0.153061, 0.170189, 0.200189, 0.250597, 0.334087, 0.479374, 0.810595", \
          "0.210338, 0.223044, 0.246699, 0.287947, 0.355711, 0.462566, 0.632841, 0.927877" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2&B1";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0381656, 0.0421993, 0.0503116, 0.0666366, 0.0996131, 0.16662, 0.303145, 0.581866", \
          "0.0397954, 0.0438939, 0.0521116, 0.0685619, 0.101678, 0.16879, 0.305395, 0.584124", \
          "0.0430112, 0.0471588, 0.0554755, 0.0720951, 0.105384, 0.172649, 0.30935, 0.588167", \
          "0.0495074, 0.0536592, 0.062016, 0.0787592, 0.112262, 0.179726, 0.31661, 0.595518", \
          "0.062578, 0.0666645, 0.074956, 0.0916946, 0.125334, 0.193056, 0.33016, 0.609226", \
          "0.086688, 0.0915335, 0.100441, 0.11695, 0.150501, 0.218364, 0.355743, 0.635033", \
          "0.122159, 0.129005, 0.141592, 0.163399, 0.19907, 0.266696, 0.404181, 0.683732", \
          "0.173711, 0.183521, 0.201533, 0.232593, 0.282646, 0.359171, 0.496233, 0.775811", \
          "0.249029, 0.262962, 0.288668, 0.333185, 0.404844, 0.513193, 0.671485, 0.950295", \
          "0.362265, 0.381506, 0.417314, 0.48008, 0.582392, 0.737681, 0.962115, 1.28152" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0500984, 0.0543133, 0.0628053, 0.0798536, 0.114158, 0.183524, 0.324495, 0.611827", \
          "0.0512392, 0.0554787, 0.0640068, 0.0811094, 0.115464, 0.184872, 0.325871, 0.613218", \
          "0.0535707, 0.0578381, 0.0664146, 0.0835829, 0.118011, 0.187493, 0.328544, 0.615918", \
          "0.058222, 0.0625129, 0.0711337, 0.0883904, 0.12293, 0.192512, 0.333641, 0.621063", \
          "0.0674337, 0.0717247, 0.0803743, 0.0976982, 0.132359, 0.202076, 0.343325, 0.630836", \
          "0.0852684, 0.0899101, 0.0987974, 0.115798, 0.150458, 0.220285, 0.361642, 0.649269", \
          "0.108092, 0.114353, 0.126292, 0.148009, 0.185634, 0.255146, 0.396469, 0.684134", \
          "0.132745, 0.141323, 0.157648, 0.187305, 0.238188, 0.321166, 0.462985, 0.750258", \
          "0.153536, 0.165368, 0.187823, 0.228645, 0.298587, 0.41155, 0.586857, 0.876334", \
          "0.158019, 0.17416, 0.204918, 0.26106, 0.357362, 0.512937, 0.752175, 1.11115" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0467002, 0.0525689, 0.064412, 0.0881839, 0.135744, 0.231577, 0.426289, 0.823678", \
          "0.0467074, 0.0525779, 0.0644057, 0.0881836, 0.135767, 0.231582, 0.426316, 0.823663", \
          "0.0467189, 0.0525917, 0.0644232, 0.0881995, 0.135762, 0.231569, 0.4263, 0.823697", \
          "0.0467385, 0.0526034, 0.0644533, 0.0882033, 0.135763, 0.231589, 0.426327, 0.823682", \
          "0.0482217, 0.0535339, 0.0646437, 0.0882507, 0.135797, 0.231613, 0.42634, 0.823704", \
          "0.0580514, 0.0622257, 0.071374, 0.0915154, 0.136081, 0.231609, 0.426319, 0.823673", \
          "0.0834586, 0.0871841, 0.0942194, 0.109391, 0.146391, 0.233126, 0.426367, 0.823666", \
          "0.123172, 0.127915, 0.137135, 0.154232, 0.184826, 0.255588, 0.42987, 0.823673", \
          "0.182427, 0.189085, 0.201863, 0.225083, 0.264893, 0.330988, 0.472999, 0.829471", \
          "0.268341, 0.278006, 0.296547, 0.330196, 0.38668, 0.47567, 0.615067, 0.907585" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0489453, 0.0542654, 0.0651555, 0.0873688, 0.132704, 0.225388, 0.414558, 0.800834", \
          "0.0489467, 0.0542689, 0.0651513, 0.0873705, 0.132711, 0.225343, 0.414547, 0.800822", \
          "0.0489194, 0.0542753, 0.0651384, 0.0873549, 0.132727, 0.225371, 0.414537, 0.800882", \
          "0.0488416, 0.0542315, 0.0651312, 0.0873599, 0.132712, 0.225342, 0.414511, 0.800841", \
          "0.0489995, 0.0541806, 0.0648358, 0.0872574, 0.132723, 0.225343, 0.414596, 0.800849", \
          "0.0567246, 0.0611755, 0.0704088, 0.0901595, 0.133074, 0.225374, 0.414603, 0.800924", \
          "0.0744264, 0.0797404, 0.089923, 0.108616, 0.145298, 0.228579, 0.414597, 0.800924", \
          "0.103305, 0.109904, 0.122414, 0.145193, 0.185479, 0.258034, 0.423308, 0.800995", \
          "0.148261, 0.157119, 0.173762, 0.203343, 0.253449, 0.337096, 0.483654, 0.818308", \
          "0.215459, 0.227902, 0.250929, 0.291532, 0.358681, 0.465332, 0.635614, 0.932428" \
          );
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&A2&B1";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b1";
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0379255, 0.0419484, 0.0500572, 0.0663735, 0.099339, 0.16631, 0.302789, 0.581436", \
          "0.0394971, 0.0435883, 0.0518133, 0.0682599, 0.101351, 0.168437, 0.304994, 0.583658", \
          "0.0426224, 0.0467783, 0.0550859, 0.0717016, 0.104983, 0.172213, 0.308888, 0.587641", \
          "0.049058, 0.0531941, 0.06155, 0.0782796, 0.111778, 0.179245, 0.316076, 0.594924", \
          "0.0621336, 0.0661991, 0.0744558, 0.0911611, 0.124771, 0.192488, 0.329562, 0.608595", \
          "0.0861844, 0.0910453, 0.0999911, 0.116446, 0.149917, 0.217735, 0.355068, 0.634346", \
          "0.121523, 0.128398, 0.141023, 0.162871, 0.198553, 0.266061, 0.403458, 0.682968", \
          "0.172869, 0.182737, 0.20083, 0.231975, 0.282082, 0.35866, 0.495569, 0.775006", \
          "0.247922, 0.261936, 0.287746, 0.3324, 0.404172, 0.512604, 0.67096, 0.949612", \
          "0.360978, 0.380295, 0.41624, 0.479184, 0.581646, 0.737056, 0.961537, 1.28095" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0338982, 0.0373172, 0.0442457, 0.0583133, 0.0869123, 0.145181, 0.264089, 0.50691", \
          "0.0350504, 0.0384996, 0.0454811, 0.0596072, 0.0882611, 0.146574, 0.2655, 0.508344", \
          "0.0374074, 0.0408938, 0.0479511, 0.0621696, 0.0909047, 0.14929, 0.268272, 0.511114", \
          "0.0421737, 0.0456981, 0.0528221, 0.067144, 0.0960113, 0.154492, 0.273544, 0.516439", \
          "0.0518281, 0.0553357, 0.0624295, 0.0768072, 0.10579, 0.164399, 0.28356, 0.526539", \
          "0.0652673, 0.0701699, 0.0793368, 0.095588, 0.124624, 0.183316, 0.302571, 0.545618", \
          "0.0803294, 0.0871328, 0.0997728, 0.12206, 0.159041, 0.219514, 0.338671, 0.581703", \
          "0.0941417, 0.1036, 0.121194, 0.152068, 0.203043, 0.282907, 0.407586, 0.650179", \
          "0.100119, 0.113225, 0.137636, 0.180565, 0.251382, 0.3616, 0.527163, 0.780691", \
          "0.0848954, 0.102854, 0.136383, 0.195568, 0.293692, 0.446738, 0.675363, 1.00995" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0376173, 0.0430804, 0.054233, 0.0770683, 0.123665, 0.218836, 0.413272, 0.810375", \
          "0.0376105, 0.0430838, 0.0542445, 0.0770677, 0.123669, 0.218831, 0.413257, 0.810379", \
          "0.0375924, 0.0430659, 0.0542189, 0.0770364, 0.123658, 0.218863, 0.413255, 0.810411", \
          "0.0376057, 0.0430872, 0.0542592, 0.0770584, 0.12363, 0.218838, 0.413223, 0.810299", \
          "0.0391465, 0.0440087, 0.0544424, 0.0770784, 0.12368, 0.218871, 0.413233, 0.810409", \
          "0.0490307, 0.0527925, 0.0612386, 0.0803899, 0.123918, 0.218881, 0.413254, 0.81034", \
          "0.0706009, 0.0749892, 0.0832544, 0.0983385, 0.134336, 0.220425, 0.413289, 0.810342", \
          "0.103386, 0.109413, 0.120448, 0.139862, 0.172723, 0.24287, 0.416731, 0.810361", \
          "0.15176, 0.16057, 0.176518, 0.203884, 0.248083, 0.318103, 0.4601, 0.816012", \
          "0.221748, 0.23453, 0.257917, 0.298236, 0.361923, 0.457446, 0.601767, 0.894377" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0328093, 0.0373135, 0.046468, 0.065251, 0.103571, 0.181733, 0.341522, 0.667818", \
          "0.0327823, 0.0372998, 0.0464686, 0.0652695, 0.10358, 0.181738, 0.341536, 0.667819", \
          "0.0327942, 0.0372979, 0.0464873, 0.0652405, 0.103556, 0.181734, 0.341527, 0.667761", \
          "0.0326603, 0.0372316, 0.0464768, 0.0652362, 0.103546, 0.181802, 0.341449, 0.667681", \
          "0.0360796, 0.0399001, 0.0480099, 0.0655828, 0.103545, 0.181781, 0.34149, 0.66783", \
          "0.0473281, 0.0513051, 0.0583319, 0.0729349, 0.10638, 0.18177, 0.341555, 0.667694", \
          "0.0651595, 0.0698922, 0.0788735, 0.0953525, 0.124591, 0.189751, 0.341594, 0.667744", \
          "0.0936519, 0.0998577, 0.111413, 0.131895, 0.167182, 0.227485, 0.358218, 0.667985", \
          "0.136786, 0.14536, 0.161139, 0.188587, 0.234197, 0.308084, 0.430775, 0.698244", \
          "0.201942, 0.21377, 0.235582, 0.273742, 0.336087, 0.43311, 0.584341, 0.832918" \
          );
        }
      }
    }
  }
}
