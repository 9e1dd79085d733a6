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
  lu_table_template (opal_delay_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
    index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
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
      capacitance : 0.00213932;
      rise_capacitance : 0.00213932;
      fall_capacitance : 0.00210895;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00234091;
      rise_capacitance : 0.00234091;
      fall_capacitance : 0.00210731;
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
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0272559, 0.0324691, 0.0439107, 0.0693965, 0.12705, 0.258711, 0.560342, 1.25187", \
          "0.0286146, 0.0339012, 0.0455436, 0.0712441, 0.129055, 0.260844, 0.562502, 1.25403", \
          "0.031671, 0.036966, 0.048703, 0.0746417, 0.132714, 0.264648, 0.566421, 1.25794", \
          "0.0382688, 0.0434446, 0.0551401, 0.0812165, 0.13957, 0.271746, 0.57366, 1.26524", \
          "0.0516417, 0.0567531, 0.0681897, 0.0941417, 0.152666, 0.285123, 0.58728, 1.27901", \
          "0.0719208, 0.0793299, 0.0934499, 0.1195, 0.177889, 0.310562, 0.612999, 1.30491", \
          "0.101466, 0.112051, 0.132081, 0.166744, 0.22646, 0.358963, 0.661621, 1.35379", \
          "0.144415, 0.159596, 0.188329, 0.237799, 0.316832, 0.451304, 0.753709, 1.44602", \
          "0.208371, 0.229588, 0.270319, 0.34117, 0.454026, 0.625434, 0.92838, 1.62042", \
          "0.307836, 0.336597, 0.392574, 0.492191, 0.653622, 0.897986, 1.26, 1.95034" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0210556, 0.024668, 0.0327949, 0.0511324, 0.0929272, 0.188598, 0.407863, 0.91054", \
          "0.0222171, 0.0258856, 0.0340985, 0.0525272, 0.0943827, 0.190071, 0.409356, 0.912035", \
          "0.0246397, 0.0283736, 0.0366834, 0.055237, 0.0971857, 0.192931, 0.412233, 0.914947", \
          "0.0296912, 0.033426, 0.0417916, 0.0604666, 0.102542, 0.198383, 0.41774, 0.920458", \
          "0.0372527, 0.0422381, 0.0518519, 0.0705741, 0.112751, 0.208706, 0.428127, 0.930914", \
          "0.0457701, 0.0526601, 0.0659452, 0.0895567, 0.132292, 0.228272, 0.447738, 0.950572", \
          "0.0538873, 0.0635307, 0.0820653, 0.114806, 0.168875, 0.265504, 0.484899, 0.987711", \
          "0.0581115, 0.0716077, 0.097558, 0.143275, 0.218222, 0.336349, 0.555343, 1.05783", \
          "0.051221, 0.0699284, 0.106027, 0.169942, 0.274557, 0.437869, 0.68996, 1.19081", \
          "0.0186928, 0.0443499, 0.0940788, 0.182665, 0.328643, 0.556366, 0.902958, 1.44424" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0240081, 0.0308077, 0.0463639, 0.0820134, 0.163772, 0.35125, 0.78115, 1.76678", \
          "0.0240005, 0.0307937, 0.0463559, 0.0820035, 0.163764, 0.351224, 0.781158, 1.7669", \
          "0.0239808, 0.0308294, 0.0463421, 0.0819755, 0.163738, 0.351194, 0.781053, 1.76693", \
          "0.0239952, 0.0308397, 0.0463603, 0.082018, 0.163786, 0.351226, 0.781069, 1.76694", \
          "0.0281304, 0.0335089, 0.0471586, 0.0820272, 0.163765, 0.351222, 0.781156, 1.76691", \
          "0.0399318, 0.0448269, 0.0553214, 0.084952, 0.163811, 0.351247, 0.781168, 1.76696", \
          "0.0579295, 0.0646322, 0.0775547, 0.101932, 0.169368, 0.351267, 0.781149, 1.76688", \
          "0.0852368, 0.094722, 0.112564, 0.14371, 0.200408, 0.358675, 0.781204, 1.76695", \
          "0.124751, 0.138667, 0.16477, 0.208787, 0.279665, 0.41116, 0.788415, 1.76686", \
          "0.182627, 0.202285, 0.24011, 0.304919, 0.405334, 0.559673, 0.870711, 1.77017" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0172497, 0.0219097, 0.032523, 0.0569223, 0.112736, 0.240617, 0.534056, 1.20651", \
          "0.0172657, 0.0219087, 0.032548, 0.0569182, 0.112723, 0.240652, 0.534063, 1.20642", \
          "0.0172473, 0.0218948, 0.0325513, 0.0569, 0.112744, 0.240709, 0.534068, 1.20633", \
          "0.0184956, 0.022594, 0.0325675, 0.0569064, 0.112753, 0.240639, 0.534031, 1.20637", \
          "0.0245592, 0.0281821, 0.0363072, 0.0578753, 0.11276, 0.240629, 0.534046, 1.20662", \
          "0.0339231, 0.0386919, 0.0482846, 0.0666729, 0.114875, 0.240707, 0.533944, 1.20641", \
          "0.0492315, 0.0554052, 0.0674579, 0.0897893, 0.13189, 0.243854, 0.53403, 1.20678", \
          "0.0727354, 0.0812375, 0.0975247, 0.126492, 0.176549, 0.272844, 0.536751, 1.20653", \
          "0.108519, 0.120417, 0.143039, 0.182659, 0.248168, 0.357712, 0.581965, 1.20744", \
          "0.16407, 0.180525, 0.211948, 0.267259, 0.357001, 0.499449, 0.735692, 1.26966" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0359251, 0.0409074, 0.0521446, 0.0775249, 0.135204, 0.266963, 0.5687, 1.26024", \
          "0.0375238, 0.0425555, 0.0538604, 0.0793152, 0.137055, 0.268838, 0.570571, 1.2622", \
          "0.0408333, 0.0459192, 0.0573083, 0.0828792, 0.140719, 0.272571, 0.574358, 1.26599", \
          "0.0475577, 0.0526622, 0.0641085, 0.0897892, 0.147769, 0.279736, 0.581593, 1.27326", \
          "0.0609616, 0.0660209, 0.0774344, 0.103136, 0.161237, 0.293347, 0.595301, 1.28698", \
          "0.0854141, 0.0913616, 0.103301, 0.128848, 0.186912, 0.319136, 0.621181, 1.31301", \
          "0.121457, 0.12987, 0.146658, 0.177628, 0.235893, 0.368003, 0.670156, 1.36201", \
          "0.173871, 0.185874, 0.20987, 0.253812, 0.327848, 0.460773, 0.762667, 1.45459", \
          "0.250655, 0.267637, 0.301841, 0.364743, 0.47016, 0.635974, 0.937896, 1.62936", \
          "0.366532, 0.389983, 0.437715, 0.526628, 0.677388, 0.913328, 1.26988, 1.95974" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0246308, 0.0281894, 0.0362456, 0.0545484, 0.0963158, 0.191965, 0.411216, 0.913899", \
          "0.0261263, 0.0297312, 0.037849, 0.0562041, 0.0980158, 0.19368, 0.412944, 0.915673", \
          "0.0287676, 0.0324324, 0.040638, 0.0590887, 0.100973, 0.196675, 0.415967, 0.918689", \
          "0.0333768, 0.0370889, 0.0453842, 0.0639547, 0.105945, 0.201726, 0.421032, 0.923794", \
          "0.0405888, 0.0449251, 0.0539704, 0.0727307, 0.114885, 0.210789, 0.430186, 0.932929", \
          "0.0500723, 0.0556481, 0.0668223, 0.08846, 0.131529, 0.227688, 0.447209, 0.950051", \
          "0.060419, 0.0682705, 0.0835953, 0.111411, 0.161334, 0.259244, 0.479166, 0.98218", \
          "0.0679047, 0.0792863, 0.101266, 0.140227, 0.205198, 0.316809, 0.538952, 1.04252", \
          "0.0647015, 0.0813279, 0.11326, 0.169277, 0.260318, 0.404118, 0.649684, 1.15572", \
          "0.0359068, 0.0598888, 0.105977, 0.186681, 0.316958, 0.517123, 0.826519, 1.36583" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.031698, 0.0385209, 0.0541654, 0.0899095, 0.171824, 0.359515, 0.789603, 1.77561", \
          "0.0317141, 0.0385268, 0.0541748, 0.0899061, 0.171843, 0.359514, 0.789641, 1.77544", \
          "0.0316911, 0.0385221, 0.0541287, 0.0899073, 0.17183, 0.359516, 0.789656, 1.77557", \
          "0.0316905, 0.0385353, 0.0541751, 0.089884, 0.171815, 0.359526, 0.789637, 1.77547", \
          "0.0332992, 0.0394638, 0.054246, 0.0899292, 0.171823, 0.359476, 0.78954, 1.77566", \
          "0.0426139, 0.0475741, 0.059998, 0.0916389, 0.171844, 0.359486, 0.789587, 1.77563", \
          "0.0611671, 0.0675169, 0.0801975, 0.10605, 0.176142, 0.359556, 0.78961, 1.77564", \
          "0.0896644, 0.098506, 0.115586, 0.146316, 0.20472, 0.366123, 0.789684, 1.7756", \
          "0.131471, 0.144492, 0.169127, 0.211899, 0.282237, 0.416236, 0.796311, 1.7758", \
          "0.191223, 0.210214, 0.246605, 0.309404, 0.408497, 0.562327, 0.876495, 1.77906" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00114649, 0.00262887, 0.00602795, 0.013822, 0.0316934, 0.0726723, 0.166636");
          values ( \
          "0.0172533, 0.0219094, 0.0325454, 0.0569274, 0.112717, 0.240627, 0.533869, 1.20653", \
          "0.0172684, 0.0218967, 0.0325343, 0.0569225, 0.112744, 0.240661, 0.534064, 1.20659", \
          "0.0172624, 0.0219039, 0.0325448, 0.05692, 0.112719, 0.240697, 0.534077, 1.20671", \
          "0.0177222, 0.0221266, 0.032546, 0.0569248, 0.112743, 0.240652, 0.533938, 1.20671", \
          "0.021164, 0.0250657, 0.0344703, 0.0574662, 0.112763, 0.240709, 0.534078, 1.20653", \
          "0.0283297, 0.0325315, 0.0418069, 0.0623258, 0.114123, 0.240719, 0.534037, 1.20675", \
          "0.041187, 0.0461105, 0.0563214, 0.0775025, 0.124098, 0.242898, 0.533901, 1.20673", \
          "0.0623584, 0.0686505, 0.0813377, 0.105779, 0.153963, 0.260307, 0.536579, 1.20686", \
          "0.0966419, 0.104931, 0.121502, 0.152534, 0.208606, 0.316466, 0.563998, 1.20822", \
          "0.152344, 0.163221, 0.185229, 0.226366, 0.298127, 0.422784, 0.664571, 1.24773" \
          );
        }
      }
    }
  }
}
