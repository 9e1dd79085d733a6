/* sky130_fd_sc_hd__a21oi_1 at tt, from its own ngspice session.
 * generator   : opal-ring caps
 * session key : 34c54ff24a8d7cce7db9dd54955559c519900e5868974fb710c3077113c735d1
 */
library (opal_ring_sky130_fd_sc_hd__a21oi_1_tt) {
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
  lu_table_template (opal_delay_12x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
  }
  lu_table_template (opal_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
  }
  normalized_driver_waveform (opal_driver_template) {
    driver_waveform_name : "opal_driver";
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
    values ( \
      "0, 0.00058436, 0.00106781, 0.00150402, 0.00191241, 0.00230389, 0.00268594, 0.00306432, 0.00344325, 0.00382542, 0.00421272, 0.0046072, 0.00501112, 0.00542623, 0.00585964, 0.0063396, 0.00691241, 0.010994", \
      "0, 0.00110133, 0.00201248, 0.00283457, 0.00360427, 0.00434209, 0.00506212, 0.00577524, 0.0064894, 0.00720967, 0.0079396, 0.00868307, 0.00944433, 0.0102267, 0.0110435, 0.0119481, 0.0130276, 0.02072", \
      "0, 0.00207564, 0.00379287, 0.00534224, 0.00679287, 0.00818341, 0.00954044, 0.0108844, 0.0122304, 0.0135879, 0.0149635, 0.0163647, 0.0177995, 0.0192739, 0.0208134, 0.0225182, 0.0245528, 0.0390504", \
      "0, 0.0039119, 0.00714831, 0.0100684, 0.0128023, 0.015423, 0.0179806, 0.0205136, 0.0230503, 0.0256087, 0.0282014, 0.0308421, 0.0335461, 0.036325, 0.0392264, 0.0424394, 0.046274, 0.0735972", \
      "0, 0.00737264, 0.0134722, 0.0189756, 0.0241282, 0.0290674, 0.0338875, 0.0386613, 0.0434422, 0.0482639, 0.0531503, 0.0581273, 0.0632234, 0.0684607, 0.0739289, 0.0799843, 0.0872113, 0.138706", \
      "0, 0.013895, 0.0253907, 0.0357627, 0.0454737, 0.0547824, 0.0638669, 0.0728639, 0.0818742, 0.0909616, 0.100171, 0.109551, 0.119155, 0.129026, 0.139332, 0.150744, 0.164365, 0.261416", \
      "0, 0.0261875, 0.0478531, 0.067401, 0.0857031, 0.103247, 0.120368, 0.137325, 0.154306, 0.171433, 0.188789, 0.206468, 0.224569, 0.243172, 0.262594, 0.284103, 0.309773, 0.492684", \
      "0, 0.0493549, 0.0901874, 0.127029, 0.161522, 0.194586, 0.226854, 0.258812, 0.290816, 0.323094, 0.355806, 0.389123, 0.423238, 0.458299, 0.494904, 0.535442, 0.583821, 0.928547", \
      "0, 0.0677561, 0.123812, 0.174389, 0.221743, 0.267135, 0.311433, 0.355305, 0.399242, 0.443555, 0.488462, 0.534202, 0.581036, 0.629168, 0.679421, 0.735072, 0.801489, 1.27474", \
      "0, 0.0930178, 0.169974, 0.239407, 0.304416, 0.366732, 0.427546, 0.487775, 0.548093, 0.608927, 0.670577, 0.73337, 0.797665, 0.863742, 0.932732, 1.00913, 1.10031, 1.75001", \
      "0, 0.127698, 0.233345, 0.328667, 0.417913, 0.503461, 0.586949, 0.669634, 0.75244, 0.835955, 0.920591, 1.00679, 1.09506, 1.18577, 1.28049, 1.38537, 1.51054, 2.40247", \
      "0, 0.175308, 0.320344, 0.451205, 0.573724, 0.691168, 0.805783, 0.919296, 1.03297, 1.14763, 1.26382, 1.38216, 1.50334, 1.62787, 1.75789, 1.90188, 2.07372, 3.29819" \
    );
  }
  cell (sky130_fd_sc_hd__a21oi_1) {
    area : 5.0048;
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
      capacitance : 0.00232595;
      rise_capacitance : 0.00232595;
      fall_capacitance : 0.00223902;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00232272;
      rise_capacitance : 0.00232272;
      fall_capacitance : 0.00211897;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00271871;
      rise_capacitance : 0.00271871;
      fall_capacitance : 0.00209123;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0696171, 0.0780946, 0.0949747, 0.128715, 0.196681, 0.334585, 0.615463, 1.1885", \
          "0.0712344, 0.0798734, 0.0970077, 0.13105, 0.199302, 0.337417, 0.61842, 1.19152", \
          "0.0747407, 0.0834526, 0.100791, 0.135186, 0.203845, 0.342296, 0.623528, 1.19676", \
          "0.0820101, 0.0906505, 0.107988, 0.1426, 0.211707, 0.350645, 0.632264, 1.20575", \
          "0.095716, 0.104327, 0.121512, 0.156031, 0.225368, 0.364823, 0.646971, 1.22086", \
          "0.11627, 0.126194, 0.145387, 0.181223, 0.250472, 0.390231, 0.672976, 1.2474", \
          "0.147892, 0.159204, 0.181012, 0.221993, 0.297299, 0.437589, 0.720817, 1.29601", \
          "0.197024, 0.21109, 0.237066, 0.284233, 0.370434, 0.525157, 0.810512, 1.38646", \
          "0.229681, 0.245979, 0.27566, 0.327996, 0.420548, 0.586357, 0.881632, 1.45816", \
          "0.26904, 0.288163, 0.322829, 0.382473, 0.48355, 0.66164, 0.976455, 1.55646", \
          "0.31663, 0.339297, 0.379997, 0.449437, 0.563453, 0.755189, 1.09295, 1.69109", \
          "0.375429, 0.402021, 0.449882, 0.531052, 0.662306, 0.873221, 1.23608, 1.8723" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0293386, 0.032715, 0.0393017, 0.0520761, 0.0770359, 0.126628, 0.226601, 0.429748", \
          "0.0311003, 0.0344706, 0.0410532, 0.0538257, 0.0787884, 0.128384, 0.228361, 0.431508", \
          "0.0346682, 0.0380046, 0.0445567, 0.0573185, 0.082286, 0.13189, 0.231874, 0.435026", \
          "0.0418621, 0.0452236, 0.05156, 0.0641931, 0.0891382, 0.138756, 0.23875, 0.441903", \
          "0.0513684, 0.0555308, 0.0633379, 0.077412, 0.102426, 0.152002, 0.251994, 0.455148", \
          "0.0635997, 0.0684657, 0.0778165, 0.0950923, 0.125561, 0.17738, 0.277271, 0.480376", \
          "0.0791585, 0.0854422, 0.0971168, 0.117981, 0.154647, 0.218643, 0.325409, 0.528251", \
          "0.0950948, 0.103542, 0.119192, 0.146786, 0.193234, 0.270232, 0.401923, 0.61923", \
          "0.10146, 0.111319, 0.129625, 0.161844, 0.215643, 0.302482, 0.446725, 0.688333", \
          "0.105184, 0.116712, 0.138137, 0.175915, 0.238758, 0.338805, 0.497849, 0.76535", \
          "0.104403, 0.117893, 0.143004, 0.187285, 0.261038, 0.37756, 0.557971, 0.851023", \
          "0.0965317, 0.112303, 0.141661, 0.193639, 0.280246, 0.416893, 0.625274, 0.948707" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0520419, 0.0629667, 0.0852058, 0.130558, 0.222986, 0.411503, 0.796456, 1.58256", \
          "0.0520673, 0.0629784, 0.0852221, 0.13056, 0.222986, 0.411517, 0.796456, 1.58252", \
          "0.0520959, 0.0630011, 0.0852089, 0.130565, 0.222982, 0.411531, 0.796427, 1.58253", \
          "0.052278, 0.0631082, 0.0852528, 0.130573, 0.22297, 0.411531, 0.796433, 1.58257", \
          "0.0548451, 0.0650008, 0.086068, 0.13069, 0.222982, 0.411513, 0.79646, 1.58259", \
          "0.0635327, 0.0736152, 0.0933873, 0.135338, 0.224015, 0.411509, 0.796421, 1.58259", \
          "0.0742659, 0.0854268, 0.107779, 0.151156, 0.235217, 0.414794, 0.796467, 1.58256", \
          "0.0948991, 0.106107, 0.129044, 0.175097, 0.264821, 0.437196, 0.803011, 1.58257", \
          "0.111982, 0.123519, 0.146284, 0.19258, 0.284752, 0.461201, 0.81788, 1.58333", \
          "0.134219, 0.146462, 0.170349, 0.216655, 0.310034, 0.492928, 0.845479, 1.59364", \
          "0.162759, 0.176007, 0.201695, 0.250287, 0.343721, 0.531093, 0.890533, 1.62049", \
          "0.198673, 0.213259, 0.241435, 0.293716, 0.38992, 0.579365, 0.951138, 1.67123" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.026558, 0.0303052, 0.0379321, 0.0534035, 0.0850043, 0.14977, 0.282424, 0.553536", \
          "0.0264145, 0.0301874, 0.0378434, 0.0533526, 0.0849804, 0.149765, 0.282424, 0.553491", \
          "0.0260134, 0.0297635, 0.0375822, 0.053249, 0.0849623, 0.149763, 0.282417, 0.553522", \
          "0.028109, 0.0315199, 0.0385959, 0.0534371, 0.0848677, 0.14977, 0.282416, 0.553453", \
          "0.0332192, 0.0372292, 0.0448248, 0.0584532, 0.0873374, 0.149892, 0.282394, 0.553517", \
          "0.0400092, 0.0445591, 0.0533303, 0.0698669, 0.0994598, 0.156976, 0.283025, 0.553497", \
          "0.0533674, 0.0584355, 0.0678771, 0.0858789, 0.12012, 0.181625, 0.298081, 0.554748", \
          "0.0757473, 0.0822469, 0.0940518, 0.11493, 0.151571, 0.220871, 0.345788, 0.583107", \
          "0.0911663, 0.0987535, 0.112509, 0.136184, 0.176118, 0.247308, 0.380709, 0.618624", \
          "0.110189, 0.119157, 0.135317, 0.162777, 0.207684, 0.28252, 0.421898, 0.673348", \
          "0.133627, 0.144264, 0.163405, 0.195625, 0.247311, 0.329898, 0.47326, 0.741806", \
          "0.162411, 0.175125, 0.19792, 0.23597, 0.296508, 0.390051, 0.541272, 0.821937" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0869652, 0.0951404, 0.111686, 0.145154, 0.212999, 0.350901, 0.631832, 1.20491", \
          "0.0890633, 0.0972752, 0.113886, 0.14743, 0.215341, 0.353292, 0.634252, 1.20735", \
          "0.0933646, 0.101639, 0.11833, 0.152001, 0.220045, 0.358106, 0.639139, 1.21229", \
          "0.101404, 0.109717, 0.126484, 0.160284, 0.228517, 0.366768, 0.647959, 1.22122", \
          "0.115822, 0.124126, 0.140911, 0.174783, 0.243171, 0.381645, 0.663057, 1.23649", \
          "0.140007, 0.149085, 0.166867, 0.200943, 0.269424, 0.408114, 0.689798, 1.26346", \
          "0.175938, 0.186289, 0.20655, 0.245285, 0.317683, 0.45668, 0.73871, 1.31279", \
          "0.231988, 0.244005, 0.267375, 0.311994, 0.394994, 0.546121, 0.82966, 1.40432", \
          "0.270443, 0.284045, 0.310033, 0.358164, 0.447394, 0.609363, 0.901381, 1.47665", \
          "0.31728, 0.333033, 0.362655, 0.416562, 0.512743, 0.686848, 0.997524, 1.5756", \
          "0.373977, 0.392361, 0.426918, 0.488734, 0.595622, 0.782712, 1.11608, 1.71081", \
          "0.44325, 0.464906, 0.505276, 0.577157, 0.69906, 0.90309, 1.26142, 1.89321" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0325191, 0.0358811, 0.0424495, 0.0552074, 0.0801587, 0.129748, 0.229717, 0.432864", \
          "0.0343865, 0.0377437, 0.0443069, 0.0570651, 0.0820131, 0.131602, 0.231575, 0.434719", \
          "0.0375401, 0.0408818, 0.0474312, 0.0601791, 0.0851304, 0.134722, 0.234697, 0.437847", \
          "0.0431537, 0.0465593, 0.0530645, 0.0657734, 0.0907401, 0.140354, 0.24035, 0.443507", \
          "0.0513707, 0.055115, 0.0623092, 0.0758527, 0.101152, 0.150882, 0.250941, 0.454126", \
          "0.0635832, 0.0677543, 0.0757462, 0.0908489, 0.118829, 0.170425, 0.270802, 0.474159", \
          "0.0801183, 0.0853966, 0.0952639, 0.113023, 0.144615, 0.202246, 0.307618, 0.511626", \
          "0.0984021, 0.105574, 0.118894, 0.142416, 0.182175, 0.248687, 0.366696, 0.581106", \
          "0.106538, 0.115019, 0.130742, 0.158427, 0.20466, 0.279615, 0.40561, 0.632086", \
          "0.112449, 0.122517, 0.141178, 0.174017, 0.228484, 0.315002, 0.45305, 0.693255", \
          "0.114255, 0.126245, 0.148489, 0.187558, 0.252181, 0.353657, 0.510276, 0.767073", \
          "0.109402, 0.123654, 0.150171, 0.196806, 0.273728, 0.393781, 0.575421, 0.857087" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0681762, 0.0791731, 0.101545, 0.147102, 0.239783, 0.428655, 0.813906, 1.60043", \
          "0.0681882, 0.0791843, 0.101565, 0.147102, 0.239784, 0.428655, 0.813904, 1.6004", \
          "0.0681904, 0.0791846, 0.101563, 0.147104, 0.239771, 0.428634, 0.813943, 1.6004", \
          "0.068246, 0.0792278, 0.101579, 0.147105, 0.239785, 0.428637, 0.813943, 1.60039", \
          "0.069359, 0.0799657, 0.101888, 0.147164, 0.23979, 0.428662, 0.813926, 1.60043", \
          "0.0765576, 0.0865939, 0.107321, 0.150418, 0.240346, 0.428665, 0.813954, 1.60043", \
          "0.0886727, 0.0998419, 0.121868, 0.164339, 0.250029, 0.431218, 0.813942, 1.60039", \
          "0.107725, 0.119452, 0.142986, 0.189359, 0.278715, 0.45204, 0.819738, 1.60046", \
          "0.123561, 0.135398, 0.159129, 0.206479, 0.298929, 0.475081, 0.833867, 1.60101", \
          "0.145346, 0.157752, 0.181895, 0.229608, 0.324185, 0.50716, 0.860646, 1.61076", \
          "0.173757, 0.187099, 0.21284, 0.261728, 0.357166, 0.545484, 0.904717, 1.63692", \
          "0.209339, 0.224179, 0.252473, 0.305039, 0.402003, 0.593533, 0.965694, 1.68688" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0263404, 0.0301284, 0.0377993, 0.0533161, 0.084977, 0.149772, 0.282413, 0.553516", \
          "0.0262653, 0.0300641, 0.0377459, 0.0532899, 0.0849684, 0.149775, 0.282408, 0.553433", \
          "0.0261052, 0.0299062, 0.037626, 0.0532418, 0.0849522, 0.149775, 0.282375, 0.553534", \
          "0.027176, 0.0307953, 0.0382173, 0.0534422, 0.0849158, 0.149764, 0.28241, 0.553483", \
          "0.0301896, 0.0339263, 0.0413543, 0.055952, 0.0863634, 0.149972, 0.282374, 0.553505", \
          "0.0351183, 0.0390146, 0.0467786, 0.0622798, 0.0925934, 0.153821, 0.283086, 0.553475", \
          "0.0459205, 0.0499561, 0.0578887, 0.0734935, 0.104937, 0.166816, 0.291194, 0.554807", \
          "0.0652335, 0.0701597, 0.0794208, 0.0965948, 0.128438, 0.191318, 0.316729, 0.570245", \
          "0.0790885, 0.0846672, 0.095183, 0.114106, 0.147897, 0.210699, 0.33735, 0.588712", \
          "0.0965506, 0.103078, 0.115122, 0.136594, 0.173549, 0.238687, 0.364799, 0.61879", \
          "0.118614, 0.126179, 0.140208, 0.164956, 0.206639, 0.27642, 0.402922, 0.658953", \
          "0.146329, 0.155276, 0.171745, 0.200477, 0.248134, 0.32543, 0.457243, 0.712018" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0387548, 0.0450262, 0.0574345, 0.0821109, 0.131714, 0.232329, 0.437385, 0.85594", \
          "0.0400769, 0.0464093, 0.0589702, 0.0838797, 0.13374, 0.234549, 0.439722, 0.858331", \
          "0.0436371, 0.0499265, 0.0625137, 0.0876059, 0.137745, 0.238836, 0.444202, 0.862925", \
          "0.0518319, 0.0579321, 0.0703501, 0.0953994, 0.14572, 0.247118, 0.452778, 0.871709", \
          "0.0659704, 0.0733331, 0.086718, 0.111394, 0.161588, 0.263171, 0.469138, 0.888334", \
          "0.0853426, 0.0945685, 0.111708, 0.14178, 0.192887, 0.294267, 0.500395, 0.919904", \
          "0.11495, 0.126072, 0.146921, 0.184734, 0.249016, 0.354312, 0.560143, 0.979755", \
          "0.159238, 0.174131, 0.200846, 0.246953, 0.327039, 0.460041, 0.674329, 1.09347", \
          "0.188973, 0.206151, 0.23716, 0.289961, 0.378093, 0.527249, 0.765399, 1.18433", \
          "0.225545, 0.245502, 0.281331, 0.34234, 0.441486, 0.606653, 0.876387, 1.30964", \
          "0.271276, 0.294157, 0.335634, 0.406146, 0.520186, 0.702652, 1.00527, 1.48223", \
          "0.329056, 0.355223, 0.402749, 0.484283, 0.616087, 0.821971, 1.15727, 1.69805" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0141084, 0.0158757, 0.0194051, 0.0264919, 0.0408348, 0.0700217, 0.129567, 0.25115", \
          "0.0161478, 0.0179424, 0.0215127, 0.0286413, 0.043018, 0.0722268, 0.131785, 0.253375", \
          "0.0195955, 0.021715, 0.0255141, 0.032685, 0.0471014, 0.0763405, 0.135917, 0.257517", \
          "0.0237005, 0.0263857, 0.0313337, 0.0400013, 0.0547961, 0.0840525, 0.143645, 0.265255", \
          "0.0291418, 0.0324913, 0.0385351, 0.0493866, 0.0679644, 0.0986401, 0.158194, 0.279792", \
          "0.0353933, 0.0399538, 0.0480553, 0.061715, 0.0845562, 0.123079, 0.18577, 0.30724", \
          "0.0408735, 0.0472757, 0.0585618, 0.0772566, 0.106799, 0.153968, 0.232325, 0.359277", \
          "0.0422029, 0.0512517, 0.0671819, 0.0934288, 0.134216, 0.195691, 0.291482, 0.449128", \
          "0.0392565, 0.0500153, 0.0689582, 0.100157, 0.148487, 0.220533, 0.328314, 0.503072", \
          "0.032002, 0.0448205, 0.0673573, 0.104467, 0.161868, 0.246921, 0.37154, 0.5642", \
          "0.018324, 0.0335518, 0.0603711, 0.104475, 0.172731, 0.273551, 0.4195, 0.635443", \
          "-0.00475068, 0.0132789, 0.045089, 0.0975522, 0.178667, 0.298433, 0.470695, 0.719663" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0367199, 0.0448384, 0.0613891, 0.0950765, 0.16374, 0.30391, 0.590108, 1.1746", \
          "0.0366749, 0.0447879, 0.0613471, 0.0950746, 0.16374, 0.303905, 0.590112, 1.17457", \
          "0.0365493, 0.0447331, 0.0613452, 0.0950615, 0.163749, 0.303881, 0.590076, 1.1746", \
          "0.0380325, 0.045486, 0.0612249, 0.0950143, 0.163747, 0.303902, 0.590073, 1.17465", \
          "0.0460479, 0.0525299, 0.0664105, 0.0967979, 0.163698, 0.303908, 0.590089, 1.17461", \
          "0.0562476, 0.0650198, 0.0814498, 0.109359, 0.169472, 0.303848, 0.59012, 1.17464", \
          "0.0712712, 0.0812006, 0.10027, 0.135356, 0.194983, 0.316306, 0.59016, 1.17458", \
          "0.097033, 0.108297, 0.129064, 0.169362, 0.242389, 0.365119, 0.613192, 1.17468", \
          "0.1146, 0.127206, 0.150455, 0.192344, 0.271058, 0.407405, 0.647331, 1.18331", \
          "0.135471, 0.150228, 0.176548, 0.222305, 0.305479, 0.454789, 0.703888, 1.21385", \
          "0.16066, 0.177738, 0.208347, 0.260356, 0.348441, 0.509245, 0.784641, 1.27555", \
          "0.19115, 0.210823, 0.246402, 0.306593, 0.404576, 0.574373, 0.876617, 1.37983" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00946078, 0.0116637, 0.0161605, 0.0253449, 0.0441187, 0.0824711, 0.160917, 0.320866", \
          "0.00959281, 0.0116842, 0.0161633, 0.0253464, 0.0441174, 0.0824706, 0.160917, 0.320933", \
          "0.0114061, 0.0132369, 0.0171791, 0.0256778, 0.0441087, 0.0824668, 0.160916, 0.320922", \
          "0.0142372, 0.0165876, 0.0210365, 0.02884, 0.0455656, 0.0824717, 0.160916, 0.320959", \
          "0.0185726, 0.0211473, 0.0262596, 0.035872, 0.0525397, 0.0860707, 0.16099, 0.320871", \
          "0.0267252, 0.0296633, 0.0351552, 0.0455807, 0.0655057, 0.0998472, 0.167975, 0.320959", \
          "0.0398477, 0.0437564, 0.0506998, 0.0627381, 0.0841136, 0.124666, 0.194141, 0.33375", \
          "0.0603299, 0.0657222, 0.0752392, 0.0910929, 0.11669, 0.160345, 0.24226, 0.382025", \
          "0.0745473, 0.0809417, 0.0921706, 0.110696, 0.140075, 0.187334, 0.272647, 0.425771", \
          "0.0923915, 0.100033, 0.113274, 0.135088, 0.169246, 0.222269, 0.3108, 0.475776", \
          "0.114966, 0.12403, 0.139677, 0.165497, 0.20561, 0.266424, 0.362157, 0.534531", \
          "0.143637, 0.154275, 0.172894, 0.20338, 0.250597, 0.321499, 0.428833, 0.607695" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0495413, 0.0581195, 0.0751024, 0.108876, 0.176738, 0.3144, 0.594933, 1.16756", \
          "0.0502417, 0.0589059, 0.0761105, 0.110223, 0.178443, 0.316372, 0.597076, 1.16979", \
          "0.0530276, 0.0616271, 0.078881, 0.113252, 0.181882, 0.320204, 0.601179, 1.17406", \
          "0.0602698, 0.0686419, 0.0856808, 0.120016, 0.188916, 0.327682, 0.609061, 1.18222", \
          "0.0753297, 0.0842174, 0.100619, 0.134533, 0.203313, 0.342345, 0.624184, 1.19773", \
          "0.0961003, 0.10725, 0.127943, 0.164258, 0.232322, 0.371144, 0.653235, 1.22723", \
          "0.126828, 0.140144, 0.165518, 0.211286, 0.289076, 0.427368, 0.709109, 1.28331", \
          "0.173813, 0.190781, 0.221837, 0.276896, 0.374014, 0.535, 0.816541, 1.39017", \
          "0.205176, 0.22475, 0.26015, 0.321529, 0.428181, 0.608697, 0.902927, 1.47578", \
          "0.243892, 0.266313, 0.306982, 0.376946, 0.494044, 0.694497, 1.02109, 1.59403", \
          "0.292092, 0.317711, 0.364308, 0.444523, 0.576451, 0.796287, 1.1626, 1.75734", \
          "0.353026, 0.382074, 0.435215, 0.52701, 0.677666, 0.92018, 1.32712, 1.98217" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0141472, 0.015912, 0.0194367, 0.0265194, 0.0408604, 0.0700475, 0.129594, 0.251177", \
          "0.0162128, 0.0180052, 0.0215705, 0.028695, 0.0430715, 0.072281, 0.13184, 0.25343", \
          "0.0197237, 0.021833, 0.0256152, 0.0327809, 0.0471983, 0.0764388, 0.136015, 0.257616", \
          "0.0239349, 0.0266097, 0.0315371, 0.040172, 0.0549455, 0.0842036, 0.143797, 0.265406", \
          "0.0294935, 0.0328305, 0.0388564, 0.0496791, 0.0682034, 0.0988398, 0.158393, 0.27999", \
          "0.0358416, 0.0403958, 0.0484861, 0.0621137, 0.0849129, 0.123366, 0.186005, 0.307472", \
          "0.0413156, 0.0477321, 0.0590349, 0.0777314, 0.107246, 0.154359, 0.232636, 0.359532", \
          "0.0424977, 0.0515762, 0.0675584, 0.0938676, 0.134699, 0.196152, 0.291885, 0.449444", \
          "0.0393811, 0.050193, 0.0692161, 0.100514, 0.148939, 0.221013, 0.328745, 0.503434", \
          "0.0318341, 0.0447438, 0.0674117, 0.104676, 0.16223, 0.247383, 0.371995, 0.5646", \
          "0.0176554, 0.0330333, 0.0600727, 0.104432, 0.17293, 0.273939, 0.419958, 0.635865", \
          "-0.00625492, 0.0120241, 0.0441856, 0.0970701, 0.178583, 0.298661, 0.471103, 0.720094" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0517262, 0.0627552, 0.0851184, 0.130546, 0.222984, 0.411529, 0.796435, 1.58254", \
          "0.0516024, 0.0626754, 0.0851063, 0.130531, 0.222986, 0.411519, 0.796436, 1.58254", \
          "0.0513294, 0.0625006, 0.085035, 0.130521, 0.222976, 0.411524, 0.796455, 1.58255", \
          "0.0513226, 0.061995, 0.0846806, 0.130451, 0.222981, 0.411527, 0.796438, 1.58257", \
          "0.0575262, 0.0670041, 0.0871278, 0.130348, 0.222941, 0.411525, 0.796431, 1.58259", \
          "0.0690928, 0.0806306, 0.100277, 0.139213, 0.224622, 0.411525, 0.796467, 1.58259", \
          "0.0835859, 0.0963484, 0.120931, 0.165724, 0.244071, 0.416188, 0.796477, 1.5826", \
          "0.109234, 0.122732, 0.149621, 0.201014, 0.293104, 0.454204, 0.805228, 1.58255", \
          "0.127005, 0.142346, 0.170514, 0.224452, 0.323834, 0.494387, 0.829441, 1.58273", \
          "0.148732, 0.166019, 0.197572, 0.253949, 0.359772, 0.546996, 0.875669, 1.5962", \
          "0.174617, 0.194359, 0.230307, 0.29281, 0.403503, 0.606131, 0.950854, 1.63893", \
          "0.205712, 0.228485, 0.269569, 0.340279, 0.458994, 0.674834, 1.05252, 1.72283" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00944634, 0.0116474, 0.0161419, 0.0253286, 0.0441084, 0.0824684, 0.160916, 0.320867", \
          "0.00956736, 0.0116589, 0.0161463, 0.0253321, 0.0441096, 0.0824678, 0.160916, 0.320933", \
          "0.0113427, 0.013179, 0.017134, 0.0256524, 0.0441041, 0.0824642, 0.160916, 0.320918", \
          "0.0141386, 0.0164945, 0.0209461, 0.0287638, 0.0455263, 0.0824728, 0.160916, 0.320957", \
          "0.0183594, 0.0209484, 0.0260868, 0.0357363, 0.0524214, 0.0860133, 0.160983, 0.320877", \
          "0.0263708, 0.0293236, 0.0348293, 0.0453171, 0.0653209, 0.0997102, 0.167903, 0.32096", \
          "0.0394405, 0.0433328, 0.0502572, 0.0623167, 0.0837722, 0.124453, 0.193985, 0.333677", \
          "0.0599687, 0.0653471, 0.0748362, 0.0906522, 0.116234, 0.159983, 0.242019, 0.381869", \
          "0.0742605, 0.0806518, 0.0918203, 0.110298, 0.139599, 0.186874, 0.272337, 0.425581", \
          "0.0922365, 0.0998723, 0.113078, 0.134791, 0.168858, 0.221799, 0.310432, 0.475526", \
          "0.115044, 0.124105, 0.139703, 0.165418, 0.205354, 0.266027, 0.361724, 0.534222", \
          "0.143998, 0.154645, 0.173312, 0.203625, 0.250601, 0.321228, 0.428415, 0.607365" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0718841, 0.0803071, 0.0971976, 0.131019, 0.199064, 0.336944, 0.617661, 1.19043", \
          "0.073, 0.0814908, 0.0985039, 0.132536, 0.200838, 0.33894, 0.61981, 1.19266", \
          "0.0759355, 0.0844471, 0.101545, 0.135774, 0.204386, 0.342815, 0.623931, 1.19693", \
          "0.0828417, 0.0913159, 0.108375, 0.142673, 0.211539, 0.350352, 0.631835, 1.20508", \
          "0.0978061, 0.106108, 0.12299, 0.157125, 0.225987, 0.365074, 0.64698, 1.22062", \
          "0.124855, 0.134449, 0.152668, 0.186428, 0.254912, 0.393888, 0.676061, 1.25012", \
          "0.161937, 0.173851, 0.196719, 0.238682, 0.311775, 0.450036, 0.73194, 1.30622", \
          "0.217716, 0.231912, 0.259289, 0.310873, 0.403013, 0.558358, 0.839307, 1.41307", \
          "0.255598, 0.271794, 0.302455, 0.358556, 0.460501, 0.635113, 0.925627, 1.49867", \
          "0.301902, 0.320441, 0.355285, 0.418313, 0.529597, 0.724173, 1.04448, 1.61687", \
          "0.35865, 0.379826, 0.419839, 0.491588, 0.615058, 0.829287, 1.18906, 1.78015", \
          "0.428847, 0.453143, 0.498871, 0.581148, 0.721605, 0.956397, 1.35684, 2.00527" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.014324, 0.0160905, 0.0196212, 0.0267106, 0.0410702, 0.0702877, 0.129897, 0.251601", \
          "0.01639, 0.0181849, 0.0217549, 0.028889, 0.0432809, 0.0725236, 0.132146, 0.253855", \
          "0.0199405, 0.0220385, 0.0257963, 0.0329738, 0.0474092, 0.0766817, 0.136319, 0.258041", \
          "0.0242104, 0.0268749, 0.0317812, 0.0403905, 0.0551534, 0.0844434, 0.144099, 0.265831", \
          "0.0298518, 0.0331656, 0.0391622, 0.0499638, 0.0684575, 0.099079, 0.158695, 0.280415", \
          "0.0363744, 0.0408791, 0.0489128, 0.0624778, 0.0852464, 0.123672, 0.186307, 0.307894", \
          "0.0421614, 0.0484996, 0.059686, 0.0782734, 0.107689, 0.154766, 0.233026, 0.359952", \
          "0.0438874, 0.0528337, 0.0686169, 0.0947331, 0.135386, 0.19672, 0.292424, 0.449987", \
          "0.0412059, 0.0518179, 0.0706013, 0.101636, 0.14982, 0.221718, 0.329371, 0.504093", \
          "0.0342552, 0.0469139, 0.0692327, 0.10615, 0.163379, 0.248293, 0.372766, 0.565378", \
          "0.0208871, 0.0359443, 0.062531, 0.106402, 0.174452, 0.275129, 0.420936, 0.636774", \
          "-0.00182608, 0.0159497, 0.0474929, 0.0997185, 0.18063, 0.300259, 0.472381, 0.721206" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0680484, 0.0791057, 0.101532, 0.147088, 0.239789, 0.428644, 0.813917, 1.60038", \
          "0.0680357, 0.07909, 0.101517, 0.147097, 0.23979, 0.428656, 0.813917, 1.60043", \
          "0.0679582, 0.0790435, 0.101508, 0.147095, 0.239776, 0.428641, 0.813944, 1.60043", \
          "0.0676379, 0.0788069, 0.101401, 0.147084, 0.23979, 0.428632, 0.813927, 1.60044", \
          "0.069968, 0.0802534, 0.101637, 0.146788, 0.239786, 0.428662, 0.813917, 1.60044", \
          "0.0830812, 0.0922778, 0.111541, 0.152344, 0.240259, 0.428644, 0.813953, 1.60044", \
          "0.0987688, 0.111199, 0.134866, 0.176909, 0.256664, 0.431785, 0.813962, 1.60044", \
          "0.123237, 0.137203, 0.164334, 0.215189, 0.305676, 0.466809, 0.821119, 1.60041", \
          "0.141927, 0.156367, 0.184754, 0.238952, 0.337344, 0.505899, 0.843914, 1.60042", \
          "0.16509, 0.18148, 0.211617, 0.268346, 0.374099, 0.559736, 0.888721, 1.61264", \
          "0.193302, 0.211721, 0.245816, 0.306462, 0.418196, 0.619866, 0.962688, 1.65391", \
          "0.226802, 0.248083, 0.287196, 0.355509, 0.473283, 0.689356, 1.06528, 1.73628" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0130258, 0.0155642, 0.0205117, 0.0300997, 0.0490746, 0.0875252, 0.165848, 0.326012", \
          "0.0131452, 0.0155823, 0.0205172, 0.0301046, 0.049077, 0.0874952, 0.165842, 0.325993", \
          "0.0149568, 0.017102, 0.021496, 0.0304198, 0.0490732, 0.0874787, 0.16584, 0.326002", \
          "0.0194445, 0.0215947, 0.0256494, 0.0335285, 0.0504919, 0.0875274, 0.165834, 0.325896", \
          "0.0253588, 0.0276967, 0.0323903, 0.0413599, 0.0573767, 0.0910546, 0.165898, 0.325978", \
          "0.0357646, 0.0380428, 0.0426599, 0.0524209, 0.0713741, 0.104759, 0.172964, 0.326027", \
          "0.053004, 0.0556529, 0.0609459, 0.0711898, 0.0912767, 0.130675, 0.198947, 0.33867", \
          "0.0799614, 0.0833949, 0.0901678, 0.102898, 0.125737, 0.167647, 0.248178, 0.386974", \
          "0.0985835, 0.102555, 0.110384, 0.124999, 0.150735, 0.195291, 0.279207, 0.431047", \
          "0.121877, 0.126529, 0.135555, 0.152501, 0.182064, 0.231511, 0.318011, 0.48161", \
          "0.151123, 0.156522, 0.16702, 0.186809, 0.221138, 0.277411, 0.370065, 0.541119", \
          "0.187987, 0.194109, 0.20648, 0.229551, 0.269649, 0.334725, 0.438121, 0.614956" \
          );
        }
      }
    }
  }
}
