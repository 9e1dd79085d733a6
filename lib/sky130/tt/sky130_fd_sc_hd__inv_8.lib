/* sky130_fd_sc_hd__inv_8 at tt, written by opal-ring caps from its own ngspice session. */
library (opal_ring_sky130_fd_sc_hd__inv_8_tt) {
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
    index_2 ("0.0005, 0.00148836, 0.00443044, 0.0131882, 0.0392575, 0.116859, 0.347856, 1.03547");
  }
  cell (sky130_fd_sc_hd__inv_8) {
    area : 11.2608;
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
      capacitance : 0.0175369;
      rise_capacitance : 0.0175369;
      fall_capacitance : 0.0156194;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00148836, 0.00443044, 0.0131882, 0.0392575, 0.116859, 0.347856, 1.03547");
          values ( \
          "0.0167025, 0.017858, 0.0211519, 0.0301885, 0.0551122, 0.127123, 0.340228, 0.974154", \
          "0.0181554, 0.01926, 0.022482, 0.0315001, 0.0566649, 0.128957, 0.342077, 0.976189", \
          "0.0216549, 0.0227019, 0.0257733, 0.0346559, 0.0599375, 0.13255, 0.345919, 0.979409", \
          "0.0289037, 0.0298777, 0.0327783, 0.0413902, 0.0665129, 0.139206, 0.35295, 0.986889", \
          "0.0396555, 0.0412046, 0.045319, 0.0549892, 0.0796927, 0.152495, 0.366558, 0.999665", \
          "0.0550365, 0.0572451, 0.0631194, 0.0770594, 0.105523, 0.177727, 0.392067, 1.02678", \
          "0.0773217, 0.080475, 0.0889393, 0.108944, 0.149369, 0.226909, 0.440717, 1.07558", \
          "0.110467, 0.114888, 0.126791, 0.155297, 0.213324, 0.31753, 0.532938, 1.16746", \
          "0.162612, 0.168517, 0.18464, 0.223968, 0.306331, 0.454991, 0.708563, 1.34206", \
          "0.248784, 0.256499, 0.277689, 0.330188, 0.443748, 0.655826, 1.0126, 1.67411" \
          );
        }
        cell_fall (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00148836, 0.00443044, 0.0131882, 0.0392575, 0.116859, 0.347856, 1.03547");
          values ( \
          "0.00935462, 0.00982285, 0.0111836, 0.0149601, 0.0256681, 0.0569713, 0.149721, 0.426073", \
          "0.0107511, 0.0112309, 0.0126099, 0.016464, 0.0272417, 0.0586107, 0.151444, 0.427623", \
          "0.0134707, 0.0140472, 0.0155163, 0.0193921, 0.0302577, 0.0617189, 0.154598, 0.431109", \
          "0.0165819, 0.0173987, 0.0195787, 0.0247987, 0.0360691, 0.0675829, 0.160623, 0.436534", \
          "0.0199169, 0.0210671, 0.024159, 0.0315674, 0.0467386, 0.0787371, 0.171749, 0.448053", \
          "0.022659, 0.0242992, 0.0287041, 0.0391896, 0.0606921, 0.100084, 0.193041, 0.46894", \
          "0.0227692, 0.0251125, 0.0313811, 0.0463515, 0.076909, 0.132425, 0.233301, 0.509345", \
          "0.0160297, 0.0193749, 0.0282748, 0.0495735, 0.0931843, 0.172014, 0.306922, 0.585202", \
          "-0.00596413, -0.00135404, 0.0112705, 0.0414112, 0.103373, 0.215252, 0.405936, 0.729001", \
          "-0.0596137, -0.0531446, -0.0355611, 0.0064959, 0.093816, 0.253173, 0.52282, 0.97154" \
          );
        }
        rise_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00148836, 0.00443044, 0.0131882, 0.0392575, 0.116859, 0.347856, 1.03547");
          values ( \
          "0.0117655, 0.0130656, 0.016948, 0.0284616, 0.0627494, 0.164697, 0.468284, 1.37143", \
          "0.011766, 0.0130712, 0.0169488, 0.0284728, 0.0627548, 0.164762, 0.468048, 1.37143", \
          "0.011762, 0.0130708, 0.0169344, 0.0284722, 0.0627427, 0.164733, 0.468103, 1.3712", \
          "0.0134768, 0.0144757, 0.0176842, 0.0284807, 0.0627219, 0.164803, 0.468068, 1.37132", \
          "0.0199245, 0.0210642, 0.0234023, 0.0317574, 0.0627435, 0.164711, 0.468154, 1.37134", \
          "0.0287011, 0.0301193, 0.0340318, 0.0435536, 0.0685545, 0.164796, 0.468123, 1.37158", \
          "0.0423819, 0.0443995, 0.0497973, 0.062601, 0.0894726, 0.170474, 0.46825, 1.3715", \
          "0.0621545, 0.0651127, 0.073106, 0.0916042, 0.128376, 0.201709, 0.470169, 1.37192", \
          "0.0909819, 0.0951504, 0.106475, 0.133429, 0.186776, 0.28101, 0.506755, 1.37163", \
          "0.136135, 0.141476, 0.156496, 0.19369, 0.271448, 0.406225, 0.639617, 1.39244" \
          );
        }
        fall_transition (opal_delay_10x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.795895, 1.5");
          index_2 ("0.0005, 0.00148836, 0.00443044, 0.0131882, 0.0392575, 0.116859, 0.347856, 1.03547");
          values ( \
          "0.00468063, 0.00519956, 0.00675285, 0.0113829, 0.0251738, 0.0662626, 0.188385, 0.552106", \
          "0.00467647, 0.00519709, 0.00675482, 0.0113765, 0.0251842, 0.0662426, 0.188516, 0.552411", \
          "0.00583094, 0.00619667, 0.0074033, 0.0114914, 0.0251824, 0.0662595, 0.188389, 0.552459", \
          "0.00867709, 0.00920215, 0.0106482, 0.0140785, 0.02574, 0.0662465, 0.188532, 0.552219", \
          "0.0130337, 0.0137538, 0.0156686, 0.0203935, 0.0306672, 0.0666297, 0.188478, 0.552475", \
          "0.0199276, 0.0209528, 0.0236214, 0.0300228, 0.0434556, 0.0738616, 0.188505, 0.552195", \
          "0.0307225, 0.032199, 0.0360461, 0.0449831, 0.063341, 0.0982322, 0.195085, 0.552409", \
          "0.0477629, 0.0498493, 0.0553692, 0.0680681, 0.0936257, 0.141104, 0.230754, 0.553672", \
          "0.0751768, 0.0781337, 0.0858316, 0.103914, 0.140133, 0.205785, 0.321536, 0.593219", \
          "0.120081, 0.124023, 0.134972, 0.160237, 0.211826, 0.303892, 0.462133, 0.744265" \
          );
        }
      }
    }
  }
}
