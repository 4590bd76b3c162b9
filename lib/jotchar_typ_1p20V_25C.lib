/*
 jotchar library at typ_1p20V_25C (tt, 1.2 V, 25 C)
 delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured
 pin capacitance from charge, the largest over the other pins' static states
 delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:
   input slew (ns) 0.0424, load (pF) 0.00286, 0.00818
 not characterised yet: setup and hold, RESET_B clear and preset arcs, recovery, removal and
 minimum pulse width (each is a row of signoff/pending)
 left out: nothing
*/
library (jotchar_typ_1p20V_25C) {
  comment : "jotchar typ_1p20V_25C";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  default_operating_conditions : jotchar_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (jotchar_typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.51636, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.51636, 1.263, 2.5074" \
    );
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
    );
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
    );
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ( \
      "0.0186, 0.51636, 1.263, 2.5074" \
    );
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ( \
      "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
    );
  }
  lu_table_template (jotchar_delay_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
    );
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374787;
      rise_capacitance : 0.00374563;
      fall_capacitance : 0.00375011;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00172052;
      rise_capacitance : 0.00171942;
      fall_capacitance : 0.00172162;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00439975;
      rise_capacitance : 0.00447753;
      fall_capacitance : 0.00432198;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : IQ;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.178925, 0.186042, 0.202242, 0.245046, 0.288277, 0.359448, 0.478414, 0.676604, 1.00687", \
            "0.189217, 0.196334, 0.212529, 0.25534, 0.298571, 0.369741, 0.488707, 0.686897, 1.01716", \
            "0.212174, 0.219288, 0.235486, 0.278297, 0.321528, 0.392699, 0.511665, 0.709856, 1.04012", \
            "0.239009, 0.246121, 0.262321, 0.305142, 0.348368, 0.419543, 0.538505, 0.73669, 1.06696", \
            "0.279049, 0.286158, 0.302371, 0.345171, 0.388402, 0.459576, 0.578544, 0.776732, 1.107", \
            "0.336296, 0.343417, 0.359623, 0.402409, 0.445642, 0.516817, 0.635791, 0.833986, 1.16426", \
            "0.416539, 0.423689, 0.439907, 0.482672, 0.525904, 0.59709, 0.716072, 0.914271, 1.24455", \
            "0.527059, 0.534394, 0.550693, 0.593426, 0.636654, 0.707834, 0.826833, 1.02504, 1.35533" \
          );
        }
        rise_transition (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.0194521, 0.0250911, 0.0434684, 0.102557, 0.164524, 0.267354, 0.43981, 0.727464, 1.207", \
            "0.0194557, 0.0250926, 0.0434792, 0.102555, 0.164524, 0.267353, 0.43981, 0.727464, 1.207", \
            "0.0194678, 0.0250879, 0.0434896, 0.102555, 0.164529, 0.267354, 0.43981, 0.727464, 1.207", \
            "0.0194855, 0.0250407, 0.0434549, 0.102579, 0.164538, 0.267346, 0.439813, 0.727463, 1.20699", \
            "0.019542, 0.0250635, 0.0435238, 0.102588, 0.164529, 0.267349, 0.439814, 0.727463, 1.20699", \
            "0.0195511, 0.0250422, 0.0435743, 0.102579, 0.164545, 0.267364, 0.439809, 0.727467, 1.207", \
            "0.019812, 0.0253122, 0.0436499, 0.10261, 0.164542, 0.267355, 0.439815, 0.727462, 1.20699", \
            "0.0207904, 0.0260907, 0.0439541, 0.102664, 0.164582, 0.267391, 0.439824, 0.727464, 1.207" \
          );
        }
        cell_fall (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.159, 0.165196, 0.179259, 0.214116, 0.24864, 0.305311, 0.400024, 0.557791, 0.820693", \
            "0.16936, 0.175554, 0.189614, 0.224477, 0.258984, 0.315665, 0.410374, 0.568149, 0.831057", \
            "0.192475, 0.19866, 0.212722, 0.247585, 0.282102, 0.338773, 0.433488, 0.591255, 0.854157", \
            "0.219036, 0.225221, 0.239282, 0.274118, 0.308639, 0.365314, 0.460042, 0.617803, 0.880716", \
            "0.257489, 0.263675, 0.277735, 0.312605, 0.347109, 0.403781, 0.498498, 0.65627, 0.919174", \
            "0.310394, 0.316586, 0.330632, 0.365502, 0.40001, 0.45669, 0.551403, 0.709177, 0.97208", \
            "0.379893, 0.386079, 0.400128, 0.434997, 0.469504, 0.526179, 0.620894, 0.778666, 1.04157", \
            "0.469408, 0.475591, 0.489626, 0.524488, 0.558991, 0.615668, 0.710385, 0.868157, 1.13106" \
          );
        }
        fall_transition (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.0153296, 0.0202953, 0.034734, 0.0781779, 0.123889, 0.200102, 0.328163, 0.541815, 0.897964", \
            "0.0153676, 0.020295, 0.0347428, 0.0781758, 0.123875, 0.200119, 0.328173, 0.541819, 0.897961", \
            "0.0153391, 0.0202859, 0.0347389, 0.0781717, 0.123879, 0.20011, 0.328173, 0.541817, 0.897963", \
            "0.0153797, 0.0202967, 0.0347536, 0.0781734, 0.123876, 0.200119, 0.328171, 0.541817, 0.897964", \
            "0.0153882, 0.0202665, 0.0347624, 0.0781402, 0.123862, 0.200117, 0.328173, 0.541819, 0.897964", \
            "0.0153967, 0.0202648, 0.0347275, 0.0781797, 0.123893, 0.200111, 0.328169, 0.541818, 0.897962", \
            "0.015397, 0.0202852, 0.0347189, 0.0781581, 0.123878, 0.200122, 0.328174, 0.541816, 0.897964", \
            "0.0153433, 0.020239, 0.0346705, 0.0781299, 0.123872, 0.200118, 0.328173, 0.541819, 0.897962" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : IQN;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.122766, 0.132938, 0.15549, 0.204618, 0.249017, 0.320553, 0.439722, 0.638049, 0.96842", \
            "0.133123, 0.143291, 0.165843, 0.214975, 0.259352, 0.330893, 0.450066, 0.648399, 0.978779", \
            "0.156249, 0.166411, 0.188957, 0.238067, 0.282458, 0.353998, 0.473157, 0.671512, 1.00187", \
            "0.182797, 0.192963, 0.215503, 0.264606, 0.308987, 0.380529, 0.499703, 0.698046, 1.02842", \
            "0.221233, 0.231408, 0.253974, 0.30306, 0.347431, 0.418958, 0.538136, 0.736478, 1.06686", \
            "0.274134, 0.284298, 0.306865, 0.355969, 0.400351, 0.471881, 0.591051, 0.789403, 1.1198", \
            "0.343704, 0.353808, 0.376319, 0.42542, 0.469808, 0.541339, 0.660526, 0.858882, 1.18928", \
            "0.433315, 0.443369, 0.465746, 0.514662, 0.559019, 0.630546, 0.749713, 0.948072, 1.27848" \
          );
        }
        rise_transition (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.0250203, 0.0335518, 0.0547981, 0.110563, 0.169367, 0.269737, 0.441382, 0.728942, 1.20847", \
            "0.0250366, 0.0335269, 0.0548032, 0.110568, 0.169356, 0.269727, 0.441373, 0.728942, 1.20847", \
            "0.0250081, 0.033465, 0.0547891, 0.110545, 0.169364, 0.269727, 0.441377, 0.728937, 1.20847", \
            "0.0250386, 0.0335075, 0.0547873, 0.110549, 0.169357, 0.269734, 0.441382, 0.728937, 1.20847", \
            "0.0250439, 0.0335185, 0.0547819, 0.110553, 0.169367, 0.269734, 0.441381, 0.728941, 1.20847", \
            "0.0250417, 0.0335504, 0.0548076, 0.110585, 0.169395, 0.269749, 0.441377, 0.728932, 1.20847", \
            "0.024939, 0.0334638, 0.0547526, 0.110612, 0.169421, 0.269768, 0.441381, 0.728938, 1.20846", \
            "0.0250331, 0.0333967, 0.054535, 0.110428, 0.169319, 0.269722, 0.44136, 0.728921, 1.20846" \
          );
        }
        cell_fall (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.13653, 0.149033, 0.175668, 0.225997, 0.265536, 0.324865, 0.420556, 0.578621, 0.841667", \
            "0.14681, 0.159324, 0.185954, 0.236298, 0.275835, 0.335168, 0.43086, 0.588925, 0.851972", \
            "0.16975, 0.18227, 0.208895, 0.259254, 0.298801, 0.35814, 0.453833, 0.6119, 0.874946", \
            "0.1966, 0.209101, 0.235698, 0.286071, 0.325632, 0.384982, 0.480685, 0.638757, 0.901806", \
            "0.236648, 0.249128, 0.275698, 0.326124, 0.365714, 0.425088, 0.520805, 0.678885, 0.941941", \
            "0.293862, 0.306309, 0.332811, 0.383251, 0.422877, 0.48229, 0.578049, 0.736154, 0.999221", \
            "0.373438, 0.386138, 0.412882, 0.463503, 0.503189, 0.562657, 0.658447, 0.816573, 1.07966", \
            "0.481076, 0.495001, 0.523263, 0.57496, 0.614886, 0.674504, 0.77037, 0.928533, 1.19164" \
          );
        }
        fall_transition (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.0317049, 0.040744, 0.060406, 0.101189, 0.141173, 0.210984, 0.334463, 0.545885, 0.901426", \
            "0.0317118, 0.0407888, 0.060417, 0.101195, 0.141177, 0.210992, 0.334464, 0.545886, 0.901425", \
            "0.0317408, 0.0407971, 0.0604606, 0.101222, 0.141183, 0.21099, 0.334462, 0.545884, 0.901427", \
            "0.0317035, 0.0408408, 0.0604876, 0.101241, 0.141199, 0.210999, 0.334467, 0.545886, 0.901426", \
            "0.0318414, 0.041001, 0.0606787, 0.101357, 0.141251, 0.211028, 0.334469, 0.545889, 0.901428", \
            "0.0322489, 0.041315, 0.0609057, 0.101468, 0.141337, 0.211078, 0.334516, 0.545915, 0.901432", \
            "0.0341107, 0.0430078, 0.0620238, 0.101976, 0.141613, 0.211205, 0.334567, 0.545931, 0.90145", \
            "0.0398882, 0.0483935, 0.0662575, 0.104114, 0.142893, 0.211884, 0.334891, 0.546067, 0.901503" \
          );
        }
      }
    }
  }
}
