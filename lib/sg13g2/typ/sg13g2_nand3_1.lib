/* sg13g2_nand3_1 at typ, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sg13g2_nand3_1_typ) {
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
  lu_table_template (opal_delay_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
    index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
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
  cell (sg13g2_nand3_1) {
    area : 9.072;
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
      capacitance : 0.00308201;
      rise_capacitance : 0.00266961;
      fall_capacitance : 0.00308201;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00295728;
      rise_capacitance : 0.00289889;
      fall_capacitance : 0.00295728;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0030906;
      rise_capacitance : 0.0030906;
      fall_capacitance : 0.00288192;
      driver_waveform_rise : "opal_driver";
      driver_waveform_fall : "opal_driver";
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.020154, 0.0232132, 0.0292748, 0.0413726, 0.0658479, 0.115555, 0.216766, 0.423384, 0.844673", \
          "0.0228066, 0.0259054, 0.0320418, 0.044257, 0.0687753, 0.118512, 0.219824, 0.426256, 0.847592", \
          "0.0282282, 0.0313436, 0.0375311, 0.049832, 0.0744681, 0.124252, 0.225631, 0.432164, 0.853277", \
          "0.0359627, 0.0403011, 0.0480441, 0.0609916, 0.0857436, 0.135684, 0.237052, 0.443711, 0.865072", \
          "0.0461887, 0.0516902, 0.0618863, 0.0795886, 0.108237, 0.158331, 0.259877, 0.466382, 0.887703", \
          "0.0604094, 0.0679101, 0.0811462, 0.103743, 0.142101, 0.203015, 0.305252, 0.512001, 0.93352", \
          "0.077897, 0.0884257, 0.107076, 0.138069, 0.187337, 0.267821, 0.394178, 0.60299, 1.0244", \
          "0.0975068, 0.112274, 0.138564, 0.182355, 0.251166, 0.355722, 0.521674, 0.780459, 1.20637", \
          "0.107195, 0.124683, 0.155738, 0.207713, 0.289558, 0.412998, 0.600631, 0.899237, 1.35629", \
          "0.115903, 0.13645, 0.173164, 0.234615, 0.331821, 0.478673, 0.695636, 1.03471, 1.56129", \
          "0.12242, 0.146565, 0.189679, 0.262376, 0.37759, 0.552135, 0.808668, 1.19241, 1.79983", \
          "0.124927, 0.153264, 0.203859, 0.289308, 0.425547, 0.632746, 0.937815, 1.38228, 2.07191" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0411821, 0.0476415, 0.0605773, 0.0865746, 0.139208, 0.246246, 0.464414, 0.909355, 1.81697", \
          "0.0424083, 0.0489972, 0.062099, 0.0882951, 0.141084, 0.248238, 0.466448, 0.911443, 1.8191", \
          "0.0457681, 0.0524207, 0.0656966, 0.0921324, 0.145159, 0.252495, 0.470815, 0.915875, 1.82355", \
          "0.0540178, 0.0605188, 0.0737766, 0.100365, 0.153669, 0.261277, 0.479803, 0.924951, 1.83271", \
          "0.0661565, 0.0745771, 0.0902365, 0.11793, 0.171277, 0.279134, 0.497895, 0.94324, 1.8511", \
          "0.0840647, 0.0940668, 0.113102, 0.147817, 0.207641, 0.315449, 0.534324, 0.979843, 1.88782", \
          "0.109871, 0.122995, 0.146933, 0.188927, 0.262957, 0.388415, 0.608011, 1.05335, 1.96153", \
          "0.145743, 0.163108, 0.194764, 0.249617, 0.340983, 0.495195, 0.754002, 1.20158, 2.10892", \
          "0.168824, 0.18886, 0.225241, 0.288343, 0.392858, 0.563296, 0.851737, 1.32556, 2.23144", \
          "0.196527, 0.219489, 0.261412, 0.333949, 0.454084, 0.647182, 0.964784, 1.49388, 2.40577", \
          "0.229757, 0.256248, 0.304526, 0.388081, 0.526235, 0.747522, 1.09957, 1.689, 2.65363", \
          "0.269894, 0.300459, 0.356137, 0.45235, 0.611364, 0.865634, 1.2656, 1.91483, 2.99146" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0175093, 0.0216464, 0.0301865, 0.0475542, 0.0828693, 0.15502, 0.302061, 0.60203, 1.21397", \
          "0.0174962, 0.0216308, 0.0301201, 0.0475071, 0.0829111, 0.15503, 0.302139, 0.602353, 1.21364", \
          "0.0190639, 0.0226404, 0.0305027, 0.0475333, 0.0829012, 0.154924, 0.301874, 0.602371, 1.21455", \
          "0.0249759, 0.0285627, 0.0351985, 0.0500189, 0.0831736, 0.154994, 0.301998, 0.601909, 1.21395", \
          "0.0329406, 0.0374893, 0.046188, 0.0615446, 0.0907584, 0.156518, 0.302088, 0.60234, 1.21418", \
          "0.0471154, 0.0520417, 0.061825, 0.0808505, 0.114439, 0.173757, 0.306071, 0.602387, 1.21366", \
          "0.0704778, 0.0771884, 0.0892405, 0.110497, 0.150315, 0.220728, 0.34235, 0.611937, 1.21443", \
          "0.107179, 0.116597, 0.133621, 0.162, 0.20841, 0.290602, 0.435487, 0.684006, 1.23274", \
          "0.132915, 0.144298, 0.164299, 0.197954, 0.251705, 0.339512, 0.498305, 0.762625, 1.28226", \
          "0.165869, 0.179205, 0.203148, 0.242939, 0.306456, 0.405395, 0.574023, 0.870279, 1.3777", \
          "0.207502, 0.223755, 0.252181, 0.299758, 0.374892, 0.489742, 0.671148, 0.995358, 1.53347", \
          "0.261447, 0.280611, 0.314748, 0.371262, 0.460698, 0.596278, 0.80191, 1.1463, 1.74999" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361896, 0.0444233, 0.0611715, 0.0952383, 0.164727, 0.30645, 0.595373, 1.1851, 2.38786", \
          "0.0362043, 0.0444321, 0.0611771, 0.095228, 0.164749, 0.30643, 0.595483, 1.18506, 2.38754", \
          "0.0360487, 0.0443787, 0.0611715, 0.0952664, 0.164752, 0.30638, 0.595476, 1.18509, 2.38779", \
          "0.039019, 0.0463283, 0.0618558, 0.0952124, 0.164761, 0.30639, 0.595394, 1.1851, 2.38734", \
          "0.0477248, 0.0558939, 0.0701915, 0.100044, 0.165372, 0.306406, 0.595503, 1.18495, 2.38746", \
          "0.0600798, 0.069106, 0.0865467, 0.119114, 0.178765, 0.309419, 0.595494, 1.18486, 2.38793", \
          "0.0824365, 0.092628, 0.111694, 0.148501, 0.216575, 0.339098, 0.602897, 1.18513, 2.38739", \
          "0.118101, 0.131088, 0.155057, 0.197184, 0.273361, 0.413922, 0.664469, 1.20147, 2.38795", \
          "0.143139, 0.158095, 0.185154, 0.232696, 0.314084, 0.46373, 0.73026, 1.24374, 2.38951", \
          "0.175023, 0.192267, 0.223431, 0.277263, 0.368173, 0.525668, 0.813606, 1.32505, 2.42002", \
          "0.216041, 0.235896, 0.271619, 0.333393, 0.436318, 0.606421, 0.912738, 1.45642, 2.50399", \
          "0.269373, 0.291786, 0.33338, 0.404147, 0.521625, 0.712671, 1.03572, 1.62317, 2.66633" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0243132, 0.0273613, 0.0334542, 0.0456746, 0.070288, 0.120123, 0.221508, 0.428078, 0.849284", \
          "0.0269915, 0.0300703, 0.036211, 0.0484606, 0.0731128, 0.122991, 0.224378, 0.43092, 0.852178", \
          "0.0324119, 0.0355189, 0.0417162, 0.0540388, 0.0787581, 0.128669, 0.230068, 0.436679, 0.857924", \
          "0.0418904, 0.0457308, 0.0527304, 0.065234, 0.0900393, 0.140013, 0.24149, 0.448096, 0.869354", \
          "0.0541146, 0.0591821, 0.0686081, 0.0851895, 0.112567, 0.162719, 0.264246, 0.470904, 0.892118", \
          "0.0715774, 0.0781025, 0.0900699, 0.111512, 0.148411, 0.207721, 0.309773, 0.516464, 0.937772", \
          "0.0943748, 0.103528, 0.120118, 0.148695, 0.195854, 0.274615, 0.399152, 0.607483, 1.02879", \
          "0.121613, 0.13443, 0.157836, 0.198058, 0.263213, 0.364751, 0.528736, 0.785601, 1.21065", \
          "0.136297, 0.15143, 0.179087, 0.226798, 0.304221, 0.423814, 0.608874, 0.905408, 1.36076", \
          "0.151028, 0.168859, 0.201508, 0.257907, 0.349777, 0.491758, 0.705048, 1.04197, 1.56642", \
          "0.164844, 0.185757, 0.224201, 0.290807, 0.39958, 0.568242, 0.819992, 1.20088, 1.80605", \
          "0.17652, 0.201028, 0.245987, 0.324472, 0.452796, 0.652685, 0.951851, 1.39194, 2.07934" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0508527, 0.0572002, 0.0700045, 0.0958904, 0.148442, 0.255447, 0.473576, 0.918518, 1.82616", \
          "0.0527566, 0.0591973, 0.0721203, 0.0981353, 0.150787, 0.257868, 0.476049, 0.921006, 1.82858", \
          "0.0568844, 0.0633974, 0.076456, 0.10265, 0.155489, 0.262683, 0.480928, 0.9259, 1.83361", \
          "0.0648919, 0.0714324, 0.0845758, 0.110946, 0.163999, 0.2714, 0.489802, 0.934874, 1.8426", \
          "0.0776991, 0.085343, 0.100016, 0.12713, 0.18044, 0.288147, 0.506794, 0.952047, 1.85984", \
          "0.0963664, 0.105336, 0.12257, 0.154684, 0.21287, 0.32113, 0.540259, 0.985847, 1.89377", \
          "0.123261, 0.135101, 0.156718, 0.19508, 0.263848, 0.38538, 0.606601, 1.05293, 1.96139", \
          "0.158244, 0.174713, 0.204523, 0.255687, 0.340437, 0.484247, 0.734832, 1.18617, 2.09579", \
          "0.180489, 0.199799, 0.234651, 0.294446, 0.392161, 0.550725, 0.823391, 1.29609, 2.20643", \
          "0.208039, 0.230356, 0.270868, 0.340347, 0.453763, 0.634005, 0.930564, 1.44288, 2.36268", \
          "0.242489, 0.268264, 0.31496, 0.395438, 0.527039, 0.734748, 1.06281, 1.61999, 2.58276", \
          "0.284662, 0.314571, 0.368792, 0.461835, 0.614357, 0.854766, 1.22824, 1.83438, 2.87745" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0216796, 0.0258808, 0.0344056, 0.0517982, 0.0871268, 0.15931, 0.306329, 0.606753, 1.21823", \
          "0.0216587, 0.0258768, 0.0343678, 0.0517861, 0.0871217, 0.159388, 0.30649, 0.606632, 1.21882", \
          "0.0224301, 0.0263342, 0.034502, 0.0517809, 0.0871676, 0.159394, 0.306514, 0.606325, 1.21882", \
          "0.027809, 0.0311823, 0.0383344, 0.0537521, 0.0873669, 0.159341, 0.306553, 0.606303, 1.21881", \
          "0.0364515, 0.0410128, 0.0494514, 0.0643868, 0.0942493, 0.160653, 0.306439, 0.606201, 1.21851", \
          "0.0501246, 0.0553201, 0.0653949, 0.0843399, 0.117425, 0.177189, 0.310308, 0.606336, 1.21883", \
          "0.07399, 0.0806059, 0.0926073, 0.114017, 0.153998, 0.224008, 0.345765, 0.615849, 1.21892", \
          "0.11125, 0.120699, 0.137302, 0.165439, 0.211759, 0.294295, 0.43884, 0.687692, 1.23713", \
          "0.136913, 0.14822, 0.168175, 0.201596, 0.255239, 0.343161, 0.5018, 0.765424, 1.28526", \
          "0.168805, 0.182355, 0.206443, 0.246593, 0.309953, 0.408717, 0.577852, 0.87309, 1.38113", \
          "0.20906, 0.225385, 0.254204, 0.302463, 0.37808, 0.49307, 0.674871, 0.999032, 1.53631", \
          "0.259666, 0.279492, 0.314259, 0.371965, 0.462674, 0.599168, 0.805264, 1.15009, 1.75244" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361959, 0.0443894, 0.0611489, 0.0952486, 0.164746, 0.306447, 0.595488, 1.18496, 2.38736", \
          "0.0362111, 0.0444325, 0.0611388, 0.0952645, 0.164758, 0.306412, 0.595376, 1.18508, 2.38794", \
          "0.0361765, 0.0444243, 0.0611603, 0.0952725, 0.164711, 0.306413, 0.595488, 1.18502, 2.38767", \
          "0.0372374, 0.0450184, 0.06126, 0.095262, 0.164738, 0.306397, 0.595329, 1.18494, 2.38761", \
          "0.0437889, 0.0514516, 0.0663678, 0.0980921, 0.165028, 0.306444, 0.59535, 1.18509, 2.38758", \
          "0.0530037, 0.0616521, 0.0785961, 0.111307, 0.174054, 0.308591, 0.595387, 1.18511, 2.38782", \
          "0.072732, 0.0817218, 0.0990949, 0.133934, 0.201221, 0.329354, 0.60131, 1.18511, 2.388", \
          "0.109279, 0.119919, 0.14003, 0.176962, 0.246972, 0.384004, 0.645106, 1.19803, 2.38778", \
          "0.135897, 0.147735, 0.169958, 0.210414, 0.283087, 0.423435, 0.692592, 1.22853, 2.39015", \
          "0.168754, 0.18233, 0.207756, 0.252925, 0.332214, 0.475618, 0.754705, 1.28683, 2.41384", \
          "0.208891, 0.22482, 0.254445, 0.306532, 0.395233, 0.547349, 0.833401, 1.38209, 2.47467", \
          "0.259137, 0.277835, 0.311927, 0.372486, 0.474149, 0.642731, 0.937304, 1.50627, 2.59025" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.026325, 0.0295555, 0.0359506, 0.0485867, 0.0736558, 0.123937, 0.225675, 0.4325, 0.853905", \
          "0.0289756, 0.0322187, 0.0386338, 0.0512761, 0.0763647, 0.12665, 0.22842, 0.435269, 0.856671", \
          "0.0344722, 0.0377116, 0.044138, 0.0568123, 0.0819339, 0.132235, 0.234038, 0.440869, 0.862314", \
          "0.0450035, 0.0486926, 0.0554056, 0.0680373, 0.0932086, 0.143554, 0.245385, 0.452261, 0.873716", \
          "0.0589323, 0.0638273, 0.0729471, 0.0890194, 0.115842, 0.166312, 0.268166, 0.475065, 0.896526", \
          "0.0786374, 0.0847951, 0.0962352, 0.117181, 0.153262, 0.211556, 0.313728, 0.520641, 0.942102", \
          "0.105497, 0.113941, 0.129531, 0.15674, 0.202707, 0.280297, 0.403496, 0.611723, 1.03317", \
          "0.138725, 0.150586, 0.172327, 0.210413, 0.273113, 0.372543, 0.535046, 0.790258, 1.21505", \
          "0.15738, 0.171345, 0.197061, 0.242103, 0.316425, 0.433138, 0.616293, 0.91106, 1.36538", \
          "0.177122, 0.193389, 0.223628, 0.276912, 0.364971, 0.503237, 0.713558, 1.04871, 1.57135", \
          "0.197241, 0.216284, 0.251797, 0.314294, 0.418471, 0.582468, 0.830309, 1.2088, 1.81198", \
          "0.216793, 0.239058, 0.280574, 0.35402, 0.476621, 0.670642, 0.964676, 1.40104, 2.08636" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.054922, 0.0612706, 0.0740716, 0.09996, 0.152513, 0.259503, 0.477649, 0.922585, 1.83015", \
          "0.0573149, 0.0637487, 0.0766707, 0.102687, 0.155343, 0.262417, 0.480602, 0.925557, 1.83316", \
          "0.0616809, 0.0681961, 0.0812547, 0.107452, 0.160289, 0.267474, 0.485742, 0.930744, 1.83838", \
          "0.0695492, 0.0760819, 0.0892195, 0.115588, 0.168648, 0.276048, 0.494447, 0.939528, 1.84724", \
          "0.0823658, 0.0895144, 0.103528, 0.130224, 0.183479, 0.291143, 0.509756, 0.954963, 1.86276", \
          "0.10113, 0.109072, 0.124651, 0.154613, 0.211154, 0.319236, 0.538256, 0.98374, 1.89171", \
          "0.128588, 0.138429, 0.156949, 0.191054, 0.254504, 0.372139, 0.593012, 1.0391, 1.94741", \
          "0.16308, 0.176988, 0.202344, 0.246536, 0.322087, 0.454803, 0.697245, 1.14819, 2.05736", \
          "0.182536, 0.199411, 0.229808, 0.281986, 0.368333, 0.512696, 0.769858, 1.23824, 2.14793", \
          "0.204413, 0.224676, 0.261174, 0.323141, 0.423791, 0.585847, 0.860266, 1.35636, 2.27573", \
          "0.231359, 0.255265, 0.298248, 0.371542, 0.489619, 0.675366, 0.975565, 1.50131, 2.45627", \
          "0.266179, 0.293925, 0.344051, 0.429536, 0.567922, 0.783439, 1.12059, 1.6822, 2.6932" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0254681, 0.0296885, 0.0382628, 0.0557187, 0.0912266, 0.163503, 0.310692, 0.610789, 1.22307", \
          "0.0254126, 0.0296285, 0.0382706, 0.055752, 0.0912112, 0.163505, 0.310763, 0.611017, 1.22308", \
          "0.0256926, 0.0297486, 0.0381718, 0.0557312, 0.0912136, 0.163466, 0.310762, 0.610611, 1.22312", \
          "0.0303439, 0.0339106, 0.041353, 0.0572304, 0.0912929, 0.163433, 0.310724, 0.610702, 1.22318", \
          "0.0396177, 0.0441236, 0.0524609, 0.0671461, 0.0975106, 0.164645, 0.310803, 0.610597, 1.22259", \
          "0.0530477, 0.0583344, 0.0686103, 0.0875932, 0.120325, 0.180259, 0.314413, 0.61056, 1.22302", \
          "0.0770763, 0.0835137, 0.0954276, 0.117073, 0.157346, 0.226988, 0.34904, 0.619514, 1.22261", \
          "0.115099, 0.124235, 0.140482, 0.168351, 0.214628, 0.297737, 0.44207, 0.690648, 1.24141", \
          "0.141079, 0.152096, 0.17173, 0.204772, 0.258176, 0.346532, 0.5053, 0.768343, 1.28953", \
          "0.173172, 0.186496, 0.210072, 0.249834, 0.312995, 0.411655, 0.58125, 0.877072, 1.38447", \
          "0.213166, 0.229116, 0.257564, 0.30535, 0.380915, 0.495835, 0.678269, 1.00271, 1.53878", \
          "0.263435, 0.282488, 0.316715, 0.37419, 0.464887, 0.601758, 0.808042, 1.15359, 1.75557" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361715, 0.0444207, 0.0611457, 0.0952679, 0.164735, 0.306374, 0.595485, 1.18499, 2.38794", \
          "0.0361926, 0.0444334, 0.0611671, 0.0952695, 0.164753, 0.306392, 0.595445, 1.18508, 2.38788", \
          "0.0362087, 0.0444378, 0.0611727, 0.0952723, 0.164709, 0.306414, 0.595488, 1.18509, 2.38791", \
          "0.0364688, 0.0445188, 0.0611839, 0.0952376, 0.164754, 0.30636, 0.595343, 1.18503, 2.38776", \
          "0.0407439, 0.0484218, 0.0641359, 0.0968629, 0.164801, 0.30647, 0.595502, 1.18496, 2.38796", \
          "0.0467633, 0.0553472, 0.0724302, 0.105825, 0.171001, 0.308013, 0.595523, 1.18507, 2.38756", \
          "0.0607724, 0.0694662, 0.0868286, 0.12166, 0.190248, 0.323166, 0.600443, 1.18503, 2.38771", \
          "0.0919847, 0.10167, 0.120261, 0.155641, 0.224466, 0.362945, 0.633221, 1.1966, 2.38771", \
          "0.117799, 0.128236, 0.148037, 0.185002, 0.254395, 0.392824, 0.668645, 1.22052, 2.39058", \
          "0.153116, 0.164316, 0.185684, 0.22496, 0.297236, 0.43515, 0.714663, 1.2643, 2.41169", \
          "0.197819, 0.210456, 0.234405, 0.277908, 0.355125, 0.496946, 0.775605, 1.33588, 2.46005", \
          "0.252014, 0.266788, 0.294598, 0.344754, 0.43095, 0.581788, 0.86163, 1.42884, 2.54771" \
          );
        }
      }
    }
  }
}
