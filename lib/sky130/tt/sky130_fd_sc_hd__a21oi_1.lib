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
      capacitance : 0.00232675;
      rise_capacitance : 0.00232675;
      fall_capacitance : 0.00223909;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00232291;
      rise_capacitance : 0.00232291;
      fall_capacitance : 0.00211882;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00271875;
      rise_capacitance : 0.00271875;
      fall_capacitance : 0.00209124;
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
          "0.0696187, 0.0780924, 0.0949798, 0.128713, 0.19668, 0.334588, 0.615464, 1.18849", \
          "0.0712352, 0.0798712, 0.0970081, 0.13105, 0.199303, 0.337421, 0.618425, 1.19151", \
          "0.0747474, 0.0834541, 0.100787, 0.135185, 0.203846, 0.342295, 0.623531, 1.19676", \
          "0.082014, 0.0906447, 0.107986, 0.142603, 0.211713, 0.350651, 0.632266, 1.20575", \
          "0.095719, 0.10433, 0.121509, 0.156023, 0.225365, 0.364833, 0.646977, 1.22086", \
          "0.11626, 0.126186, 0.145375, 0.181212, 0.250459, 0.390217, 0.672971, 1.24739", \
          "0.147894, 0.159205, 0.181006, 0.221987, 0.297281, 0.437574, 0.720795, 1.296", \
          "0.197021, 0.211088, 0.237067, 0.284225, 0.370426, 0.525139, 0.810483, 1.38644", \
          "0.229678, 0.245977, 0.275658, 0.327994, 0.420541, 0.586341, 0.881602, 1.45812", \
          "0.269037, 0.288162, 0.322826, 0.382469, 0.483551, 0.66163, 0.97643, 1.55641", \
          "0.316628, 0.3393, 0.379994, 0.449435, 0.563453, 0.755187, 1.09292, 1.69103", \
          "0.375426, 0.401999, 0.449881, 0.53105, 0.662307, 0.873222, 1.23607, 1.87227" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0293292, 0.0327063, 0.0392926, 0.0520719, 0.0770374, 0.12663, 0.226604, 0.429752", \
          "0.0310894, 0.0344665, 0.0410425, 0.0538205, 0.0787903, 0.128387, 0.228366, 0.431515", \
          "0.0346596, 0.0379972, 0.0445474, 0.0573159, 0.0822894, 0.131895, 0.231881, 0.43503", \
          "0.0418462, 0.0452125, 0.051555, 0.0641902, 0.0891388, 0.138756, 0.238753, 0.441908", \
          "0.0513281, 0.0554976, 0.0633233, 0.0773854, 0.102424, 0.151998, 0.251996, 0.455144", \
          "0.0635687, 0.0684403, 0.0777779, 0.0950636, 0.125521, 0.177367, 0.277256, 0.480361", \
          "0.0791472, 0.0853945, 0.0970959, 0.117946, 0.154615, 0.218605, 0.325379, 0.5282", \
          "0.0950623, 0.103519, 0.119144, 0.146757, 0.193207, 0.2702, 0.401876, 0.619164", \
          "0.101406, 0.111298, 0.129557, 0.161832, 0.215608, 0.302447, 0.446678, 0.688254", \
          "0.105151, 0.11666, 0.138087, 0.175864, 0.238762, 0.338779, 0.497812, 0.765232", \
          "0.104315, 0.117844, 0.142942, 0.187261, 0.260996, 0.377548, 0.55792, 0.850912", \
          "0.0964808, 0.112264, 0.141627, 0.193604, 0.280222, 0.416852, 0.62525, 0.948607" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0520481, 0.0629574, 0.0852066, 0.130561, 0.222985, 0.411528, 0.796456, 1.58258", \
          "0.0520865, 0.0629775, 0.085206, 0.130559, 0.222986, 0.411523, 0.796428, 1.58257", \
          "0.0521189, 0.0629896, 0.0852273, 0.130563, 0.222986, 0.411522, 0.796451, 1.58259", \
          "0.0523035, 0.0631178, 0.0852674, 0.130573, 0.222983, 0.41153, 0.796445, 1.58253", \
          "0.0548506, 0.0650189, 0.0860597, 0.1307, 0.222984, 0.411535, 0.796461, 1.58253", \
          "0.0635807, 0.0736572, 0.0934089, 0.135348, 0.224003, 0.411506, 0.796442, 1.58259", \
          "0.0743288, 0.0854635, 0.107807, 0.151158, 0.235209, 0.414787, 0.796471, 1.58257", \
          "0.0949741, 0.106136, 0.129038, 0.175138, 0.264806, 0.437177, 0.803028, 1.58259", \
          "0.112038, 0.123602, 0.146321, 0.19261, 0.284707, 0.461197, 0.81786, 1.58334", \
          "0.134256, 0.146567, 0.170394, 0.216621, 0.310037, 0.492923, 0.845494, 1.59364", \
          "0.162867, 0.176071, 0.201817, 0.25036, 0.34376, 0.531082, 0.890468, 1.62044", \
          "0.198792, 0.213325, 0.241454, 0.293796, 0.389971, 0.579331, 0.95116, 1.6712" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0265967, 0.0303722, 0.038009, 0.0534724, 0.0851242, 0.14985, 0.282559, 0.553668", \
          "0.0264146, 0.0302412, 0.037911, 0.0534281, 0.0851076, 0.149879, 0.282552, 0.553684", \
          "0.0260465, 0.0298251, 0.0376532, 0.0533233, 0.0850285, 0.149844, 0.282563, 0.553621", \
          "0.0281468, 0.0315628, 0.0386967, 0.0535405, 0.0849673, 0.149899, 0.282552, 0.553674", \
          "0.0332366, 0.0372694, 0.0448859, 0.0585545, 0.0874197, 0.149969, 0.282529, 0.553598", \
          "0.0400342, 0.0445946, 0.0534119, 0.069975, 0.0995865, 0.157114, 0.283158, 0.553647", \
          "0.0534166, 0.0584649, 0.0679207, 0.0860069, 0.120261, 0.18177, 0.298182, 0.554689", \
          "0.0757812, 0.0822752, 0.0941358, 0.11499, 0.151732, 0.221031, 0.345973, 0.583287", \
          "0.0912346, 0.0987983, 0.11262, 0.136278, 0.176297, 0.247522, 0.380995, 0.618915", \
          "0.1103, 0.119294, 0.135392, 0.162882, 0.20789, 0.282654, 0.422193, 0.673547", \
          "0.133752, 0.144439, 0.163512, 0.195745, 0.247411, 0.330121, 0.473609, 0.742079", \
          "0.162622, 0.175262, 0.198088, 0.23614, 0.296598, 0.390224, 0.541303, 0.822278" \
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
          "0.0869721, 0.095135, 0.111681, 0.145152, 0.212999, 0.350902, 0.631839, 1.20493", \
          "0.0890631, 0.097281, 0.113887, 0.147431, 0.215343, 0.353293, 0.634256, 1.20736", \
          "0.0933675, 0.101636, 0.118335, 0.152002, 0.220046, 0.358106, 0.639149, 1.21231", \
          "0.101414, 0.109712, 0.126479, 0.160284, 0.228518, 0.366769, 0.647968, 1.22124", \
          "0.115831, 0.12413, 0.140907, 0.174781, 0.243173, 0.381648, 0.663057, 1.23651", \
          "0.140005, 0.149079, 0.166859, 0.20093, 0.269413, 0.408103, 0.689792, 1.26347", \
          "0.175937, 0.186289, 0.206542, 0.245278, 0.317667, 0.456661, 0.738693, 1.31278", \
          "0.231993, 0.244001, 0.267384, 0.311978, 0.39499, 0.546102, 0.829628, 1.4043", \
          "0.270442, 0.284061, 0.310039, 0.3582, 0.447392, 0.609349, 0.901351, 1.47662", \
          "0.317287, 0.333042, 0.36266, 0.416624, 0.51276, 0.686843, 0.997499, 1.57556", \
          "0.373961, 0.392358, 0.426925, 0.488739, 0.595665, 0.782712, 1.11606, 1.71078", \
          "0.44325, 0.464875, 0.505257, 0.577164, 0.699086, 0.903103, 1.26142, 1.89317" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0325056, 0.035873, 0.0424401, 0.0552006, 0.0801596, 0.129749, 0.229724, 0.432871", \
          "0.0343752, 0.0377301, 0.0442983, 0.0570563, 0.0820154, 0.131603, 0.231581, 0.434724", \
          "0.0375358, 0.0408712, 0.0474191, 0.0601736, 0.0851291, 0.134724, 0.234703, 0.437847", \
          "0.0431518, 0.0465591, 0.0530709, 0.0657803, 0.0907443, 0.140364, 0.240359, 0.443512", \
          "0.0513587, 0.0551041, 0.0623061, 0.0758573, 0.101172, 0.150884, 0.250958, 0.454139", \
          "0.0635794, 0.0677464, 0.0757401, 0.0908407, 0.11884, 0.170451, 0.270807, 0.474178", \
          "0.0801002, 0.0853733, 0.095257, 0.113, 0.144618, 0.20226, 0.307664, 0.511653", \
          "0.0983804, 0.105555, 0.118873, 0.142409, 0.182172, 0.248687, 0.366723, 0.581155", \
          "0.106518, 0.115003, 0.130735, 0.158401, 0.204655, 0.279617, 0.405629, 0.632138", \
          "0.112432, 0.122498, 0.141156, 0.173997, 0.228459, 0.314987, 0.45306, 0.693302", \
          "0.114229, 0.126218, 0.148479, 0.187546, 0.252159, 0.35364, 0.510288, 0.767105", \
          "0.109354, 0.123623, 0.150137, 0.196787, 0.273713, 0.393791, 0.575417, 0.857107" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0681761, 0.0791794, 0.101551, 0.147098, 0.23979, 0.428636, 0.813917, 1.60044", \
          "0.0681887, 0.0791776, 0.101544, 0.1471, 0.23978, 0.428656, 0.813942, 1.60044", \
          "0.0681938, 0.0791832, 0.101571, 0.147093, 0.239774, 0.428647, 0.813916, 1.6004", \
          "0.0682563, 0.0792292, 0.101587, 0.14711, 0.23977, 0.428656, 0.813939, 1.60044", \
          "0.0693636, 0.0799558, 0.101883, 0.147149, 0.239783, 0.428646, 0.813907, 1.60042", \
          "0.0765634, 0.0866036, 0.107335, 0.150424, 0.240344, 0.428665, 0.813931, 1.60042", \
          "0.0886798, 0.0998397, 0.121875, 0.164354, 0.250022, 0.431231, 0.813916, 1.60046", \
          "0.107732, 0.119443, 0.143026, 0.18931, 0.278712, 0.452081, 0.819695, 1.60048", \
          "0.123566, 0.135399, 0.15913, 0.206489, 0.298944, 0.475108, 0.833881, 1.60105", \
          "0.145369, 0.157704, 0.181901, 0.229628, 0.324183, 0.507161, 0.86062, 1.61071", \
          "0.173778, 0.187108, 0.212836, 0.261731, 0.357178, 0.545489, 0.904721, 1.63686", \
          "0.209413, 0.224281, 0.252424, 0.305038, 0.402059, 0.593537, 0.965686, 1.68689" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0263397, 0.0301705, 0.0378709, 0.0533939, 0.0850498, 0.149842, 0.282557, 0.55351", \
          "0.0262725, 0.030089, 0.0378143, 0.0533892, 0.0850328, 0.149902, 0.282555, 0.553621", \
          "0.0261089, 0.0299446, 0.0376905, 0.0533312, 0.0850793, 0.149905, 0.282565, 0.553645", \
          "0.0271785, 0.0308371, 0.0382943, 0.0535348, 0.0850387, 0.149894, 0.282567, 0.553597", \
          "0.0302075, 0.0339706, 0.0414462, 0.0560196, 0.0865219, 0.150098, 0.282574, 0.55371", \
          "0.0351425, 0.0390387, 0.046871, 0.0623874, 0.0926781, 0.153966, 0.283216, 0.55372", \
          "0.0459466, 0.0499975, 0.0579637, 0.0735606, 0.10504, 0.166943, 0.29139, 0.554894", \
          "0.065259, 0.0702079, 0.0794959, 0.0966691, 0.128488, 0.191387, 0.316916, 0.570561", \
          "0.079094, 0.0847161, 0.0952211, 0.114198, 0.148052, 0.210858, 0.337445, 0.588984", \
          "0.0965631, 0.103089, 0.115201, 0.1367, 0.173674, 0.238753, 0.364946, 0.61895", \
          "0.118627, 0.126294, 0.140293, 0.165036, 0.206754, 0.276511, 0.403012, 0.659326", \
          "0.146544, 0.155391, 0.171905, 0.200542, 0.248227, 0.325481, 0.457428, 0.712238" \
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
          "0.0387697, 0.0450236, 0.0574322, 0.0821096, 0.131715, 0.232328, 0.43738, 0.855933", \
          "0.0400817, 0.0464112, 0.0589735, 0.0838861, 0.13374, 0.234546, 0.439718, 0.858339", \
          "0.0436521, 0.0499282, 0.0625161, 0.0876074, 0.137743, 0.23883, 0.444201, 0.862944", \
          "0.0518422, 0.0579398, 0.0703534, 0.0954026, 0.145722, 0.247121, 0.452777, 0.87171", \
          "0.0659755, 0.0733409, 0.0867221, 0.111397, 0.161601, 0.263172, 0.469141, 0.888358", \
          "0.0853426, 0.0945675, 0.111708, 0.141784, 0.192876, 0.29427, 0.500396, 0.919916", \
          "0.114948, 0.126075, 0.146919, 0.184734, 0.249008, 0.354306, 0.560122, 0.979757", \
          "0.159237, 0.174136, 0.200851, 0.246954, 0.327041, 0.460028, 0.674302, 1.09342", \
          "0.188977, 0.206157, 0.237163, 0.289966, 0.37808, 0.527232, 0.765358, 1.1843", \
          "0.225545, 0.245507, 0.28133, 0.34234, 0.44148, 0.606641, 0.876347, 1.30956", \
          "0.271274, 0.294159, 0.335634, 0.406141, 0.520179, 0.702642, 1.00524, 1.48218", \
          "0.329062, 0.355232, 0.402757, 0.484269, 0.616073, 0.821957, 1.15724, 1.69799" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0141165, 0.0158822, 0.0194075, 0.0264958, 0.0408377, 0.0700361, 0.129599, 0.251164", \
          "0.0161507, 0.0179456, 0.0215164, 0.0286579, 0.0430322, 0.072238, 0.131813, 0.253401", \
          "0.0195962, 0.0217157, 0.0255169, 0.0326959, 0.0471046, 0.0763617, 0.135948, 0.257545", \
          "0.0236995, 0.0263874, 0.031326, 0.0399972, 0.0548158, 0.0840739, 0.143672, 0.265302", \
          "0.0291421, 0.0324869, 0.038531, 0.0493782, 0.0679499, 0.0986439, 0.158217, 0.279839", \
          "0.0353737, 0.0399534, 0.0480541, 0.061695, 0.0845361, 0.123047, 0.185755, 0.307272", \
          "0.0408648, 0.0472675, 0.0585497, 0.077241, 0.106759, 0.153941, 0.232271, 0.359263", \
          "0.0421838, 0.0512293, 0.0671664, 0.0933891, 0.134172, 0.19564, 0.291418, 0.449004", \
          "0.0392281, 0.0500037, 0.068941, 0.100121, 0.14845, 0.220467, 0.328256, 0.50294", \
          "0.0319645, 0.0448009, 0.0673352, 0.104436, 0.161836, 0.246877, 0.371434, 0.564066", \
          "0.0182801, 0.03348, 0.0603451, 0.104423, 0.172708, 0.273517, 0.419397, 0.63532", \
          "-0.00479782, 0.0132012, 0.0449781, 0.0974832, 0.178602, 0.298411, 0.470616, 0.71957" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0367079, 0.0448535, 0.061393, 0.0950765, 0.16374, 0.303909, 0.590097, 1.17464", \
          "0.0366858, 0.0448166, 0.0613581, 0.095067, 0.16372, 0.303903, 0.590082, 1.17464", \
          "0.0365586, 0.0447424, 0.0613467, 0.0950706, 0.163733, 0.303907, 0.590072, 1.17464", \
          "0.0380769, 0.0454648, 0.0612156, 0.0949956, 0.163746, 0.303886, 0.590072, 1.17465", \
          "0.0460648, 0.0525355, 0.0664507, 0.096809, 0.163685, 0.303908, 0.590118, 1.17465", \
          "0.0562923, 0.0650425, 0.0814851, 0.109366, 0.16947, 0.303859, 0.590121, 1.17458", \
          "0.0712987, 0.0812138, 0.100316, 0.135367, 0.194986, 0.316361, 0.59016, 1.17465", \
          "0.0969983, 0.10831, 0.129061, 0.16935, 0.242416, 0.365174, 0.613159, 1.17468", \
          "0.114594, 0.127217, 0.150499, 0.192339, 0.271016, 0.407425, 0.647327, 1.18334", \
          "0.135533, 0.150325, 0.176663, 0.222386, 0.305466, 0.454802, 0.703893, 1.21382", \
          "0.160757, 0.177812, 0.208506, 0.260451, 0.348475, 0.50929, 0.78468, 1.27544", \
          "0.191187, 0.210953, 0.246487, 0.306804, 0.404727, 0.574462, 0.87668, 1.37994" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00947822, 0.011668, 0.0161827, 0.0253912, 0.0442009, 0.0825832, 0.161089, 0.321398", \
          "0.00960511, 0.011702, 0.0161824, 0.0253789, 0.0441742, 0.082591, 0.161022, 0.32142", \
          "0.0114195, 0.0132539, 0.0172007, 0.0257377, 0.044203, 0.0826194, 0.16109, 0.321427", \
          "0.0142453, 0.0166026, 0.0210547, 0.028911, 0.0456728, 0.0826186, 0.161039, 0.321324", \
          "0.0185854, 0.0211533, 0.0263072, 0.0359349, 0.0526026, 0.0862401, 0.161086, 0.3213", \
          "0.0267276, 0.0297212, 0.0351747, 0.0456789, 0.0656051, 0.0999678, 0.168167, 0.321235", \
          "0.0398735, 0.0438015, 0.050771, 0.0628023, 0.0842053, 0.124832, 0.194312, 0.333837", \
          "0.0603962, 0.0658054, 0.0753188, 0.0911497, 0.11676, 0.160429, 0.242473, 0.382426", \
          "0.0746671, 0.0810215, 0.092231, 0.110781, 0.140152, 0.187498, 0.272727, 0.426201", \
          "0.0925397, 0.100137, 0.113361, 0.135196, 0.169345, 0.222381, 0.311028, 0.476276", \
          "0.115217, 0.124078, 0.139876, 0.165602, 0.205696, 0.266501, 0.362378, 0.534918", \
          "0.143775, 0.154534, 0.172964, 0.203601, 0.250711, 0.321609, 0.429026, 0.608199" \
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
          "0.0495433, 0.0581136, 0.0751052, 0.108871, 0.17674, 0.314401, 0.594933, 1.16755", \
          "0.0502393, 0.0588977, 0.0761102, 0.110218, 0.178442, 0.316371, 0.597075, 1.1698", \
          "0.0530278, 0.0616332, 0.0788896, 0.113256, 0.181886, 0.320206, 0.601186, 1.17406", \
          "0.0602771, 0.0686447, 0.085686, 0.120021, 0.188917, 0.327693, 0.609066, 1.18223", \
          "0.0753298, 0.0842198, 0.100619, 0.13454, 0.203317, 0.342353, 0.624197, 1.19774", \
          "0.0960952, 0.107246, 0.12794, 0.164257, 0.232322, 0.371141, 0.653241, 1.22725", \
          "0.126829, 0.140146, 0.165514, 0.211276, 0.289069, 0.427356, 0.7091, 1.28332", \
          "0.173818, 0.190786, 0.221841, 0.276891, 0.374009, 0.534989, 0.81651, 1.39014", \
          "0.205181, 0.224757, 0.260153, 0.321527, 0.428167, 0.608679, 0.902893, 1.47572", \
          "0.243892, 0.266315, 0.30698, 0.376956, 0.494037, 0.694476, 1.02104, 1.59397", \
          "0.292088, 0.317712, 0.364301, 0.444514, 0.576446, 0.796266, 1.16257, 1.75728", \
          "0.353032, 0.38208, 0.435222, 0.527002, 0.677654, 0.920168, 1.32708, 1.98212" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0141495, 0.0159157, 0.0194443, 0.0265247, 0.040866, 0.0700524, 0.129616, 0.251213", \
          "0.0162208, 0.0180109, 0.0215774, 0.0287034, 0.0430764, 0.0723006, 0.131871, 0.253485", \
          "0.0197248, 0.0218373, 0.0256191, 0.0327947, 0.0472056, 0.0764557, 0.136037, 0.257664", \
          "0.0239356, 0.0266124, 0.031536, 0.0401684, 0.0549621, 0.0842247, 0.143822, 0.265439", \
          "0.0294937, 0.0328229, 0.0388533, 0.0496768, 0.0681882, 0.0988494, 0.15841, 0.280018", \
          "0.0358236, 0.0403955, 0.0484705, 0.0620891, 0.0848949, 0.123333, 0.185989, 0.307501", \
          "0.0413106, 0.0477154, 0.0590187, 0.0777159, 0.107206, 0.154325, 0.232568, 0.359528", \
          "0.0424764, 0.0515577, 0.0675457, 0.0938317, 0.13466, 0.196099, 0.29182, 0.449352", \
          "0.0393549, 0.0501841, 0.0691961, 0.100477, 0.148902, 0.220945, 0.32868, 0.503295", \
          "0.031799, 0.0447238, 0.0673903, 0.104645, 0.162197, 0.247347, 0.37189, 0.564447", \
          "0.0176195, 0.0329624, 0.0600527, 0.104381, 0.172908, 0.273905, 0.419862, 0.635732", \
          "-0.00629914, 0.011954, 0.0440705, 0.0970047, 0.178517, 0.298642, 0.471027, 0.719998" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0517285, 0.0627642, 0.0851406, 0.13055, 0.222976, 0.411529, 0.796438, 1.58257", \
          "0.0516204, 0.0626834, 0.0851134, 0.130548, 0.222979, 0.411514, 0.796445, 1.58258", \
          "0.0513366, 0.0625195, 0.0850259, 0.130535, 0.222965, 0.411504, 0.796454, 1.58255", \
          "0.0513665, 0.0620102, 0.0846719, 0.13046, 0.222983, 0.411509, 0.796431, 1.58258", \
          "0.0575598, 0.067049, 0.0871253, 0.130359, 0.222959, 0.411511, 0.796454, 1.58258", \
          "0.06912, 0.0806872, 0.100305, 0.139187, 0.224611, 0.411521, 0.796454, 1.58252", \
          "0.0836218, 0.0964192, 0.120923, 0.165745, 0.244074, 0.416189, 0.796445, 1.58254", \
          "0.109213, 0.122811, 0.149697, 0.201024, 0.293112, 0.45418, 0.805251, 1.58257", \
          "0.127073, 0.142436, 0.170579, 0.224452, 0.323816, 0.494403, 0.829477, 1.5827", \
          "0.14883, 0.166066, 0.197698, 0.254022, 0.359814, 0.547026, 0.875682, 1.59631", \
          "0.174692, 0.194547, 0.230374, 0.292821, 0.403525, 0.606116, 0.950859, 1.63893", \
          "0.205849, 0.228652, 0.269716, 0.340387, 0.459007, 0.674811, 1.05255, 1.72284" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00946281, 0.0116605, 0.0161584, 0.0253626, 0.0441619, 0.0825629, 0.161111, 0.321434", \
          "0.00957153, 0.0116698, 0.016174, 0.025378, 0.0441955, 0.0826127, 0.161055, 0.321404", \
          "0.0113511, 0.0131984, 0.0171461, 0.0257043, 0.0441702, 0.0826215, 0.160977, 0.321144", \
          "0.0141639, 0.0165174, 0.0209732, 0.0288308, 0.0456029, 0.0826224, 0.161128, 0.32128", \
          "0.0183787, 0.0209709, 0.0261452, 0.0358132, 0.0524917, 0.0861256, 0.161175, 0.321436", \
          "0.0263949, 0.0293845, 0.0348543, 0.0454188, 0.0654285, 0.0998557, 0.168146, 0.321383", \
          "0.0394661, 0.0433854, 0.0503349, 0.0623752, 0.0838636, 0.124595, 0.194088, 0.334072", \
          "0.060051, 0.0654373, 0.0748872, 0.0906953, 0.116306, 0.160048, 0.24224, 0.382237", \
          "0.074376, 0.0807312, 0.0919101, 0.110366, 0.139703, 0.187054, 0.272443, 0.426005", \
          "0.0923699, 0.0999673, 0.113164, 0.134899, 0.168944, 0.221921, 0.310657, 0.476029", \
          "0.115257, 0.124127, 0.139907, 0.165521, 0.20544, 0.266104, 0.361933, 0.534622", \
          "0.144214, 0.154928, 0.173398, 0.203844, 0.250717, 0.321339, 0.428612, 0.607866" \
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
          "0.0718881, 0.0803049, 0.0971969, 0.131018, 0.199063, 0.336946, 0.617672, 1.19043", \
          "0.0729987, 0.0814908, 0.098506, 0.132537, 0.200837, 0.338941, 0.619819, 1.19267", \
          "0.0759381, 0.0844517, 0.101554, 0.135776, 0.204389, 0.342817, 0.62394, 1.19694", \
          "0.0828436, 0.0913172, 0.108387, 0.142677, 0.211542, 0.350359, 0.631849, 1.2051", \
          "0.0978094, 0.106105, 0.122991, 0.157125, 0.225992, 0.365085, 0.646993, 1.22062", \
          "0.124851, 0.134453, 0.15266, 0.186423, 0.254909, 0.393884, 0.676067, 1.25014", \
          "0.161928, 0.173845, 0.196697, 0.238669, 0.311766, 0.450023, 0.731931, 1.30623", \
          "0.217709, 0.231917, 0.259267, 0.310869, 0.403008, 0.55835, 0.839277, 1.41304", \
          "0.255604, 0.271791, 0.30245, 0.358564, 0.460492, 0.6351, 0.925597, 1.49861", \
          "0.301889, 0.320442, 0.35526, 0.418311, 0.529595, 0.724151, 1.04445, 1.61681", \
          "0.358629, 0.379808, 0.419826, 0.491564, 0.615038, 0.82928, 1.18902, 1.78009", \
          "0.428843, 0.453115, 0.498861, 0.581139, 0.721581, 0.956398, 1.3568, 2.00523" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0143253, 0.0160931, 0.0196233, 0.0267124, 0.0410711, 0.0702883, 0.129897, 0.251602", \
          "0.0163909, 0.0181845, 0.0217546, 0.028889, 0.0432813, 0.0725237, 0.132146, 0.253852", \
          "0.0199409, 0.0220371, 0.0257988, 0.0329761, 0.0474071, 0.0766796, 0.136318, 0.25804", \
          "0.024212, 0.026872, 0.0317838, 0.0403906, 0.0551553, 0.0844451, 0.144096, 0.265826", \
          "0.0298522, 0.0331659, 0.0391624, 0.0499616, 0.0684563, 0.099072, 0.158689, 0.280404", \
          "0.0363782, 0.0408821, 0.0489065, 0.0624693, 0.0852325, 0.123656, 0.186284, 0.307869", \
          "0.0421644, 0.0484949, 0.0596819, 0.0782547, 0.107666, 0.15473, 0.232978, 0.359904", \
          "0.0438826, 0.0528129, 0.0686097, 0.0947158, 0.135364, 0.196687, 0.292373, 0.449886", \
          "0.0412082, 0.0518203, 0.0705823, 0.101613, 0.149801, 0.221674, 0.329305, 0.503953", \
          "0.0342362, 0.0468963, 0.0692256, 0.106131, 0.163357, 0.248257, 0.3727, 0.56524", \
          "0.0208739, 0.0359133, 0.0624727, 0.10637, 0.174426, 0.275094, 0.420872, 0.636661", \
          "-0.00187535, 0.0159182, 0.0474322, 0.0996812, 0.180598, 0.300229, 0.472356, 0.721113" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0680721, 0.0791128, 0.101532, 0.147099, 0.23979, 0.428656, 0.813938, 1.60042", \
          "0.0680566, 0.0790851, 0.101512, 0.1471, 0.23978, 0.428642, 0.813934, 1.60044", \
          "0.0679775, 0.0790397, 0.101517, 0.147091, 0.239784, 0.428647, 0.813906, 1.60043", \
          "0.0676577, 0.0788278, 0.101418, 0.14708, 0.239772, 0.42864, 0.813914, 1.60042", \
          "0.0699566, 0.0802592, 0.101649, 0.146789, 0.239782, 0.428652, 0.81392, 1.6004", \
          "0.0831037, 0.0922663, 0.111546, 0.152349, 0.240275, 0.42867, 0.81395, 1.60045", \
          "0.0987692, 0.111214, 0.134895, 0.176895, 0.256653, 0.431787, 0.813966, 1.60045", \
          "0.123248, 0.137251, 0.16435, 0.215189, 0.305649, 0.466832, 0.821174, 1.60047", \
          "0.141976, 0.156295, 0.184759, 0.238922, 0.33732, 0.505921, 0.843894, 1.6005", \
          "0.16509, 0.181477, 0.211605, 0.268389, 0.374051, 0.559746, 0.888719, 1.61268", \
          "0.193342, 0.211829, 0.245808, 0.306492, 0.418206, 0.619857, 0.962687, 1.65392", \
          "0.226845, 0.248108, 0.287223, 0.355505, 0.473259, 0.689325, 1.06524, 1.73644" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0130268, 0.0155633, 0.0205093, 0.0300948, 0.0490723, 0.0875084, 0.165875, 0.326143", \
          "0.0131501, 0.0155813, 0.0205159, 0.0301018, 0.0490769, 0.0874769, 0.165896, 0.326265", \
          "0.0149571, 0.0171095, 0.0215082, 0.0304334, 0.0490807, 0.0875215, 0.165882, 0.326087", \
          "0.0194487, 0.0215956, 0.0256529, 0.0335406, 0.0505118, 0.0874796, 0.165892, 0.32628", \
          "0.0253814, 0.0276984, 0.0323939, 0.0413795, 0.057386, 0.0910431, 0.165949, 0.326145", \
          "0.0357772, 0.0380782, 0.0426609, 0.0524595, 0.0713871, 0.104723, 0.173022, 0.326361", \
          "0.0530165, 0.0556791, 0.0609887, 0.0712071, 0.0913275, 0.130655, 0.199086, 0.338922", \
          "0.0800143, 0.0834632, 0.0901809, 0.102889, 0.125769, 0.167629, 0.248355, 0.387134", \
          "0.0986384, 0.102589, 0.110446, 0.125039, 0.150833, 0.195373, 0.279319, 0.431326", \
          "0.121974, 0.126574, 0.135603, 0.152583, 0.182115, 0.231582, 0.318124, 0.4821", \
          "0.151242, 0.156514, 0.167186, 0.186862, 0.221186, 0.277477, 0.370199, 0.541402", \
          "0.188132, 0.194306, 0.206495, 0.229712, 0.269743, 0.334842, 0.43824, 0.615377" \
          );
        }
      }
    }
  }
}
