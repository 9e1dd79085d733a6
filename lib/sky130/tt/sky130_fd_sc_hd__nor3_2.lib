/* sky130_fd_sc_hd__nor3_2 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__nor3_2_tt) {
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
    index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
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
  cell (sky130_fd_sc_hd__nor3_2) {
    area : 10.0096;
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
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00470193;
      rise_capacitance : 0.00470193;
      fall_capacitance : 0.00407576;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00501778;
      rise_capacitance : 0.00501778;
      fall_capacitance : 0.00387884;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00541163;
      rise_capacitance : 0.00541163;
      fall_capacitance : 0.00377213;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B&!C)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.109389, 0.116366, 0.130832, 0.160706, 0.222435, 0.35068, 0.618875, 1.18203", \
          "0.110256, 0.117298, 0.131905, 0.162046, 0.224136, 0.352735, 0.621193, 1.1845", \
          "0.113184, 0.120227, 0.13487, 0.165152, 0.227582, 0.356662, 0.62554, 1.18913", \
          "0.119918, 0.12689, 0.141431, 0.171646, 0.234205, 0.363719, 0.633166, 1.19723", \
          "0.132678, 0.139578, 0.153984, 0.183972, 0.246334, 0.375976, 0.645946, 1.21067", \
          "0.154781, 0.161859, 0.176385, 0.206262, 0.268306, 0.397671, 0.667782, 1.23312", \
          "0.187078, 0.19494, 0.211045, 0.243549, 0.307674, 0.436733, 0.706561, 1.27215", \
          "0.237583, 0.246352, 0.264153, 0.299802, 0.37015, 0.507098, 0.777305, 1.34276", \
          "0.272005, 0.281634, 0.301064, 0.339138, 0.413115, 0.55648, 0.832647, 1.39805", \
          "0.314317, 0.325077, 0.346461, 0.38822, 0.467361, 0.618021, 0.906415, 1.47353", \
          "0.365077, 0.377535, 0.402145, 0.448941, 0.535665, 0.695557, 0.998228, 1.57685", \
          "0.426238, 0.440899, 0.469688, 0.523676, 0.620838, 0.794369, 1.1131, 1.71643" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0155616, 0.0167595, 0.019226, 0.0242265, 0.0341907, 0.0538657, 0.0930489, 0.172821", \
          "0.0178385, 0.0190037, 0.0214177, 0.0263445, 0.0362283, 0.0558392, 0.0949875, 0.174752", \
          "0.0223673, 0.0234465, 0.0257185, 0.0304631, 0.0401646, 0.0596412, 0.0987258, 0.178477", \
          "0.0291741, 0.0305593, 0.0332832, 0.0384285, 0.0478366, 0.0669767, 0.105914, 0.185629", \
          "0.0380684, 0.0397404, 0.0430828, 0.0495088, 0.0611847, 0.0812195, 0.11971, 0.19931", \
          "0.0502679, 0.0523033, 0.05635, 0.0640802, 0.0783167, 0.10369, 0.146262, 0.225399", \
          "0.0652125, 0.0678911, 0.073168, 0.0831867, 0.101182, 0.13232, 0.186161, 0.275197", \
          "0.0805978, 0.0842171, 0.0913739, 0.104948, 0.129233, 0.170209, 0.237322, 0.349999", \
          "0.0868794, 0.0911085, 0.099476, 0.115394, 0.143897, 0.191847, 0.269045, 0.394503", \
          "0.0906216, 0.0955783, 0.10541, 0.12412, 0.157697, 0.214169, 0.304272, 0.445962", \
          "0.0899824, 0.0957634, 0.107328, 0.12939, 0.169073, 0.235816, 0.341853, 0.50539", \
          "0.0820897, 0.088933, 0.102549, 0.128553, 0.175487, 0.254575, 0.380042, 0.571352" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0849494, 0.0936699, 0.112026, 0.150697, 0.23199, 0.402899, 0.762548, 1.52036", \
          "0.0850038, 0.093707, 0.112064, 0.150704, 0.231974, 0.4029, 0.762579, 1.52038", \
          "0.0850873, 0.0937633, 0.112095, 0.150718, 0.231989, 0.402906, 0.762598, 1.52037", \
          "0.0851813, 0.0938425, 0.112153, 0.150735, 0.231989, 0.402872, 0.762573, 1.52036", \
          "0.0855993, 0.0941793, 0.112344, 0.150809, 0.232004, 0.402887, 0.762599, 1.52038", \
          "0.0897753, 0.0978935, 0.115232, 0.152279, 0.232248, 0.402914, 0.762576, 1.52034", \
          "0.100528, 0.108874, 0.126178, 0.161582, 0.238386, 0.404334, 0.762601, 1.52033", \
          "0.115818, 0.124326, 0.142332, 0.18007, 0.258084, 0.418187, 0.766359, 1.52038", \
          "0.128897, 0.137302, 0.155125, 0.193093, 0.272343, 0.43359, 0.775805, 1.52054", \
          "0.147748, 0.156265, 0.174069, 0.211445, 0.291075, 0.455836, 0.793515, 1.5271", \
          "0.174045, 0.182663, 0.200657, 0.238449, 0.31713, 0.483363, 0.823193, 1.54426", \
          "0.209388, 0.218383, 0.236886, 0.275524, 0.354894, 0.520171, 0.865753, 1.57712" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0154515, 0.0169353, 0.0199559, 0.0260489, 0.038096, 0.0620584, 0.110965, 0.213449", \
          "0.0152063, 0.0166475, 0.0196678, 0.025776, 0.0378353, 0.0618847, 0.110868, 0.213427", \
          "0.016323, 0.017553, 0.020188, 0.0257292, 0.0374383, 0.0615981, 0.110705, 0.213294", \
          "0.0202006, 0.0213937, 0.0236003, 0.0283311, 0.0386983, 0.0614184, 0.110587, 0.213363", \
          "0.0256393, 0.0270623, 0.0299154, 0.0353745, 0.0451751, 0.0652965, 0.110965, 0.213287", \
          "0.0337743, 0.035353, 0.0385721, 0.0449926, 0.0571334, 0.0787713, 0.119731, 0.21467", \
          "0.0472739, 0.0492641, 0.0531954, 0.0605257, 0.0741521, 0.10001, 0.146085, 0.231821", \
          "0.0684704, 0.0711424, 0.0763375, 0.0859715, 0.102949, 0.132614, 0.186495, 0.282605", \
          "0.0830579, 0.0862495, 0.092368, 0.103574, 0.123318, 0.15645, 0.213744, 0.318878", \
          "0.10131, 0.104941, 0.112238, 0.125622, 0.148702, 0.186907, 0.249822, 0.361784", \
          "0.123967, 0.128458, 0.137163, 0.153006, 0.18048, 0.224992, 0.29575, 0.414572", \
          "0.152286, 0.157558, 0.16811, 0.18714, 0.2198, 0.272265, 0.353841, 0.484178" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.100228, 0.107121, 0.121434, 0.151045, 0.212366, 0.340074, 0.607683, 1.17026", \
          "0.100481, 0.107443, 0.121904, 0.151785, 0.213481, 0.341566, 0.609458, 1.1722", \
          "0.102624, 0.109583, 0.124077, 0.154109, 0.216155, 0.344735, 0.613042, 1.17607", \
          "0.108739, 0.115628, 0.130012, 0.15995, 0.222124, 0.351121, 0.620006, 1.18351", \
          "0.121456, 0.128279, 0.142519, 0.172231, 0.234186, 0.363273, 0.632664, 1.19679", \
          "0.144198, 0.151622, 0.166347, 0.196122, 0.257774, 0.386571, 0.656039, 1.22073", \
          "0.177089, 0.185592, 0.202863, 0.237145, 0.302844, 0.431538, 0.700799, 1.26569", \
          "0.229049, 0.239133, 0.259367, 0.299105, 0.374894, 0.51616, 0.786235, 1.35125", \
          "0.263907, 0.275441, 0.298346, 0.342003, 0.424079, 0.575692, 0.854219, 1.4195", \
          "0.306344, 0.319612, 0.345731, 0.395225, 0.485248, 0.649254, 0.946169, 1.51335", \
          "0.358126, 0.373445, 0.40362, 0.46036, 0.561845, 0.740242, 1.0601, 1.64204", \
          "0.422901, 0.440592, 0.475341, 0.540446, 0.656113, 0.853988, 1.20034, 1.81755" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0168558, 0.0179573, 0.0202065, 0.0247353, 0.0337963, 0.0520933, 0.0897212, 0.168213", \
          "0.0189914, 0.020077, 0.0223045, 0.0268104, 0.0358571, 0.0541513, 0.091782, 0.170275", \
          "0.0231644, 0.0241929, 0.0263381, 0.0307579, 0.0397475, 0.0580295, 0.095662, 0.174158", \
          "0.0295349, 0.0308224, 0.0333784, 0.0382364, 0.0471775, 0.0653623, 0.102982, 0.181479", \
          "0.0374465, 0.0390334, 0.0422145, 0.0483722, 0.0596746, 0.0793526, 0.116837, 0.195296", \
          "0.0477011, 0.0497316, 0.0537367, 0.0614035, 0.0754387, 0.100575, 0.143138, 0.221452", \
          "0.0591856, 0.0619507, 0.0674093, 0.0777094, 0.0961063, 0.12754, 0.181557, 0.271094", \
          "0.069012, 0.0728438, 0.0804624, 0.0948327, 0.120267, 0.162618, 0.230904, 0.344289", \
          "0.071497, 0.0760447, 0.0850521, 0.102061, 0.132223, 0.182171, 0.261243, 0.387917", \
          "0.070589, 0.0760025, 0.0866855, 0.106887, 0.142672, 0.201875, 0.294635, 0.438328", \
          "0.0642386, 0.0706354, 0.0833301, 0.10735, 0.149954, 0.220304, 0.329964, 0.496401", \
          "0.0492744, 0.0569171, 0.072054, 0.100651, 0.151346, 0.235068, 0.36527, 0.560481" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0848883, 0.093614, 0.111997, 0.150679, 0.23199, 0.402902, 0.762563, 1.52033", \
          "0.0849332, 0.0936426, 0.112022, 0.150685, 0.231989, 0.402895, 0.762549, 1.52028", \
          "0.0849792, 0.0936806, 0.112046, 0.15069, 0.231991, 0.402897, 0.762595, 1.52035", \
          "0.0850398, 0.0937468, 0.112085, 0.150712, 0.231996, 0.4029, 0.762603, 1.52031", \
          "0.0857116, 0.0942769, 0.112417, 0.150845, 0.231998, 0.402881, 0.76259, 1.52038", \
          "0.0929372, 0.100851, 0.117796, 0.154038, 0.232518, 0.402923, 0.762613, 1.52039", \
          "0.107854, 0.116503, 0.13425, 0.16822, 0.242528, 0.405429, 0.762607, 1.52036", \
          "0.129473, 0.138423, 0.157027, 0.19526, 0.272243, 0.425865, 0.767666, 1.52042", \
          "0.147379, 0.156389, 0.175146, 0.214058, 0.293038, 0.448642, 0.78075, 1.52041", \
          "0.171639, 0.181048, 0.200156, 0.239489, 0.32017, 0.481646, 0.80616, 1.5278", \
          "0.202172, 0.212208, 0.232727, 0.273854, 0.355954, 0.52201, 0.849149, 1.55044", \
          "0.239822, 0.250783, 0.273209, 0.317371, 0.403433, 0.57362, 0.911743, 1.59642" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0139885, 0.0152112, 0.0177645, 0.0230434, 0.0340279, 0.0570701, 0.105745, 0.208495", \
          "0.0137351, 0.0149893, 0.0175869, 0.0229265, 0.033946, 0.057049, 0.105754, 0.208546", \
          "0.014335, 0.0154504, 0.0178181, 0.0228526, 0.0338236, 0.0570138, 0.105752, 0.208596", \
          "0.0176114, 0.018721, 0.0208431, 0.0252861, 0.035122, 0.0570828, 0.10576, 0.208519", \
          "0.0220506, 0.023447, 0.026243, 0.0316648, 0.0416194, 0.0613219, 0.10652, 0.208514", \
          "0.0294152, 0.0310227, 0.0342083, 0.0405429, 0.0527971, 0.0748702, 0.115856, 0.210316", \
          "0.0421736, 0.0441715, 0.0481591, 0.055732, 0.0695301, 0.0955649, 0.142379, 0.228238", \
          "0.062613, 0.0653497, 0.0707508, 0.0808206, 0.0983819, 0.128411, 0.182681, 0.279318", \
          "0.0767546, 0.0800664, 0.086518, 0.098281, 0.11877, 0.152465, 0.20995, 0.315298", \
          "0.0945026, 0.0985336, 0.106158, 0.120206, 0.144121, 0.182981, 0.246295, 0.358248", \
          "0.116663, 0.121554, 0.130685, 0.147503, 0.175911, 0.221213, 0.292823, 0.411287", \
          "0.144673, 0.150494, 0.161401, 0.181655, 0.215428, 0.268936, 0.351198, 0.481543" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0663674, 0.0732741, 0.087616, 0.117221, 0.178374, 0.305717, 0.572775, 1.13476", \
          "0.0660554, 0.0730251, 0.0875429, 0.117506, 0.179176, 0.307013, 0.574427, 1.13663", \
          "0.067513, 0.0744344, 0.0889432, 0.119084, 0.181216, 0.309691, 0.57766, 1.14022", \
          "0.0730786, 0.0797987, 0.0940523, 0.124018, 0.186275, 0.315286, 0.583951, 1.14705", \
          "0.086918, 0.0931291, 0.106722, 0.1361, 0.197986, 0.327063, 0.596296, 1.16014", \
          "0.11202, 0.119404, 0.134101, 0.162247, 0.223013, 0.351503, 0.620745, 1.18519", \
          "0.146477, 0.155637, 0.174023, 0.209434, 0.274122, 0.400727, 0.669116, 1.23353", \
          "0.198271, 0.2095, 0.231707, 0.274848, 0.355597, 0.497391, 0.763778, 1.32692", \
          "0.233154, 0.245854, 0.270879, 0.318654, 0.407566, 0.566091, 0.84043, 1.40235", \
          "0.275855, 0.290283, 0.318798, 0.372641, 0.470534, 0.64647, 0.946739, 1.50696", \
          "0.32896, 0.345308, 0.377536, 0.438721, 0.548673, 0.742056, 1.07747, 1.65201", \
          "0.395683, 0.414121, 0.450634, 0.519736, 0.644165, 0.858469, 1.23039, 1.85295" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0137352, 0.0146792, 0.0166351, 0.020687, 0.0291137, 0.0467329, 0.0838084, 0.161907", \
          "0.0157156, 0.0166808, 0.0186657, 0.022748, 0.0312137, 0.0488702, 0.0859764, 0.164107", \
          "0.0192772, 0.0203815, 0.0225119, 0.0266384, 0.0351456, 0.0528558, 0.0899531, 0.168097", \
          "0.0236857, 0.0251146, 0.027928, 0.0331939, 0.0425355, 0.0602621, 0.0974152, 0.17556", \
          "0.0293743, 0.0311886, 0.0347365, 0.0413777, 0.0534431, 0.0741004, 0.11137, 0.189497", \
          "0.0358252, 0.0383426, 0.0431479, 0.0519537, 0.0672124, 0.0935196, 0.13748, 0.215721", \
          "0.0412999, 0.0448184, 0.0516319, 0.0639137, 0.0847097, 0.118411, 0.173976, 0.265182", \
          "0.0421009, 0.0471309, 0.0567683, 0.0742243, 0.103583, 0.149796, 0.221175, 0.336465", \
          "0.0385838, 0.0445879, 0.0561049, 0.0769225, 0.111847, 0.166709, 0.249886, 0.379007", \
          "0.0303812, 0.0375711, 0.0513886, 0.0762244, 0.11792, 0.183176, 0.281079, 0.428382", \
          "0.0152001, 0.0237703, 0.0402679, 0.0700222, 0.119736, 0.197546, 0.313634, 0.484752", \
          "-0.0103707, -2.79266e-05, 0.0196473, 0.0551745, 0.114656, 0.207435, 0.345585, 0.54667" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0831491, 0.0922111, 0.111092, 0.150294, 0.231933, 0.402877, 0.762602, 1.5203", \
          "0.0827556, 0.0918832, 0.110875, 0.150231, 0.231912, 0.402901, 0.762605, 1.52032", \
          "0.0820142, 0.0912671, 0.110455, 0.150057, 0.2319, 0.402883, 0.762599, 1.52033", \
          "0.0803954, 0.0898648, 0.109457, 0.14959, 0.231804, 0.402891, 0.762553, 1.52039", \
          "0.081858, 0.0904074, 0.108586, 0.147741, 0.231434, 0.402905, 0.762594, 1.52038", \
          "0.0926504, 0.10042, 0.116994, 0.152521, 0.230604, 0.402753, 0.762572, 1.52039", \
          "0.107302, 0.117229, 0.137128, 0.173562, 0.244767, 0.404276, 0.76262, 1.52041", \
          "0.131207, 0.14168, 0.163283, 0.205904, 0.286783, 0.434493, 0.767349, 1.52042", \
          "0.149513, 0.160426, 0.182736, 0.227532, 0.313417, 0.468523, 0.786185, 1.52026", \
          "0.171671, 0.183821, 0.208161, 0.254981, 0.346179, 0.514488, 0.824663, 1.52787", \
          "0.198629, 0.21224, 0.23896, 0.290442, 0.386469, 0.567004, 0.888941, 1.56075", \
          "0.23096, 0.246125, 0.276349, 0.333414, 0.437446, 0.629881, 0.978185, 1.6298" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.00940577, 0.0105753, 0.013044, 0.0182408, 0.0292324, 0.0523912, 0.101164, 0.204093", \
          "0.00942258, 0.0105742, 0.0130399, 0.0182453, 0.0292434, 0.0523681, 0.101219, 0.20412", \
          "0.0109113, 0.0118829, 0.0140279, 0.0187388, 0.0292534, 0.0523986, 0.101155, 0.204154", \
          "0.0139376, 0.0151369, 0.0175539, 0.0220428, 0.0314171, 0.0528129, 0.101195, 0.204168", \
          "0.0182569, 0.0196097, 0.0224523, 0.0280563, 0.0385221, 0.0579279, 0.102429, 0.204007", \
          "0.0261071, 0.0277352, 0.0309183, 0.0370448, 0.049256, 0.0718257, 0.112576, 0.206285", \
          "0.0390104, 0.0411302, 0.0452788, 0.0528253, 0.0666545, 0.0924132, 0.139511, 0.224955", \
          "0.0596557, 0.0625493, 0.0681401, 0.0783748, 0.0959711, 0.125825, 0.179381, 0.276588", \
          "0.0741417, 0.0775484, 0.0842136, 0.0961741, 0.116576, 0.150222, 0.20716, 0.312359", \
          "0.0924754, 0.0964829, 0.10436, 0.118503, 0.14253, 0.181107, 0.243839, 0.354927", \
          "0.115704, 0.120646, 0.129918, 0.146627, 0.174854, 0.219789, 0.29061, 0.408378", \
          "0.14541, 0.151135, 0.162311, 0.182089, 0.215389, 0.268008, 0.349524, 0.479061" \
          );
        }
      }
    }
  }
}
