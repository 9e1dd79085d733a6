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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
    index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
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
      capacitance : 0.00508732;
      rise_capacitance : 0.00472258;
      fall_capacitance : 0.00508732;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00524023;
      rise_capacitance : 0.00524023;
      fall_capacitance : 0.00495063;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0128625, 0.0152459, 0.020778, 0.0339153, 0.066072, 0.145834, 0.344659, 0.840723", \
          "0.014697, 0.0170787, 0.0226833, 0.0359405, 0.0681899, 0.147983, 0.346984, 0.842736", \
          "0.0187383, 0.0210389, 0.0266282, 0.03999, 0.0723934, 0.152358, 0.351188, 0.84725", \
          "0.025411, 0.0286476, 0.034912, 0.0482241, 0.0807705, 0.160765, 0.359756, 0.855095", \
          "0.0336155, 0.0384827, 0.048116, 0.0650789, 0.0976316, 0.177734, 0.376875, 0.873075", \
          "0.0435017, 0.0506643, 0.0650359, 0.0906236, 0.131716, 0.211794, 0.411091, 0.906991", \
          "0.0546836, 0.0648825, 0.0857034, 0.123706, 0.185616, 0.280324, 0.479308, 0.975155", \
          "0.0657871, 0.0800463, 0.109487, 0.164182, 0.256182, 0.398062, 0.616591, 1.11219", \
          "0.0732968, 0.0928532, 0.133704, 0.210662, 0.343373, 0.554947, 0.871494, 1.38533", \
          "0.0692567, 0.0956888, 0.151292, 0.25784, 0.445004, 0.751973, 1.22609, 1.92384" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0195678, 0.0230947, 0.0313956, 0.0512762, 0.100031, 0.221081, 0.522979, 1.27543", \
          "0.0207345, 0.0243061, 0.0327789, 0.0528486, 0.101756, 0.222972, 0.524836, 1.27701", \
          "0.0239796, 0.0275031, 0.0359948, 0.0562533, 0.105383, 0.22668, 0.528709, 1.28136", \
          "0.0312675, 0.0349012, 0.0432139, 0.0634867, 0.112852, 0.234413, 0.53644, 1.28884", \
          "0.04127, 0.0466848, 0.0577632, 0.0787438, 0.128095, 0.249824, 0.552071, 1.30461", \
          "0.0546689, 0.0624038, 0.0782843, 0.107545, 0.159341, 0.28097, 0.583291, 1.33619", \
          "0.0726374, 0.0834215, 0.105858, 0.147792, 0.218997, 0.344035, 0.645843, 1.39869", \
          "0.0971169, 0.111938, 0.142925, 0.201807, 0.303873, 0.468747, 0.772508, 1.52403", \
          "0.131282, 0.151346, 0.193623, 0.274689, 0.418164, 0.65461, 1.02793, 1.77697", \
          "0.18022, 0.207151, 0.264085, 0.37443, 0.572158, 0.90614, 1.44067, 2.28648" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.00956174, 0.0125332, 0.0200008, 0.0386192, 0.0850811, 0.200874, 0.489396, 1.21015", \
          "0.00954735, 0.0125498, 0.0199855, 0.0386253, 0.0850908, 0.200802, 0.489761, 1.21044", \
          "0.0102411, 0.0127721, 0.0200143, 0.0386325, 0.0850807, 0.200856, 0.489585, 1.20991", \
          "0.0154412, 0.0170061, 0.0222698, 0.0387501, 0.0850967, 0.200785, 0.489391, 1.20956", \
          "0.0238029, 0.0265514, 0.0323189, 0.0447499, 0.0856209, 0.200792, 0.48944, 1.21002", \
          "0.0367089, 0.0409397, 0.0494441, 0.0647048, 0.0966278, 0.200928, 0.489828, 1.21014", \
          "0.0564336, 0.0628333, 0.0756571, 0.0984778, 0.135989, 0.219472, 0.489507, 1.20982", \
          "0.0877647, 0.0969444, 0.115951, 0.150242, 0.20603, 0.292503, 0.514682, 1.21017", \
          "0.138862, 0.152017, 0.179155, 0.229354, 0.313051, 0.441252, 0.64362, 1.23514", \
          "0.226352, 0.244229, 0.282294, 0.354115, 0.476598, 0.669192, 0.955244, 1.44884" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0136405, 0.0178427, 0.0282986, 0.0543086, 0.119141, 0.280843, 0.68397, 1.69017", \
          "0.0136396, 0.017842, 0.0282838, 0.0543056, 0.119139, 0.280742, 0.683978, 1.69033", \
          "0.0136257, 0.017824, 0.0282821, 0.0543234, 0.119174, 0.280913, 0.683805, 1.68979", \
          "0.0167151, 0.0198661, 0.0288291, 0.0543286, 0.119121, 0.280829, 0.684352, 1.6902", \
          "0.0251217, 0.0286998, 0.0359735, 0.0568123, 0.119126, 0.280705, 0.684119, 1.69039", \
          "0.0376728, 0.0426842, 0.0530076, 0.0723351, 0.124136, 0.280725, 0.683872, 1.68982", \
          "0.0569906, 0.064238, 0.0789984, 0.105903, 0.153372, 0.287382, 0.684345, 1.69041", \
          "0.0874253, 0.0976406, 0.118647, 0.157444, 0.222725, 0.338773, 0.690054, 1.69036", \
          "0.13751, 0.151721, 0.181096, 0.236016, 0.33001, 0.481462, 0.773052, 1.69049", \
          "0.223958, 0.242926, 0.283575, 0.359955, 0.493063, 0.710372, 1.05462, 1.81283" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0162509, 0.0185281, 0.0239963, 0.0371778, 0.0694131, 0.149219, 0.347836, 0.842876", \
          "0.0181082, 0.020417, 0.0259402, 0.0391806, 0.0714604, 0.151289, 0.349905, 0.844987", \
          "0.0220909, 0.0244162, 0.0299839, 0.0433057, 0.0756736, 0.155534, 0.354187, 0.849247", \
          "0.030171, 0.0327911, 0.0383349, 0.051693, 0.0841312, 0.164057, 0.362753, 0.857851", \
          "0.0413761, 0.0452848, 0.0534453, 0.068695, 0.101159, 0.181176, 0.379895, 0.875031", \
          "0.0557425, 0.0615094, 0.073675, 0.0966308, 0.135428, 0.215446, 0.414149, 0.909415", \
          "0.0730509, 0.0813793, 0.0991742, 0.133354, 0.1917, 0.284165, 0.482769, 0.97789", \
          "0.092632, 0.104341, 0.129618, 0.17915, 0.265969, 0.403816, 0.620144, 1.11484", \
          "0.112283, 0.128446, 0.163608, 0.233384, 0.358823, 0.564385, 0.87673, 1.38896", \
          "0.126492, 0.148553, 0.19669, 0.293078, 0.469447, 0.767295, 1.2347, 1.92833" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0237293, 0.0271129, 0.0352302, 0.0549323, 0.103598, 0.224726, 0.526551, 1.27907", \
          "0.0254608, 0.0289085, 0.0371667, 0.0570426, 0.105822, 0.226935, 0.528746, 1.28124", \
          "0.029254, 0.0327115, 0.0410545, 0.0611229, 0.110072, 0.231313, 0.533258, 1.28586", \
          "0.0366485, 0.0400511, 0.0483621, 0.0685358, 0.117712, 0.23915, 0.541157, 1.29374", \
          "0.0480671, 0.0524964, 0.0622258, 0.0827561, 0.132153, 0.253819, 0.556011, 1.30875", \
          "0.0633431, 0.0696643, 0.0830024, 0.109191, 0.160712, 0.282717, 0.585059, 1.33793", \
          "0.082006, 0.09158, 0.111358, 0.148361, 0.214184, 0.34011, 0.643025, 1.39604", \
          "0.105424, 0.119412, 0.14841, 0.202403, 0.294775, 0.451257, 0.758626, 1.51234", \
          "0.140467, 0.159657, 0.199895, 0.276261, 0.408399, 0.624276, 0.987474, 1.74372", \
          "0.191961, 0.218161, 0.27349, 0.379561, 0.565691, 0.872264, 1.36366, 2.20501" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0130697, 0.0160809, 0.0235786, 0.042227, 0.0886676, 0.204324, 0.492515, 1.2115", \
          "0.0130584, 0.0160754, 0.0235816, 0.0422076, 0.088669, 0.204262, 0.49272, 1.21203", \
          "0.0131042, 0.0160472, 0.023581, 0.0422227, 0.0886475, 0.204277, 0.492796, 1.21149", \
          "0.0164959, 0.0187301, 0.0249109, 0.0422572, 0.0886372, 0.204222, 0.492649, 1.21157", \
          "0.0253592, 0.0279953, 0.0334749, 0.0471562, 0.0890686, 0.204286, 0.49252, 1.2115", \
          "0.0389955, 0.042908, 0.0510658, 0.0660603, 0.0993284, 0.204591, 0.492698, 1.21086", \
          "0.0597222, 0.0657883, 0.0780908, 0.100203, 0.137384, 0.221863, 0.492541, 1.21186", \
          "0.0910372, 0.100114, 0.11881, 0.152635, 0.207417, 0.293996, 0.517113, 1.21154", \
          "0.1396, 0.153041, 0.180626, 0.231323, 0.314769, 0.4424, 0.644195, 1.23712", \
          "0.218567, 0.238108, 0.27801, 0.351947, 0.476538, 0.669964, 0.95585, 1.45181" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 1.2566, 2.5074");
          index_2 ("0.001, 0.0024939, 0.00621953, 0.0155109, 0.0386825, 0.0964703, 0.240587, 0.6");
          values ( \
          "0.0136424, 0.0178371, 0.0282893, 0.0543224, 0.119199, 0.280768, 0.684086, 1.69006", \
          "0.0136422, 0.0178469, 0.0282793, 0.0543046, 0.119166, 0.280887, 0.684388, 1.6903", \
          "0.0136335, 0.0178399, 0.0282721, 0.0543014, 0.119189, 0.280882, 0.683721, 1.6899", \
          "0.0143387, 0.0181921, 0.0283205, 0.0542772, 0.119188, 0.280822, 0.683855, 1.69007", \
          "0.0195708, 0.023353, 0.0319132, 0.055368, 0.119158, 0.280717, 0.683778, 1.68986", \
          "0.029829, 0.0341822, 0.0439326, 0.065309, 0.122137, 0.280745, 0.684268, 1.69012", \
          "0.0491742, 0.054665, 0.0665195, 0.0908685, 0.142872, 0.285787, 0.68422, 1.69048", \
          "0.0827334, 0.0898745, 0.105364, 0.136354, 0.195984, 0.323375, 0.688651, 1.68964", \
          "0.133657, 0.144035, 0.166243, 0.209628, 0.287867, 0.431243, 0.751364, 1.69121", \
          "0.213882, 0.228178, 0.260034, 0.322691, 0.433751, 0.620806, 0.963112, 1.7849" \
          );
        }
      }
    }
  }
}
