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
      capacitance : 0.00470261;
      rise_capacitance : 0.00470261;
      fall_capacitance : 0.0040759;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00501756;
      rise_capacitance : 0.00501756;
      fall_capacitance : 0.0038797;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00541114;
      rise_capacitance : 0.00541114;
      fall_capacitance : 0.00377242;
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
          "0.109555, 0.116528, 0.130994, 0.160866, 0.222598, 0.350841, 0.619035, 1.18218", \
          "0.110552, 0.117597, 0.132207, 0.162339, 0.224435, 0.353037, 0.621497, 1.18481", \
          "0.113669, 0.12071, 0.13535, 0.165639, 0.228083, 0.357161, 0.626052, 1.18966", \
          "0.120563, 0.127536, 0.142077, 0.172301, 0.23487, 0.364397, 0.633866, 1.19795", \
          "0.133528, 0.140431, 0.154839, 0.184838, 0.247209, 0.376856, 0.646843, 1.21158", \
          "0.155318, 0.162649, 0.177455, 0.207506, 0.269573, 0.39893, 0.66905, 1.2344", \
          "0.187105, 0.195021, 0.211271, 0.244136, 0.309506, 0.438875, 0.708724, 1.27432", \
          "0.237532, 0.246291, 0.264086, 0.299822, 0.370751, 0.509482, 0.781248, 1.34674", \
          "0.272276, 0.281747, 0.301025, 0.339079, 0.413264, 0.558117, 0.83796, 1.40346", \
          "0.314618, 0.325372, 0.346739, 0.388173, 0.467306, 0.618787, 0.91093, 1.48088", \
          "0.365403, 0.377858, 0.402444, 0.449206, 0.535623, 0.695644, 1.00124, 1.58681", \
          "0.426574, 0.441214, 0.469978, 0.523945, 0.621035, 0.794331, 1.11446, 1.7258" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0156991, 0.0168938, 0.0193589, 0.0243549, 0.0343132, 0.0539861, 0.093167, 0.172939", \
          "0.0181201, 0.0192781, 0.02168, 0.0265927, 0.0364643, 0.056066, 0.0952108, 0.174976", \
          "0.0228606, 0.0240145, 0.0262608, 0.0309627, 0.0406237, 0.0600745, 0.0991485, 0.178897", \
          "0.0294197, 0.0308572, 0.0337004, 0.0390848, 0.0487593, 0.0678168, 0.106717, 0.186426", \
          "0.0380814, 0.0397736, 0.0431697, 0.0497535, 0.0618484, 0.0828189, 0.121255, 0.200819", \
          "0.0502679, 0.0523033, 0.05635, 0.0640802, 0.0784278, 0.10446, 0.148876, 0.228275", \
          "0.0652125, 0.0678911, 0.073168, 0.0831867, 0.101182, 0.132355, 0.187284, 0.28006", \
          "0.0805978, 0.0842171, 0.0913739, 0.104948, 0.129233, 0.170209, 0.237336, 0.352046", \
          "0.0868733, 0.0911056, 0.099476, 0.115394, 0.143897, 0.191847, 0.269045, 0.395244", \
          "0.09062, 0.0955762, 0.105396, 0.12412, 0.157697, 0.214169, 0.304272, 0.445986", \
          "0.0899707, 0.0957599, 0.107318, 0.129393, 0.169073, 0.235816, 0.341853, 0.50539", \
          "0.0821126, 0.088938, 0.102545, 0.128543, 0.175493, 0.254575, 0.380042, 0.571352" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0849623, 0.0936613, 0.112021, 0.150698, 0.231991, 0.4029, 0.762589, 1.52038", \
          "0.0850117, 0.0937043, 0.112049, 0.150702, 0.231977, 0.402895, 0.762574, 1.52033", \
          "0.0850885, 0.0937754, 0.112097, 0.150719, 0.23199, 0.402905, 0.762551, 1.52032", \
          "0.0851969, 0.0938548, 0.112151, 0.150745, 0.231996, 0.402892, 0.762597, 1.52039", \
          "0.0858326, 0.0943679, 0.11246, 0.150862, 0.23201, 0.402905, 0.76255, 1.52029", \
          "0.0910926, 0.0991865, 0.11644, 0.153339, 0.232546, 0.402901, 0.762576, 1.52029", \
          "0.101374, 0.109871, 0.127684, 0.163858, 0.240376, 0.405646, 0.762598, 1.52041", \
          "0.115943, 0.124543, 0.142825, 0.181164, 0.260631, 0.421906, 0.76885, 1.5204", \
          "0.128734, 0.137217, 0.155206, 0.193568, 0.274135, 0.438903, 0.780328, 1.522", \
          "0.147623, 0.156128, 0.173909, 0.211508, 0.29198, 0.459666, 0.800477, 1.5315", \
          "0.17386, 0.182453, 0.200502, 0.238245, 0.317281, 0.485772, 0.8325, 1.5527", \
          "0.209136, 0.218096, 0.236775, 0.275359, 0.354785, 0.52108, 0.872742, 1.59027" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0154321, 0.0169035, 0.0199546, 0.0260276, 0.0380898, 0.0620182, 0.110948, 0.213447", \
          "0.0153294, 0.0167345, 0.0196395, 0.0257426, 0.0378415, 0.061848, 0.110865, 0.213439", \
          "0.0168018, 0.0180064, 0.0205772, 0.0259868, 0.0374967, 0.0615792, 0.110703, 0.213252", \
          "0.0208266, 0.0220919, 0.0245603, 0.0292096, 0.0394003, 0.0616601, 0.110554, 0.213233", \
          "0.0258615, 0.0273539, 0.0303889, 0.0361728, 0.046758, 0.066717, 0.111736, 0.213262", \
          "0.0337743, 0.0353556, 0.0386004, 0.0451769, 0.0578558, 0.0809585, 0.122505, 0.216161", \
          "0.0472739, 0.0492641, 0.0531954, 0.0605257, 0.0741747, 0.100765, 0.149701, 0.237134", \
          "0.0684704, 0.0711424, 0.0763375, 0.0859715, 0.102949, 0.132614, 0.187683, 0.289605", \
          "0.0831059, 0.0862329, 0.092368, 0.103574, 0.123318, 0.15645, 0.213991, 0.323628", \
          "0.101344, 0.104977, 0.112277, 0.125622, 0.148702, 0.186907, 0.249822, 0.364191", \
          "0.123965, 0.12848, 0.137166, 0.153051, 0.18048, 0.224992, 0.29575, 0.415084", \
          "0.152273, 0.157715, 0.168007, 0.187134, 0.219797, 0.272265, 0.353841, 0.484178" \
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
          "0.100361, 0.107253, 0.121572, 0.151179, 0.212497, 0.340209, 0.607816, 1.17039", \
          "0.100739, 0.107699, 0.122162, 0.152044, 0.213744, 0.341831, 0.609711, 1.17245", \
          "0.103101, 0.110063, 0.124551, 0.154584, 0.216635, 0.345211, 0.61353, 1.17656", \
          "0.109492, 0.116374, 0.130759, 0.160709, 0.22288, 0.351894, 0.620786, 1.18429", \
          "0.122573, 0.129402, 0.143666, 0.173387, 0.235334, 0.364437, 0.63382, 1.19795", \
          "0.144656, 0.152348, 0.167884, 0.198052, 0.259762, 0.388578, 0.658053, 1.22275", \
          "0.17725, 0.185866, 0.203401, 0.238276, 0.305911, 0.435171, 0.704494, 1.26947", \
          "0.229023, 0.239087, 0.259327, 0.299353, 0.376359, 0.52065, 0.793014, 1.35818", \
          "0.26404, 0.275492, 0.29832, 0.341964, 0.424735, 0.579288, 0.863339, 1.42891", \
          "0.306475, 0.319742, 0.345855, 0.395197, 0.485294, 0.651495, 0.955128, 1.52608", \
          "0.358247, 0.373558, 0.40373, 0.460454, 0.561823, 0.741056, 1.06713, 1.65918", \
          "0.422972, 0.440667, 0.475442, 0.540509, 0.656169, 0.85398, 1.20467, 1.83639" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0169812, 0.0180817, 0.0203289, 0.0248561, 0.0339146, 0.0522113, 0.089839, 0.168332", \
          "0.0192422, 0.0203227, 0.0225424, 0.0270402, 0.0360822, 0.0543743, 0.0920048, 0.1705", \
          "0.0236655, 0.0247025, 0.0268227, 0.0312127, 0.0401799, 0.0584525, 0.0960816, 0.174578", \
          "0.0297519, 0.0310855, 0.0337397, 0.0388099, 0.0480314, 0.0661719, 0.103781, 0.18227", \
          "0.0374496, 0.0390469, 0.042271, 0.0485561, 0.060217, 0.0807878, 0.118361, 0.196801", \
          "0.0477011, 0.0497316, 0.0537367, 0.0614035, 0.0754954, 0.101191, 0.145529, 0.224325", \
          "0.0591856, 0.0619507, 0.0674093, 0.0777094, 0.0961063, 0.127551, 0.182494, 0.275704", \
          "0.069012, 0.0728438, 0.0804624, 0.0948327, 0.120267, 0.162618, 0.230904, 0.346143", \
          "0.0714941, 0.0760442, 0.0850521, 0.102061, 0.132223, 0.182171, 0.261243, 0.388533", \
          "0.0705902, 0.0759942, 0.0866842, 0.106887, 0.142672, 0.201875, 0.294635, 0.438331", \
          "0.0642304, 0.0706426, 0.0833442, 0.107347, 0.149954, 0.220304, 0.329964, 0.496401", \
          "0.0492638, 0.0569491, 0.0720747, 0.100642, 0.151343, 0.235068, 0.36527, 0.560481" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0848883, 0.0936194, 0.112005, 0.150684, 0.231988, 0.402901, 0.762576, 1.52032", \
          "0.0849324, 0.0936508, 0.112022, 0.150677, 0.23199, 0.402904, 0.762601, 1.52038", \
          "0.0849784, 0.0936877, 0.112047, 0.150682, 0.231992, 0.402906, 0.762553, 1.52035", \
          "0.0850847, 0.09376, 0.112102, 0.150716, 0.231994, 0.402881, 0.762579, 1.52031", \
          "0.0862192, 0.0946653, 0.11264, 0.150934, 0.232028, 0.402907, 0.762546, 1.52028", \
          "0.0948945, 0.10276, 0.119571, 0.155619, 0.233269, 0.402936, 0.762571, 1.52039", \
          "0.108772, 0.117666, 0.135988, 0.171803, 0.245599, 0.407458, 0.762618, 1.5203", \
          "0.129614, 0.138694, 0.157698, 0.196902, 0.276195, 0.431785, 0.771327, 1.52037", \
          "0.147231, 0.156296, 0.175263, 0.214863, 0.296037, 0.457232, 0.787726, 1.52182", \
          "0.171576, 0.180968, 0.19997, 0.239618, 0.321936, 0.488319, 0.817259, 1.53387", \
          "0.20213, 0.212131, 0.232684, 0.273789, 0.35653, 0.52674, 0.864894, 1.5631", \
          "0.239749, 0.250632, 0.273184, 0.31734, 0.403363, 0.575955, 0.924665, 1.61708" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.013959, 0.0151919, 0.017754, 0.0230468, 0.0340021, 0.0570689, 0.105708, 0.208479", \
          "0.0136956, 0.0149349, 0.0175408, 0.0228949, 0.0339404, 0.0570144, 0.105754, 0.208521", \
          "0.0147055, 0.0157955, 0.0181119, 0.023058, 0.0338101, 0.057001, 0.105694, 0.208533", \
          "0.0180932, 0.0192876, 0.0216295, 0.0260671, 0.0357666, 0.057396, 0.105752, 0.208511", \
          "0.0221815, 0.0236247, 0.0265487, 0.0322747, 0.042946, 0.062722, 0.10734, 0.208566", \
          "0.0294152, 0.0310227, 0.0342063, 0.0406173, 0.0533323, 0.0767343, 0.118596, 0.21192", \
          "0.0421736, 0.0441715, 0.0481591, 0.055732, 0.0695271, 0.0961735, 0.145707, 0.233394", \
          "0.062613, 0.0653497, 0.0707508, 0.0808206, 0.0983819, 0.128411, 0.183697, 0.286012", \
          "0.0767429, 0.0800697, 0.086518, 0.098281, 0.11877, 0.152465, 0.210116, 0.319799", \
          "0.0945083, 0.0985332, 0.106143, 0.120206, 0.144121, 0.182981, 0.246295, 0.360468", \
          "0.116688, 0.121541, 0.130697, 0.147501, 0.175911, 0.221213, 0.292823, 0.411654", \
          "0.144597, 0.15051, 0.161512, 0.181577, 0.21541, 0.268936, 0.351198, 0.481543" \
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
          "0.0664981, 0.073407, 0.0877437, 0.117351, 0.178506, 0.305849, 0.572909, 1.13487", \
          "0.0662991, 0.073274, 0.087786, 0.117752, 0.17942, 0.307262, 0.574673, 1.13687", \
          "0.0679804, 0.0748937, 0.0893925, 0.119535, 0.181669, 0.310141, 0.578114, 1.14067", \
          "0.07396, 0.0806629, 0.0948846, 0.124841, 0.187097, 0.316107, 0.584773, 1.14788", \
          "0.0888795, 0.0949672, 0.10837, 0.137621, 0.199488, 0.328554, 0.597784, 1.16162", \
          "0.11306, 0.120763, 0.136144, 0.165515, 0.225818, 0.354271, 0.6235, 1.18794", \
          "0.146603, 0.155934, 0.174789, 0.21144, 0.278985, 0.405979, 0.674321, 1.2387", \
          "0.198271, 0.2095, 0.231695, 0.275177, 0.357969, 0.505549, 0.773655, 1.33669", \
          "0.233163, 0.245856, 0.270879, 0.318643, 0.408617, 0.57218, 0.854103, 1.41582", \
          "0.275854, 0.290276, 0.318795, 0.372641, 0.470666, 0.650173, 0.962395, 1.52557", \
          "0.328951, 0.345305, 0.37754, 0.438705, 0.548673, 0.743543, 1.08928, 1.67772", \
          "0.395672, 0.414138, 0.450622, 0.51974, 0.644159, 0.858571, 1.23769, 1.88545" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0138544, 0.014799, 0.0167538, 0.0208068, 0.0292288, 0.0468633, 0.0839279, 0.162017", \
          "0.0159494, 0.0169033, 0.0188927, 0.0229782, 0.0314463, 0.0491068, 0.0861927, 0.164335", \
          "0.0194568, 0.0206116, 0.0228679, 0.027068, 0.0355746, 0.0532774, 0.0903954, 0.168551", \
          "0.0237112, 0.0251629, 0.0280384, 0.0334873, 0.043248, 0.0610678, 0.0982058, 0.176382", \
          "0.0293743, 0.0311886, 0.0347344, 0.0414116, 0.0537363, 0.0752201, 0.112888, 0.191024", \
          "0.0358252, 0.0383426, 0.0431479, 0.0519537, 0.0672119, 0.0938811, 0.139481, 0.218577", \
          "0.0412999, 0.0448184, 0.0516319, 0.0639137, 0.0847097, 0.118411, 0.17467, 0.269401", \
          "0.0421009, 0.0471309, 0.0567683, 0.0742243, 0.103583, 0.149796, 0.221175, 0.33801", \
          "0.0385722, 0.0445899, 0.0561049, 0.0769225, 0.111847, 0.166709, 0.249886, 0.379429", \
          "0.0303897, 0.0375906, 0.0513531, 0.0762244, 0.11792, 0.183176, 0.281079, 0.428382", \
          "0.0151889, 0.0237527, 0.0402794, 0.0700378, 0.119736, 0.197546, 0.313634, 0.484752", \
          "-0.01032, -3.05613e-05, 0.0196335, 0.0551787, 0.114667, 0.207435, 0.345585, 0.54667" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0831437, 0.0922025, 0.111084, 0.150306, 0.231933, 0.402875, 0.762596, 1.52038", \
          "0.0827302, 0.0918689, 0.110867, 0.150212, 0.231914, 0.402904, 0.762605, 1.5203", \
          "0.0819202, 0.0911964, 0.110414, 0.150024, 0.231891, 0.402904, 0.762548, 1.52031", \
          "0.0800522, 0.0895468, 0.109219, 0.149467, 0.231807, 0.402877, 0.762602, 1.52039", \
          "0.0830763, 0.0914882, 0.109407, 0.147898, 0.231235, 0.402893, 0.762608, 1.52039", \
          "0.0955528, 0.103198, 0.119666, 0.154842, 0.231738, 0.402561, 0.762575, 1.52038", \
          "0.107775, 0.11795, 0.138433, 0.17852, 0.24961, 0.406959, 0.762512, 1.52037", \
          "0.131136, 0.141718, 0.163706, 0.2076, 0.291821, 0.443887, 0.77241, 1.52043", \
          "0.149543, 0.160404, 0.182724, 0.228313, 0.317305, 0.481102, 0.796977, 1.52084", \
          "0.171669, 0.183799, 0.208212, 0.255067, 0.34843, 0.524329, 0.842193, 1.53672", \
          "0.198683, 0.212259, 0.238922, 0.290446, 0.387173, 0.574045, 0.912728, 1.58024", \
          "0.230972, 0.246086, 0.276379, 0.333401, 0.437465, 0.63379, 0.998692, 1.66251" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.00940581, 0.0105741, 0.0130356, 0.0182428, 0.0292339, 0.0523927, 0.101212, 0.204134", \
          "0.00955125, 0.0106553, 0.0130383, 0.0182424, 0.0292252, 0.0523743, 0.101213, 0.204137", \
          "0.0113457, 0.0123112, 0.014415, 0.0190555, 0.0294, 0.0523978, 0.101224, 0.20414", \
          "0.0141111, 0.01538, 0.0179402, 0.0228484, 0.032144, 0.0532748, 0.101198, 0.20404", \
          "0.0182551, 0.0196207, 0.0225297, 0.0283489, 0.0394622, 0.0594078, 0.103275, 0.204059", \
          "0.0261071, 0.0277352, 0.0309183, 0.0370485, 0.0495229, 0.0733642, 0.115408, 0.207919", \
          "0.0390104, 0.0411302, 0.0452788, 0.0528253, 0.0666545, 0.0927878, 0.142457, 0.230292", \
          "0.0596557, 0.0625493, 0.0681401, 0.0783748, 0.0959711, 0.125825, 0.180117, 0.282927", \
          "0.0741581, 0.0775595, 0.0842136, 0.0961741, 0.116576, 0.150222, 0.207237, 0.316506", \
          "0.0925001, 0.0965315, 0.104377, 0.118503, 0.14253, 0.181107, 0.243839, 0.356827", \
          "0.115741, 0.120697, 0.129943, 0.146642, 0.174854, 0.219789, 0.29061, 0.408706", \
          "0.14541, 0.151147, 0.162331, 0.1821, 0.21542, 0.268008, 0.349524, 0.479061" \
          );
        }
      }
    }
  }
}
