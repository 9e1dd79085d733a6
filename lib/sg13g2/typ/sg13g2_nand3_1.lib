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
      capacitance : 0.00300841;
      rise_capacitance : 0.00262282;
      fall_capacitance : 0.00300841;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00290742;
      rise_capacitance : 0.00281514;
      fall_capacitance : 0.00290742;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00308918;
      rise_capacitance : 0.00308918;
      fall_capacitance : 0.00284512;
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
          "0.0194064, 0.0224564, 0.0285165, 0.0406517, 0.0651303, 0.114834, 0.216057, 0.422624, 0.843983", \
          "0.0213013, 0.0244142, 0.0305744, 0.042788, 0.067317, 0.117065, 0.218388, 0.424808, 0.846016", \
          "0.025287, 0.0284074, 0.0346043, 0.0469458, 0.071584, 0.121423, 0.222747, 0.429342, 0.850682", \
          "0.0335893, 0.0366602, 0.0428508, 0.0552317, 0.0800003, 0.129943, 0.231364, 0.437904, 0.859403", \
          "0.0456855, 0.0505298, 0.0588253, 0.0720682, 0.0968867, 0.146942, 0.248436, 0.455078, 0.876502", \
          "0.0609467, 0.068209, 0.0807413, 0.100805, 0.130887, 0.181025, 0.282534, 0.489442, 0.910599", \
          "0.0791684, 0.0897718, 0.108335, 0.138483, 0.183871, 0.248678, 0.35112, 0.557905, 0.979361", \
          "0.0991422, 0.114274, 0.140976, 0.185072, 0.252858, 0.350626, 0.485851, 0.694898, 1.11599", \
          "0.108748, 0.126726, 0.158521, 0.211334, 0.293313, 0.412845, 0.578994, 0.808506, 1.22976", \
          "0.117076, 0.138295, 0.176025, 0.238919, 0.337348, 0.482702, 0.686569, 0.964081, 1.39005", \
          "0.122774, 0.147732, 0.192276, 0.26693, 0.384443, 0.55987, 0.809201, 1.14994, 1.6172", \
          "0.123818, 0.153065, 0.20554, 0.293738, 0.433384, 0.643685, 0.946535, 1.36451, 1.92862" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0405959, 0.0470551, 0.0599949, 0.0860029, 0.138641, 0.245688, 0.463838, 0.908785, 1.81642", \
          "0.0412383, 0.0478261, 0.0609411, 0.0871484, 0.139958, 0.247103, 0.465339, 0.910304, 1.81794", \
          "0.0434956, 0.0501598, 0.0634468, 0.089899, 0.142953, 0.250308, 0.468655, 0.913703, 1.82133", \
          "0.0495041, 0.0561104, 0.0693986, 0.096015, 0.14936, 0.256986, 0.475541, 0.920683, 1.82847", \
          "0.063365, 0.0699001, 0.082869, 0.109313, 0.162738, 0.270636, 0.489442, 0.934816, 1.84267", \
          "0.0838133, 0.0931041, 0.109746, 0.137901, 0.190765, 0.298502, 0.517505, 0.963014, 1.87098", \
          "0.111408, 0.124285, 0.147362, 0.186345, 0.248806, 0.355997, 0.574275, 1.01983, 1.92794", \
          "0.149064, 0.166499, 0.198057, 0.251951, 0.338559, 0.471621, 0.69058, 1.13432, 2.04206", \
          "0.17325, 0.193496, 0.230108, 0.292889, 0.394687, 0.551457, 0.78844, 1.23058, 2.13695", \
          "0.202149, 0.225593, 0.267993, 0.340868, 0.459798, 0.644546, 0.921117, 1.3679, 2.27166", \
          "0.23688, 0.264032, 0.313064, 0.397494, 0.535795, 0.75248, 1.0785, 1.56388, 2.46451", \
          "0.278922, 0.31029, 0.36702, 0.464824, 0.625071, 0.877847, 1.2618, 1.82875, 2.7391" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0174913, 0.0216881, 0.030202, 0.0475495, 0.08291, 0.155036, 0.302043, 0.601933, 1.21413", \
          "0.0175207, 0.0216615, 0.030154, 0.0475236, 0.0828325, 0.155024, 0.302141, 0.60234, 1.21459", \
          "0.0174913, 0.0216435, 0.0301999, 0.0475147, 0.0829068, 0.15504, 0.302172, 0.60233, 1.21475", \
          "0.020066, 0.0233878, 0.0308105, 0.0474471, 0.0828941, 0.155055, 0.301863, 0.602363, 1.21461", \
          "0.0302548, 0.0330883, 0.0382411, 0.0515763, 0.0834952, 0.155005, 0.302178, 0.602361, 1.21371", \
          "0.0466873, 0.0508296, 0.0581019, 0.0701662, 0.094554, 0.157387, 0.301934, 0.602043, 1.2147", \
          "0.0720431, 0.0783119, 0.0892407, 0.10691, 0.134012, 0.182752, 0.307829, 0.602314, 1.21376", \
          "0.111412, 0.120672, 0.136976, 0.16364, 0.203779, 0.262447, 0.36138, 0.614974, 1.21504", \
          "0.138965, 0.150219, 0.170034, 0.202418, 0.251808, 0.322806, 0.425293, 0.651075, 1.21626", \
          "0.17391, 0.187596, 0.21144, 0.250777, 0.311184, 0.398072, 0.520543, 0.723389, 1.24013", \
          "0.218779, 0.23508, 0.263791, 0.311454, 0.384763, 0.491302, 0.639775, 0.850285, 1.31062", \
          "0.27649, 0.295916, 0.33047, 0.387906, 0.476726, 0.60667, 0.78875, 1.03965, 1.45407" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361712, 0.0443865, 0.0611387, 0.0952639, 0.164703, 0.306457, 0.595422, 1.18481, 2.38784", \
          "0.0361725, 0.0444325, 0.061152, 0.0952505, 0.164709, 0.30643, 0.595484, 1.18483, 2.38792", \
          "0.03616, 0.0444133, 0.061179, 0.0952318, 0.164756, 0.306366, 0.595403, 1.18511, 2.38795", \
          "0.0359709, 0.0443352, 0.0611724, 0.0952811, 0.164752, 0.306464, 0.59548, 1.18486, 2.38734", \
          "0.0415412, 0.0481845, 0.0628141, 0.095158, 0.164718, 0.306472, 0.595504, 1.18512, 2.3876", \
          "0.057562, 0.0647426, 0.0770466, 0.103725, 0.166201, 0.306503, 0.595512, 1.18505, 2.38793", \
          "0.0822557, 0.0914679, 0.108044, 0.136605, 0.188218, 0.311786, 0.595379, 1.18503, 2.38757", \
          "0.120355, 0.132954, 0.155519, 0.193513, 0.255039, 0.360141, 0.608537, 1.18517, 2.38807", \
          "0.146921, 0.161585, 0.187814, 0.232451, 0.303828, 0.417005, 0.641663, 1.18773, 2.38814", \
          "0.180778, 0.197729, 0.228346, 0.28031, 0.364136, 0.493719, 0.708469, 1.21195, 2.38797", \
          "0.224355, 0.244119, 0.279468, 0.339883, 0.437971, 0.589503, 0.822415, 1.27932, 2.39272", \
          "0.280676, 0.303698, 0.344967, 0.415118, 0.529112, 0.706974, 0.975491, 1.41352, 2.44147" \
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
          "0.0235708, 0.0266172, 0.0327224, 0.0449371, 0.0695557, 0.119403, 0.22077, 0.427349, 0.848594", \
          "0.0255123, 0.0285931, 0.0347386, 0.0470096, 0.0716636, 0.121539, 0.222904, 0.429477, 0.850686", \
          "0.0294759, 0.0325996, 0.0387999, 0.0511352, 0.0758701, 0.125789, 0.227214, 0.433789, 0.855061", \
          "0.0376956, 0.0408311, 0.0470741, 0.0594781, 0.0842841, 0.134307, 0.235775, 0.442402, 0.863659", \
          "0.0523451, 0.0564564, 0.0637726, 0.0763769, 0.101243, 0.151336, 0.252852, 0.459512, 0.880801", \
          "0.0716615, 0.077813, 0.0887979, 0.107051, 0.135351, 0.185508, 0.287095, 0.493809, 0.915143", \
          "0.0957564, 0.104828, 0.121145, 0.148536, 0.191189, 0.253621, 0.355672, 0.562309, 0.983593", \
          "0.123884, 0.136916, 0.160534, 0.200783, 0.264539, 0.358631, 0.491133, 0.699521, 1.12052", \
          "0.138799, 0.154265, 0.182491, 0.230719, 0.307869, 0.423017, 0.585673, 0.813234, 1.23408", \
          "0.153502, 0.171812, 0.205252, 0.262788, 0.35548, 0.495519, 0.695119, 0.969538, 1.39473", \
          "0.167006, 0.188639, 0.228074, 0.296339, 0.40699, 0.576008, 0.81994, 1.1568, 1.62181", \
          "0.177761, 0.203137, 0.249682, 0.33025, 0.461612, 0.66405, 0.96027, 1.37346, 1.93416" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0502173, 0.0565667, 0.0693772, 0.0952692, 0.147827, 0.254831, 0.472954, 0.917871, 1.82555", \
          "0.0514694, 0.0579028, 0.0708373, 0.0968649, 0.149526, 0.256609, 0.47478, 0.919741, 1.82735", \
          "0.0545522, 0.0610677, 0.0741388, 0.100349, 0.153192, 0.260413, 0.478672, 0.923651, 1.83136", \
          "0.0612614, 0.0677896, 0.0809431, 0.107322, 0.160398, 0.26782, 0.486234, 0.931328, 1.83899", \
          "0.0745395, 0.0810222, 0.0941211, 0.120539, 0.173806, 0.281498, 0.500137, 0.945344, 1.85315", \
          "0.0956956, 0.10396, 0.119376, 0.147, 0.200355, 0.308299, 0.527296, 0.972795, 1.88076", \
          "0.124257, 0.135811, 0.156691, 0.192619, 0.253342, 0.361953, 0.581317, 1.02722, 1.93539", \
          "0.160951, 0.177536, 0.207281, 0.257604, 0.338474, 0.467307, 0.689483, 1.13584, 2.04447", \
          "0.184489, 0.203977, 0.239063, 0.29859, 0.393987, 0.542175, 0.779383, 1.22579, 2.13466", \
          "0.213734, 0.236372, 0.277265, 0.347014, 0.459397, 0.632718, 0.900063, 1.35326, 2.26221", \
          "0.249991, 0.276265, 0.323789, 0.405039, 0.536658, 0.740316, 1.04859, 1.53367, 2.44247", \
          "0.294229, 0.324809, 0.380131, 0.4748, 0.628471, 0.867475, 1.22767, 1.77521, 2.69795" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0216934, 0.0258846, 0.0343664, 0.0517944, 0.0871175, 0.15939, 0.306345, 0.60672, 1.2187", \
          "0.0216864, 0.0258592, 0.0343729, 0.0517526, 0.0871574, 0.159388, 0.306442, 0.606639, 1.21786", \
          "0.0216655, 0.0258787, 0.0344072, 0.0517852, 0.0871563, 0.159383, 0.306383, 0.606588, 1.21889", \
          "0.022953, 0.0266621, 0.0346058, 0.0517717, 0.0871955, 0.159386, 0.306277, 0.606674, 1.2189", \
          "0.0316542, 0.0343629, 0.0405105, 0.0546953, 0.0875158, 0.159408, 0.306489, 0.606598, 1.2177", \
          "0.0485377, 0.0525351, 0.0596616, 0.0715268, 0.0975985, 0.161424, 0.306366, 0.606185, 1.21889", \
          "0.0748652, 0.0808507, 0.0914375, 0.108668, 0.135578, 0.185416, 0.311924, 0.606623, 1.21871", \
          "0.114858, 0.124032, 0.140071, 0.166129, 0.205753, 0.263933, 0.364243, 0.618959, 1.21795", \
          "0.142164, 0.153457, 0.173108, 0.205285, 0.254128, 0.32439, 0.426812, 0.653619, 1.22019", \
          "0.176131, 0.189844, 0.21397, 0.253482, 0.313584, 0.400139, 0.521713, 0.725154, 1.2441", \
          "0.218966, 0.235632, 0.264849, 0.313027, 0.386954, 0.493432, 0.64129, 0.851638, 1.31311", \
          "0.273089, 0.293398, 0.328943, 0.387539, 0.477492, 0.60844, 0.790424, 1.04108, 1.45528" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361642, 0.0444311, 0.0611429, 0.0952569, 0.164738, 0.306427, 0.595467, 1.18505, 2.38747", \
          "0.0361843, 0.0443987, 0.0611515, 0.0952712, 0.164758, 0.306368, 0.595475, 1.1848, 2.38791", \
          "0.0362181, 0.0444294, 0.0611764, 0.0952712, 0.16476, 0.306407, 0.595408, 1.18505, 2.38744", \
          "0.0362198, 0.0444177, 0.061188, 0.0952674, 0.164728, 0.306466, 0.595422, 1.18504, 2.38796", \
          "0.0381831, 0.0457289, 0.0614681, 0.0952623, 0.164746, 0.306464, 0.595344, 1.18485, 2.38778", \
          "0.0496731, 0.0568738, 0.0702728, 0.100142, 0.165484, 0.306408, 0.595357, 1.1849, 2.38798", \
          "0.0720935, 0.0801618, 0.0954931, 0.124201, 0.180661, 0.310213, 0.595513, 1.18495, 2.38744", \
          "0.11171, 0.121761, 0.140454, 0.173812, 0.233022, 0.345695, 0.605354, 1.18493, 2.38813", \
          "0.139842, 0.15141, 0.172672, 0.210361, 0.275066, 0.389825, 0.62959, 1.18771, 2.38789", \
          "0.174315, 0.187803, 0.212605, 0.256068, 0.329218, 0.45273, 0.68062, 1.20646, 2.38826", \
          "0.216497, 0.232428, 0.261594, 0.312464, 0.397017, 0.534669, 0.770154, 1.25672, 2.39278", \
          "0.269524, 0.288179, 0.322465, 0.38233, 0.481015, 0.638774, 0.894977, 1.35899, 2.43069" \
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
          "0.0255781, 0.0288128, 0.0352138, 0.0478376, 0.072898, 0.123214, 0.224921, 0.431767, 0.853218", \
          "0.0274996, 0.030749, 0.0371691, 0.0498091, 0.0748988, 0.125217, 0.226962, 0.433815, 0.855177", \
          "0.031507, 0.0347858, 0.0412397, 0.0539173, 0.079057, 0.129366, 0.231121, 0.438017, 0.859436", \
          "0.0398468, 0.0431037, 0.0495742, 0.0623057, 0.0874918, 0.13786, 0.239639, 0.446568, 0.867933", \
          "0.0559476, 0.0597955, 0.0666744, 0.079289, 0.104497, 0.154943, 0.256758, 0.463697, 0.885151", \
          "0.0782154, 0.0838789, 0.0940971, 0.111369, 0.138744, 0.189185, 0.291054, 0.497935, 0.919444", \
          "0.106756, 0.115079, 0.130212, 0.155976, 0.196812, 0.257658, 0.359704, 0.566529, 0.987967", \
          "0.141354, 0.153301, 0.175242, 0.213059, 0.27396, 0.365391, 0.49572, 0.70382, 1.12499", \
          "0.160613, 0.174715, 0.200799, 0.246183, 0.319951, 0.4317, 0.591599, 0.817591, 1.23853", \
          "0.180616, 0.197346, 0.228188, 0.282193, 0.370801, 0.506665, 0.702725, 0.974538, 1.39925", \
          "0.200866, 0.220425, 0.256797, 0.320734, 0.426329, 0.590201, 0.829669, 1.16317, 1.62654", \
          "0.220127, 0.243095, 0.285821, 0.361188, 0.486207, 0.682282, 0.972791, 1.38161, 1.93938" \
          );
        }
        cell_fall (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0541189, 0.0604694, 0.0732821, 0.099172, 0.151731, 0.258738, 0.476875, 0.921814, 1.82939", \
          "0.0558007, 0.062236, 0.0751691, 0.101196, 0.153866, 0.260933, 0.479129, 0.924076, 1.83173", \
          "0.0594367, 0.0659547, 0.0790197, 0.105237, 0.158079, 0.265288, 0.483554, 0.928555, 1.8362", \
          "0.0664914, 0.0730313, 0.0861765, 0.112561, 0.165636, 0.27306, 0.491475, 0.936556, 1.84421", \
          "0.0795695, 0.0860413, 0.0991364, 0.125557, 0.178828, 0.286513, 0.505146, 0.950353, 1.85814", \
          "0.100661, 0.108126, 0.122524, 0.149485, 0.202769, 0.310655, 0.529592, 0.975055, 1.88298", \
          "0.12959, 0.139256, 0.157264, 0.189913, 0.248519, 0.357093, 0.576408, 1.02219, 1.93038", \
          "0.165286, 0.179394, 0.204851, 0.248689, 0.322018, 0.446324, 0.668939, 1.11532, 2.02385", \
          "0.185344, 0.202567, 0.23347, 0.285845, 0.37104, 0.509798, 0.745593, 1.1923, 2.10103", \
          "0.208323, 0.229093, 0.266256, 0.328984, 0.429487, 0.587871, 0.846364, 1.30098, 2.21022", \
          "0.237147, 0.26157, 0.30549, 0.379829, 0.498673, 0.682666, 0.971958, 1.45493, 2.36434", \
          "0.274325, 0.302705, 0.35387, 0.440987, 0.580953, 0.796541, 1.12669, 1.65656, 2.58239" \
          );
        }
        rise_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0254682, 0.0297171, 0.0382953, 0.0557248, 0.0911924, 0.163399, 0.310632, 0.610726, 1.223", \
          "0.0254376, 0.0296978, 0.0382972, 0.0557565, 0.0912101, 0.163407, 0.310773, 0.610955, 1.22309", \
          "0.025367, 0.0296378, 0.0382645, 0.0557551, 0.0912438, 0.163506, 0.310634, 0.611002, 1.22299", \
          "0.025872, 0.0298604, 0.0381971, 0.0556805, 0.091172, 0.163511, 0.310628, 0.610564, 1.22316", \
          "0.0331132, 0.0361245, 0.0429068, 0.0579374, 0.0913468, 0.163388, 0.310698, 0.610843, 1.22283", \
          "0.0502361, 0.0541715, 0.0611365, 0.0732636, 0.100355, 0.165076, 0.310806, 0.61092, 1.22277", \
          "0.077134, 0.0829505, 0.0931748, 0.110189, 0.137044, 0.188273, 0.31601, 0.610878, 1.22314", \
          "0.118153, 0.12701, 0.142671, 0.168283, 0.207462, 0.2653, 0.366463, 0.622999, 1.22335", \
          "0.145949, 0.156751, 0.176039, 0.207641, 0.255933, 0.326062, 0.428394, 0.656751, 1.22482", \
          "0.180112, 0.19345, 0.217034, 0.256004, 0.315717, 0.401629, 0.523396, 0.727603, 1.24776", \
          "0.222549, 0.238797, 0.267711, 0.315395, 0.388918, 0.495113, 0.643158, 0.853252, 1.31549", \
          "0.275861, 0.295566, 0.330623, 0.388702, 0.47887, 0.609912, 0.791853, 1.04293, 1.45824" \
          );
        }
        fall_transition (opal_delay_12x9) {
          index_1 ("0.005, 0.00997696, 0.0199079, 0.0397241, 0.0792652, 0.158165, 0.315602, 0.629749, 0.889573, 1.2566, 1.77505, 2.5074");
          index_2 ("0.001, 0.00204005, 0.00416179, 0.00849025, 0.0173205, 0.0353346, 0.0720843, 0.147055, 0.3");
          values ( \
          "0.0361918, 0.0443868, 0.0611248, 0.0952312, 0.164756, 0.306411, 0.59549, 1.18501, 2.38794", \
          "0.0361931, 0.0444317, 0.0611742, 0.0952538, 0.16472, 0.306408, 0.595429, 1.18484, 2.38766", \
          "0.0361819, 0.0444207, 0.0611599, 0.0952365, 0.16474, 0.306383, 0.595486, 1.1849, 2.38791", \
          "0.0361756, 0.0444462, 0.0611871, 0.0952804, 0.164754, 0.306466, 0.595463, 1.18496, 2.38796", \
          "0.0367804, 0.0446954, 0.0612318, 0.0952949, 0.16478, 0.306374, 0.59537, 1.18484, 2.38786", \
          "0.0440259, 0.0515335, 0.0664202, 0.0980518, 0.165115, 0.306431, 0.595513, 1.18515, 2.38763", \
          "0.0599313, 0.0681278, 0.0841203, 0.115023, 0.176061, 0.309572, 0.595482, 1.18517, 2.38757", \
          "0.0942284, 0.103461, 0.121128, 0.153956, 0.216021, 0.33727, 0.604489, 1.18518, 2.38801", \
          "0.122482, 0.132398, 0.151268, 0.185979, 0.250078, 0.372275, 0.624745, 1.18825, 2.38815", \
          "0.16014, 0.171053, 0.191552, 0.229289, 0.297058, 0.422181, 0.665857, 1.20592, 2.38762", \
          "0.207287, 0.219568, 0.243183, 0.285542, 0.359624, 0.491222, 0.73789, 1.24858, 2.39511", \
          "0.263486, 0.278308, 0.306148, 0.355781, 0.439899, 0.582891, 0.838703, 1.33243, 2.43058" \
          );
        }
      }
    }
  }
}
