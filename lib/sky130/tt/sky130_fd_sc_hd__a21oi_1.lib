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
      capacitance : 0.00230652;
      rise_capacitance : 0.00230652;
      fall_capacitance : 0.00223017;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00235134;
      rise_capacitance : 0.00235134;
      fall_capacitance : 0.00210931;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00266412;
      rise_capacitance : 0.00266412;
      fall_capacitance : 0.0020847;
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
          "0.0688411, 0.0773191, 0.0942169, 0.127964, 0.195954, 0.333873, 0.614759, 1.18779", \
          "0.0697656, 0.0784021, 0.0955473, 0.129617, 0.197892, 0.336024, 0.617047, 1.19015", \
          "0.072125, 0.0808227, 0.0981658, 0.132585, 0.201269, 0.339734, 0.620972, 1.19419", \
          "0.0778798, 0.0865037, 0.103822, 0.13844, 0.207558, 0.346502, 0.628099, 1.20156", \
          "0.0898912, 0.0983334, 0.11541, 0.149897, 0.219233, 0.358709, 0.640847, 1.2147", \
          "0.112203, 0.120616, 0.137468, 0.171548, 0.240627, 0.38035, 0.663087, 1.23753", \
          "0.147005, 0.157297, 0.176747, 0.21205, 0.280738, 0.420197, 0.703238, 1.27828", \
          "0.198759, 0.212236, 0.236817, 0.280198, 0.356009, 0.495444, 0.778423, 1.35405", \
          "0.232713, 0.248684, 0.27745, 0.326942, 0.410689, 0.555327, 0.838267, 1.41403", \
          "0.273312, 0.292386, 0.326543, 0.384328, 0.478975, 0.636355, 0.920617, 1.49641", \
          "0.322464, 0.345189, 0.38583, 0.454132, 0.563484, 0.738577, 1.03367, 1.60973", \
          "0.383498, 0.410266, 0.458238, 0.539015, 0.667212, 0.866121, 1.18697, 1.76551" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0288111, 0.0321914, 0.0387778, 0.0515601, 0.0765261, 0.126119, 0.226092, 0.42924", \
          "0.0301117, 0.0334875, 0.0400792, 0.0528638, 0.0778358, 0.12743, 0.22741, 0.430559", \
          "0.0327632, 0.0361349, 0.0427278, 0.0555146, 0.0805007, 0.13011, 0.230098, 0.433252", \
          "0.0380752, 0.0414038, 0.0479664, 0.0607536, 0.0857668, 0.135404, 0.235412, 0.438575", \
          "0.0486935, 0.0520783, 0.0583667, 0.0709805, 0.0959738, 0.145651, 0.24569, 0.448869", \
          "0.0630644, 0.0676091, 0.0759825, 0.0905785, 0.115662, 0.165265, 0.265307, 0.468491", \
          "0.0795432, 0.0857612, 0.0972416, 0.117249, 0.150268, 0.202819, 0.302635, 0.505738", \
          "0.0955615, 0.10414, 0.119956, 0.147655, 0.19331, 0.264805, 0.373819, 0.576336", \
          "0.101609, 0.111665, 0.130309, 0.162922, 0.216797, 0.300968, 0.427949, 0.632777", \
          "0.104688, 0.116455, 0.138342, 0.176842, 0.240449, 0.339767, 0.488947, 0.710839", \
          "0.102699, 0.116543, 0.14223, 0.187617, 0.262723, 0.380072, 0.555839, 0.81386", \
          "0.092774, 0.109032, 0.139239, 0.192671, 0.28129, 0.419994, 0.627524, 0.930594" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0520457, 0.0629555, 0.0852133, 0.130563, 0.222986, 0.411529, 0.796448, 1.58259", \
          "0.0520639, 0.0629866, 0.0852232, 0.130552, 0.222983, 0.411512, 0.796429, 1.58252", \
          "0.0521277, 0.0630029, 0.0852319, 0.130555, 0.222977, 0.411512, 0.796442, 1.58258", \
          "0.052173, 0.063024, 0.0852248, 0.130567, 0.222977, 0.411511, 0.796447, 1.58259", \
          "0.0523765, 0.0631624, 0.085298, 0.13058, 0.222982, 0.411508, 0.796458, 1.58257", \
          "0.0552387, 0.0651916, 0.0860791, 0.130708, 0.222989, 0.411532, 0.796458, 1.5826", \
          "0.0682193, 0.0770065, 0.0955182, 0.136108, 0.223864, 0.411555, 0.79648, 1.58257", \
          "0.0914806, 0.101405, 0.120974, 0.159113, 0.238053, 0.414798, 0.796498, 1.58258", \
          "0.109825, 0.120205, 0.140612, 0.179967, 0.256099, 0.424329, 0.796699, 1.58264", \
          "0.133555, 0.144867, 0.166662, 0.20777, 0.285907, 0.444003, 0.803034, 1.58262", \
          "0.163551, 0.176147, 0.200186, 0.244305, 0.325601, 0.480078, 0.821189, 1.58287", \
          "0.200909, 0.215, 0.241785, 0.290898, 0.377705, 0.537004, 0.858691, 1.59334" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0266328, 0.0303942, 0.0380198, 0.053517, 0.0851194, 0.149885, 0.282557, 0.553528", \
          "0.0265347, 0.0303176, 0.0379588, 0.0534747, 0.0850963, 0.149864, 0.282559, 0.553516", \
          "0.0263116, 0.0301361, 0.0378551, 0.0533973, 0.0851016, 0.149892, 0.28255, 0.553678", \
          "0.025811, 0.0296144, 0.0375184, 0.0532932, 0.0850699, 0.149883, 0.282553, 0.553693", \
          "0.0290048, 0.0322443, 0.0390764, 0.0536551, 0.0849072, 0.149877, 0.282554, 0.553673", \
          "0.0384989, 0.0422077, 0.0490881, 0.0612738, 0.0885646, 0.150042, 0.282565, 0.553696", \
          "0.0536691, 0.0584105, 0.0670096, 0.0821578, 0.107877, 0.160337, 0.283507, 0.553661", \
          "0.0776608, 0.0840523, 0.0956384, 0.11545, 0.147968, 0.201011, 0.305297, 0.5553", \
          "0.0940557, 0.10169, 0.115333, 0.138417, 0.17575, 0.235114, 0.335147, 0.567436", \
          "0.114244, 0.123324, 0.139543, 0.166768, 0.210181, 0.277855, 0.384803, 0.596684", \
          "0.139021, 0.14993, 0.169224, 0.201662, 0.252691, 0.330592, 0.450752, 0.652785", \
          "0.169638, 0.182678, 0.205747, 0.244441, 0.304838, 0.395688, 0.532744, 0.746172" \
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
          "0.086183, 0.0943609, 0.110906, 0.144379, 0.212229, 0.35013, 0.631072, 1.20417", \
          "0.0876288, 0.0958467, 0.112453, 0.146004, 0.213919, 0.351873, 0.63284, 1.20595", \
          "0.0908008, 0.0990796, 0.115768, 0.149441, 0.217485, 0.35554, 0.636574, 1.20972", \
          "0.0973359, 0.10564, 0.122403, 0.156204, 0.224423, 0.362646, 0.643814, 1.21703", \
          "0.109843, 0.118131, 0.134896, 0.168755, 0.237132, 0.375596, 0.65698, 1.23038", \
          "0.132575, 0.140843, 0.157536, 0.191329, 0.259712, 0.398332, 0.679978, 1.25364", \
          "0.171805, 0.180943, 0.198534, 0.2324, 0.300745, 0.43938, 0.721232, 1.29515", \
          "0.231824, 0.24313, 0.26468, 0.304569, 0.376822, 0.515632, 0.797672, 1.37195", \
          "0.272213, 0.285283, 0.30995, 0.354648, 0.433955, 0.575883, 0.858085, 1.43263", \
          "0.320908, 0.336311, 0.365097, 0.416538, 0.505188, 0.657919, 0.940908, 1.51566", \
          "0.37967, 0.39796, 0.431986, 0.492149, 0.593614, 0.762594, 1.05435, 1.62955", \
          "0.451539, 0.473142, 0.513355, 0.584309, 0.702428, 0.893282, 1.20866, 1.78579" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0319242, 0.0352816, 0.041853, 0.0546145, 0.0795735, 0.129162, 0.229139, 0.432287", \
          "0.0334886, 0.0368465, 0.0434151, 0.0561783, 0.0811345, 0.130726, 0.230704, 0.433851", \
          "0.0362921, 0.039656, 0.0462216, 0.0589868, 0.08395, 0.133547, 0.233528, 0.436675", \
          "0.0411809, 0.0445193, 0.0510789, 0.0638449, 0.0888269, 0.138437, 0.238425, 0.441582", \
          "0.0500644, 0.0534922, 0.0599976, 0.072724, 0.0977396, 0.147425, 0.247443, 0.450619", \
          "0.0633946, 0.067385, 0.0749493, 0.0888753, 0.114413, 0.16424, 0.264371, 0.467603", \
          "0.0806899, 0.0859479, 0.0956871, 0.112948, 0.142903, 0.195533, 0.296174, 0.499626", \
          "0.0991801, 0.106448, 0.119936, 0.143592, 0.182974, 0.246919, 0.355078, 0.55962", \
          "0.107079, 0.115734, 0.131769, 0.159864, 0.206316, 0.279898, 0.398385, 0.606727", \
          "0.112379, 0.122704, 0.141851, 0.175389, 0.230619, 0.317021, 0.450485, 0.670727", \
          "0.113042, 0.125404, 0.148308, 0.188444, 0.254392, 0.356872, 0.511352, 0.752912", \
          "0.106266, 0.121041, 0.148449, 0.196492, 0.275421, 0.397616, 0.579498, 0.851859" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0681839, 0.0791747, 0.101566, 0.147094, 0.239774, 0.42865, 0.813942, 1.60037", \
          "0.0681812, 0.0791848, 0.101547, 0.147103, 0.239777, 0.428653, 0.813906, 1.60043", \
          "0.0681958, 0.0791916, 0.101559, 0.147085, 0.239791, 0.428657, 0.813933, 1.60038", \
          "0.068191, 0.0792003, 0.101576, 0.147108, 0.23978, 0.428648, 0.813941, 1.60042", \
          "0.0682445, 0.0792223, 0.101592, 0.147116, 0.239796, 0.428638, 0.81393, 1.60038", \
          "0.0692611, 0.0798446, 0.101872, 0.147164, 0.239793, 0.428671, 0.813941, 1.60042", \
          "0.0786012, 0.0881794, 0.108264, 0.150619, 0.240145, 0.428646, 0.813969, 1.6004", \
          "0.101232, 0.111254, 0.131133, 0.169736, 0.251844, 0.431024, 0.813981, 1.60042", \
          "0.119048, 0.129493, 0.150161, 0.189905, 0.267855, 0.439389, 0.814044, 1.6005", \
          "0.142636, 0.153903, 0.17579, 0.217167, 0.296016, 0.457537, 0.819542, 1.60052", \
          "0.172853, 0.185293, 0.209179, 0.253258, 0.335092, 0.49157, 0.836469, 1.60057", \
          "0.210193, 0.224359, 0.251158, 0.299897, 0.386938, 0.547027, 0.872467, 1.61025" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0263588, 0.0301676, 0.0378723, 0.053432, 0.0850784, 0.149859, 0.28255, 0.553625", \
          "0.026303, 0.0301195, 0.0378334, 0.0534011, 0.0850898, 0.149898, 0.282564, 0.553689", \
          "0.0262008, 0.0300472, 0.0377693, 0.053341, 0.0850838, 0.149884, 0.282559, 0.553614", \
          "0.0259781, 0.0298104, 0.0376239, 0.0532713, 0.0850628, 0.149895, 0.282508, 0.553654", \
          "0.0275803, 0.0311299, 0.0384459, 0.0535719, 0.0850048, 0.149909, 0.282573, 0.553623", \
          "0.0337747, 0.0372718, 0.0440876, 0.0577048, 0.0871795, 0.150106, 0.282567, 0.553629", \
          "0.0459839, 0.0498138, 0.0572289, 0.0713942, 0.0986329, 0.156303, 0.283472, 0.553675", \
          "0.0667431, 0.0715461, 0.0806134, 0.0970856, 0.126652, 0.181672, 0.296716, 0.555404", \
          "0.0814765, 0.0869824, 0.0973852, 0.116004, 0.148221, 0.205262, 0.315054, 0.563044", \
          "0.100027, 0.106562, 0.11866, 0.139966, 0.175849, 0.236847, 0.347721, 0.580737", \
          "0.123572, 0.131212, 0.145383, 0.170099, 0.211064, 0.278135, 0.393407, 0.615536", \
          "0.152944, 0.162123, 0.178818, 0.207864, 0.255281, 0.330909, 0.454557, 0.677525" \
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
          "0.0380326, 0.0442933, 0.0567012, 0.0813953, 0.131019, 0.231651, 0.436706, 0.855255", \
          "0.0387231, 0.0450385, 0.0576062, 0.0825502, 0.132434, 0.233263, 0.438445, 0.857078", \
          "0.0411407, 0.0474227, 0.0600161, 0.0851313, 0.135303, 0.236424, 0.441807, 0.860556", \
          "0.0471563, 0.0533223, 0.0657652, 0.0908364, 0.141178, 0.242623, 0.448308, 0.867254", \
          "0.0599691, 0.065909, 0.0781035, 0.102913, 0.153151, 0.254762, 0.460787, 0.880015", \
          "0.0826719, 0.0900003, 0.102873, 0.127215, 0.177058, 0.278514, 0.484701, 0.904274", \
          "0.114925, 0.125213, 0.143411, 0.173607, 0.223747, 0.324652, 0.530602, 0.950324", \
          "0.161441, 0.175895, 0.201491, 0.243843, 0.309854, 0.413436, 0.618581, 1.03795", \
          "0.192316, 0.209343, 0.239603, 0.289786, 0.367938, 0.484683, 0.689191, 1.10804", \
          "0.230362, 0.250197, 0.285705, 0.345019, 0.437615, 0.575454, 0.786647, 1.20477", \
          "0.277821, 0.300763, 0.342101, 0.41173, 0.521303, 0.684427, 0.921105, 1.33821", \
          "0.337924, 0.364199, 0.411845, 0.492997, 0.622, 0.815222, 1.09455, 1.52217" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0135561, 0.0153233, 0.0188522, 0.0259443, 0.0402919, 0.0694921, 0.129047, 0.250632", \
          "0.0150859, 0.0168815, 0.0204639, 0.0276171, 0.0419905, 0.0711961, 0.130777, 0.252344", \
          "0.0180561, 0.0198823, 0.023507, 0.0307103, 0.0451448, 0.0743753, 0.133981, 0.255579", \
          "0.0231545, 0.0254176, 0.0293293, 0.0365739, 0.0510633, 0.0803558, 0.139971, 0.261613", \
          "0.0291881, 0.0323914, 0.0380375, 0.0473255, 0.0622772, 0.0915905, 0.151185, 0.27284", \
          "0.0355952, 0.0401927, 0.0482389, 0.0614479, 0.0818381, 0.112893, 0.172435, 0.294044", \
          "0.0409557, 0.0474948, 0.0589582, 0.0777779, 0.106748, 0.149457, 0.212799, 0.334221", \
          "0.0415555, 0.0508508, 0.0672068, 0.0940503, 0.135266, 0.195798, 0.28259, 0.410442", \
          "0.0378012, 0.0489274, 0.0684571, 0.100487, 0.149724, 0.221859, 0.324946, 0.471224", \
          "0.0293209, 0.0425542, 0.0658778, 0.104101, 0.162914, 0.248992, 0.371645, 0.544858", \
          "0.0137609, 0.0295695, 0.0573077, 0.102916, 0.173105, 0.275925, 0.422059, 0.627547", \
          "-0.0121395, 0.00660109, 0.0396226, 0.09399, 0.177697, 0.300479, 0.474822, 0.719054" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0367335, 0.0448382, 0.0613947, 0.0950763, 0.163732, 0.303874, 0.590092, 1.17463", \
          "0.0366727, 0.0448394, 0.0613856, 0.0950777, 0.163731, 0.303888, 0.590103, 1.17465", \
          "0.0366025, 0.0448031, 0.0613526, 0.0950751, 0.163752, 0.303896, 0.590105, 1.17459", \
          "0.0364797, 0.0447007, 0.0612979, 0.0950723, 0.163739, 0.303896, 0.590065, 1.17462", \
          "0.0382864, 0.0455478, 0.0611289, 0.0950086, 0.163744, 0.303914, 0.590096, 1.17464", \
          "0.0487007, 0.0544096, 0.0672842, 0.0968624, 0.163692, 0.303895, 0.590121, 1.17465", \
          "0.0675658, 0.0751237, 0.0887133, 0.112311, 0.169717, 0.303868, 0.590131, 1.17466", \
          "0.095585, 0.105542, 0.12309, 0.152659, 0.2019, 0.316788, 0.590156, 1.1747", \
          "0.11403, 0.125826, 0.146462, 0.18063, 0.235451, 0.339106, 0.594717, 1.17471", \
          "0.135878, 0.149972, 0.174565, 0.214812, 0.277693, 0.378872, 0.613692, 1.1747", \
          "0.161911, 0.178537, 0.207914, 0.255914, 0.329566, 0.441831, 0.654576, 1.18142", \
          "0.193419, 0.212757, 0.24744, 0.304705, 0.392269, 0.522097, 0.728386, 1.21353" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00947425, 0.0116755, 0.016172, 0.0253871, 0.0441843, 0.0826389, 0.161079, 0.321294", \
          "0.00947602, 0.0116814, 0.0161809, 0.0253816, 0.0442024, 0.0825895, 0.161077, 0.321395", \
          "0.00968773, 0.0117195, 0.016176, 0.0253883, 0.044212, 0.0825763, 0.16111, 0.32136", \
          "0.0124917, 0.0140742, 0.0176582, 0.0258343, 0.0442037, 0.0826202, 0.161091, 0.32131", \
          "0.0181996, 0.0202849, 0.023978, 0.030567, 0.0461742, 0.0826181, 0.161033, 0.321287", \
          "0.0272289, 0.0299688, 0.0348467, 0.0431996, 0.0568205, 0.0874977, 0.161139, 0.321148", \
          "0.0412436, 0.0450568, 0.0518004, 0.0629615, 0.0808307, 0.108781, 0.170616, 0.321331", \
          "0.0630055, 0.0684131, 0.0778888, 0.0933836, 0.117608, 0.154446, 0.21091, 0.338156", \
          "0.0781464, 0.0845848, 0.0958856, 0.114272, 0.142702, 0.185649, 0.249907, 0.364642", \
          "0.0971656, 0.104889, 0.118241, 0.140101, 0.173827, 0.224035, 0.298528, 0.411979", \
          "0.121165, 0.130348, 0.146418, 0.172403, 0.212355, 0.271382, 0.358204, 0.4864", \
          "0.151665, 0.162573, 0.181597, 0.212692, 0.260057, 0.330067, 0.431667, 0.580072" \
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
          "0.0488165, 0.0573859, 0.0743807, 0.108172, 0.17606, 0.313739, 0.594279, 1.16691", \
          "0.0488961, 0.0575578, 0.0747741, 0.10892, 0.177179, 0.315136, 0.595851, 1.16858", \
          "0.0506106, 0.0592185, 0.07648, 0.110871, 0.179545, 0.31791, 0.59891, 1.17181", \
          "0.0558342, 0.0642817, 0.0813525, 0.115703, 0.184627, 0.32345, 0.604871, 1.17804", \
          "0.0677515, 0.0759068, 0.0926399, 0.126648, 0.195449, 0.334535, 0.616428, 1.19002", \
          "0.0914785, 0.100017, 0.115953, 0.149416, 0.217722, 0.356612, 0.63877, 1.21282", \
          "0.126067, 0.137898, 0.158994, 0.194461, 0.261889, 0.400084, 0.681974, 1.2563", \
          "0.175669, 0.192055, 0.221213, 0.270023, 0.347517, 0.484466, 0.765352, 1.33927", \
          "0.208442, 0.227605, 0.261861, 0.319212, 0.40989, 0.552443, 0.832501, 1.4058", \
          "0.248632, 0.270907, 0.310872, 0.378189, 0.484589, 0.646195, 0.925412, 1.49779", \
          "0.29872, 0.324315, 0.370589, 0.44917, 0.574064, 0.763207, 1.05388, 1.62488", \
          "0.362061, 0.391217, 0.444273, 0.535326, 0.681452, 0.903332, 1.23114, 1.80038" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0135935, 0.015359, 0.0188883, 0.0259737, 0.0403116, 0.0695126, 0.12907, 0.250656", \
          "0.0151571, 0.0169551, 0.0205247, 0.0276607, 0.0420322, 0.0712624, 0.130822, 0.252407", \
          "0.0181728, 0.0199986, 0.0236122, 0.0308009, 0.0452343, 0.0744791, 0.134075, 0.255707", \
          "0.0233686, 0.02561, 0.0294879, 0.0367254, 0.0512033, 0.0804909, 0.140107, 0.261749", \
          "0.0295256, 0.0327171, 0.0383232, 0.0475583, 0.0624824, 0.091778, 0.151408, 0.273055", \
          "0.0360473, 0.0406272, 0.0486588, 0.0618199, 0.0821284, 0.11314, 0.17267, 0.294273", \
          "0.0414064, 0.0479279, 0.0594453, 0.0782541, 0.107163, 0.149767, 0.213067, 0.33446", \
          "0.0417891, 0.0511638, 0.0675543, 0.0944531, 0.135751, 0.196244, 0.282906, 0.4107", \
          "0.037865, 0.0490251, 0.0686567, 0.100798, 0.150124, 0.222318, 0.325347, 0.471399", \
          "0.0290301, 0.0423906, 0.0658518, 0.104257, 0.163255, 0.249446, 0.372067, 0.545087", \
          "0.0129265, 0.0288882, 0.0568864, 0.10278, 0.173244, 0.276247, 0.422487, 0.627817", \
          "-0.0139323, 0.00508405, 0.0385016, 0.0933702, 0.177517, 0.300609, 0.475153, 0.719393" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0517284, 0.0627747, 0.0851233, 0.130548, 0.222986, 0.411523, 0.796446, 1.58257", \
          "0.0516658, 0.0627196, 0.0851252, 0.130551, 0.222986, 0.411528, 0.796432, 1.58259", \
          "0.0515154, 0.062629, 0.0850905, 0.130544, 0.222978, 0.411516, 0.796457, 1.58259", \
          "0.0511394, 0.0623922, 0.0849792, 0.130532, 0.222979, 0.411529, 0.796456, 1.58253", \
          "0.0512376, 0.0617606, 0.0845453, 0.130452, 0.222991, 0.411536, 0.796441, 1.58259", \
          "0.0591973, 0.0680145, 0.0873956, 0.130152, 0.222961, 0.411519, 0.796429, 1.58258", \
          "0.0787825, 0.0887699, 0.104841, 0.140813, 0.224484, 0.411543, 0.796439, 1.58259", \
          "0.106859, 0.118951, 0.140817, 0.178628, 0.248298, 0.415913, 0.796454, 1.5826", \
          "0.125915, 0.139914, 0.164807, 0.207118, 0.277153, 0.431167, 0.796463, 1.58262", \
          "0.148557, 0.164872, 0.193948, 0.242365, 0.32105, 0.462664, 0.804596, 1.58261", \
          "0.175365, 0.194626, 0.228683, 0.285142, 0.374676, 0.517674, 0.832402, 1.58268", \
          "0.207578, 0.229785, 0.269699, 0.336282, 0.440298, 0.600534, 0.89044, 1.59466" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.00945704, 0.0116517, 0.0161607, 0.0253724, 0.0441798, 0.0826142, 0.161033, 0.321327", \
          "0.00946146, 0.0116618, 0.0161655, 0.0253664, 0.0441783, 0.0826242, 0.161021, 0.321357", \
          "0.00963875, 0.0116945, 0.0161773, 0.0253623, 0.0441767, 0.0825978, 0.16103, 0.32141", \
          "0.0123484, 0.0139411, 0.0175575, 0.0257958, 0.0442041, 0.0825611, 0.160982, 0.321357", \
          "0.01798, 0.0200508, 0.0237549, 0.0304089, 0.0460775, 0.082638, 0.161043, 0.321271", \
          "0.0268429, 0.0296065, 0.0344756, 0.0428893, 0.0565837, 0.0873074, 0.161036, 0.321357", \
          "0.0408029, 0.0445952, 0.051317, 0.0625291, 0.0804033, 0.108497, 0.170566, 0.321443", \
          "0.0626615, 0.0680764, 0.0774999, 0.0929655, 0.117068, 0.154033, 0.21063, 0.338242", \
          "0.0778909, 0.0843465, 0.0955533, 0.113894, 0.142282, 0.185172, 0.249627, 0.364652", \
          "0.0970927, 0.104794, 0.11811, 0.139847, 0.173449, 0.223545, 0.298167, 0.411822", \
          "0.121348, 0.130486, 0.146544, 0.172387, 0.212144, 0.271053, 0.357693, 0.486165", \
          "0.152182, 0.163122, 0.18222, 0.213101, 0.260167, 0.329851, 0.431172, 0.579499" \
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
          "0.0711566, 0.0795931, 0.0964914, 0.130325, 0.19839, 0.336288, 0.617019, 1.18978", \
          "0.0716789, 0.0801742, 0.0971962, 0.131252, 0.199579, 0.337708, 0.618593, 1.19146", \
          "0.0735393, 0.0820657, 0.0991691, 0.133414, 0.20206, 0.34052, 0.621667, 1.19469", \
          "0.0785038, 0.0869885, 0.104067, 0.138376, 0.207268, 0.346123, 0.627649, 1.20093", \
          "0.0897935, 0.0981734, 0.1151, 0.149249, 0.218137, 0.357272, 0.639229, 1.21291", \
          "0.113132, 0.121299, 0.137955, 0.171776, 0.240327, 0.379363, 0.661603, 1.23573", \
          "0.155851, 0.165422, 0.18327, 0.216355, 0.284309, 0.422774, 0.704812, 1.27921", \
          "0.217293, 0.230427, 0.254839, 0.297825, 0.369593, 0.507006, 0.788141, 1.36218", \
          "0.257428, 0.272872, 0.301523, 0.351926, 0.435501, 0.574871, 0.855239, 1.42871", \
          "0.305881, 0.323925, 0.357542, 0.416713, 0.514628, 0.668807, 0.948091, 1.52066", \
          "0.364943, 0.385916, 0.425146, 0.494457, 0.609396, 0.789598, 1.07645, 1.64772", \
          "0.43789, 0.462059, 0.507457, 0.588272, 0.72296, 0.934316, 1.25381, 1.82318" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0137666, 0.0155351, 0.0190709, 0.0261608, 0.0405199, 0.0697391, 0.129348, 0.25105", \
          "0.0153268, 0.0171304, 0.020707, 0.027848, 0.042238, 0.071484, 0.131099, 0.25281", \
          "0.0183398, 0.0201672, 0.0237939, 0.0309908, 0.0454396, 0.0747121, 0.134352, 0.256077", \
          "0.0236013, 0.0258209, 0.0296692, 0.0369111, 0.0514126, 0.0807146, 0.140385, 0.26213", \
          "0.0298787, 0.0330478, 0.0386166, 0.0477881, 0.06267, 0.0920065, 0.151661, 0.273418", \
          "0.036607, 0.0411344, 0.0490965, 0.0621769, 0.0824212, 0.113359, 0.172972, 0.294639", \
          "0.0422784, 0.0487369, 0.0601104, 0.0788003, 0.107605, 0.150131, 0.213365, 0.334789", \
          "0.0432833, 0.0524808, 0.068683, 0.0953588, 0.136455, 0.196806, 0.283343, 0.411076", \
          "0.0397918, 0.0507831, 0.0701322, 0.101976, 0.151056, 0.223054, 0.325921, 0.471913", \
          "0.0316204, 0.0447051, 0.067806, 0.105829, 0.164445, 0.250397, 0.372847, 0.545712", \
          "0.016387, 0.0319718, 0.0595156, 0.104894, 0.174873, 0.277521, 0.423502, 0.628671", \
          "-0.00908926, 0.00939567, 0.0421232, 0.0961847, 0.179714, 0.302305, 0.4765, 0.720526" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0680822, 0.0791019, 0.101519, 0.147095, 0.239787, 0.428645, 0.813945, 1.60044", \
          "0.0680433, 0.0790936, 0.101527, 0.1471, 0.239788, 0.428633, 0.813923, 1.60041", \
          "0.068032, 0.0790795, 0.101525, 0.147099, 0.239781, 0.428653, 0.813938, 1.60042", \
          "0.0679365, 0.0790235, 0.101491, 0.1471, 0.239779, 0.428659, 0.813905, 1.60043", \
          "0.0674998, 0.0787401, 0.101385, 0.147079, 0.239798, 0.428664, 0.813949, 1.60044", \
          "0.0702024, 0.0803052, 0.101514, 0.146756, 0.239797, 0.428638, 0.813923, 1.60044", \
          "0.0874532, 0.0957575, 0.113653, 0.15291, 0.240052, 0.428683, 0.813968, 1.60044", \
          "0.117392, 0.128669, 0.149493, 0.185262, 0.259356, 0.431415, 0.813991, 1.60049", \
          "0.137952, 0.15076, 0.17426, 0.215275, 0.285453, 0.444533, 0.813884, 1.60043", \
          "0.162859, 0.177779, 0.204817, 0.251209, 0.328532, 0.473545, 0.820394, 1.60049", \
          "0.192487, 0.209999, 0.241673, 0.295433, 0.382872, 0.526007, 0.846059, 1.60056", \
          "0.22742, 0.248128, 0.285416, 0.348493, 0.449582, 0.608101, 0.901736, 1.61096" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00102129, 0.00208605, 0.00426092, 0.00870325, 0.017777, 0.0363109, 0.0741677");
          values ( \
          "0.0130251, 0.0155621, 0.0205088, 0.0300984, 0.0490769, 0.0874759, 0.1659, 0.326263", \
          "0.0130308, 0.0155682, 0.0205125, 0.0301034, 0.0490754, 0.087476, 0.165873, 0.326263", \
          "0.0132159, 0.0155989, 0.0205203, 0.0301018, 0.0490785, 0.0874789, 0.16589, 0.326273", \
          "0.0159698, 0.0178475, 0.0218972, 0.0305267, 0.04907, 0.087522, 0.165875, 0.326237", \
          "0.0239219, 0.0254848, 0.028493, 0.035098, 0.0509586, 0.0875287, 0.165873, 0.326164", \
          "0.035944, 0.0378723, 0.041649, 0.0486767, 0.0614622, 0.0922899, 0.165956, 0.326282", \
          "0.054449, 0.0569309, 0.0618118, 0.0708826, 0.0867334, 0.113411, 0.175398, 0.326282", \
          "0.0831171, 0.0864655, 0.0929926, 0.105154, 0.126157, 0.160622, 0.215442, 0.343193", \
          "0.102934, 0.106834, 0.114508, 0.128722, 0.153215, 0.192985, 0.255128, 0.369621", \
          "0.127714, 0.132262, 0.14119, 0.157896, 0.186675, 0.232842, 0.304625, 0.416554", \
          "0.158746, 0.164077, 0.174679, 0.194328, 0.228163, 0.282237, 0.36548, 0.491434", \
          "0.197875, 0.204086, 0.216575, 0.239736, 0.279597, 0.343392, 0.4405, 0.585772" \
          );
        }
      }
    }
  }
}
