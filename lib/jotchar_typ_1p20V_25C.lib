/*
 jotchar library at typ_1p20V_25C (tt, 1.2 V, 25 C), written by jotchar assemble (jotchar/assemble.py)
 delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured
 pin capacitance from charge, the largest over the other pins' static states
 pin capacitance by stepped Q(V), the second method, not run for sg13g2_dfrbp_1, sg13g2_dlhq_1 at typ_1p20V_25C; their capacitance is the ramp method's alone
 delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:
   input slew (ns) 0.0424, load (pF) 0.00286, 0.00818
 setup and hold criterion: capture with clock-to-output pushout of at most 0.2 of the relaxed delay (f = 0.2)
 constraint offsets 50% to 50%, signed, a flip-flop's output starting at the complement of the stored value and a latch's at the old data value, a latch's setup judged on D to Q and its hold on a glitch under 10% of the swing, a clock gate's enable judged on GCLK (a full pulse for a stored 1, a glitch under 10% of the swing for a stored 0)
 fitted constraint entries, never searched, PCHIP in log slew (data slew, clock slew in ns):
   sg13g2_dfrbp_1 D:hold_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.333, 0.0305), (0.414, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_1 D:setup_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
 constraint index: the base grid, refined where the estimated interpolation error of a row passes a third of its bound, at most 3 rounds and 6 added values an axis; added (data slew; clock slew, in ns), rounds, and intervals still flagged at the cap:
   sg13g2_dfrbp_1 D:hold_rising rise_constraint: 0.195, 0.333, 0.414, 0.696, 0.937; 0.0846, 0.195, 0.371, 0.696, 0.937; 1 rounds; flagged none
   sg13g2_dfrbp_1 D:setup_rising rise_constraint: 0.195, 0.371, 0.696, 0.937; 0.0846, 0.195, 0.371, 0.696, 0.937, 1.5; 1 rounds; flagged clock 1.78 to 2.5074
 sg13g2_dfrbp_1: constraint tables limited by --tables to D:hold_rising rise_constraint, D:setup_rising rise_constraint; the main job writes the others
 sg13g2_dlhq_1: constraint tables limited by --tables to none; the main job writes the others
 not characterised yet: recovery, removal and minimum pulse width
 (each is a row of signoff/pending)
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
  lu_table_template (jotchar_constraint_13x15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.5, 1.78, 2.5074" \
    );
  }
  lu_table_template (jotchar_constraint_14x14) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.333, 0.414, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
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
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (jotchar_constraint_13x15) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.5, 1.78, 2.5074" \
          );
          values ( \
            "0.10641, 0.100608, 0.0934237, 0.083894, 0.0731823, 0.0660885, 0.058343, 0.0489868, 0.0381982, 0.0271272, 0.0146467, 0.000184607, -0.00887096, -0.0183103, -0.0395008", \
            "0.110313, 0.1045, 0.0973263, 0.0878407, 0.0771122, 0.0699909, 0.0621804, 0.0528727, 0.0421792, 0.0310028, 0.0184599, 0.0040711, -0.00490215, -0.0144912, -0.0355621", \
            "0.118273, 0.112454, 0.105286, 0.0958218, 0.0850449, 0.0778716, 0.0699616, 0.0606405, 0.0499699, 0.0386834, 0.0260645, 0.0117223, 0.00279483, -0.00693218, -0.0279578", \
            "0.154178, 0.148387, 0.141192, 0.131616, 0.120577, 0.113182, 0.104923, 0.0952023, 0.0841215, 0.0726526, 0.0598452, 0.0454035, 0.0363181, 0.0264697, 0.00505477", \
            "0.173252, 0.167495, 0.160322, 0.150752, 0.139397, 0.131756, 0.123175, 0.113022, 0.101591, 0.0899367, 0.0771022, 0.0623069, 0.0532144, 0.0432923, 0.021684", \
            "0.198151, 0.192628, 0.185308, 0.174999, 0.1629, 0.15485, 0.145785, 0.135218, 0.123506, 0.111315, 0.0980252, 0.0831789, 0.0739507, 0.063953, 0.0422112", \
            "0.228972, 0.223428, 0.215918, 0.205146, 0.192204, 0.183542, 0.174047, 0.162799, 0.150312, 0.137813, 0.124105, 0.108944, 0.0994796, 0.0894788, 0.0675554", \
            "0.265776, 0.260237, 0.252512, 0.241168, 0.22712, 0.217766, 0.207356, 0.195457, 0.18217, 0.169005, 0.15472, 0.139136, 0.129286, 0.119213, 0.096978", \
            "0.304151, 0.298638, 0.290679, 0.27867, 0.263773, 0.253688, 0.242558, 0.229802, 0.215702, 0.201827, 0.186827, 0.170568, 0.160512, 0.150106, 0.127565", \
            "0.347479, 0.341803, 0.333602, 0.32122, 0.305379, 0.294596, 0.282656, 0.269032, 0.254029, 0.23933, 0.223604, 0.206605, 0.196141, 0.185323, 0.162221", \
            "0.396093, 0.390478, 0.382151, 0.369323, 0.352507, 0.34112, 0.328289, 0.313849, 0.297879, 0.282297, 0.265675, 0.247826, 0.237064, 0.225878, 0.202083", \
            "0.458797, 0.452834, 0.444181, 0.431073, 0.413464, 0.401318, 0.387626, 0.372085, 0.35502, 0.338449, 0.320913, 0.302202, 0.290873, 0.279231, 0.254581", \
            "0.528817, 0.522606, 0.513614, 0.500015, 0.48164, 0.468823, 0.454395, 0.437981, 0.419849, 0.402348, 0.383862, 0.364239, 0.352576, 0.340537, 0.315047" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (jotchar_constraint_14x14) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.333, 0.414, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
          );
          values ( \
            "-0.055586, -0.0523008, -0.0480905, -0.0423304, -0.035317, -0.030487, -0.0246816, -0.0173964, -0.00918809, -0.000194214, 0.0102435, 0.0224168, 0.0388205, 0.0578483", \
            "-0.0594696, -0.0561898, -0.0519967, -0.0462725, -0.0392713, -0.0344122, -0.0286175, -0.0214438, -0.0130389, -0.00412721, 0.00632269, 0.0185312, 0.0349169, 0.0540079", \
            "-0.0673667, -0.0640755, -0.0598711, -0.0541352, -0.0470976, -0.042165, -0.0363375, -0.0292343, -0.0206607, -0.0117834, -0.00130912, 0.0109442, 0.0273478, 0.0465245", \
            "-0.102917, -0.0995065, -0.0951104, -0.0890655, -0.0816788, -0.0763726, -0.0702331, -0.0629806, -0.0543392, -0.0452187, -0.0346359, -0.0222616, -0.00561427, 0.0138212", \
            "-0.11989, -0.116626, -0.112279, -0.106131, -0.0986534, -0.0934747, -0.0872858, -0.0798277, -0.0710792, -0.0618837, -0.0512287, -0.0388005, -0.0220621, -0.00250959", \
            "-0.139673, -0.13645, -0.132074, -0.125784, -0.118642, -0.113377, -0.107197, -0.0997281, -0.0910825, -0.0818863, -0.0712233, -0.0588332, -0.0419657, -0.0223769", \
            "-0.15512, -0.152063, -0.147802, -0.141545, -0.134512, -0.129257, -0.12305, -0.115574, -0.106829, -0.0976592, -0.0870679, -0.0746978, -0.0580276, -0.0383516", \
            "-0.171788, -0.168618, -0.164518, -0.158862, -0.15181, -0.146601, -0.140393, -0.132877, -0.124045, -0.114806, -0.104157, -0.091786, -0.0751806, -0.0557479", \
            "-0.189723, -0.187016, -0.183244, -0.177706, -0.171036, -0.165771, -0.159824, -0.152135, -0.143471, -0.134105, -0.123352, -0.110973, -0.0943004, -0.0748685", \
            "-0.215857, -0.213532, -0.210292, -0.205536, -0.199647, -0.194915, -0.189009, -0.181619, -0.172789, -0.163444, -0.152596, -0.140004, -0.123152, -0.103797", \
            "-0.243989, -0.241945, -0.239309, -0.235684, -0.231068, -0.226923, -0.22149, -0.214435, -0.205786, -0.196492, -0.185653, -0.172954, -0.156211, -0.136583", \
            "-0.274018, -0.272354, -0.270412, -0.267977, -0.265126, -0.261965, -0.257471, -0.251003, -0.242812, -0.233895, -0.223184, -0.210565, -0.193683, -0.174047", \
            "-0.310349, -0.308963, -0.307852, -0.306973, -0.306934, -0.305399, -0.302426, -0.297281, -0.290098, -0.281742, -0.271532, -0.259263, -0.242594, -0.222958", \
            "-0.347932, -0.346752, -0.346384, -0.346942, -0.349898, -0.350703, -0.349926, -0.346991, -0.341679, -0.334627, -0.325387, -0.313891, -0.297708, -0.278609" \
          );
        }
      }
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
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.235812, 0.242531, 0.257209, 0.292414, 0.327034, 0.383769, 0.478481, 0.636228, 0.899119", \
            "0.245807, 0.252523, 0.267216, 0.302415, 0.337036, 0.393775, 0.488485, 0.646238, 0.909131", \
            "0.269241, 0.275959, 0.290635, 0.325841, 0.360461, 0.417198, 0.511908, 0.669661, 0.93255", \
            "0.298039, 0.304749, 0.319401, 0.354622, 0.389243, 0.445976, 0.540687, 0.698442, 0.96133", \
            "0.356151, 0.36233, 0.376411, 0.411209, 0.445741, 0.502462, 0.597248, 0.755111, 1.01812", \
            "0.447513, 0.453698, 0.467807, 0.502629, 0.537162, 0.59391, 0.68873, 0.846628, 1.1097", \
            "0.573011, 0.579234, 0.593327, 0.628206, 0.662769, 0.719545, 0.814402, 0.972363, 1.23549", \
            "0.740088, 0.746331, 0.760474, 0.795378, 0.829965, 0.886772, 0.981677, 1.1397, 1.40292" \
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
            "0.0181454, 0.0229287, 0.0366055, 0.0790249, 0.124439, 0.200437, 0.328301, 0.541842, 0.897968", \
            "0.0181543, 0.0229061, 0.036627, 0.0790469, 0.124443, 0.200432, 0.328299, 0.541842, 0.897969", \
            "0.0181468, 0.0229323, 0.0366117, 0.0790283, 0.124441, 0.200434, 0.328297, 0.541845, 0.897968", \
            "0.0181702, 0.0229253, 0.0366259, 0.0789984, 0.124425, 0.200437, 0.328301, 0.541845, 0.897966", \
            "0.018152, 0.0229342, 0.0366315, 0.0790382, 0.124443, 0.200433, 0.328296, 0.541839, 0.897969", \
            "0.0182317, 0.0228824, 0.0366097, 0.0790534, 0.124433, 0.200432, 0.3283, 0.541844, 0.897967", \
            "0.0181876, 0.022959, 0.0366797, 0.0790672, 0.124451, 0.200435, 0.328298, 0.541843, 0.897966", \
            "0.0183852, 0.0230765, 0.0367113, 0.0790884, 0.124455, 0.200429, 0.328293, 0.541842, 0.897968" \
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
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.192175, 0.204779, 0.23275, 0.28775, 0.334081, 0.406556, 0.526057, 0.724554, 1.05504", \
            "0.202298, 0.214785, 0.242754, 0.297755, 0.344088, 0.416564, 0.536065, 0.734562, 1.06505", \
            "0.225979, 0.238211, 0.266177, 0.321176, 0.36751, 0.439989, 0.55949, 0.757985, 1.08847", \
            "0.259608, 0.269549, 0.294962, 0.349952, 0.396285, 0.468769, 0.588282, 0.78678, 1.11726", \
            "0.320383, 0.33034, 0.352171, 0.400074, 0.444277, 0.515848, 0.635114, 0.833543, 1.16401", \
            "0.411499, 0.421539, 0.443459, 0.4914, 0.53559, 0.607203, 0.726522, 0.925021, 1.25556", \
            "0.536438, 0.546734, 0.568927, 0.617001, 0.661219, 0.732838, 0.852188, 1.05072, 1.38136", \
            "0.702606, 0.713321, 0.735977, 0.784269, 0.828492, 0.900121, 1.01952, 1.21816, 1.54888" \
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
            "0.0358677, 0.0456336, 0.067389, 0.120448, 0.176751, 0.274734, 0.444686, 0.731601, 1.211", \
            "0.0359022, 0.0456389, 0.0674089, 0.120465, 0.176751, 0.274734, 0.444695, 0.731598, 1.211", \
            "0.035868, 0.0456332, 0.0673773, 0.120451, 0.176745, 0.274728, 0.444691, 0.731601, 1.211", \
            "0.0358657, 0.0456178, 0.0673753, 0.120429, 0.17675, 0.274716, 0.444686, 0.731601, 1.211", \
            "0.0358504, 0.0456929, 0.0674421, 0.120494, 0.176769, 0.274734, 0.444688, 0.731602, 1.211", \
            "0.0360175, 0.0457316, 0.0675443, 0.120494, 0.176741, 0.274694, 0.444663, 0.7316, 1.211", \
            "0.0364806, 0.0461496, 0.0678094, 0.120684, 0.176847, 0.274724, 0.444591, 0.731479, 1.21091", \
            "0.0374855, 0.0470496, 0.0684291, 0.120949, 0.17698, 0.274775, 0.444632, 0.731492, 1.21083" \
          );
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00279612;
      rise_capacitance : 0.00279443;
      fall_capacitance : 0.0027978;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00322301;
      rise_capacitance : 0.00322102;
      fall_capacitance : 0.00322499;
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
        related_pin : "GATE";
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
            "0.145303, 0.152141, 0.168343, 0.211157, 0.254304, 0.325493, 0.444474, 0.642665, 0.972933", \
            "0.155379, 0.162173, 0.178401, 0.221183, 0.2644, 0.335526, 0.454526, 0.652715, 0.982954", \
            "0.17622, 0.183058, 0.199252, 0.242049, 0.285255, 0.356407, 0.475369, 0.673565, 1.00385", \
            "0.199442, 0.206268, 0.222459, 0.26527, 0.308459, 0.379606, 0.498583, 0.696782, 1.02708", \
            "0.233636, 0.240466, 0.256676, 0.299468, 0.342659, 0.413821, 0.532804, 0.730999, 1.06127", \
            "0.281634, 0.28849, 0.304693, 0.347466, 0.39067, 0.461838, 0.580829, 0.779036, 1.10931", \
            "0.3446, 0.351513, 0.367731, 0.410523, 0.453734, 0.524912, 0.643922, 0.84214, 1.17243", \
            "0.420394, 0.427489, 0.443831, 0.4866, 0.529823, 0.601028, 0.720052, 0.918289, 1.24859" \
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
            "0.0167816, 0.0230932, 0.0425545, 0.102082, 0.164168, 0.267164, 0.439748, 0.72746, 1.207", \
            "0.0167795, 0.023082, 0.0424468, 0.102089, 0.164185, 0.267161, 0.439749, 0.727459, 1.207", \
            "0.0167577, 0.0231134, 0.0424703, 0.102082, 0.164184, 0.267155, 0.439748, 0.727459, 1.207", \
            "0.0167252, 0.0230424, 0.0424574, 0.102066, 0.164188, 0.267161, 0.439748, 0.727462, 1.207", \
            "0.0167576, 0.0231541, 0.0425181, 0.102068, 0.164175, 0.267158, 0.43975, 0.727457, 1.207", \
            "0.0169307, 0.02319, 0.0426152, 0.1021, 0.164194, 0.267168, 0.439746, 0.727461, 1.20701", \
            "0.0173398, 0.0235784, 0.0427268, 0.102138, 0.164208, 0.267172, 0.439744, 0.727464, 1.20701", \
            "0.0183007, 0.0243851, 0.0430777, 0.102242, 0.164261, 0.267201, 0.439756, 0.727468, 1.20701" \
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
            "0.150016, 0.15644, 0.170759, 0.205642, 0.240106, 0.296803, 0.391533, 0.549314, 0.812241", \
            "0.160427, 0.166853, 0.181207, 0.216059, 0.250535, 0.307218, 0.401952, 0.559738, 0.822631", \
            "0.182195, 0.188615, 0.202955, 0.237829, 0.27229, 0.328979, 0.423718, 0.581497, 0.844404", \
            "0.205103, 0.21153, 0.225884, 0.260738, 0.295204, 0.35189, 0.446625, 0.604411, 0.867325", \
            "0.237488, 0.243914, 0.258273, 0.293127, 0.3276, 0.384278, 0.479013, 0.636797, 0.899713", \
            "0.28017, 0.286597, 0.300954, 0.335816, 0.370277, 0.426963, 0.521699, 0.679487, 0.9424", \
            "0.332215, 0.338643, 0.353001, 0.387869, 0.422331, 0.479017, 0.573752, 0.731537, 0.994453", \
            "0.391068, 0.397507, 0.411865, 0.446733, 0.481197, 0.537882, 0.632617, 0.790402, 1.05332" \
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
            "0.0149815, 0.0200902, 0.0347122, 0.0779412, 0.123675, 0.200014, 0.328158, 0.541829, 0.897983", \
            "0.0149906, 0.0201294, 0.0346565, 0.0779408, 0.123676, 0.200012, 0.328158, 0.541829, 0.897983", \
            "0.0149836, 0.0200912, 0.0347154, 0.0779214, 0.123675, 0.200011, 0.328159, 0.541829, 0.897983", \
            "0.0149829, 0.0201144, 0.0346581, 0.0779418, 0.123675, 0.200004, 0.328153, 0.541826, 0.897983", \
            "0.0149862, 0.0200944, 0.0345715, 0.0779271, 0.123675, 0.200015, 0.328158, 0.541829, 0.897983", \
            "0.0149936, 0.0200902, 0.0346496, 0.0779256, 0.123676, 0.199999, 0.328156, 0.541831, 0.897982", \
            "0.0150023, 0.0201162, 0.0346521, 0.0779161, 0.123676, 0.200005, 0.328155, 0.541827, 0.89798", \
            "0.0150263, 0.0201274, 0.0347321, 0.0779284, 0.123681, 0.200019, 0.328161, 0.541831, 0.897981" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (jotchar_delay_8x9) {
          index_1 ( \
            "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.00286, 0.00818, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3" \
          );
          values ( \
            "0.166506, 0.173273, 0.189451, 0.232263, 0.275438, 0.346595, 0.465588, 0.663789, 0.994059", \
            "0.176685, 0.183453, 0.199631, 0.242445, 0.285621, 0.356774, 0.475766, 0.673977, 1.00424", \
            "0.197866, 0.204634, 0.22081, 0.263621, 0.306801, 0.377956, 0.496939, 0.695145, 1.02542", \
            "0.220405, 0.227173, 0.243352, 0.286151, 0.329336, 0.400489, 0.519476, 0.717676, 1.04795", \
            "0.252984, 0.259749, 0.275898, 0.318735, 0.361929, 0.433086, 0.552067, 0.750268, 1.08055", \
            "0.298838, 0.305612, 0.32179, 0.364588, 0.407775, 0.478931, 0.597917, 0.79612, 1.1264", \
            "0.362779, 0.369547, 0.385707, 0.428537, 0.47172, 0.542893, 0.66188, 0.860089, 1.19036", \
            "0.451417, 0.458254, 0.474459, 0.517283, 0.560482, 0.631659, 0.750659, 0.948878, 1.27916" \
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
            "0.0166215, 0.0230425, 0.0425024, 0.102052, 0.164187, 0.267168, 0.439747, 0.727462, 1.207", \
            "0.0166229, 0.0230396, 0.0425005, 0.102055, 0.164188, 0.267169, 0.439746, 0.727459, 1.207", \
            "0.0166214, 0.0230432, 0.0425028, 0.10205, 0.164188, 0.267167, 0.43975, 0.727462, 1.20701", \
            "0.0166221, 0.0230368, 0.0424976, 0.102051, 0.16418, 0.267169, 0.43975, 0.727457, 1.207", \
            "0.0166198, 0.0229722, 0.0424566, 0.102085, 0.164188, 0.267157, 0.43975, 0.727458, 1.207", \
            "0.0166594, 0.0230615, 0.0425157, 0.102046, 0.16419, 0.267155, 0.439751, 0.727457, 1.207", \
            "0.0167207, 0.0231376, 0.0425036, 0.102077, 0.164193, 0.267171, 0.439746, 0.727461, 1.207", \
            "0.0171465, 0.0234228, 0.0426831, 0.102139, 0.16421, 0.267179, 0.439746, 0.727458, 1.207" \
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
            "0.143905, 0.150234, 0.164518, 0.199384, 0.233873, 0.290604, 0.385406, 0.543259, 0.806252", \
            "0.153807, 0.160133, 0.17442, 0.209289, 0.243772, 0.300501, 0.395296, 0.553165, 0.816174", \
            "0.174698, 0.181013, 0.195307, 0.230162, 0.26466, 0.321396, 0.416181, 0.574051, 0.837062", \
            "0.196408, 0.202728, 0.217017, 0.251887, 0.286369, 0.343105, 0.437908, 0.595787, 0.858813", \
            "0.226396, 0.232722, 0.247015, 0.28188, 0.316379, 0.373119, 0.467932, 0.625818, 0.888862", \
            "0.266168, 0.272504, 0.286815, 0.321706, 0.356213, 0.412961, 0.507788, 0.665694, 0.928768", \
            "0.317137, 0.323495, 0.337817, 0.372726, 0.407259, 0.464016, 0.558853, 0.716781, 0.979874", \
            "0.378727, 0.385129, 0.399543, 0.434525, 0.469069, 0.525835, 0.620684, 0.778624, 1.04174" \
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
            "0.0145902, 0.0198233, 0.0345446, 0.0778869, 0.123664, 0.200011, 0.328152, 0.541828, 0.897983", \
            "0.0145925, 0.0198243, 0.0344805, 0.0778858, 0.123664, 0.199998, 0.328153, 0.541828, 0.897982", \
            "0.0145923, 0.0198005, 0.0344748, 0.0778845, 0.123663, 0.199999, 0.328154, 0.54183, 0.897982", \
            "0.0145813, 0.0198204, 0.0345076, 0.0778862, 0.123663, 0.200003, 0.328156, 0.541831, 0.89798", \
            "0.0146132, 0.0198605, 0.0344887, 0.0778918, 0.123668, 0.200013, 0.32816, 0.54183, 0.897982", \
            "0.0146599, 0.0198706, 0.0345654, 0.0779114, 0.123666, 0.200005, 0.328154, 0.541826, 0.897983", \
            "0.0148026, 0.0200453, 0.0346128, 0.0779329, 0.123675, 0.200013, 0.328163, 0.541832, 0.897977", \
            "0.0151322, 0.0203427, 0.0348794, 0.0780259, 0.123717, 0.200022, 0.328158, 0.541827, 0.897981" \
          );
        }
      }
    }
  }
}
