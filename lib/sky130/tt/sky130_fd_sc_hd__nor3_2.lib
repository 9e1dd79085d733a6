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
      capacitance : 0.00465603;
      rise_capacitance : 0.00465603;
      fall_capacitance : 0.00405934;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00495354;
      rise_capacitance : 0.00495354;
      fall_capacitance : 0.00387303;
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0052787;
      rise_capacitance : 0.0052787;
      fall_capacitance : 0.00377194;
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
          "0.108694, 0.115671, 0.130154, 0.160052, 0.221805, 0.350069, 0.618275, 1.18144", \
          "0.109013, 0.116061, 0.130675, 0.160835, 0.222956, 0.351584, 0.620066, 1.18338", \
          "0.111085, 0.118116, 0.132747, 0.163038, 0.225486, 0.354582, 0.623487, 1.18709", \
          "0.116874, 0.123826, 0.138339, 0.168506, 0.231031, 0.360529, 0.629972, 1.19404", \
          "0.128747, 0.135608, 0.149961, 0.179877, 0.24216, 0.371728, 0.64167, 1.20637", \
          "0.150091, 0.156897, 0.171119, 0.200803, 0.262708, 0.391968, 0.662009, 1.22735", \
          "0.186117, 0.193324, 0.207981, 0.237735, 0.299358, 0.428151, 0.697863, 1.26338", \
          "0.239126, 0.2476, 0.264743, 0.298647, 0.36442, 0.493186, 0.762409, 1.32759", \
          "0.275088, 0.284488, 0.303325, 0.340088, 0.410384, 0.543631, 0.812737, 1.37771", \
          "0.318574, 0.32932, 0.350607, 0.39143, 0.467792, 0.609807, 0.881288, 1.4462", \
          "0.370691, 0.383269, 0.407979, 0.454564, 0.539336, 0.692636, 0.974845, 1.53993", \
          "0.433687, 0.448508, 0.477532, 0.53175, 0.628123, 0.796679, 1.09805, 1.66826" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0150753, 0.0162781, 0.0187553, 0.023767, 0.0337409, 0.0534242, 0.09261, 0.172384", \
          "0.0168658, 0.0180496, 0.0204929, 0.0254565, 0.035373, 0.0550064, 0.0941628, 0.173931", \
          "0.0203501, 0.021489, 0.0238499, 0.0287086, 0.0385179, 0.0580638, 0.0971757, 0.176932", \
          "0.0272175, 0.0282959, 0.0304641, 0.0350573, 0.0446019, 0.0639593, 0.10299, 0.182727", \
          "0.0373419, 0.0388086, 0.0416784, 0.0470198, 0.0564651, 0.0753306, 0.114138, 0.19383", \
          "0.0504143, 0.0523869, 0.0562506, 0.0634838, 0.0762313, 0.0973349, 0.135508, 0.214967", \
          "0.0658513, 0.0685314, 0.0738087, 0.083733, 0.101288, 0.130353, 0.176205, 0.255298", \
          "0.0812256, 0.0848977, 0.09217, 0.10593, 0.130377, 0.171045, 0.234861, 0.33162", \
          "0.0871635, 0.0914759, 0.100034, 0.116267, 0.145204, 0.193425, 0.269144, 0.383406", \
          "0.0902304, 0.0953242, 0.105383, 0.124564, 0.158843, 0.216146, 0.306144, 0.441561", \
          "0.0883093, 0.0942746, 0.106194, 0.128861, 0.169531, 0.23772, 0.344873, 0.505757", \
          "0.0783426, 0.0854381, 0.0994517, 0.12633, 0.174598, 0.255782, 0.383503, 0.574969" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0849636, 0.0936777, 0.112033, 0.150682, 0.231966, 0.402902, 0.762585, 1.52035", \
          "0.0850153, 0.0937074, 0.11206, 0.150707, 0.231977, 0.402902, 0.762547, 1.52037", \
          "0.0850919, 0.0937793, 0.112094, 0.150721, 0.231981, 0.402904, 0.762549, 1.52034", \
          "0.085167, 0.0938442, 0.112132, 0.150728, 0.231999, 0.402899, 0.762604, 1.52034", \
          "0.0852646, 0.0939356, 0.112208, 0.150749, 0.231979, 0.402896, 0.762573, 1.52031", \
          "0.0859224, 0.0944507, 0.112533, 0.15089, 0.232029, 0.402906, 0.762609, 1.52036", \
          "0.0926459, 0.100513, 0.117364, 0.153713, 0.232587, 0.402924, 0.762629, 1.52039", \
          "0.111156, 0.119053, 0.13561, 0.16932, 0.243027, 0.406131, 0.762603, 1.52035", \
          "0.125448, 0.133278, 0.149893, 0.184746, 0.256378, 0.41423, 0.763524, 1.52037", \
          "0.145678, 0.153627, 0.170342, 0.205341, 0.278266, 0.430067, 0.770473, 1.52043", \
          "0.17365, 0.181858, 0.198841, 0.234333, 0.307664, 0.45893, 0.786798, 1.52226", \
          "0.211195, 0.219663, 0.237357, 0.273922, 0.348547, 0.500924, 0.818521, 1.53451" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.015501, 0.0169782, 0.0200133, 0.0260697, 0.0381183, 0.0620358, 0.110973, 0.213439", \
          "0.0152788, 0.0167468, 0.0197874, 0.025874, 0.0379316, 0.0619295, 0.110888, 0.213423", \
          "0.015045, 0.0164573, 0.0193517, 0.0255036, 0.0376275, 0.0617005, 0.110734, 0.213364", \
          "0.0168907, 0.0180333, 0.0204633, 0.0257302, 0.0371675, 0.0614073, 0.110593, 0.213387", \
          "0.0231517, 0.0242495, 0.0262215, 0.030192, 0.0396569, 0.0614882, 0.110439, 0.213256", \
          "0.0329879, 0.0343595, 0.0370642, 0.0420621, 0.050901, 0.0684783, 0.11189, 0.213218", \
          "0.0478059, 0.0496739, 0.0533554, 0.0601138, 0.0719769, 0.0917076, 0.127273, 0.216797", \
          "0.0703372, 0.0730191, 0.0781436, 0.0875911, 0.103888, 0.130631, 0.173013, 0.24695", \
          "0.0858637, 0.0890294, 0.0951347, 0.106365, 0.125642, 0.157095, 0.206225, 0.282572", \
          "0.105101, 0.108961, 0.116304, 0.129697, 0.152786, 0.189722, 0.247255, 0.334985", \
          "0.12927, 0.133799, 0.142573, 0.158834, 0.186409, 0.230339, 0.297776, 0.39969", \
          "0.159343, 0.16486, 0.175539, 0.195096, 0.228137, 0.280737, 0.360465, 0.479557" \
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
          "0.0996111, 0.106517, 0.120841, 0.150476, 0.21182, 0.339548, 0.607168, 1.16975", \
          "0.0993666, 0.106329, 0.120802, 0.150715, 0.212439, 0.340562, 0.608473, 1.17123", \
          "0.100652, 0.107601, 0.122088, 0.152129, 0.214218, 0.342836, 0.611181, 1.17422", \
          "0.105522, 0.11239, 0.126748, 0.156666, 0.218831, 0.347857, 0.616764, 1.18027", \
          "0.116667, 0.123452, 0.137663, 0.167324, 0.229214, 0.358285, 0.627679, 1.19183", \
          "0.138047, 0.144805, 0.158901, 0.188323, 0.249816, 0.37853, 0.647984, 1.21271", \
          "0.174653, 0.182507, 0.197926, 0.227838, 0.289186, 0.417424, 0.686422, 1.25124", \
          "0.229482, 0.239053, 0.258027, 0.294521, 0.362839, 0.491513, 0.760265, 1.32473", \
          "0.266246, 0.277376, 0.299218, 0.34033, 0.415273, 0.550372, 0.819192, 1.38359", \
          "0.31032, 0.323412, 0.349008, 0.396614, 0.480974, 0.628764, 0.900251, 1.4648", \
          "0.363993, 0.37931, 0.409278, 0.464945, 0.562197, 0.726595, 1.01151, 1.57635", \
          "0.431499, 0.449151, 0.483851, 0.548516, 0.66156, 0.848731, 1.16043, 1.72977" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0164013, 0.0175079, 0.0197623, 0.0242964, 0.0333598, 0.0516594, 0.0892847, 0.167779", \
          "0.0181081, 0.0192075, 0.0214494, 0.0259728, 0.0350321, 0.0533304, 0.090964, 0.169459", \
          "0.0213654, 0.0224392, 0.0246524, 0.029144, 0.0381785, 0.0564758, 0.0941191, 0.17262", \
          "0.0277296, 0.0287342, 0.0308306, 0.0351929, 0.044148, 0.0624234, 0.100068, 0.178577", \
          "0.0368907, 0.0383165, 0.0411149, 0.046351, 0.0555814, 0.0736951, 0.111308, 0.189818", \
          "0.0478877, 0.049877, 0.0537694, 0.0610691, 0.073912, 0.0951434, 0.132656, 0.211055", \
          "0.0596438, 0.0624326, 0.0679393, 0.0782504, 0.0963711, 0.126176, 0.172717, 0.251402", \
          "0.0691438, 0.0730868, 0.0808629, 0.0954975, 0.12127, 0.163554, 0.229054, 0.327189", \
          "0.0710836, 0.0757721, 0.0850249, 0.102462, 0.133209, 0.183705, 0.261683, 0.3779", \
          "0.0692279, 0.074802, 0.0858442, 0.10662, 0.143325, 0.203631, 0.29666, 0.434638", \
          "0.0612496, 0.06793, 0.0810348, 0.105866, 0.149707, 0.221753, 0.332869, 0.497056", \
          "0.0438637, 0.0517821, 0.067452, 0.0970497, 0.149449, 0.235597, 0.368429, 0.564247" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0848784, 0.0936106, 0.111997, 0.150685, 0.231989, 0.402902, 0.762549, 1.52034", \
          "0.0849241, 0.0936573, 0.112018, 0.150671, 0.231983, 0.402904, 0.762559, 1.52033", \
          "0.0849785, 0.0936999, 0.112047, 0.150693, 0.231987, 0.402906, 0.762571, 1.52037", \
          "0.0850342, 0.093727, 0.112083, 0.150708, 0.231995, 0.402904, 0.762587, 1.52036", \
          "0.0851425, 0.0938113, 0.112133, 0.150725, 0.231995, 0.402907, 0.762555, 1.52036", \
          "0.0863022, 0.0947573, 0.112705, 0.150949, 0.232045, 0.40291, 0.762566, 1.52038", \
          "0.0975884, 0.105039, 0.121195, 0.156391, 0.233206, 0.402955, 0.762586, 1.52033", \
          "0.123774, 0.131685, 0.148017, 0.179484, 0.249, 0.407807, 0.762616, 1.52037", \
          "0.143236, 0.151299, 0.167917, 0.201769, 0.268219, 0.418834, 0.763464, 1.52038", \
          "0.169103, 0.177597, 0.195044, 0.230079, 0.299631, 0.440723, 0.772019, 1.52047", \
          "0.201488, 0.210917, 0.229805, 0.267378, 0.33976, 0.480539, 0.793035, 1.52138", \
          "0.240542, 0.251073, 0.272329, 0.313889, 0.391998, 0.539051, 0.835206, 1.53479" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0140359, 0.0152606, 0.0178063, 0.0230778, 0.0340412, 0.0570744, 0.105739, 0.208573", \
          "0.013887, 0.0151185, 0.0176893, 0.0229813, 0.0339739, 0.0570454, 0.105757, 0.208538", \
          "0.0135367, 0.014814, 0.0174427, 0.0228305, 0.0339163, 0.0570235, 0.105729, 0.208476", \
          "0.0148597, 0.0158954, 0.0181537, 0.0230319, 0.0337327, 0.0569765, 0.105687, 0.208566", \
          "0.0203217, 0.0213673, 0.0234398, 0.0273401, 0.0363778, 0.0574748, 0.105725, 0.208515", \
          "0.0291358, 0.0305565, 0.0333519, 0.0385273, 0.0477363, 0.06496, 0.107661, 0.208562", \
          "0.0430038, 0.0449493, 0.0487948, 0.0558727, 0.0681684, 0.0885766, 0.124044, 0.212832", \
          "0.0647217, 0.0675166, 0.0728789, 0.0828122, 0.0997136, 0.127281, 0.170304, 0.243977", \
          "0.0797857, 0.0831627, 0.0896397, 0.101435, 0.121518, 0.153751, 0.203647, 0.280254", \
          "0.0986994, 0.102715, 0.110528, 0.124679, 0.148528, 0.186532, 0.244709, 0.333103", \
          "0.122314, 0.127233, 0.136645, 0.153674, 0.182297, 0.227268, 0.295466, 0.397956", \
          "0.151882, 0.157966, 0.16929, 0.190009, 0.224367, 0.277716, 0.358195, 0.477614" \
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
          "0.0657615, 0.0726608, 0.0870033, 0.116636, 0.177826, 0.305193, 0.572276, 1.13425", \
          "0.0649453, 0.0719185, 0.0864386, 0.11644, 0.178145, 0.306033, 0.573481, 1.13569", \
          "0.06557, 0.072499, 0.0870034, 0.117165, 0.179347, 0.307878, 0.575907, 1.13848", \
          "0.0696614, 0.0764367, 0.0907184, 0.12069, 0.182955, 0.312022, 0.580758, 1.14393", \
          "0.0803589, 0.0868723, 0.100778, 0.130283, 0.192167, 0.32125, 0.590555, 1.15446", \
          "0.103829, 0.109679, 0.122695, 0.1514, 0.212609, 0.341102, 0.610363, 1.17488", \
          "0.143334, 0.151072, 0.166264, 0.194564, 0.25408, 0.381594, 0.650065, 1.21451", \
          "0.199187, 0.209747, 0.230354, 0.268631, 0.335819, 0.461111, 0.728068, 1.29145", \
          "0.235809, 0.248107, 0.272114, 0.316665, 0.394468, 0.52552, 0.791298, 1.35369", \
          "0.280409, 0.294601, 0.322423, 0.374212, 0.464604, 0.613905, 0.879075, 1.44002", \
          "0.3356, 0.351807, 0.383768, 0.443621, 0.548577, 0.721475, 1.00079, 1.5597", \
          "0.404983, 0.42336, 0.459708, 0.528259, 0.649553, 0.850198, 1.1674, 1.72549" \
          );
        }
        cell_fall (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0132931, 0.0142419, 0.0161957, 0.0202542, 0.0286835, 0.0463136, 0.0833822, 0.161468", \
          "0.0148866, 0.0158439, 0.0178396, 0.0219325, 0.0304015, 0.0480592, 0.0851641, 0.163301", \
          "0.0179392, 0.018921, 0.0209353, 0.0250756, 0.0335946, 0.0513171, 0.0884329, 0.166558", \
          "0.0231678, 0.0243938, 0.0267579, 0.0310155, 0.0395753, 0.0573288, 0.0945064, 0.17266", \
          "0.0294151, 0.0311798, 0.0345405, 0.0405878, 0.0508331, 0.0686696, 0.105837, 0.184065", \
          "0.0360606, 0.0385732, 0.0434043, 0.0520715, 0.0666304, 0.0895497, 0.127224, 0.2053", \
          "0.0413616, 0.0449934, 0.0519016, 0.0643855, 0.0852113, 0.117738, 0.166607, 0.24568", \
          "0.041337, 0.0465276, 0.0564681, 0.0743936, 0.104346, 0.150864, 0.219965, 0.320632", \
          "0.0369572, 0.043154, 0.055072, 0.0765692, 0.112381, 0.168144, 0.250648, 0.370135", \
          "0.0273956, 0.0348598, 0.0491637, 0.0748851, 0.117795, 0.18454, 0.283147, 0.425218", \
          "0.0101308, 0.0190958, 0.0362586, 0.067064, 0.118539, 0.198404, 0.316433, 0.485829", \
          "-0.0184574, -0.00778951, 0.0127912, 0.0497597, 0.111361, 0.207075, 0.348328, 0.55048" \
          );
        }
        rise_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.0831662, 0.0922195, 0.111092, 0.150295, 0.231935, 0.402877, 0.762574, 1.52036", \
          "0.082789, 0.0919102, 0.11091, 0.150233, 0.231924, 0.4029, 0.762587, 1.52035", \
          "0.082195, 0.0914319, 0.110571, 0.150098, 0.231904, 0.402907, 0.762553, 1.52037", \
          "0.0812376, 0.0905693, 0.109956, 0.149834, 0.231861, 0.402873, 0.762598, 1.52036", \
          "0.0791299, 0.0887078, 0.108541, 0.149103, 0.231714, 0.40291, 0.762602, 1.52037", \
          "0.0830738, 0.0912568, 0.108857, 0.147202, 0.231033, 0.402888, 0.762616, 1.52038", \
          "0.100943, 0.107629, 0.122568, 0.155785, 0.231351, 0.402546, 0.762629, 1.5204", \
          "0.127425, 0.136742, 0.155283, 0.189802, 0.254246, 0.407085, 0.762591, 1.52035", \
          "0.146578, 0.156673, 0.176645, 0.214721, 0.281806, 0.423082, 0.762479, 1.52032", \
          "0.170125, 0.181567, 0.203821, 0.245546, 0.320817, 0.455022, 0.772938, 1.52044", \
          "0.198295, 0.211287, 0.236723, 0.283982, 0.367075, 0.509139, 0.803266, 1.52046", \
          "0.231684, 0.24659, 0.27575, 0.329956, 0.424345, 0.582658, 0.863447, 1.53716" \
          );
        }
        fall_transition (opal_delay_12x8) {
          index_1 ("0.005, 0.00942336, 0.0177599, 0.0334716, 0.0630831, 0.118891, 0.22407, 0.422299, 0.579746, 0.795895, 1.09263, 1.5");
          index_2 ("0.0005, 0.00105399, 0.0022218, 0.00468351, 0.00987275, 0.0208116, 0.0438705, 0.0924782");
          values ( \
          "0.00939747, 0.0105757, 0.0130404, 0.0182435, 0.0292316, 0.0523778, 0.10121, 0.204128", \
          "0.00940492, 0.0105664, 0.0130353, 0.0182394, 0.0292245, 0.052365, 0.101225, 0.204127", \
          "0.00961461, 0.0106888, 0.0130419, 0.0182408, 0.0292359, 0.05238, 0.101222, 0.204041", \
          "0.0123278, 0.0131452, 0.0150125, 0.0193425, 0.0294433, 0.0523839, 0.101168, 0.204163", \
          "0.0178519, 0.0189787, 0.0211517, 0.025281, 0.0333447, 0.0535109, 0.101225, 0.204052", \
          "0.0265254, 0.028028, 0.030917, 0.0363535, 0.0458064, 0.0624609, 0.103931, 0.204174", \
          "0.0403444, 0.0423806, 0.0463789, 0.053647, 0.0662659, 0.0868219, 0.121683, 0.20886", \
          "0.0622983, 0.0652273, 0.0707866, 0.0808861, 0.0980443, 0.125619, 0.168759, 0.241843", \
          "0.0777503, 0.0812161, 0.0878482, 0.0998523, 0.120051, 0.152218, 0.202084, 0.278891", \
          "0.0972255, 0.101389, 0.109401, 0.123697, 0.14752, 0.18525, 0.243292, 0.33169", \
          "0.122088, 0.126976, 0.136571, 0.153594, 0.181785, 0.226401, 0.294203, 0.396213", \
          "0.153636, 0.159554, 0.170921, 0.1913, 0.225013, 0.277589, 0.357161, 0.476253" \
          );
        }
      }
    }
  }
}
