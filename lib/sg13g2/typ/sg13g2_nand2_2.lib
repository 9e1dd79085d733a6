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
  lu_table_template (opal_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
  }
  normalized_driver_waveform (opal_driver_template) {
    driver_waveform_name : "opal_driver";
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 1");
    values ( \
      "0, 0.00058958, 0.00107681, 0.00151294, 0.00191905, 0.00230646, 0.0026829, 0.00305453, 0.00342567, 0.00379945, 0.00417848, 0.00456591, 0.00496619, 0.00538543, 0.00583232, 0.00632756, 0.00691905, 0.0109862", \
      "0, 0.00117644, 0.00214867, 0.00301892, 0.00382926, 0.00460229, 0.00535344, 0.00609499, 0.00683556, 0.00758138, 0.0083377, 0.00911079, 0.00990949, 0.010746, 0.0116378, 0.012626, 0.0138062, 0.0219217", \
      "0, 0.00234746, 0.00428743, 0.00602392, 0.00764087, 0.00918337, 0.0106822, 0.0121619, 0.0136396, 0.0151278, 0.016637, 0.0181796, 0.0197733, 0.0214426, 0.0232219, 0.0251938, 0.0275488, 0.0437425", \
      "0, 0.00468411, 0.00855511, 0.0120201, 0.0152465, 0.0183244, 0.0213152, 0.0242678, 0.0272164, 0.0301859, 0.0331973, 0.0362754, 0.0394555, 0.0427863, 0.0463368, 0.0502714, 0.0549707, 0.0872834", \
      "0, 0.00934664, 0.0170708, 0.0239848, 0.0304228, 0.0365644, 0.0425321, 0.0484237, 0.0543074, 0.0602328, 0.0662416, 0.0723837, 0.0787292, 0.0853755, 0.09246, 0.100311, 0.109688, 0.174164", \
      "0, 0.0186502, 0.0340629, 0.047859, 0.0607054, 0.0729603, 0.0848683, 0.0966242, 0.108365, 0.120188, 0.132178, 0.144434, 0.157096, 0.170358, 0.184494, 0.20016, 0.218871, 0.347526", \
      "0, 0.0372145, 0.0679689, 0.0954975, 0.121131, 0.145584, 0.169345, 0.192803, 0.21623, 0.239822, 0.263747, 0.288202, 0.313467, 0.33993, 0.368138, 0.399398, 0.436733, 0.693451", \
      "0, 0.0742574, 0.135625, 0.190555, 0.241704, 0.290498, 0.337911, 0.384718, 0.431463, 0.478539, 0.526278, 0.575076, 0.62549, 0.678293, 0.734579, 0.796955, 0.871453, 1.38371", \
      "0, 0.104895, 0.191581, 0.269175, 0.341427, 0.410353, 0.477327, 0.543446, 0.609477, 0.675976, 0.743412, 0.812342, 0.883557, 0.958146, 1.03765, 1.12577, 1.231, 1.9546", \
      "0, 0.148173, 0.270624, 0.380232, 0.482294, 0.579657, 0.674264, 0.767663, 0.860937, 0.954873, 1.05013, 1.1475, 1.2481, 1.35346, 1.46577, 1.59024, 1.73889, 2.76104", \
      "0, 0.209306, 0.382279, 0.537109, 0.68128, 0.818814, 0.952454, 1.08439, 1.21615, 1.34884, 1.4834, 1.62094, 1.76304, 1.91188, 2.07053, 2.24634, 2.45633, 3.9002", \
      "0, 0.295663, 0.540001, 0.758712, 0.962365, 1.15664, 1.34542, 1.53179, 1.71791, 1.90535, 2.09542, 2.28972, 2.49044, 2.70069, 2.92479, 3.17315, 3.46977, 5.50935" \
    );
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
      capacitance : 0.00518601;
      rise_capacitance : 0.00482355;
      fall_capacitance : 0.00518601;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00536805;
      rise_capacitance : 0.00536805;
      fall_capacitance : 0.00501249;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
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
          "0.0136246, 0.0152876, 0.0184992, 0.0247049, 0.0369518, 0.0615781, 0.111608, 0.213297, 0.420109, 0.841455", \
          "0.0161988, 0.0178524, 0.0210925, 0.0273829, 0.0397259, 0.0644384, 0.114517, 0.216037, 0.422788, 0.843609", \
          "0.020443, 0.0225911, 0.0264144, 0.0327858, 0.0452402, 0.0700932, 0.120194, 0.221912, 0.428924, 0.850015", \
          "0.0257491, 0.0284761, 0.03352, 0.0422665, 0.0563341, 0.0812279, 0.131482, 0.233244, 0.440244, 0.861501", \
          "0.0333862, 0.0369565, 0.0434, 0.054489, 0.0734571, 0.103544, 0.154077, 0.256006, 0.462979, 0.88438", \
          "0.0428235, 0.047897, 0.0568787, 0.0719594, 0.0961634, 0.13597, 0.198468, 0.301338, 0.508478, 0.929505", \
          "0.0537452, 0.0608053, 0.0734861, 0.094726, 0.128417, 0.179923, 0.261939, 0.389911, 0.599138, 1.02066", \
          "0.0649202, 0.0746931, 0.0922912, 0.122044, 0.16951, 0.241622, 0.348743, 0.516172, 0.776371, 1.20206", \
          "0.0697679, 0.0811882, 0.101837, 0.136914, 0.193045, 0.278731, 0.405176, 0.59455, 0.894516, 1.35175", \
          "0.0731773, 0.086555, 0.110696, 0.151939, 0.218102, 0.319611, 0.469758, 0.689277, 1.02943, 1.55655", \
          "0.0742031, 0.089784, 0.117962, 0.166142, 0.244068, 0.363992, 0.542358, 0.801624, 1.18659, 1.79445", \
          "0.0712902, 0.0892673, 0.122221, 0.178459, 0.269706, 0.411111, 0.622348, 0.930136, 1.37627, 2.06565" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0201762, 0.0226595, 0.0274728, 0.0368277, 0.0554, 0.0927802, 0.168673, 0.322999, 0.636996, 1.27607", \
          "0.0220032, 0.0245014, 0.0293841, 0.038892, 0.0576154, 0.0951016, 0.171093, 0.32545, 0.639507, 1.27847", \
          "0.0264293, 0.028941, 0.0337942, 0.0433828, 0.0622849, 0.0999801, 0.176058, 0.330488, 0.644596, 1.28335", \
          "0.0323517, 0.035737, 0.042006, 0.0529622, 0.0719665, 0.109823, 0.186066, 0.340567, 0.65475, 1.29382", \
          "0.0412727, 0.0453793, 0.0530138, 0.0669168, 0.0907022, 0.129894, 0.20625, 0.36084, 0.674959, 1.31451", \
          "0.0539098, 0.0594427, 0.0695415, 0.0869325, 0.116533, 0.166457, 0.24702, 0.401638, 0.715902, 1.35545", \
          "0.0710241, 0.0786189, 0.0923065, 0.115829, 0.154217, 0.216301, 0.31928, 0.483791, 0.797668, 1.4372", \
          "0.0945422, 0.104805, 0.123394, 0.155418, 0.207609, 0.289322, 0.417585, 0.628018, 0.962444, 1.60098", \
          "0.109498, 0.121443, 0.143121, 0.180312, 0.241131, 0.336493, 0.482801, 0.71757, 1.09561, 1.73722", \
          "0.127252, 0.141092, 0.166269, 0.209574, 0.280445, 0.391695, 0.561573, 0.823755, 1.25131, 1.92994", \
          "0.148586, 0.164512, 0.193699, 0.24407, 0.326397, 0.45603, 0.654164, 0.953909, 1.43111, 2.19672", \
          "0.174264, 0.192738, 0.226208, 0.284573, 0.380431, 0.5314, 0.7625, 1.11064, 1.64397, 2.51019" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.00956099, 0.0116223, 0.0158578, 0.0244534, 0.0419314, 0.0775088, 0.150019, 0.297664, 0.598343, 1.21011", \
          "0.00988414, 0.0117508, 0.0158527, 0.0244545, 0.0419365, 0.0774918, 0.150126, 0.297571, 0.597779, 1.20965", \
          "0.0130576, 0.0145198, 0.017855, 0.0253193, 0.0419503, 0.0776062, 0.150128, 0.297781, 0.598343, 1.2097", \
          "0.0170326, 0.01929, 0.0235539, 0.0309428, 0.0454483, 0.0781513, 0.150105, 0.297682, 0.598025, 1.20976", \
          "0.0240325, 0.0264706, 0.0313418, 0.0407036, 0.057275, 0.0864132, 0.152074, 0.297719, 0.598027, 1.21013", \
          "0.0359672, 0.0392034, 0.0451663, 0.0555177, 0.0752339, 0.110002, 0.170078, 0.302438, 0.598194, 1.20996", \
          "0.0544577, 0.0590202, 0.0673487, 0.0812524, 0.104215, 0.144828, 0.21654, 0.339099, 0.607903, 1.21042", \
          "0.0837043, 0.0901725, 0.1019, 0.12156, 0.153078, 0.202146, 0.285619, 0.431767, 0.68069, 1.22996", \
          "0.104626, 0.11239, 0.126144, 0.149636, 0.186855, 0.243973, 0.333764, 0.493615, 0.759477, 1.27844", \
          "0.131307, 0.140511, 0.157127, 0.184861, 0.229196, 0.296771, 0.399005, 0.569347, 0.866378, 1.37368", \
          "0.166551, 0.177024, 0.196498, 0.229749, 0.282199, 0.362323, 0.481713, 0.66564, 0.990877, 1.52995", \
          "0.21294, 0.225337, 0.247678, 0.286721, 0.349322, 0.444528, 0.585447, 0.795257, 1.14301, 1.74481" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136253, 0.0165558, 0.0224765, 0.0345021, 0.0589187, 0.108732, 0.209957, 0.415946, 0.835716, 1.69012", \
          "0.013613, 0.0165418, 0.0224602, 0.0344953, 0.0589476, 0.108739, 0.209872, 0.415916, 0.835466, 1.69019", \
          "0.0153262, 0.0177833, 0.0230484, 0.0344614, 0.0589446, 0.108702, 0.209836, 0.41588, 0.835191, 1.69038", \
          "0.019828, 0.0228553, 0.0282338, 0.0380802, 0.0600757, 0.108702, 0.209802, 0.416142, 0.835877, 1.69018", \
          "0.0260401, 0.0294201, 0.0359727, 0.0481631, 0.0691594, 0.112485, 0.209878, 0.416229, 0.835923, 1.68956", \
          "0.0375824, 0.0414767, 0.0487542, 0.0624126, 0.0880944, 0.132184, 0.21958, 0.416322, 0.835897, 1.68894", \
          "0.0556067, 0.0609814, 0.0705483, 0.0871202, 0.115867, 0.168939, 0.259519, 0.436673, 0.836749, 1.68912", \
          "0.0842675, 0.0915535, 0.104684, 0.12708, 0.163632, 0.223348, 0.331919, 0.517007, 0.877258, 1.691", \
          "0.104711, 0.113363, 0.128638, 0.154829, 0.197196, 0.264714, 0.379119, 0.583931, 0.937569, 1.70984", \
          "0.131448, 0.141455, 0.159341, 0.189764, 0.239365, 0.317021, 0.440364, 0.661657, 1.03761, 1.77221", \
          "0.166171, 0.177986, 0.198772, 0.234338, 0.292087, 0.382137, 0.522123, 0.755941, 1.17142, 1.89123", \
          "0.212169, 0.225885, 0.250094, 0.291716, 0.359104, 0.46432, 0.625495, 0.877696, 1.32664, 2.08978" \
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
          "0.0170045, 0.0185898, 0.0217261, 0.0279241, 0.0402461, 0.0649816, 0.115007, 0.216566, 0.423174, 0.843629", \
          "0.0195969, 0.0212012, 0.0243695, 0.0306126, 0.042974, 0.0677388, 0.117792, 0.219399, 0.425984, 0.846442", \
          "0.024845, 0.0266243, 0.0298292, 0.0361183, 0.0485423, 0.0733626, 0.123434, 0.225054, 0.431674, 0.852126", \
          "0.0318248, 0.0342181, 0.0386831, 0.0465661, 0.0597618, 0.0846523, 0.1348, 0.236458, 0.443088, 0.863544", \
          "0.0416572, 0.0446545, 0.0502732, 0.0605983, 0.0784222, 0.107221, 0.157542, 0.259215, 0.465907, 0.886419", \
          "0.0551129, 0.0592499, 0.0668921, 0.080301, 0.103016, 0.14141, 0.202352, 0.304772, 0.511444, 0.931935", \
          "0.0717355, 0.077543, 0.0882452, 0.107048, 0.138069, 0.187284, 0.267688, 0.393911, 0.602509, 1.02284", \
          "0.0908928, 0.0989403, 0.113853, 0.140166, 0.183795, 0.252311, 0.356449, 0.522062, 0.780336, 1.2048", \
          "0.100875, 0.110313, 0.127864, 0.158808, 0.210442, 0.291729, 0.414516, 0.601537, 0.899494, 1.35513", \
          "0.11057, 0.121648, 0.142181, 0.178564, 0.239353, 0.335541, 0.481271, 0.697215, 1.0354, 1.56043", \
          "0.119346, 0.132194, 0.156176, 0.198789, 0.270227, 0.383758, 0.556493, 0.811373, 1.19372, 1.79925", \
          "0.126081, 0.141011, 0.168987, 0.218602, 0.302284, 0.435719, 0.639938, 0.942426, 1.3844, 2.07177" \
          );
        }
        cell_fall (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0245049, 0.0268731, 0.0315274, 0.0407567, 0.0592311, 0.0965818, 0.172368, 0.326736, 0.640755, 1.27985", \
          "0.0268851, 0.0292973, 0.0340421, 0.043392, 0.0619709, 0.0994091, 0.175246, 0.329639, 0.643684, 1.2828", \
          "0.0313932, 0.0338034, 0.038586, 0.0480414, 0.0667502, 0.10432, 0.180311, 0.334665, 0.648738, 1.28772", \
          "0.0383151, 0.041199, 0.0467062, 0.0568332, 0.0757137, 0.11345, 0.189555, 0.344112, 0.657977, 1.29747", \
          "0.0483681, 0.0517545, 0.058263, 0.0703958, 0.0922793, 0.131163, 0.207588, 0.362152, 0.676508, 1.31539", \
          "0.0628027, 0.0673835, 0.0757543, 0.0905922, 0.116706, 0.162809, 0.242924, 0.398054, 0.712512, 1.35183", \
          "0.0807591, 0.0874464, 0.0995603, 0.120192, 0.153988, 0.209394, 0.304898, 0.468855, 0.78421, 1.42406", \
          "0.103155, 0.11283, 0.130314, 0.159952, 0.207519, 0.280983, 0.396388, 0.591995, 0.925994, 1.56734", \
          "0.117907, 0.129271, 0.149802, 0.18491, 0.241277, 0.327958, 0.459978, 0.673451, 1.03762, 1.6852", \
          "0.136307, 0.149535, 0.173539, 0.214639, 0.281117, 0.383607, 0.537411, 0.774099, 1.17225, 1.85094", \
          "0.158716, 0.174135, 0.202165, 0.250306, 0.328283, 0.449022, 0.629932, 0.900763, 1.33539, 2.07478", \
          "0.185751, 0.203644, 0.236301, 0.29265, 0.384285, 0.52644, 0.739574, 1.05506, 1.53692, 2.34524" \
          );
        }
        rise_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0130576, 0.0151459, 0.0193929, 0.0280285, 0.0455477, 0.0811323, 0.15364, 0.300996, 0.601079, 1.2116", \
          "0.0130137, 0.0151349, 0.0193873, 0.0280296, 0.0455316, 0.0811723, 0.153645, 0.301053, 0.600991, 1.21118", \
          "0.0151755, 0.0169407, 0.0206378, 0.0285682, 0.0455563, 0.0811854, 0.153588, 0.301009, 0.60109, 1.21203", \
          "0.0200238, 0.022233, 0.0263199, 0.0334201, 0.0484328, 0.0816167, 0.153658, 0.30106, 0.601079, 1.21155", \
          "0.026742, 0.0293557, 0.034406, 0.0437196, 0.0599263, 0.0894519, 0.155327, 0.301083, 0.600753, 1.21201", \
          "0.0389464, 0.0420547, 0.0478288, 0.0585452, 0.078403, 0.112764, 0.172841, 0.305558, 0.600795, 1.21139", \
          "0.0581597, 0.0626308, 0.0705987, 0.0842355, 0.107039, 0.148058, 0.219397, 0.341695, 0.611158, 1.21189", \
          "0.0875101, 0.0939517, 0.105412, 0.125026, 0.156122, 0.204863, 0.288639, 0.434332, 0.683357, 1.23005", \
          "0.107737, 0.11547, 0.129293, 0.152653, 0.189921, 0.246824, 0.33698, 0.496821, 0.761358, 1.28026", \
          "0.133247, 0.142492, 0.159047, 0.187137, 0.231727, 0.299493, 0.401855, 0.57233, 0.868907, 1.37598", \
          "0.165479, 0.176611, 0.196693, 0.230118, 0.283718, 0.364643, 0.484052, 0.668505, 0.99327, 1.53077", \
          "0.206899, 0.220095, 0.244169, 0.284702, 0.348397, 0.445002, 0.587571, 0.797372, 1.14502, 1.74635" \
          );
        }
        fall_transition (opal_delay_12x10) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00203556, 0.0041435, 0.00843433, 0.0171686, 0.0349476, 0.0711379, 0.144805, 0.294759, 0.6");
          values ( \
          "0.0136457, 0.0165345, 0.0224697, 0.034501, 0.0589507, 0.108701, 0.209977, 0.415839, 0.83558, 1.69005", \
          "0.0136449, 0.0165497, 0.0224755, 0.0344821, 0.0589509, 0.108683, 0.21, 0.415918, 0.835528, 1.69", \
          "0.0140356, 0.0167844, 0.0225121, 0.0344747, 0.0589688, 0.10874, 0.209922, 0.416177, 0.835789, 1.69035", \
          "0.0170893, 0.0199468, 0.0252644, 0.0361934, 0.0594577, 0.108732, 0.209987, 0.415924, 0.835909, 1.68975", \
          "0.0211868, 0.0243865, 0.0306472, 0.0427743, 0.0649988, 0.111153, 0.209832, 0.416257, 0.835896, 1.69032", \
          "0.0302362, 0.0336278, 0.0401086, 0.0529578, 0.0778708, 0.124071, 0.216608, 0.416265, 0.835759, 1.69039", \
          "0.04798, 0.0520226, 0.0597419, 0.0736163, 0.0993292, 0.149529, 0.244085, 0.430713, 0.836095, 1.68986", \
          "0.0794153, 0.0844949, 0.0941357, 0.111358, 0.14137, 0.193592, 0.294836, 0.487119, 0.86639, 1.69141", \
          "0.101409, 0.107284, 0.11861, 0.138492, 0.172308, 0.229388, 0.331915, 0.532076, 0.908883, 1.70799", \
          "0.128141, 0.135199, 0.14848, 0.172227, 0.211713, 0.275956, 0.383619, 0.588593, 0.979208, 1.75226", \
          "0.161191, 0.169792, 0.185573, 0.213714, 0.260522, 0.334936, 0.454082, 0.663254, 1.06955, 1.83517", \
          "0.20376, 0.213747, 0.232232, 0.265798, 0.321338, 0.40893, 0.544878, 0.766362, 1.18294, 1.97588" \
          );
        }
      }
    }
  }
}
