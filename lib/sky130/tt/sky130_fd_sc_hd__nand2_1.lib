/* sky130_fd_sc_hd__nand2_1 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__nand2_1_tt) {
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
  lu_table_template (opal_delay_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
    index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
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
  cell (sky130_fd_sc_hd__nand2_1) {
    area : 3.7536;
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
      capacitance : 0.00215517;
      rise_capacitance : 0.00215517;
      fall_capacitance : 0.00212135;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00235565;
      rise_capacitance : 0.00235565;
      fall_capacitance : 0.00211561;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0278261, 0.0321469, 0.0407332, 0.0579425, 0.0929373, 0.164791, 0.313055, 0.619365, 1.25235", \
          "0.0297128, 0.0341024, 0.0428285, 0.0602164, 0.0953816, 0.167357, 0.315693, 0.622, 1.25504", \
          "0.0337311, 0.0381078, 0.0469086, 0.0644844, 0.0998643, 0.172, 0.320449, 0.626855, 1.25992", \
          "0.0421271, 0.0463989, 0.055119, 0.0727464, 0.108336, 0.180725, 0.329342, 0.635831, 1.269", \
          "0.054734, 0.0604665, 0.0709251, 0.0889937, 0.124596, 0.197226, 0.346074, 0.652744, 1.28597", \
          "0.0729843, 0.0802421, 0.0937499, 0.117363, 0.156046, 0.228667, 0.377734, 0.684595, 1.31799", \
          "0.100821, 0.110215, 0.127245, 0.157388, 0.208205, 0.288774, 0.437761, 0.74484, 1.37841", \
          "0.142025, 0.154874, 0.178005, 0.217134, 0.281773, 0.38749, 0.551887, 0.85879, 1.49244", \
          "0.169629, 0.184758, 0.211832, 0.257473, 0.330999, 0.450737, 0.639113, 0.949605, 1.58317", \
          "0.203626, 0.22133, 0.25316, 0.306663, 0.39198, 0.526697, 0.742172, 1.07467, 1.70784", \
          "0.246023, 0.266596, 0.303716, 0.366502, 0.466228, 0.619803, 0.864066, 1.2429, 1.87948", \
          "0.299346, 0.323149, 0.366329, 0.439726, 0.556591, 0.73499, 1.01013, 1.44403, 2.11547" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0214595, 0.0244504, 0.030515, 0.0428624, 0.068179, 0.120353, 0.228084, 0.450753, 0.910955", \
          "0.0229748, 0.0260137, 0.032145, 0.0445744, 0.069951, 0.122161, 0.229924, 0.45259, 0.912829", \
          "0.0260987, 0.0291719, 0.0353759, 0.047904, 0.0733681, 0.125638, 0.233444, 0.456143, 0.916338", \
          "0.0313049, 0.0349874, 0.0417679, 0.0543571, 0.0799299, 0.132289, 0.240136, 0.462868, 0.923085", \
          "0.0375995, 0.0421589, 0.0507447, 0.0660702, 0.0924709, 0.144905, 0.252814, 0.475587, 0.935859", \
          "0.0455797, 0.0514195, 0.0620836, 0.0810336, 0.11395, 0.168943, 0.276841, 0.499639, 0.9599", \
          "0.0536649, 0.0615894, 0.0759016, 0.100316, 0.140943, 0.209468, 0.322523, 0.545118, 1.0053", \
          "0.0584329, 0.0694278, 0.0891494, 0.122442, 0.175776, 0.260502, 0.400614, 0.63146, 1.09125", \
          "0.0576885, 0.0705992, 0.0938367, 0.13296, 0.195192, 0.291728, 0.447129, 0.700468, 1.15977", \
          "0.0532356, 0.0683818, 0.0956104, 0.141607, 0.214637, 0.326358, 0.499589, 0.783231, 1.25415", \
          "0.0431004, 0.0608273, 0.092784, 0.146754, 0.23257, 0.363073, 0.560158, 0.87495, 1.38449", \
          "0.0246714, 0.0453671, 0.0827055, 0.145926, 0.24676, 0.399826, 0.627679, 0.978029, 1.54899" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0239829, 0.0296367, 0.0411944, 0.0650821, 0.114529, 0.216647, 0.427905, 0.864421, 1.76692", \
          "0.0240023, 0.0296151, 0.0412001, 0.0650669, 0.114531, 0.2167, 0.42791, 0.864478, 1.76693", \
          "0.0239866, 0.0295847, 0.0411971, 0.0651063, 0.114533, 0.216681, 0.427831, 0.864478, 1.76686", \
          "0.0264854, 0.0313163, 0.0417778, 0.0650932, 0.114532, 0.216671, 0.427913, 0.864434, 1.76669", \
          "0.0343645, 0.0390158, 0.0479029, 0.0682567, 0.11474, 0.216686, 0.427866, 0.864432, 1.7669", \
          "0.0444197, 0.0505552, 0.0620348, 0.0818979, 0.122755, 0.217559, 0.427865, 0.864518, 1.76693", \
          "0.0602107, 0.0672245, 0.0810085, 0.10635, 0.149621, 0.233474, 0.42937, 0.864519, 1.76677", \
          "0.0858306, 0.094604, 0.110777, 0.140334, 0.19409, 0.284122, 0.458315, 0.866159, 1.76674", \
          "0.103021, 0.113331, 0.131755, 0.164041, 0.222431, 0.323274, 0.494585, 0.880802, 1.76674", \
          "0.123829, 0.135792, 0.1576, 0.194351, 0.257068, 0.36859, 0.552166, 0.916178, 1.76827", \
          "0.148923, 0.163244, 0.188711, 0.231508, 0.3013, 0.42227, 0.628217, 0.981541, 1.79013", \
          "0.179948, 0.196481, 0.226482, 0.277003, 0.357185, 0.487875, 0.715867, 1.08769, 1.85058" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172648, 0.0210849, 0.0290139, 0.0453672, 0.0790658, 0.148869, 0.293006, 0.590925, 1.20662", \
          "0.0172605, 0.0210788, 0.0290011, 0.0453483, 0.0790683, 0.148869, 0.292978, 0.590855, 1.20669", \
          "0.0176587, 0.0212549, 0.0289865, 0.0453517, 0.0791235, 0.148865, 0.293, 0.590876, 1.20638", \
          "0.0210515, 0.0242417, 0.0310924, 0.0460972, 0.0790808, 0.148859, 0.293015, 0.590926, 1.20637", \
          "0.0255533, 0.0296342, 0.0375804, 0.0517998, 0.0818385, 0.148837, 0.293021, 0.590809, 1.20673", \
          "0.0338578, 0.0381715, 0.046842, 0.0636007, 0.093874, 0.154979, 0.293087, 0.590918, 1.20635", \
          "0.0480608, 0.0533826, 0.0633051, 0.0813867, 0.116009, 0.178349, 0.304552, 0.590861, 1.20671", \
          "0.0702344, 0.0773861, 0.0901993, 0.11225, 0.150234, 0.221043, 0.348309, 0.610418, 1.20678", \
          "0.0852951, 0.0937117, 0.108661, 0.133903, 0.175798, 0.249659, 0.386423, 0.640478, 1.21217", \
          "0.103998, 0.113808, 0.131344, 0.160714, 0.208115, 0.286717, 0.43142, 0.690689, 1.23737", \
          "0.12716, 0.138648, 0.159247, 0.193697, 0.248422, 0.335302, 0.486562, 0.763936, 1.29051", \
          "0.156366, 0.169812, 0.19376, 0.234213, 0.298022, 0.396659, 0.557293, 0.852248, 1.3818" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0365207, 0.0406333, 0.0490186, 0.0661088, 0.101087, 0.173011, 0.321345, 0.627731, 1.26084", \
          "0.0386242, 0.0427739, 0.051215, 0.0683672, 0.103401, 0.175363, 0.323724, 0.630134, 1.26324", \
          "0.0428798, 0.0470696, 0.055572, 0.0728175, 0.107942, 0.179983, 0.32838, 0.634799, 1.26792", \
          "0.0513704, 0.0555697, 0.064108, 0.0814279, 0.116665, 0.188807, 0.337294, 0.643777, 1.27694", \
          "0.0670955, 0.07185, 0.0807547, 0.0980453, 0.13334, 0.205593, 0.354186, 0.660718, 1.29393", \
          "0.0894742, 0.0956844, 0.107463, 0.128664, 0.165207, 0.237463, 0.386127, 0.692767, 1.32603", \
          "0.122483, 0.130241, 0.145261, 0.172815, 0.220364, 0.298039, 0.446633, 0.753272, 1.3866", \
          "0.172217, 0.182607, 0.20214, 0.237102, 0.298198, 0.399992, 0.561215, 0.867624, 1.50095", \
          "0.205399, 0.217604, 0.240415, 0.280896, 0.349636, 0.46533, 0.649657, 0.958734, 1.59181", \
          "0.245989, 0.26028, 0.286964, 0.334293, 0.413411, 0.543519, 0.754642, 1.08402, 1.71675", \
          "0.295788, 0.312497, 0.343865, 0.399171, 0.4913, 0.638854, 0.878652, 1.25325, 1.88866", \
          "0.357638, 0.377075, 0.413636, 0.478498, 0.586346, 0.757001, 1.02693, 1.45627, 2.12497" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0250988, 0.0280403, 0.0340511, 0.0463511, 0.0716322, 0.123784, 0.231511, 0.454149, 0.914368", \
          "0.0268554, 0.0298244, 0.0358909, 0.0482346, 0.0735578, 0.125737, 0.233494, 0.456158, 0.916332", \
          "0.0297529, 0.0327821, 0.0389138, 0.0513352, 0.0767346, 0.12896, 0.236735, 0.459413, 0.919642", \
          "0.0343776, 0.0377208, 0.0441837, 0.05674, 0.0822437, 0.134552, 0.242378, 0.465078, 0.925325", \
          "0.040807, 0.0446129, 0.0519983, 0.0660092, 0.0922839, 0.144778, 0.252727, 0.475489, 0.935743", \
          "0.0498289, 0.0545256, 0.0633441, 0.0794285, 0.109065, 0.163682, 0.272, 0.49494, 0.955254", \
          "0.0599983, 0.0664615, 0.0782344, 0.0986772, 0.13343, 0.195128, 0.307706, 0.531316, 0.991927", \
          "0.0679382, 0.0771624, 0.0938418, 0.122092, 0.167595, 0.240826, 0.367793, 0.598824, 1.06063", \
          "0.0690285, 0.0801455, 0.100127, 0.133825, 0.187375, 0.27065, 0.407372, 0.650979, 1.11459", \
          "0.0664034, 0.0797815, 0.103826, 0.144124, 0.207695, 0.304463, 0.455247, 0.714672, 1.18818", \
          "0.0581325, 0.0742317, 0.103055, 0.151359, 0.227141, 0.341105, 0.512447, 0.791287, 1.28795", \
          "0.0415623, 0.0608506, 0.0953901, 0.15311, 0.243606, 0.378741, 0.577608, 0.883829, 1.412" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0317041, 0.0373426, 0.0489637, 0.0729628, 0.1225, 0.224841, 0.436232, 0.8729, 1.77566", \
          "0.031711, 0.0373258, 0.0489449, 0.0729672, 0.122468, 0.224835, 0.436208, 0.873032, 1.77565", \
          "0.0317162, 0.0373263, 0.048968, 0.0729693, 0.1225, 0.224843, 0.436211, 0.872952, 1.77562", \
          "0.032563, 0.0378277, 0.0490248, 0.0729591, 0.122515, 0.224831, 0.436227, 0.872916, 1.77562", \
          "0.0389302, 0.0435368, 0.0534033, 0.0749691, 0.122535, 0.224855, 0.436223, 0.872978, 1.77564", \
          "0.0504801, 0.0562967, 0.0672588, 0.0867941, 0.129202, 0.225384, 0.436248, 0.873028, 1.77549", \
          "0.0662568, 0.0734534, 0.087085, 0.111914, 0.154371, 0.23997, 0.437484, 0.872991, 1.77545", \
          "0.0919904, 0.100503, 0.11635, 0.146429, 0.199932, 0.289045, 0.465027, 0.874685, 1.77572", \
          "0.109846, 0.119513, 0.137594, 0.16982, 0.228499, 0.3287, 0.500548, 0.88866, 1.77572", \
          "0.131658, 0.143108, 0.163764, 0.200107, 0.263211, 0.374528, 0.557448, 0.923262, 1.77673", \
          "0.157926, 0.171343, 0.195928, 0.237557, 0.306945, 0.428509, 0.633772, 0.987977, 1.79829", \
          "0.189241, 0.20544, 0.234388, 0.283661, 0.363042, 0.494138, 0.722032, 1.09326, 1.85805" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00103352, 0.00213634, 0.0044159, 0.00912787, 0.0188677, 0.0390004, 0.0806156, 0.166636");
          values ( \
          "0.0172611, 0.0210925, 0.0289985, 0.0453661, 0.0790688, 0.148826, 0.292988, 0.590914, 1.20663", \
          "0.0172552, 0.0210982, 0.0289959, 0.0453637, 0.0791273, 0.14882, 0.292984, 0.590732, 1.20647", \
          "0.0173856, 0.0211436, 0.0289982, 0.0453631, 0.079063, 0.148864, 0.292947, 0.590887, 1.20668", \
          "0.0191071, 0.022613, 0.0300347, 0.0457784, 0.0791008, 0.148864, 0.292946, 0.590942, 1.20673", \
          "0.022286, 0.0260249, 0.0336238, 0.0487232, 0.0806215, 0.148944, 0.292914, 0.590716, 1.20639", \
          "0.0285263, 0.0322799, 0.0400072, 0.0556944, 0.0870015, 0.152422, 0.293216, 0.590951, 1.20664", \
          "0.0404245, 0.0446447, 0.0528855, 0.0687186, 0.100717, 0.16505, 0.299671, 0.591266, 1.20676", \
          "0.0602835, 0.065568, 0.0755209, 0.0935402, 0.126531, 0.191864, 0.32367, 0.602672, 1.20693", \
          "0.0744516, 0.0804637, 0.0916605, 0.111787, 0.146988, 0.212729, 0.346172, 0.618755, 1.21163", \
          "0.0924989, 0.0993838, 0.112161, 0.13477, 0.173562, 0.241867, 0.375513, 0.646428, 1.22594", \
          "0.115437, 0.123307, 0.137994, 0.163877, 0.207454, 0.280661, 0.415619, 0.689494, 1.25437", \
          "0.144768, 0.153647, 0.170351, 0.200181, 0.24984, 0.330936, 0.471122, 0.746013, 1.30444" \
          );
        }
      }
    }
  }
}
