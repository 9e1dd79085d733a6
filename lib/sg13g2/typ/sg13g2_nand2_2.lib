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
  lu_table_template (opal_delay_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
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
      capacitance : 0.00509425;
      rise_capacitance : 0.00472629;
      fall_capacitance : 0.00509425;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00525128;
      rise_capacitance : 0.00525128;
      fall_capacitance : 0.00495123;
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
        cell_rise (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0128625, 0.0145323, 0.0177371, 0.0239579, 0.0362464, 0.060872, 0.110909, 0.212578, 0.41908, 0.840723", \
          "0.014697, 0.0163537, 0.0196045, 0.0259059, 0.0382791, 0.0629953, 0.113091, 0.214647, 0.421699, 0.842736", \
          "0.0187383, 0.0203351, 0.0235364, 0.0298676, 0.042327, 0.0671861, 0.117338, 0.2191, 0.425934, 0.84725", \
          "0.025411, 0.0277122, 0.0317081, 0.0381165, 0.0505877, 0.075498, 0.12576, 0.227653, 0.434309, 0.855095", \
          "0.0336155, 0.0370773, 0.0430981, 0.0528193, 0.0674781, 0.0923982, 0.14266, 0.244555, 0.45172, 0.873075", \
          "0.0435017, 0.0485701, 0.057499, 0.0721203, 0.094334, 0.126196, 0.176739, 0.278664, 0.485716, 0.906991", \
          "0.0546836, 0.0619084, 0.0747467, 0.0961171, 0.129237, 0.177343, 0.244151, 0.347093, 0.554011, 0.975155", \
          "0.0657871, 0.07588, 0.0939189, 0.124309, 0.172308, 0.24371, 0.344303, 0.481646, 0.690879, 1.11219", \
          "0.0703736, 0.0821739, 0.103453, 0.13942, 0.196615, 0.282701, 0.405456, 0.573999, 0.804624, 1.22571", \
          "0.0732968, 0.0871129, 0.112088, 0.154456, 0.222261, 0.325243, 0.474224, 0.680811, 0.960125, 1.38533", \
          "0.0735073, 0.089535, 0.11874, 0.168433, 0.248526, 0.370977, 0.550308, 0.802466, 1.14511, 1.6126", \
          "0.0692567, 0.0878789, 0.121734, 0.179965, 0.274017, 0.418989, 0.633381, 0.939174, 1.35898, 1.92384" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0195678, 0.0220403, 0.0268408, 0.036192, 0.0547826, 0.0921453, 0.168054, 0.322299, 0.63637, 1.27543", \
          "0.0207345, 0.0232259, 0.0281149, 0.0376263, 0.0563702, 0.0939071, 0.169868, 0.324222, 0.638122, 1.27701", \
          "0.0239796, 0.0264263, 0.0313004, 0.0408982, 0.0597891, 0.0975133, 0.173626, 0.328041, 0.642062, 1.28136", \
          "0.0312675, 0.0338797, 0.0385844, 0.0480916, 0.0670654, 0.104913, 0.181208, 0.335791, 0.649921, 1.28884", \
          "0.04127, 0.0451132, 0.0519392, 0.063328, 0.0822853, 0.120178, 0.196503, 0.351297, 0.665491, 1.30461", \
          "0.0546689, 0.0601518, 0.0699151, 0.0862296, 0.111898, 0.151465, 0.227712, 0.382302, 0.696711, 1.33619", \
          "0.0726374, 0.0802437, 0.0939831, 0.117211, 0.154057, 0.209221, 0.291041, 0.445336, 0.759382, 1.39869", \
          "0.0971169, 0.107587, 0.126472, 0.158754, 0.210708, 0.289818, 0.405057, 0.57264, 0.885465, 1.52403", \
          "0.112774, 0.124919, 0.146992, 0.184822, 0.246012, 0.340121, 0.478188, 0.67583, 0.991063, 1.6288", \
          "0.131282, 0.145471, 0.171187, 0.215317, 0.287075, 0.398205, 0.563246, 0.799976, 1.14057, 1.77697", \
          "0.153425, 0.169864, 0.199769, 0.2512, 0.335103, 0.465735, 0.661751, 0.945356, 1.34708, 1.98777", \
          "0.18022, 0.199156, 0.233765, 0.293495, 0.391391, 0.544514, 0.775867, 1.11445, 1.59534, 2.28648" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.00956174, 0.0116355, 0.0158532, 0.0244424, 0.0419713, 0.0774989, 0.150161, 0.297845, 0.597849, 1.21015", \
          "0.00954735, 0.0116338, 0.0158588, 0.0244541, 0.0419701, 0.0775922, 0.150143, 0.297593, 0.598245, 1.21044", \
          "0.0102411, 0.0119626, 0.0158218, 0.0244485, 0.0419411, 0.0775484, 0.150153, 0.297816, 0.598344, 1.20991", \
          "0.0154412, 0.0164659, 0.0191896, 0.025926, 0.0419877, 0.0774986, 0.150068, 0.297806, 0.59783, 1.20956", \
          "0.0238029, 0.0257355, 0.0292946, 0.0349768, 0.0472642, 0.0784429, 0.149911, 0.297459, 0.598088, 1.21002", \
          "0.0367089, 0.0397244, 0.0449925, 0.053645, 0.06698, 0.0911721, 0.15283, 0.297653, 0.597808, 1.21014", \
          "0.0564336, 0.0610257, 0.0690005, 0.0819874, 0.101892, 0.130841, 0.179877, 0.304174, 0.597828, 1.20982", \
          "0.0877647, 0.0942968, 0.105943, 0.125328, 0.155198, 0.198565, 0.259286, 0.35927, 0.61098, 1.21017", \
          "0.10996, 0.117851, 0.131923, 0.155245, 0.191631, 0.244808, 0.318848, 0.422549, 0.647019, 1.21191", \
          "0.138862, 0.148184, 0.164833, 0.192894, 0.236731, 0.30167, 0.392514, 0.51747, 0.720201, 1.23514", \
          "0.176502, 0.187475, 0.207231, 0.240661, 0.293611, 0.3722, 0.483838, 0.636152, 0.847619, 1.30644", \
          "0.226352, 0.239134, 0.262289, 0.301678, 0.364961, 0.460004, 0.595842, 0.782951, 1.03632, 1.44884" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136405, 0.0165397, 0.0224586, 0.0345118, 0.0589261, 0.1087, 0.209991, 0.416225, 0.835785, 1.69017", \
          "0.0136396, 0.0165531, 0.0224734, 0.0345035, 0.0589578, 0.108707, 0.209951, 0.416065, 0.835917, 1.69033", \
          "0.0136257, 0.0165454, 0.0224707, 0.0345039, 0.0589658, 0.108719, 0.20985, 0.416103, 0.835863, 1.68979", \
          "0.0167151, 0.0188367, 0.0236833, 0.0345888, 0.0589634, 0.108706, 0.209983, 0.415882, 0.835716, 1.6902", \
          "0.0251217, 0.0276831, 0.0322745, 0.0404866, 0.0609255, 0.108689, 0.20989, 0.415891, 0.835833, 1.69039", \
          "0.0376728, 0.0412527, 0.0475155, 0.0582058, 0.0754543, 0.114735, 0.209964, 0.416098, 0.835873, 1.68982", \
          "0.0569906, 0.0621053, 0.0712516, 0.0863361, 0.109982, 0.146413, 0.224614, 0.416513, 0.835788, 1.69041", \
          "0.0874253, 0.0946784, 0.107553, 0.129226, 0.163205, 0.213847, 0.289499, 0.446904, 0.837001, 1.69036", \
          "0.10917, 0.117736, 0.133085, 0.158703, 0.199423, 0.260051, 0.348982, 0.49411, 0.85197, 1.68941", \
          "0.13751, 0.147582, 0.165575, 0.195921, 0.244247, 0.317064, 0.422455, 0.577113, 0.897653, 1.69049", \
          "0.174603, 0.186382, 0.207476, 0.243244, 0.300339, 0.38733, 0.513956, 0.695641, 0.990987, 1.7203", \
          "0.223958, 0.237535, 0.262132, 0.304158, 0.371547, 0.474667, 0.626545, 0.843111, 1.1577, 1.81283" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0162509, 0.0178356, 0.0209751, 0.0271751, 0.0394965, 0.0642374, 0.114275, 0.215866, 0.422448, 0.842876", \
          "0.0181082, 0.0197154, 0.0228896, 0.029139, 0.0415131, 0.066282, 0.116341, 0.21793, 0.424543, 0.844987", \
          "0.0220909, 0.0237124, 0.0269132, 0.0332077, 0.045644, 0.0704812, 0.120572, 0.222201, 0.428819, 0.849247", \
          "0.030171, 0.0320201, 0.0352744, 0.0415657, 0.0540344, 0.0789341, 0.129095, 0.230759, 0.437392, 0.857851", \
          "0.0413761, 0.0441443, 0.0491293, 0.0575936, 0.071049, 0.0959633, 0.146158, 0.247878, 0.454532, 0.875031", \
          "0.0557425, 0.0598058, 0.0672159, 0.0798965, 0.100061, 0.130149, 0.18045, 0.282137, 0.488787, 0.909415", \
          "0.0730509, 0.0789185, 0.0896695, 0.108362, 0.1385, 0.183768, 0.248378, 0.350825, 0.557348, 0.97789", \
          "0.092632, 0.100851, 0.116111, 0.142813, 0.186697, 0.254079, 0.351239, 0.486014, 0.694707, 1.11484", \
          "0.102645, 0.112348, 0.130348, 0.162013, 0.214361, 0.29562, 0.41434, 0.579679, 0.808499, 1.22835", \
          "0.112283, 0.123634, 0.144792, 0.1821, 0.244145, 0.34139, 0.485439, 0.688066, 0.964514, 1.38896", \
          "0.120615, 0.133898, 0.158637, 0.202431, 0.275681, 0.391243, 0.564553, 0.811889, 1.15092, 1.61618", \
          "0.126492, 0.141962, 0.170834, 0.22208, 0.308065, 0.444719, 0.651607, 0.951251, 1.36669, 1.92833" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0237293, 0.0260907, 0.0307512, 0.0399762, 0.0584565, 0.0957842, 0.171594, 0.325959, 0.639938, 1.27907", \
          "0.0254608, 0.0278647, 0.0325983, 0.0419475, 0.0605509, 0.0979563, 0.173895, 0.328225, 0.642177, 1.28124", \
          "0.029254, 0.0316675, 0.0364416, 0.0458987, 0.0646441, 0.102233, 0.178239, 0.332626, 0.646547, 1.28586", \
          "0.0366485, 0.0390149, 0.0437538, 0.0532226, 0.072085, 0.109846, 0.185963, 0.340483, 0.654618, 1.29374", \
          "0.0480671, 0.051181, 0.056985, 0.0674224, 0.0863237, 0.12424, 0.200594, 0.35526, 0.669485, 1.30875", \
          "0.0633431, 0.0678109, 0.0759065, 0.089912, 0.113307, 0.152717, 0.229369, 0.384135, 0.6985, 1.33793", \
          "0.082006, 0.0887864, 0.100913, 0.121379, 0.153942, 0.204823, 0.286677, 0.441899, 0.756672, 1.39604", \
          "0.105424, 0.11531, 0.133071, 0.163065, 0.210484, 0.282022, 0.389095, 0.557039, 0.872112, 1.51234", \
          "0.121059, 0.132663, 0.153614, 0.189229, 0.245999, 0.331789, 0.457999, 0.648156, 0.967857, 1.60825", \
          "0.140467, 0.154015, 0.178557, 0.220477, 0.287781, 0.390223, 0.54037, 0.760731, 1.10285, 1.74372", \
          "0.16389, 0.179731, 0.208489, 0.257744, 0.337214, 0.458968, 0.638358, 0.897768, 1.28526, 1.93471", \
          "0.191961, 0.210442, 0.244082, 0.301929, 0.395631, 0.539976, 0.753644, 1.06217, 1.51071, 2.20501" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0130697, 0.0151591, 0.0194038, 0.0280322, 0.0455276, 0.0811489, 0.153656, 0.30097, 0.60103, 1.2115", \
          "0.0130584, 0.0151574, 0.0194015, 0.0280263, 0.0455121, 0.0811758, 0.153624, 0.301043, 0.600985, 1.21203", \
          "0.0131042, 0.0151165, 0.0194009, 0.0280363, 0.0455192, 0.0811492, 0.153656, 0.301087, 0.601115, 1.21149", \
          "0.0164959, 0.018017, 0.02138, 0.0288651, 0.0455773, 0.0811852, 0.153629, 0.301087, 0.601083, 1.21157", \
          "0.0253592, 0.0272317, 0.03064, 0.0364324, 0.0498512, 0.0818838, 0.153659, 0.301081, 0.600796, 1.2115", \
          "0.0389955, 0.0417671, 0.0467955, 0.0551118, 0.0683575, 0.0933384, 0.156134, 0.300967, 0.600762, 1.21086", \
          "0.0597222, 0.0640132, 0.071621, 0.0841852, 0.103582, 0.132302, 0.181885, 0.307202, 0.600783, 1.21186", \
          "0.0910372, 0.0974819, 0.108913, 0.128068, 0.157547, 0.200219, 0.260612, 0.360793, 0.614052, 1.21154", \
          "0.112534, 0.120362, 0.134405, 0.157663, 0.193963, 0.246731, 0.319841, 0.42424, 0.649509, 1.21381", \
          "0.1396, 0.148989, 0.166065, 0.194455, 0.238756, 0.303642, 0.394232, 0.518808, 0.72228, 1.23712", \
          "0.17404, 0.185379, 0.205897, 0.240319, 0.294077, 0.373558, 0.485181, 0.636991, 0.848022, 1.3085", \
          "0.218567, 0.232326, 0.256806, 0.298047, 0.362962, 0.459678, 0.596625, 0.783832, 1.0367, 1.45181" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136424, 0.016539, 0.0224701, 0.0344969, 0.0589319, 0.108738, 0.209977, 0.416023, 0.835775, 1.69006", \
          "0.0136422, 0.0165629, 0.022469, 0.0345074, 0.0589468, 0.108737, 0.209916, 0.415981, 0.835865, 1.6903", \
          "0.0136335, 0.0165416, 0.0224665, 0.0344939, 0.0589662, 0.1087, 0.209874, 0.415837, 0.83591, 1.6899", \
          "0.0143387, 0.0170067, 0.0225689, 0.0344776, 0.058967, 0.108661, 0.210019, 0.415955, 0.8355, 1.69007", \
          "0.0195708, 0.0222055, 0.0270861, 0.0372656, 0.0597839, 0.108723, 0.209863, 0.415842, 0.835525, 1.68986", \
          "0.029829, 0.0329161, 0.0386633, 0.0493289, 0.0690111, 0.112582, 0.209951, 0.416168, 0.835942, 1.69012", \
          "0.0491742, 0.05305, 0.0601267, 0.0728551, 0.0949621, 0.134805, 0.220261, 0.416155, 0.835746, 1.69048", \
          "0.0827334, 0.0876858, 0.0970199, 0.113474, 0.141081, 0.187126, 0.267883, 0.438942, 0.836864, 1.68964", \
          "0.105709, 0.111796, 0.12279, 0.1423, 0.174637, 0.226611, 0.3128, 0.473993, 0.848763, 1.6889", \
          "0.133657, 0.140869, 0.154302, 0.177709, 0.216309, 0.276695, 0.372328, 0.537497, 0.883524, 1.69121", \
          "0.168912, 0.17746, 0.193352, 0.221609, 0.268056, 0.339889, 0.449747, 0.62672, 0.954158, 1.7163", \
          "0.213882, 0.224104, 0.242993, 0.276712, 0.33212, 0.41819, 0.547112, 0.745057, 1.08028, 1.7849" \
          );
        }
      }
    }
  }
}
