/* sky130_fd_sc_hd__a21oi_1 at tt, written by opal-ring caps from its own ngspice session. */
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
      "0, 0.00058436, 0.00106781, 0.00150402, 0.00191241, 0.00230389, 0.00268594, 0.00306432, 0.00344325, 0.00382542, 0.00421272, 0.0046072, 0.00501112, 0.00542623, 0.00585964, 0.0063396, 0.00691241, 0.0103746", \
      "0, 0.00110133, 0.00201248, 0.00283457, 0.00360427, 0.00434209, 0.00506212, 0.00577524, 0.0064894, 0.00720967, 0.0079396, 0.00868307, 0.00944433, 0.0102267, 0.0110435, 0.0119481, 0.0130276, 0.0195527", \
      "0, 0.00207564, 0.00379287, 0.00534224, 0.00679287, 0.00818341, 0.00954044, 0.0108844, 0.0122304, 0.0135879, 0.0149635, 0.0163647, 0.0177995, 0.0192739, 0.0208134, 0.0225182, 0.0245528, 0.0368503", \
      "0, 0.0039119, 0.00714831, 0.0100684, 0.0128023, 0.015423, 0.0179806, 0.0205136, 0.0230503, 0.0256087, 0.0282014, 0.0308421, 0.0335461, 0.036325, 0.0392264, 0.0424394, 0.046274, 0.0694508", \
      "0, 0.00737264, 0.0134722, 0.0189756, 0.0241282, 0.0290674, 0.0338875, 0.0386613, 0.0434422, 0.0482639, 0.0531503, 0.0581273, 0.0632234, 0.0684607, 0.0739289, 0.0799843, 0.0872113, 0.130892", \
      "0, 0.013895, 0.0253907, 0.0357627, 0.0454737, 0.0547824, 0.0638669, 0.0728639, 0.0818742, 0.0909616, 0.100171, 0.109551, 0.119155, 0.129026, 0.139332, 0.150744, 0.164365, 0.246688", \
      "0, 0.0261875, 0.0478531, 0.067401, 0.0857031, 0.103247, 0.120368, 0.137325, 0.154306, 0.171433, 0.188789, 0.206468, 0.224569, 0.243172, 0.262594, 0.284103, 0.309773, 0.464926", \
      "0, 0.0493549, 0.0901874, 0.127029, 0.161522, 0.194586, 0.226854, 0.258812, 0.290816, 0.323094, 0.355806, 0.389123, 0.423238, 0.458299, 0.494904, 0.535442, 0.583821, 0.876234", \
      "0, 0.0677561, 0.123812, 0.174389, 0.221743, 0.267135, 0.311433, 0.355305, 0.399242, 0.443555, 0.488462, 0.534202, 0.581036, 0.629168, 0.679421, 0.735072, 0.801489, 1.20292", \
      "0, 0.0930178, 0.169974, 0.239407, 0.304416, 0.366732, 0.427546, 0.487775, 0.548093, 0.608927, 0.670577, 0.73337, 0.797665, 0.863742, 0.932732, 1.00913, 1.10031, 1.65141", \
      "0, 0.127698, 0.233345, 0.328667, 0.417913, 0.503461, 0.586949, 0.669634, 0.75244, 0.835955, 0.920591, 1.00679, 1.09506, 1.18577, 1.28049, 1.38537, 1.51054, 2.26711", \
      "0, 0.175308, 0.320344, 0.451205, 0.573724, 0.691168, 0.805783, 0.919296, 1.03297, 1.14763, 1.26382, 1.38216, 1.50334, 1.62787, 1.75789, 1.90188, 2.07372, 3.11237" \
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
      capacitance : 0.00232634;
      rise_capacitance : 0.00232634;
      fall_capacitance : 0.00223851;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00236223;
      rise_capacitance : 0.00236223;
      fall_capacitance : 0.002119;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00271804;
      rise_capacitance : 0.00271804;
      fall_capacitance : 0.00209118;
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
          "0.0694567, 0.0779342, 0.0948195, 0.128554, 0.196522, 0.33443, 0.615309, 1.18834", \
          "0.0709368, 0.0795734, 0.0967063, 0.130749, 0.199004, 0.337121, 0.618123, 1.19122", \
          "0.074234, 0.0829348, 0.100272, 0.134672, 0.203326, 0.341771, 0.623, 1.19622", \
          "0.0812463, 0.0898829, 0.107219, 0.141833, 0.210939, 0.349876, 0.631476, 1.20495", \
          "0.0946985, 0.103221, 0.120364, 0.15488, 0.224216, 0.363682, 0.645826, 1.2197", \
          "0.115939, 0.12568, 0.144477, 0.179323, 0.248516, 0.388262, 0.670999, 1.24542", \
          "0.147921, 0.159154, 0.180689, 0.220907, 0.294247, 0.434016, 0.71719, 1.29234", \
          "0.197046, 0.21111, 0.237097, 0.284081, 0.368926, 0.520095, 0.803854, 1.37967", \
          "0.229546, 0.245923, 0.275684, 0.328027, 0.419878, 0.58237, 0.872664, 1.44892", \
          "0.268888, 0.288028, 0.322709, 0.382496, 0.483493, 0.659108, 0.96663, 1.54396", \
          "0.316477, 0.33915, 0.379869, 0.449334, 0.563477, 0.754163, 1.08518, 1.67423", \
          "0.375296, 0.40188, 0.44977, 0.530942, 0.662214, 0.873168, 1.23111, 1.85237" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0292168, 0.0325945, 0.0391877, 0.0519647, 0.0769319, 0.126524, 0.226498, 0.429647", \
          "0.0308842, 0.034254, 0.0408421, 0.053621, 0.0785893, 0.128187, 0.228164, 0.431312", \
          "0.0342437, 0.0375958, 0.0441589, 0.05693, 0.0819092, 0.131517, 0.231501, 0.434654", \
          "0.0411784, 0.0443588, 0.0507655, 0.0634452, 0.0884131, 0.138041, 0.238038, 0.441199", \
          "0.0510759, 0.0551226, 0.062688, 0.0762449, 0.101027, 0.150635, 0.250641, 0.453802", \
          "0.0635687, 0.0684439, 0.0777116, 0.0946566, 0.124185, 0.174746, 0.274684, 0.477809", \
          "0.0791472, 0.0853945, 0.0970959, 0.117946, 0.15434, 0.216682, 0.320453, 0.523357", \
          "0.0950623, 0.103519, 0.119144, 0.146757, 0.193207, 0.269962, 0.398556, 0.609888", \
          "0.101412, 0.111286, 0.129557, 0.161832, 0.215608, 0.302447, 0.445046, 0.678494", \
          "0.10515, 0.116662, 0.138088, 0.175864, 0.238762, 0.338779, 0.497474, 0.758673", \
          "0.104354, 0.117843, 0.14293, 0.187265, 0.260996, 0.377548, 0.55792, 0.847622", \
          "0.0964232, 0.112211, 0.141627, 0.193605, 0.280233, 0.416852, 0.62525, 0.947852" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0520643, 0.0629592, 0.0851961, 0.130561, 0.222986, 0.411509, 0.796445, 1.58254", \
          "0.052088, 0.0629699, 0.0852225, 0.130554, 0.222986, 0.411525, 0.796447, 1.58257", \
          "0.0521104, 0.0629963, 0.0852316, 0.130543, 0.222984, 0.411524, 0.796426, 1.58254", \
          "0.0522454, 0.0630669, 0.0852533, 0.130569, 0.222976, 0.411512, 0.796442, 1.58258", \
          "0.0539318, 0.0641093, 0.085659, 0.130634, 0.222989, 0.411525, 0.796439, 1.58256", \
          "0.0622409, 0.0717104, 0.0916297, 0.13388, 0.223258, 0.411533, 0.796469, 1.58256", \
          "0.0738646, 0.0846501, 0.106354, 0.147818, 0.232246, 0.413115, 0.796468, 1.5826", \
          "0.0949738, 0.106093, 0.128687, 0.173591, 0.260428, 0.431441, 0.799867, 1.58258", \
          "0.112159, 0.12362, 0.146305, 0.191918, 0.28144, 0.45283, 0.811299, 1.5826", \
          "0.134393, 0.146655, 0.170542, 0.216544, 0.30813, 0.485221, 0.83469, 1.58808", \
          "0.162932, 0.176245, 0.201844, 0.250375, 0.343093, 0.52552, 0.87498, 1.60851", \
          "0.198917, 0.213397, 0.241553, 0.293818, 0.390078, 0.576284, 0.936322, 1.65127" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0265945, 0.0303661, 0.0380163, 0.0535056, 0.0850881, 0.149851, 0.282558, 0.553697", \
          "0.0264634, 0.0302544, 0.0379316, 0.0534652, 0.0851146, 0.149845, 0.282554, 0.553611", \
          "0.0259612, 0.0298985, 0.0377261, 0.0533667, 0.0850444, 0.149872, 0.282535, 0.553676", \
          "0.027484, 0.0309598, 0.0381957, 0.053268, 0.0849641, 0.149871, 0.282497, 0.553685", \
          "0.0327611, 0.0366081, 0.0436298, 0.0572783, 0.0864812, 0.149848, 0.282563, 0.553623", \
          "0.0399914, 0.044463, 0.0530089, 0.0688836, 0.0970046, 0.154985, 0.282659, 0.553698", \
          "0.0534166, 0.0584649, 0.067936, 0.0858173, 0.118882, 0.177174, 0.294028, 0.553987", \
          "0.0757812, 0.0822752, 0.0941358, 0.11499, 0.151675, 0.219076, 0.337629, 0.575381", \
          "0.0912631, 0.0987998, 0.11262, 0.136278, 0.176297, 0.246795, 0.374745, 0.606578", \
          "0.110272, 0.119282, 0.135426, 0.162882, 0.20789, 0.282613, 0.418447, 0.657415", \
          "0.13377, 0.144386, 0.163524, 0.195684, 0.247411, 0.330121, 0.472189, 0.729314", \
          "0.162614, 0.175268, 0.198069, 0.236123, 0.296537, 0.390224, 0.541235, 0.814344" \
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
          "0.0868117, 0.0949766, 0.111522, 0.144995, 0.21284, 0.350743, 0.631681, 1.20477", \
          "0.0887657, 0.0969812, 0.113588, 0.147133, 0.215043, 0.352993, 0.633955, 1.20707", \
          "0.0928541, 0.101125, 0.117817, 0.151484, 0.219525, 0.357581, 0.638613, 1.21177", \
          "0.100644, 0.10895, 0.125714, 0.159518, 0.227747, 0.365992, 0.647178, 1.22043", \
          "0.114701, 0.123003, 0.139768, 0.173636, 0.242024, 0.380496, 0.661905, 1.23535", \
          "0.139112, 0.148009, 0.165111, 0.199008, 0.267472, 0.406144, 0.687814, 1.26147", \
          "0.175639, 0.185826, 0.205708, 0.243608, 0.314232, 0.453104, 0.73509, 1.30915", \
          "0.232013, 0.244039, 0.267333, 0.311468, 0.392912, 0.5404, 0.822988, 1.39755", \
          "0.27033, 0.284018, 0.310062, 0.358148, 0.44626, 0.604769, 0.892403, 1.46742", \
          "0.317159, 0.332924, 0.362549, 0.416648, 0.512477, 0.683762, 0.987101, 1.56309", \
          "0.37384, 0.392238, 0.426807, 0.488642, 0.595688, 0.781269, 1.10772, 1.69395", \
          "0.443163, 0.464765, 0.505157, 0.577082, 0.699003, 0.902901, 1.25591, 1.87268" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0323871, 0.0357538, 0.0423215, 0.0550832, 0.0800414, 0.129631, 0.229605, 0.432753", \
          "0.0342146, 0.0375682, 0.0441355, 0.0569007, 0.0818556, 0.131448, 0.231421, 0.434569", \
          "0.0372948, 0.0406424, 0.0471953, 0.0599468, 0.0849063, 0.134501, 0.234479, 0.437629", \
          "0.0428596, 0.046171, 0.0526632, 0.0653902, 0.0903569, 0.139976, 0.239965, 0.44312", \
          "0.0512604, 0.0549501, 0.0620438, 0.0753891, 0.100474, 0.15017, 0.250226, 0.453404", \
          "0.0635794, 0.0677446, 0.075714, 0.0907032, 0.118296, 0.169183, 0.269487, 0.472821", \
          "0.0801002, 0.0853733, 0.095257, 0.113, 0.144554, 0.201511, 0.305306, 0.509191", \
          "0.0983804, 0.105555, 0.118873, 0.142409, 0.182172, 0.248664, 0.365472, 0.576715", \
          "0.106523, 0.114996, 0.130735, 0.158401, 0.204655, 0.279617, 0.405133, 0.628319", \
          "0.112436, 0.122499, 0.14116, 0.173997, 0.228459, 0.314987, 0.453044, 0.690853", \
          "0.114237, 0.126225, 0.148484, 0.18756, 0.252159, 0.35364, 0.510288, 0.766106", \
          "0.109371, 0.123629, 0.150143, 0.196796, 0.273727, 0.393791, 0.575417, 0.857052" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0681722, 0.079174, 0.101562, 0.147083, 0.239787, 0.428642, 0.813923, 1.60039", \
          "0.0681905, 0.0791808, 0.101546, 0.147101, 0.239789, 0.428652, 0.813939, 1.60039", \
          "0.0681944, 0.0791691, 0.101556, 0.1471, 0.23978, 0.428652, 0.813941, 1.60041", \
          "0.0682221, 0.0792153, 0.101568, 0.147108, 0.239769, 0.428646, 0.813917, 1.60043", \
          "0.0687596, 0.0795588, 0.101727, 0.147135, 0.239786, 0.42865, 0.813942, 1.60045", \
          "0.074777, 0.0848849, 0.105793, 0.149186, 0.239924, 0.428649, 0.813953, 1.60045", \
          "0.0874932, 0.0983354, 0.119687, 0.161082, 0.247251, 0.429785, 0.813916, 1.60046", \
          "0.107529, 0.119017, 0.142119, 0.18712, 0.273603, 0.446533, 0.816776, 1.60048", \
          "0.123649, 0.135397, 0.15888, 0.205209, 0.294914, 0.466825, 0.827499, 1.60046", \
          "0.14542, 0.157804, 0.181971, 0.229233, 0.321597, 0.498693, 0.849994, 1.60539", \
          "0.173865, 0.187182, 0.212914, 0.261824, 0.356096, 0.539172, 0.889323, 1.62505", \
          "0.209473, 0.224336, 0.252502, 0.305051, 0.401936, 0.589819, 0.950106, 1.66698" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0263436, 0.0301728, 0.0378714, 0.0533919, 0.0850924, 0.149834, 0.282558, 0.553699", \
          "0.0262836, 0.0301066, 0.03781, 0.0533801, 0.085071, 0.149891, 0.282544, 0.55367", \
          "0.0260927, 0.0299562, 0.0377184, 0.0533489, 0.0850803, 0.149905, 0.282501, 0.553693", \
          "0.0268614, 0.0305265, 0.038023, 0.0533519, 0.0850415, 0.149873, 0.282554, 0.553693", \
          "0.0298746, 0.0335688, 0.0407861, 0.0554315, 0.0859943, 0.149906, 0.282576, 0.553533", \
          "0.0351044, 0.0389412, 0.0466303, 0.0618217, 0.0914493, 0.152942, 0.282824, 0.553681", \
          "0.0459466, 0.0499975, 0.0579637, 0.0735264, 0.104497, 0.16477, 0.289338, 0.5542", \
          "0.065259, 0.0702079, 0.0794959, 0.0966691, 0.128515, 0.190696, 0.313029, 0.566666", \
          "0.0791067, 0.0847019, 0.0952211, 0.114198, 0.148052, 0.210631, 0.3349, 0.583198", \
          "0.0965857, 0.103066, 0.115188, 0.1367, 0.173674, 0.238753, 0.363494, 0.611479", \
          "0.118651, 0.126223, 0.140308, 0.165033, 0.206754, 0.276511, 0.40277, 0.653904", \
          "0.146522, 0.155352, 0.1718, 0.200606, 0.248212, 0.325481, 0.457428, 0.709524" \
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
          "0.0386275, 0.044888, 0.0572924, 0.081966, 0.131572, 0.232191, 0.437238, 0.85579", \
          "0.0398121, 0.0461396, 0.0587018, 0.0836171, 0.13347, 0.234275, 0.439452, 0.858075", \
          "0.0431286, 0.0494087, 0.0620049, 0.0870921, 0.137237, 0.238329, 0.443693, 0.86243", \
          "0.050829, 0.0569575, 0.0693837, 0.094443, 0.144764, 0.246165, 0.451825, 0.870756", \
          "0.0652743, 0.0722881, 0.0848309, 0.109573, 0.15979, 0.261376, 0.467347, 0.886566", \
          "0.0851909, 0.0941783, 0.110706, 0.139376, 0.189452, 0.290862, 0.49701, 0.916532", \
          "0.114948, 0.12609, 0.14677, 0.183629, 0.245167, 0.347868, 0.553728, 0.973383", \
          "0.159237, 0.174136, 0.200851, 0.246923, 0.325476, 0.453024, 0.662177, 1.08135", \
          "0.188969, 0.206162, 0.237163, 0.289966, 0.377565, 0.522229, 0.749051, 1.16771", \
          "0.225549, 0.245514, 0.281351, 0.34234, 0.441478, 0.603843, 0.862462, 1.28675", \
          "0.271282, 0.294151, 0.335617, 0.406166, 0.520179, 0.701744, 0.995164, 1.45086", \
          "0.329108, 0.355268, 0.402746, 0.484271, 0.616063, 0.821956, 1.15142, 1.66929" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0139933, 0.0157639, 0.0192884, 0.0263882, 0.0407245, 0.0699234, 0.129474, 0.25108", \
          "0.0159246, 0.0177191, 0.0212884, 0.0284339, 0.0428078, 0.0720164, 0.13157, 0.253203", \
          "0.0194116, 0.0214434, 0.0250844, 0.0322765, 0.0466921, 0.0759423, 0.13552, 0.25712", \
          "0.0236781, 0.0263161, 0.0311259, 0.0394421, 0.054003, 0.0832581, 0.142867, 0.264472", \
          "0.0291421, 0.0324869, 0.0385254, 0.0492163, 0.067159, 0.0971124, 0.156701, 0.278309", \
          "0.0353737, 0.0399534, 0.0480541, 0.061695, 0.0843624, 0.121706, 0.182886, 0.304385", \
          "0.0408648, 0.0472675, 0.0585497, 0.077241, 0.106759, 0.153651, 0.229624, 0.353846", \
          "0.0421838, 0.0512293, 0.0671664, 0.0933891, 0.134172, 0.19564, 0.290859, 0.443549", \
          "0.0392501, 0.0500057, 0.068941, 0.100121, 0.14845, 0.220467, 0.328225, 0.499533", \
          "0.0319647, 0.0447977, 0.067338, 0.104436, 0.161836, 0.246877, 0.371434, 0.562693", \
          "0.0182743, 0.0334956, 0.0603158, 0.104425, 0.172708, 0.273517, 0.419397, 0.6352", \
          "-0.00481507, 0.013229, 0.0450183, 0.0974752, 0.178638, 0.298411, 0.470616, 0.71957" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0367141, 0.0448444, 0.0613918, 0.0950767, 0.163735, 0.303878, 0.590091, 1.17464", \
          "0.0366919, 0.0448166, 0.0613529, 0.0950559, 0.163728, 0.303903, 0.590112, 1.17465", \
          "0.0365857, 0.0447633, 0.0613271, 0.0950623, 0.163751, 0.303874, 0.590067, 1.17459", \
          "0.0373578, 0.0449492, 0.0611783, 0.0950249, 0.163753, 0.303906, 0.590062, 1.17465", \
          "0.044186, 0.0507651, 0.0649234, 0.0958757, 0.163732, 0.303882, 0.590095, 1.17462", \
          "0.0555525, 0.0638328, 0.0789068, 0.106143, 0.16725, 0.303865, 0.590122, 1.17462", \
          "0.0712352, 0.0808435, 0.0991367, 0.132172, 0.188868, 0.311924, 0.590128, 1.17463", \
          "0.0969983, 0.10831, 0.12902, 0.168091, 0.236984, 0.353635, 0.604902, 1.17461", \
          "0.114573, 0.127225, 0.150499, 0.191971, 0.267349, 0.39467, 0.632857, 1.17772", \
          "0.135528, 0.150216, 0.176668, 0.22239, 0.303606, 0.444584, 0.682295, 1.19904", \
          "0.160663, 0.177778, 0.208447, 0.260472, 0.348038, 0.502278, 0.75902, 1.24899", \
          "0.191195, 0.210949, 0.246461, 0.306687, 0.40466, 0.570901, 0.855942, 1.33926" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00947146, 0.0116683, 0.0161803, 0.0253794, 0.0441883, 0.0826152, 0.161008, 0.321331", \
          "0.00947763, 0.0116738, 0.0161726, 0.0253779, 0.0441766, 0.0825634, 0.160986, 0.321306", \
          "0.0109877, 0.01284, 0.0168511, 0.0255095, 0.0441741, 0.0826194, 0.161099, 0.321418", \
          "0.0140855, 0.016309, 0.0204774, 0.0281167, 0.0451018, 0.0825627, 0.161067, 0.321394", \
          "0.0185986, 0.0211237, 0.0261117, 0.0352535, 0.0510915, 0.0850618, 0.161041, 0.321322", \
          "0.0267276, 0.0297212, 0.0351747, 0.0455298, 0.0645768, 0.097108, 0.166021, 0.321356", \
          "0.0398735, 0.0438015, 0.050771, 0.0628023, 0.0840883, 0.122947, 0.18892, 0.33006", \
          "0.0603962, 0.0658054, 0.0753188, 0.0911497, 0.11676, 0.160231, 0.238685, 0.372141", \
          "0.0746379, 0.0810134, 0.092231, 0.110781, 0.140152, 0.187498, 0.270781, 0.414997", \
          "0.0924869, 0.100068, 0.113369, 0.135196, 0.169345, 0.222381, 0.310516, 0.46839", \
          "0.115196, 0.124117, 0.139781, 0.16559, 0.205696, 0.266501, 0.362378, 0.530611", \
          "0.143702, 0.15449, 0.173036, 0.203594, 0.25073, 0.321609, 0.429026, 0.606793" \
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
          "0.0494099, 0.0579807, 0.0749685, 0.108734, 0.176604, 0.314265, 0.594796, 1.16742", \
          "0.0499758, 0.0586426, 0.0758546, 0.109966, 0.178186, 0.31612, 0.596819, 1.16954", \
          "0.0525426, 0.0611483, 0.0784056, 0.112774, 0.181405, 0.319729, 0.600709, 1.17359", \
          "0.0593383, 0.0677336, 0.0847936, 0.119137, 0.188035, 0.326808, 0.608189, 1.18134", \
          "0.0742422, 0.082422, 0.0988983, 0.132869, 0.201661, 0.340701, 0.622547, 1.1961", \
          "0.0956943, 0.106471, 0.126316, 0.160966, 0.229184, 0.368031, 0.650148, 1.22415", \
          "0.12685, 0.140101, 0.165017, 0.209294, 0.283441, 0.421453, 0.703245, 1.27748", \
          "0.173818, 0.190786, 0.221841, 0.276543, 0.371025, 0.524815, 0.805395, 1.37911", \
          "0.205185, 0.224764, 0.260153, 0.321534, 0.426668, 0.600668, 0.887565, 1.46053", \
          "0.243912, 0.266317, 0.306978, 0.376956, 0.493688, 0.689095, 1.00119, 1.57305", \
          "0.292091, 0.31771, 0.364311, 0.444521, 0.576446, 0.793588, 1.14663, 1.72843", \
          "0.353038, 0.382081, 0.435233, 0.527018, 0.677656, 0.91957, 1.31616, 1.94296" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0140322, 0.0158022, 0.0193229, 0.0264079, 0.0407482, 0.0699361, 0.129504, 0.2511", \
          "0.0159921, 0.017788, 0.0213533, 0.0284749, 0.0428562, 0.0720804, 0.131634, 0.253239", \
          "0.0195396, 0.021558, 0.0251865, 0.032363, 0.0467879, 0.0760373, 0.135626, 0.257242", \
          "0.0239056, 0.0265301, 0.0313224, 0.0396138, 0.0541511, 0.083416, 0.143029, 0.264628", \
          "0.0294937, 0.0328229, 0.0388477, 0.0495004, 0.067387, 0.097312, 0.156907, 0.278532", \
          "0.0358236, 0.0403955, 0.0484705, 0.0620891, 0.0847049, 0.121966, 0.18312, 0.304617", \
          "0.0413106, 0.0477154, 0.0590187, 0.0777159, 0.107206, 0.154029, 0.229913, 0.354075", \
          "0.0424764, 0.0515577, 0.0675457, 0.0938317, 0.13466, 0.196099, 0.291256, 0.443849", \
          "0.0393785, 0.0501845, 0.0691961, 0.100477, 0.148902, 0.220945, 0.328647, 0.499876", \
          "0.031797, 0.044723, 0.0673929, 0.104645, 0.162197, 0.247347, 0.37189, 0.563062", \
          "0.017612, 0.0329748, 0.0600202, 0.104382, 0.172908, 0.273905, 0.419862, 0.635607", \
          "-0.00634238, 0.0119848, 0.0441138, 0.0969906, 0.178553, 0.298642, 0.471027, 0.719998" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0517379, 0.0627503, 0.0851413, 0.130549, 0.222986, 0.411529, 0.796438, 1.58258", \
          "0.051652, 0.0626851, 0.0851147, 0.130536, 0.22298, 0.411527, 0.796424, 1.58254", \
          "0.0513879, 0.0625392, 0.0850557, 0.130539, 0.222986, 0.411506, 0.796426, 1.58258", \
          "0.0509235, 0.0619622, 0.0847872, 0.130499, 0.222985, 0.411527, 0.796435, 1.58255", \
          "0.0558958, 0.0655676, 0.0860011, 0.129966, 0.222955, 0.411507, 0.79644, 1.58257", \
          "0.068248, 0.0790792, 0.0972302, 0.136553, 0.223401, 0.411539, 0.796469, 1.58258", \
          "0.0833646, 0.0957688, 0.119251, 0.160814, 0.238786, 0.413532, 0.796461, 1.5826", \
          "0.109213, 0.122847, 0.149335, 0.198715, 0.28572, 0.444093, 0.800358, 1.58261", \
          "0.127085, 0.142448, 0.170601, 0.223365, 0.318103, 0.479864, 0.818324, 1.58258", \
          "0.148773, 0.16606, 0.197634, 0.253815, 0.356145, 0.532779, 0.856739, 1.58812", \
          "0.174662, 0.194435, 0.230366, 0.292861, 0.401932, 0.595117, 0.923418, 1.61897", \
          "0.205866, 0.228624, 0.26958, 0.340333, 0.458858, 0.667901, 1.02355, 1.68792" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00946316, 0.0116603, 0.0161609, 0.025372, 0.0441816, 0.0825553, 0.161099, 0.321357", \
          "0.00946472, 0.0116657, 0.0161596, 0.0253805, 0.0441775, 0.0826246, 0.160999, 0.321324", \
          "0.0109203, 0.0128017, 0.0168131, 0.0255032, 0.0441732, 0.0826387, 0.161059, 0.321324", \
          "0.0139886, 0.0162169, 0.0203811, 0.0280338, 0.0450593, 0.082608, 0.161099, 0.321362", \
          "0.0183786, 0.0209291, 0.0259407, 0.0351084, 0.0509592, 0.0850273, 0.161055, 0.321198", \
          "0.0263949, 0.0293845, 0.034855, 0.0452605, 0.0643622, 0.0969517, 0.165975, 0.321334", \
          "0.0394661, 0.0433854, 0.0503349, 0.0623752, 0.0837426, 0.12269, 0.188774, 0.330107", \
          "0.060051, 0.0654373, 0.0748872, 0.0906953, 0.116306, 0.159859, 0.238437, 0.372086", \
          "0.0743318, 0.0807222, 0.0919101, 0.110366, 0.139703, 0.187054, 0.270474, 0.414781", \
          "0.0923172, 0.0998939, 0.113172, 0.134899, 0.168944, 0.221921, 0.31014, 0.468154", \
          "0.115248, 0.124172, 0.139822, 0.165509, 0.20544, 0.266104, 0.361933, 0.530306", \
          "0.144171, 0.154916, 0.173396, 0.203859, 0.250735, 0.321339, 0.428612, 0.606456" \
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
          "0.0717426, 0.0801711, 0.0970612, 0.130881, 0.198927, 0.33681, 0.617535, 1.1903", \
          "0.0727509, 0.0812284, 0.098247, 0.132278, 0.200581, 0.338686, 0.619558, 1.19242", \
          "0.0754599, 0.0839774, 0.101071, 0.135302, 0.203912, 0.34234, 0.623464, 1.19647", \
          "0.0819491, 0.090417, 0.107497, 0.141793, 0.21066, 0.349475, 0.630963, 1.20422", \
          "0.0960885, 0.104415, 0.121315, 0.155462, 0.224337, 0.363435, 0.645349, 1.21898", \
          "0.123303, 0.13248, 0.149693, 0.183264, 0.251779, 0.390776, 0.672975, 1.24705", \
          "0.161498, 0.173101, 0.195229, 0.235505, 0.305769, 0.444126, 0.726071, 1.3004", \
          "0.217709, 0.231928, 0.259138, 0.309808, 0.3989, 0.547287, 0.828164, 1.40202", \
          "0.255605, 0.271793, 0.30245, 0.358328, 0.458079, 0.625885, 0.910282, 1.48342", \
          "0.301896, 0.320447, 0.355267, 0.418311, 0.528709, 0.717681, 1.02383, 1.5959", \
          "0.358654, 0.379817, 0.41984, 0.491567, 0.61501, 0.825735, 1.17188, 1.75123", \
          "0.428845, 0.453116, 0.49886, 0.581123, 0.721581, 0.955332, 1.34476, 1.9657" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0142055, 0.0159728, 0.0195025, 0.026595, 0.0409529, 0.0701692, 0.129778, 0.251484", \
          "0.0161609, 0.0179571, 0.0215299, 0.0286642, 0.0430574, 0.072302, 0.131925, 0.253635", \
          "0.019744, 0.0217515, 0.0253638, 0.0325465, 0.0469828, 0.0762605, 0.135901, 0.257619", \
          "0.0241824, 0.0267905, 0.0315602, 0.0398223, 0.0543433, 0.0836436, 0.1433, 0.265031", \
          "0.0298522, 0.0331659, 0.039156, 0.0497752, 0.067644, 0.097536, 0.157174, 0.278904", \
          "0.0363782, 0.0408821, 0.0489065, 0.0624693, 0.0850388, 0.122273, 0.183394, 0.30502", \
          "0.0421644, 0.0484949, 0.0596819, 0.0782547, 0.107666, 0.15444, 0.230308, 0.35446", \
          "0.0438826, 0.0528129, 0.0686097, 0.0947158, 0.135364, 0.196687, 0.291782, 0.444339", \
          "0.0412065, 0.0518247, 0.0705823, 0.101613, 0.149801, 0.221674, 0.329279, 0.500544", \
          "0.0342394, 0.0469012, 0.0692147, 0.106131, 0.163357, 0.248257, 0.3727, 0.563834", \
          "0.0208629, 0.0359066, 0.0624893, 0.106377, 0.174426, 0.275094, 0.420872, 0.636529", \
          "-0.00186957, 0.0159076, 0.0474603, 0.0996814, 0.180609, 0.300229, 0.472356, 0.721113" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0680812, 0.0791059, 0.101535, 0.147081, 0.23979, 0.428656, 0.813942, 1.60041", \
          "0.0680447, 0.0791009, 0.101522, 0.14708, 0.239786, 0.42863, 0.813921, 1.60041", \
          "0.0680054, 0.0790543, 0.101514, 0.147098, 0.239782, 0.428655, 0.813913, 1.60043", \
          "0.0677494, 0.0788767, 0.101451, 0.147086, 0.23979, 0.428648, 0.813937, 1.60043", \
          "0.0688632, 0.0793406, 0.101108, 0.146926, 0.239793, 0.428635, 0.813917, 1.60039", \
          "0.07997, 0.0892771, 0.108779, 0.150214, 0.239585, 0.428665, 0.813951, 1.60045", \
          "0.0977005, 0.109543, 0.132007, 0.171275, 0.251788, 0.429642, 0.813938, 1.60046", \
          "0.123143, 0.136906, 0.16323, 0.211765, 0.296516, 0.45704, 0.816784, 1.60043", \
          "0.142, 0.156324, 0.184451, 0.23693, 0.330316, 0.491292, 0.833267, 1.60049", \
          "0.165105, 0.181484, 0.211642, 0.267677, 0.369338, 0.544126, 0.870165, 1.60506", \
          "0.193327, 0.211802, 0.245857, 0.306491, 0.415817, 0.607592, 0.935198, 1.63449", \
          "0.226779, 0.248047, 0.287219, 0.355537, 0.472835, 0.681315, 1.03503, 1.70184" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0130259, 0.0155649, 0.0205079, 0.0300983, 0.0490748, 0.0875244, 0.165884, 0.326255", \
          "0.0130327, 0.0155702, 0.0205155, 0.0300971, 0.0490773, 0.0874768, 0.165874, 0.32604", \
          "0.014499, 0.016704, 0.0211654, 0.0302123, 0.049078, 0.0874772, 0.165876, 0.326237", \
          "0.0190239, 0.0210308, 0.0247593, 0.0327593, 0.0499485, 0.0874798, 0.165871, 0.326253", \
          "0.0252961, 0.0275195, 0.0319879, 0.0404202, 0.0558663, 0.0899265, 0.165878, 0.326191", \
          "0.0357772, 0.0380782, 0.0426455, 0.0521651, 0.0701031, 0.101862, 0.170855, 0.326124", \
          "0.0530165, 0.0556791, 0.0609887, 0.0712071, 0.0910999, 0.128568, 0.193662, 0.33487", \
          "0.0800143, 0.0834632, 0.0901809, 0.102889, 0.125769, 0.167307, 0.244391, 0.376968", \
          "0.0986094, 0.102591, 0.110446, 0.125039, 0.150833, 0.195373, 0.27715, 0.419804", \
          "0.12193, 0.126514, 0.135595, 0.152583, 0.182115, 0.231582, 0.317508, 0.47383", \
          "0.15125, 0.156559, 0.167114, 0.186855, 0.221186, 0.277477, 0.370199, 0.536858", \
          "0.188088, 0.194285, 0.206494, 0.229718, 0.269768, 0.334842, 0.43824, 0.613853" \
          );
        }
      }
    }
  }
}
