/*
 jotchar library at typ_0p972V_85C (tt, 0.972 V, 85 C), written by jotchar assemble (jotchar/assemble.py)
 delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured
 pin capacitance from charge, the largest over the other pins' static states
 pin capacitance by stepped Q(V), the second method, not run for sg13g2_dfrbp_1, sg13g2_dlhq_1 at typ_0p972V_85C; their capacitance is the ramp method's alone
 delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:
   input slew (ns) 0.0424, load (pF) 0.00286, 0.00818
 setup and hold criterion: capture with clock-to-output pushout of at most 0.2 of the relaxed delay (f = 0.2)
 constraint offsets 50% to 50%, signed, a flip-flop's output starting at the complement of the stored value and a latch's at the old data value, a latch's setup judged on D to Q and its hold on a glitch under 10% of the swing, a clock gate's enable judged on GCLK (a full pulse for a stored 1, a glitch under 10% of the swing for a stored 0)
 fitted constraint entries, never searched, PCHIP in log slew (data slew, clock slew in ns):
   sg13g2_dfrbp_1 D:hold_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.618, 0.0305), (0.738, 0.0305), (0.883, 0.0305), (1.06, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_1 D:setup_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dlhq_1 D:setup_falling rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
 constraint index: the base grid, refined where the estimated interpolation error of a row passes a third of its bound, at most 3 rounds and 6 added values an axis; added (data slew; clock slew, in ns), rounds, and intervals still flagged at the cap:
   sg13g2_dfrbp_1 D:hold_rising fall_constraint: 0.371, 0.618, 0.738, 0.883, 1.06, 1.5; 0.195, 0.371, 0.646, 0.808, 1.01, 1.5; 1 rounds; flagged data 0.371 to 0.51636, data 0.143 to 0.267, clock 1.78 to 2.5074, clock 0.371 to 0.51636, clock 0.05 to 0.143
   sg13g2_dfrbp_1 D:setup_rising rise_constraint: 0.371, 0.696, 0.937; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged none
   sg13g2_dlhq_1 D:setup_falling rise_constraint: 0.808; 0.0846, 0.195, 0.808; 1 rounds; flagged none
 sg13g2_dfrbp_1: constraint tables limited by --tables to D:hold_rising fall_constraint, D:setup_rising rise_constraint; the main job writes the others
 sg13g2_dlhq_1: constraint tables limited by --tables to D:setup_falling rise_constraint; the main job writes the others
 not characterised yet: recovery, removal and minimum pulse width
 (each is a row of signoff/pending)
 left out: nothing
*/
library (jotchar_typ_0p972V_85C) {
  comment : "jotchar typ_0p972V_85C";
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
  nom_temperature : 85.0;
  nom_voltage : 0.972;
  default_operating_conditions : jotchar_typ_0p972V_85C;
  voltage_map (VDD, 0.972);
  voltage_map (VSS, 0);
  operating_conditions (jotchar_typ_0p972V_85C) {
    process : 1;
    temperature : 85.0;
    voltage : 0.972;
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
  lu_table_template (jotchar_constraint_12x15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.5, 1.78, 2.11, 2.5074" \
    );
  }
  lu_table_template (jotchar_constraint_15x15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.618, 0.738, 0.883, 1.06, 1.263, 1.5, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.646, 0.808, 1.01, 1.263, 1.5, 1.78, 2.5074" \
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
  lu_table_template (jotchar_constraint_10x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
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
      capacitance : 0.00365592;
      rise_capacitance : 0.00365465;
      fall_capacitance : 0.00365718;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00167625;
      rise_capacitance : 0.00167506;
      fall_capacitance : 0.00167743;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (jotchar_constraint_12x15) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.5, 1.78, 2.11, 2.5074" \
          );
          values ( \
            "0.192149, 0.185697, 0.176149, 0.14307, 0.131471, 0.118524, 0.103512, 0.0864239, 0.0684441, 0.0478282, 0.0236683, 0.008056, -0.00853794, -0.0266362, -0.0463844", \
            "0.19615, 0.18975, 0.18024, 0.147161, 0.135533, 0.122543, 0.107574, 0.0904807, 0.0725187, 0.0518815, 0.027762, 0.012138, -0.00444423, -0.0225194, -0.0422907", \
            "0.204493, 0.198135, 0.188657, 0.155578, 0.143916, 0.130882, 0.115915, 0.0987822, 0.0808141, 0.0601298, 0.0360267, 0.0204144, 0.00382041, -0.0142354, -0.0340261", \
            "0.242686, 0.236328, 0.22685, 0.193771, 0.182038, 0.168929, 0.153706, 0.136313, 0.118188, 0.0972801, 0.07305, 0.0575994, 0.0408437, 0.0227911, 0.00299723", \
            "0.293733, 0.287392, 0.277896, 0.244615, 0.232688, 0.219223, 0.203436, 0.185507, 0.166838, 0.145502, 0.120939, 0.105328, 0.0882963, 0.0701225, 0.050172", \
            "0.334615, 0.32831, 0.318825, 0.285434, 0.273098, 0.259259, 0.242696, 0.224022, 0.204812, 0.183088, 0.157912, 0.141958, 0.124854, 0.106517, 0.0864165", \
            "0.388562, 0.382408, 0.372879, 0.338398, 0.325255, 0.310177, 0.292772, 0.272947, 0.25285, 0.230079, 0.204232, 0.187987, 0.17054, 0.151937, 0.131476", \
            "0.446897, 0.440922, 0.431317, 0.395345, 0.381373, 0.365228, 0.346666, 0.325717, 0.30449, 0.280759, 0.254074, 0.237288, 0.219439, 0.200478, 0.179842", \
            "0.515378, 0.509383, 0.499574, 0.46226, 0.447206, 0.429939, 0.409914, 0.387515, 0.364953, 0.339898, 0.312005, 0.294565, 0.276151, 0.256684, 0.23563", \
            "0.595258, 0.589284, 0.57928, 0.540446, 0.524487, 0.505807, 0.484289, 0.460184, 0.435973, 0.409359, 0.379992, 0.361682, 0.342543, 0.322384, 0.300668", \
            "0.701743, 0.695579, 0.685212, 0.644824, 0.62768, 0.607496, 0.583987, 0.557768, 0.531674, 0.503121, 0.471618, 0.452237, 0.432024, 0.410967, 0.388292", \
            "0.824585, 0.818258, 0.807524, 0.765391, 0.747232, 0.725575, 0.700152, 0.671747, 0.64363, 0.61277, 0.579068, 0.558549, 0.537106, 0.514952, 0.491248" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (jotchar_constraint_15x15) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.618, 0.738, 0.883, 1.06, 1.263, 1.5, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.646, 0.808, 1.01, 1.263, 1.5, 1.78, 2.5074" \
          );
          values ( \
            "-0.0436925, -0.0391607, -0.0309378, 0.00313837, 0.0197374, 0.0399264, 0.0647966, 0.094494, 0.11749, 0.142865, 0.170977, 0.202108, 0.228233, 0.256528, 0.320602", \
            "-0.0483958, -0.0438628, -0.0356288, -0.00147711, 0.0150877, 0.0351246, 0.0599421, 0.0896247, 0.112698, 0.138084, 0.166154, 0.197373, 0.22351, 0.251843, 0.315984", \
            "-0.0579337, -0.0534197, -0.045179, -0.0108664, 0.005716, 0.0256543, 0.0504348, 0.0800995, 0.103207, 0.128605, 0.156646, 0.187925, 0.214095, 0.242462, 0.306691", \
            "-0.100791, -0.0964274, -0.088206, -0.0531466, -0.0362195, -0.0160875, 0.00873656, 0.0383577, 0.0612482, 0.086667, 0.114748, 0.145946, 0.172287, 0.200669, 0.26515", \
            "-0.155068, -0.15087, -0.142718, -0.107176, -0.0900343, -0.0695326, -0.0444057, -0.0146149, 0.0084908, 0.0339533, 0.0621443, 0.0934962, 0.119993, 0.148632, 0.213722", \
            "-0.194021, -0.189914, -0.181952, -0.14728, -0.130363, -0.110137, -0.0850761, -0.0552363, -0.0321074, -0.00652694, 0.021776, 0.0532808, 0.0800119, 0.108795, 0.174203", \
            "-0.239408, -0.235563, -0.228007, -0.194793, -0.178324, -0.158693, -0.134144, -0.104683, -0.0818468, -0.0566048, -0.0283487, 0.00291273, 0.0294547, 0.058337, 0.12395", \
            "-0.266801, -0.263119, -0.255865, -0.223912, -0.207919, -0.188688, -0.164582, -0.135589, -0.112935, -0.0877983, -0.0598942, -0.028678, -0.00216785, 0.026592, 0.0922204", \
            "-0.295575, -0.292148, -0.285314, -0.254954, -0.239514, -0.220796, -0.19737, -0.168904, -0.146575, -0.121696, -0.0940169, -0.0629923, -0.0366011, -0.00790502, 0.0577292", \
            "-0.326353, -0.323221, -0.316905, -0.288637, -0.273832, -0.256072, -0.233337, -0.205558, -0.183676, -0.159198, -0.13181, -0.10108, -0.0748632, -0.046295, 0.0192416", \
            "-0.359585, -0.35672, -0.35097, -0.325314, -0.311512, -0.294671, -0.272881, -0.246075, -0.224773, -0.200837, -0.173932, -0.143545, -0.117584, -0.0892251, -0.0239534", \
            "-0.392729, -0.390293, -0.385287, -0.362595, -0.349804, -0.334233, -0.313585, -0.287906, -0.26732, -0.24407, -0.217778, -0.187849, -0.162048, -0.134149, -0.0691662", \
            "-0.426843, -0.424722, -0.420445, -0.401301, -0.389843, -0.375556, -0.356133, -0.33188, -0.311951, -0.289525, -0.264149, -0.234943, -0.209529, -0.181733, -0.1176", \
            "-0.462164, -0.460497, -0.4571, -0.441786, -0.431664, -0.419051, -0.401347, -0.378479, -0.359634, -0.338246, -0.31359, -0.285245, -0.260564, -0.233044, -0.169605", \
            "-0.537306, -0.536485, -0.534991, -0.528784, -0.522216, -0.513375, -0.499608, -0.480455, -0.464099, -0.445167, -0.422761, -0.396618, -0.373316, -0.347388, -0.285884" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00425484;
      rise_capacitance : 0.00433764;
      fall_capacitance : 0.00417204;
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
            "0.283093, 0.294044, 0.318907, 0.384044, 0.449796, 0.558072, 0.739136, 1.04082, 1.54359", \
            "0.293954, 0.304909, 0.329762, 0.394912, 0.460662, 0.568944, 0.750006, 1.05169, 1.55446", \
            "0.319841, 0.330795, 0.355657, 0.420795, 0.486546, 0.594823, 0.775887, 1.07757, 1.58034", \
            "0.355216, 0.366156, 0.39101, 0.456155, 0.521907, 0.630188, 0.81125, 1.11294, 1.61571", \
            "0.413893, 0.424846, 0.449687, 0.514846, 0.580597, 0.688873, 0.869939, 1.17162, 1.6744", \
            "0.501554, 0.512522, 0.537369, 0.602516, 0.668266, 0.776547, 0.957616, 1.2593, 1.76207", \
            "0.627745, 0.638716, 0.663581, 0.728691, 0.794441, 0.90273, 1.08381, 1.3855, 1.88828", \
            "0.805845, 0.816927, 0.841834, 0.906931, 0.972683, 1.08098, 1.26208, 1.56379, 2.06658" \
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
            "0.0300793, 0.0383823, 0.0659979, 0.154223, 0.246936, 0.400846, 0.659039, 1.08971, 1.80765", \
            "0.0300907, 0.0384153, 0.0659329, 0.154212, 0.246933, 0.400845, 0.659034, 1.08971, 1.80765", \
            "0.0300863, 0.0383854, 0.065993, 0.154221, 0.246937, 0.400847, 0.659038, 1.08971, 1.80765", \
            "0.0300647, 0.0384175, 0.0659662, 0.154233, 0.246925, 0.400837, 0.65904, 1.08972, 1.80765", \
            "0.0301097, 0.0384243, 0.0659822, 0.154232, 0.246929, 0.400845, 0.65904, 1.08972, 1.80765", \
            "0.0301609, 0.0384666, 0.0659875, 0.15423, 0.246943, 0.400849, 0.659039, 1.08971, 1.80765", \
            "0.0302614, 0.0385497, 0.0660586, 0.154235, 0.246945, 0.400846, 0.659041, 1.08971, 1.80765", \
            "0.0310366, 0.0392097, 0.0663647, 0.154302, 0.246967, 0.400862, 0.659046, 1.08971, 1.80765" \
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
            "0.257234, 0.266998, 0.28925, 0.345132, 0.400584, 0.491833, 0.644311, 0.898386, 1.32171", \
            "0.268078, 0.27783, 0.300104, 0.355961, 0.411451, 0.502687, 0.655179, 0.909224, 1.33255", \
            "0.294015, 0.303802, 0.326059, 0.381915, 0.437418, 0.528646, 0.681145, 0.935187, 1.35853", \
            "0.329635, 0.339415, 0.361673, 0.417522, 0.473023, 0.564251, 0.71675, 0.970792, 1.39413", \
            "0.387717, 0.397491, 0.419756, 0.475609, 0.53111, 0.622336, 0.774834, 1.02888, 1.45222", \
            "0.47176, 0.48154, 0.503796, 0.559652, 0.615155, 0.706382, 0.858881, 1.11293, 1.53627", \
            "0.586803, 0.596591, 0.618883, 0.674695, 0.730181, 0.821438, 0.973932, 1.22798, 1.65132", \
            "0.738406, 0.748179, 0.770433, 0.826271, 0.881776, 0.973009, 1.12551, 1.37955, 1.80289" \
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
            "0.0249537, 0.0328154, 0.0560306, 0.126762, 0.201078, 0.324829, 0.532615, 0.879254, 1.45707", \
            "0.0249772, 0.0327787, 0.0560109, 0.126762, 0.201083, 0.324828, 0.532618, 0.879254, 1.45707", \
            "0.0249233, 0.0327544, 0.0560267, 0.126759, 0.201067, 0.324825, 0.532613, 0.879251, 1.45707", \
            "0.0249235, 0.0327332, 0.0560373, 0.12676, 0.201069, 0.324826, 0.532616, 0.879253, 1.45707", \
            "0.0249553, 0.0327322, 0.0560345, 0.126764, 0.201076, 0.324829, 0.532614, 0.879253, 1.45707", \
            "0.0249671, 0.0328044, 0.055982, 0.126766, 0.201077, 0.324828, 0.532613, 0.879254, 1.45707", \
            "0.0249201, 0.0327449, 0.0560539, 0.126766, 0.201076, 0.324831, 0.532615, 0.879252, 1.45707", \
            "0.0250035, 0.0327569, 0.0560148, 0.126755, 0.201071, 0.324831, 0.532613, 0.879251, 1.45707" \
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
            "0.388296, 0.398937, 0.422166, 0.478568, 0.534264, 0.62558, 0.77807, 1.03209, 1.45543", \
            "0.39892, 0.409574, 0.432802, 0.489198, 0.54489, 0.636218, 0.788702, 1.04272, 1.46601", \
            "0.424093, 0.434732, 0.457959, 0.514357, 0.570048, 0.661358, 0.813839, 1.06785, 1.49117", \
            "0.45951, 0.470152, 0.493381, 0.549774, 0.60546, 0.696772, 0.849251, 1.10326, 1.52657", \
            "0.519465, 0.530115, 0.55335, 0.609742, 0.665427, 0.756734, 0.90921, 1.16321, 1.58652", \
            "0.633093, 0.642791, 0.664998, 0.720844, 0.776435, 0.867825, 1.02054, 1.27484, 1.69848", \
            "0.816889, 0.826615, 0.84885, 0.904753, 0.960388, 1.05185, 1.20466, 1.45911, 1.88288", \
            "1.06588, 1.07564, 1.09792, 1.15389, 1.20959, 1.30113, 1.45408, 1.70865, 2.13266" \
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
            "0.0297317, 0.0371419, 0.058969, 0.128207, 0.202024, 0.325366, 0.532833, 0.879299, 1.45708", \
            "0.0298128, 0.0371554, 0.0590249, 0.128214, 0.202011, 0.325358, 0.532832, 0.879298, 1.45708", \
            "0.0297265, 0.0371444, 0.0589695, 0.128208, 0.202024, 0.325366, 0.532833, 0.879299, 1.45708", \
            "0.0297622, 0.0371177, 0.0589994, 0.128218, 0.20201, 0.325364, 0.532828, 0.879298, 1.45708", \
            "0.0298476, 0.0371413, 0.0590471, 0.128226, 0.20202, 0.325367, 0.532828, 0.879298, 1.45708", \
            "0.0297954, 0.0371225, 0.0589916, 0.128208, 0.202024, 0.325364, 0.532834, 0.879298, 1.45708", \
            "0.0298515, 0.0372115, 0.0590477, 0.128228, 0.202019, 0.325367, 0.532826, 0.879296, 1.45708", \
            "0.0298996, 0.0372677, 0.0590652, 0.128246, 0.202043, 0.325376, 0.532837, 0.879299, 1.45708" \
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
            "0.197152, 0.213508, 0.249607, 0.325889, 0.393705, 0.502655, 0.684082, 0.986029, 1.48897", \
            "0.207983, 0.224359, 0.260446, 0.336742, 0.404542, 0.51349, 0.69492, 0.996852, 1.49981", \
            "0.233941, 0.250327, 0.286407, 0.362679, 0.430494, 0.539448, 0.720869, 1.02281, 1.52578", \
            "0.26957, 0.285945, 0.322016, 0.398281, 0.466078, 0.575023, 0.756448, 1.05839, 1.56137", \
            "0.327655, 0.344033, 0.380102, 0.456344, 0.524137, 0.633077, 0.814503, 1.11646, 1.61944", \
            "0.411655, 0.428057, 0.464147, 0.540381, 0.60816, 0.717099, 0.898528, 1.20049, 1.70348", \
            "0.526704, 0.543084, 0.57921, 0.655436, 0.723226, 0.832199, 1.01363, 1.31559, 1.8186", \
            "0.678503, 0.694757, 0.730695, 0.806854, 0.874681, 0.983637, 1.16507, 1.46706, 1.97007" \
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
            "0.0402044, 0.0537497, 0.0863651, 0.168666, 0.255757, 0.405359, 0.662054, 1.09253, 1.81047", \
            "0.0403203, 0.0537476, 0.0863531, 0.168667, 0.255757, 0.405358, 0.662054, 1.09253, 1.81047", \
            "0.0403517, 0.0537872, 0.0863473, 0.168661, 0.255756, 0.405359, 0.662056, 1.09253, 1.81047", \
            "0.0402638, 0.0537927, 0.0863072, 0.168648, 0.255753, 0.405359, 0.662054, 1.09253, 1.81047", \
            "0.0402974, 0.0537675, 0.0863249, 0.16865, 0.255761, 0.405361, 0.662051, 1.09253, 1.81047", \
            "0.0403568, 0.0537441, 0.0863545, 0.168677, 0.255771, 0.405355, 0.662055, 1.09253, 1.81047", \
            "0.0402914, 0.0538236, 0.086423, 0.168765, 0.255851, 0.40539, 0.662054, 1.09253, 1.81046", \
            "0.0400268, 0.0536342, 0.0862017, 0.168686, 0.255861, 0.40542, 0.662065, 1.09253, 1.81046" \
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
            "0.215329, 0.235105, 0.276972, 0.355827, 0.41824, 0.512783, 0.666427, 0.920894, 1.3445", \
            "0.226193, 0.245967, 0.287836, 0.366689, 0.429104, 0.523648, 0.677291, 0.931758, 1.35537", \
            "0.252051, 0.271835, 0.313711, 0.392582, 0.455, 0.549547, 0.703191, 0.957658, 1.38127", \
            "0.287382, 0.307175, 0.349051, 0.427945, 0.490379, 0.584935, 0.738583, 0.993051, 1.41666", \
            "0.346121, 0.365863, 0.407661, 0.486579, 0.549041, 0.643622, 0.79729, 1.05177, 1.47539", \
            "0.433751, 0.453452, 0.495197, 0.574197, 0.63673, 0.731358, 0.885062, 1.13957, 1.5632", \
            "0.55965, 0.579415, 0.621166, 0.700232, 0.76282, 0.857527, 1.01129, 1.26586, 1.68952", \
            "0.7353, 0.756113, 0.798989, 0.878755, 0.941494, 1.03632, 1.19016, 1.44475, 1.86846" \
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
            "0.0502874, 0.0647345, 0.0957313, 0.160808, 0.225936, 0.340065, 0.541651, 0.885692, 1.46296", \
            "0.0502645, 0.0647757, 0.095743, 0.160802, 0.225931, 0.340084, 0.541649, 0.885692, 1.46296", \
            "0.0503355, 0.0647885, 0.095776, 0.160833, 0.225946, 0.34007, 0.541653, 0.885693, 1.46296", \
            "0.0503975, 0.0648595, 0.0958733, 0.160874, 0.225966, 0.340092, 0.541652, 0.885691, 1.46296", \
            "0.0504179, 0.0648537, 0.0959128, 0.160923, 0.225986, 0.340083, 0.541657, 0.885694, 1.46296", \
            "0.0507597, 0.0652558, 0.0962416, 0.161135, 0.22612, 0.340148, 0.541673, 0.8857, 1.46297", \
            "0.0521393, 0.0663466, 0.096984, 0.161445, 0.226279, 0.340221, 0.541743, 0.885742, 1.463", \
            "0.057959, 0.0714205, 0.100529, 0.163031, 0.227129, 0.340636, 0.541907, 0.885799, 1.46303" \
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
            "0.31312, 0.335285, 0.381024, 0.467697, 0.539052, 0.649805, 0.831898, 1.1342, 1.63744", \
            "0.323747, 0.345923, 0.391656, 0.478331, 0.549683, 0.660443, 0.842532, 1.14483, 1.64801", \
            "0.348915, 0.37108, 0.416815, 0.503485, 0.574839, 0.685588, 0.867668, 1.16995, 1.67317", \
            "0.384335, 0.406502, 0.452238, 0.5389, 0.610255, 0.721004, 0.903088, 1.20537, 1.70857", \
            "0.448655, 0.466473, 0.512201, 0.598849, 0.670206, 0.780963, 0.963052, 1.26533, 1.76853", \
            "0.574045, 0.590022, 0.624728, 0.698803, 0.766322, 0.875408, 1.05708, 1.35928, 1.86253", \
            "0.757326, 0.773524, 0.808465, 0.882653, 0.95019, 1.05932, 1.24111, 1.54351, 2.04693", \
            "1.00522, 1.0219, 1.05739, 1.13188, 1.19948, 1.3087, 1.49062, 1.79311, 2.29674" \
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
            "0.0596594, 0.0751999, 0.108538, 0.186421, 0.269384, 0.41482, 0.668484, 1.0977, 1.81537", \
            "0.0596962, 0.075206, 0.108517, 0.186441, 0.269387, 0.414816, 0.668484, 1.09769, 1.81537", \
            "0.0596635, 0.0752018, 0.108538, 0.18642, 0.269382, 0.414819, 0.668484, 1.0977, 1.81537", \
            "0.0596376, 0.0751858, 0.108532, 0.186421, 0.269386, 0.41481, 0.668482, 1.0977, 1.81537", \
            "0.0596292, 0.0751375, 0.108528, 0.186443, 0.269392, 0.414813, 0.668482, 1.09769, 1.81537", \
            "0.059736, 0.0752762, 0.108645, 0.186488, 0.269415, 0.414834, 0.668482, 1.0977, 1.81537", \
            "0.0601647, 0.0756438, 0.108869, 0.186617, 0.269411, 0.414724, 0.668384, 1.09764, 1.81537", \
            "0.0611374, 0.0765004, 0.1095, 0.186936, 0.269629, 0.41484, 0.668344, 1.09744, 1.81515" \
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
      capacitance : 0.00272804;
      rise_capacitance : 0.00272665;
      fall_capacitance : 0.00272943;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (jotchar_constraint_10x12) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
          );
          values ( \
            "0.148601, 0.143925, 0.137902, 0.129624, 0.123762, 0.121856, 0.121404, 0.126653, 0.138214, 0.160781, 0.190266, 0.234437", \
            "0.153238, 0.148635, 0.142626, 0.134272, 0.128504, 0.12648, 0.125938, 0.130876, 0.141909, 0.164004, 0.192593, 0.235936", \
            "0.162575, 0.158008, 0.152006, 0.143612, 0.137865, 0.135722, 0.135007, 0.139356, 0.149571, 0.170647, 0.197753, 0.239328", \
            "0.20433, 0.199594, 0.193553, 0.185321, 0.179157, 0.176835, 0.175378, 0.177199, 0.18452, 0.200819, 0.223108, 0.257657", \
            "0.24794, 0.243232, 0.237163, 0.228816, 0.222032, 0.219061, 0.216859, 0.216224, 0.220873, 0.233233, 0.251018, 0.279804", \
            "0.311974, 0.307415, 0.301395, 0.292944, 0.285051, 0.281079, 0.277811, 0.273839, 0.275145, 0.282801, 0.295524, 0.317358", \
            "0.369329, 0.364761, 0.358677, 0.350075, 0.341161, 0.336297, 0.331922, 0.325088, 0.324016, 0.328167, 0.337141, 0.354073", \
            "0.440333, 0.435877, 0.429754, 0.420869, 0.410907, 0.404987, 0.399414, 0.389435, 0.385503, 0.385959, 0.3911, 0.402971", \
            "0.506401, 0.502052, 0.495822, 0.486475, 0.475703, 0.46903, 0.462492, 0.449955, 0.443533, 0.441125, 0.443193, 0.451133", \
            "0.584178, 0.579708, 0.573308, 0.563713, 0.551987, 0.544571, 0.53702, 0.521861, 0.513109, 0.507332, 0.506556, 0.510711" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0031431;
      rise_capacitance : 0.00314056;
      fall_capacitance : 0.00314564;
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
            "0.227858, 0.238372, 0.26312, 0.328252, 0.393946, 0.502225, 0.683323, 0.985034, 1.48783", \
            "0.238669, 0.24921, 0.273984, 0.339105, 0.404815, 0.513093, 0.694176, 0.995889, 1.4987", \
            "0.26362, 0.274142, 0.29892, 0.364052, 0.429755, 0.538022, 0.719122, 1.02084, 1.52363", \
            "0.295734, 0.306258, 0.331038, 0.396165, 0.461866, 0.570156, 0.751256, 1.05297, 1.55576", \
            "0.347193, 0.357722, 0.382499, 0.447625, 0.513324, 0.62161, 0.802713, 1.10443, 1.60723", \
            "0.423287, 0.433831, 0.4586, 0.523714, 0.58942, 0.697715, 0.878827, 1.18055, 1.68335", \
            "0.530377, 0.540972, 0.565755, 0.630848, 0.696576, 0.804903, 0.986035, 1.28777, 1.79058", \
            "0.671449, 0.682236, 0.707122, 0.772246, 0.837988, 0.946334, 1.12749, 1.42925, 1.93208" \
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
            "0.02577, 0.0353761, 0.0643244, 0.153393, 0.246376, 0.40057, 0.658972, 1.08973, 1.80768", \
            "0.0257397, 0.0353731, 0.064328, 0.153388, 0.246377, 0.400569, 0.658967, 1.08972, 1.80768", \
            "0.0257942, 0.0353674, 0.0642872, 0.153369, 0.246378, 0.400571, 0.658971, 1.08973, 1.80768", \
            "0.0257742, 0.0353721, 0.0643279, 0.153369, 0.246378, 0.40057, 0.658967, 1.08972, 1.80768", \
            "0.0257946, 0.0354004, 0.0643349, 0.153397, 0.246374, 0.40057, 0.658972, 1.08973, 1.80768", \
            "0.0258482, 0.0354584, 0.0643881, 0.153398, 0.246382, 0.400573, 0.658967, 1.08972, 1.80768", \
            "0.0262422, 0.0356681, 0.0645267, 0.153432, 0.24639, 0.400573, 0.658973, 1.08973, 1.80768", \
            "0.0274118, 0.0366378, 0.0648966, 0.153536, 0.246433, 0.400594, 0.658982, 1.08973, 1.80768" \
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
            "0.240398, 0.250394, 0.272942, 0.328708, 0.384175, 0.475424, 0.627938, 0.882057, 1.30541", \
            "0.251317, 0.261332, 0.283888, 0.339637, 0.39511, 0.486354, 0.63889, 0.892976, 1.3164", \
            "0.277188, 0.287209, 0.309764, 0.365522, 0.420966, 0.512223, 0.664763, 0.91884, 1.34221", \
            "0.310528, 0.320549, 0.343097, 0.398863, 0.454314, 0.545564, 0.698105, 0.952205, 1.37555", \
            "0.36124, 0.371268, 0.393828, 0.449581, 0.505031, 0.596292, 0.748829, 1.00291, 1.42628", \
            "0.432916, 0.442946, 0.465502, 0.521264, 0.576715, 0.667972, 0.820511, 1.07459, 1.49796", \
            "0.527166, 0.537202, 0.559764, 0.615526, 0.670978, 0.762228, 0.914765, 1.16885, 1.59222", \
            "0.644265, 0.654313, 0.676869, 0.732666, 0.78813, 0.87937, 1.03191, 1.28599, 1.70936" \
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
            "0.0238587, 0.032133, 0.0555225, 0.126228, 0.200687, 0.32467, 0.532615, 0.879299, 1.45712", \
            "0.023854, 0.0321183, 0.0555213, 0.126229, 0.200682, 0.324674, 0.532617, 0.879297, 1.45712", \
            "0.0238819, 0.0320921, 0.0555236, 0.126227, 0.200683, 0.324671, 0.532616, 0.879298, 1.45712", \
            "0.0238909, 0.0321497, 0.0554891, 0.126219, 0.200683, 0.324674, 0.532617, 0.8793, 1.45713", \
            "0.0238863, 0.0321433, 0.0554713, 0.126229, 0.200677, 0.324669, 0.532622, 0.879297, 1.45712", \
            "0.0238978, 0.0321295, 0.0555302, 0.126226, 0.200678, 0.324669, 0.532616, 0.879298, 1.45712", \
            "0.0238876, 0.0321921, 0.0555232, 0.126232, 0.200679, 0.324669, 0.532619, 0.879297, 1.45712", \
            "0.0239355, 0.0322753, 0.0555447, 0.126244, 0.200693, 0.324674, 0.532619, 0.879293, 1.45712" \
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
            "0.260008, 0.270426, 0.295084, 0.360205, 0.425905, 0.534187, 0.715292, 1.01701, 1.51981", \
            "0.270735, 0.281143, 0.305812, 0.370927, 0.436628, 0.544912, 0.72602, 1.02774, 1.53054", \
            "0.296188, 0.306602, 0.331266, 0.396382, 0.462068, 0.570362, 0.751466, 1.05318, 1.55598", \
            "0.328902, 0.339314, 0.363973, 0.42909, 0.494792, 0.603085, 0.78418, 1.0859, 1.5887", \
            "0.379269, 0.389685, 0.414345, 0.47946, 0.545163, 0.653456, 0.834552, 1.13627, 1.63907", \
            "0.452051, 0.462462, 0.487129, 0.552243, 0.617945, 0.726237, 0.907346, 1.20906, 1.71186", \
            "0.555215, 0.565642, 0.590307, 0.655406, 0.721112, 0.829415, 1.01053, 1.31225, 1.81505", \
            "0.70094, 0.711411, 0.736103, 0.80122, 0.866937, 0.975239, 1.15636, 1.4581, 1.9609" \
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
            "0.0255143, 0.0350511, 0.0641661, 0.153385, 0.246363, 0.400571, 0.658966, 1.08972, 1.80768", \
            "0.0255826, 0.0351792, 0.0641477, 0.153367, 0.246377, 0.40057, 0.658971, 1.08973, 1.80768", \
            "0.0254703, 0.035125, 0.0641899, 0.153375, 0.246368, 0.400567, 0.65897, 1.08973, 1.80767", \
            "0.0255968, 0.0350131, 0.0641299, 0.153383, 0.24637, 0.400569, 0.658968, 1.08973, 1.80768", \
            "0.0255855, 0.0350276, 0.0641348, 0.153383, 0.246371, 0.400569, 0.658969, 1.08973, 1.80768", \
            "0.0256253, 0.0351514, 0.0641415, 0.153387, 0.246368, 0.40057, 0.658972, 1.08973, 1.80768", \
            "0.02557, 0.0351483, 0.0642138, 0.153396, 0.246367, 0.400566, 0.658972, 1.08973, 1.80768", \
            "0.0259483, 0.0354001, 0.0643317, 0.153428, 0.246392, 0.40058, 0.658971, 1.08973, 1.80768" \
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
            "0.229897, 0.239735, 0.26217, 0.317996, 0.373546, 0.464918, 0.617625, 0.871898, 1.2955", \
            "0.240081, 0.249941, 0.272376, 0.328213, 0.383756, 0.475123, 0.627827, 0.882097, 1.30577", \
            "0.264473, 0.274318, 0.296749, 0.352586, 0.408126, 0.499503, 0.652201, 0.906477, 1.33008", \
            "0.295296, 0.305156, 0.327592, 0.383429, 0.438978, 0.530339, 0.683047, 0.937333, 1.36095", \
            "0.340897, 0.350754, 0.373201, 0.429052, 0.484604, 0.575999, 0.728732, 0.983067, 1.4067", \
            "0.402589, 0.412446, 0.434895, 0.490763, 0.546329, 0.637752, 0.790514, 1.04487, 1.46858", \
            "0.481942, 0.491812, 0.514275, 0.570168, 0.625757, 0.717202, 0.870009, 1.12441, 1.54819", \
            "0.578226, 0.588133, 0.610621, 0.666592, 0.722209, 0.813657, 0.966479, 1.22094, 1.64479" \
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
            "0.023292, 0.0316654, 0.055297, 0.126186, 0.200687, 0.324672, 0.532617, 0.879298, 1.45713", \
            "0.0232493, 0.0317125, 0.0552413, 0.126188, 0.200674, 0.324667, 0.532621, 0.879299, 1.45712", \
            "0.0232635, 0.0316597, 0.0552775, 0.126183, 0.200681, 0.324665, 0.532622, 0.8793, 1.45713", \
            "0.0232637, 0.0316683, 0.0553064, 0.126188, 0.200687, 0.324671, 0.532617, 0.879297, 1.45712", \
            "0.0232687, 0.0316669, 0.0552748, 0.126182, 0.200688, 0.324674, 0.532618, 0.8793, 1.45712", \
            "0.0233537, 0.0317296, 0.0553374, 0.126194, 0.20068, 0.324673, 0.532618, 0.879297, 1.45712", \
            "0.0234501, 0.0318611, 0.0553865, 0.126211, 0.200686, 0.324668, 0.532622, 0.879299, 1.45712", \
            "0.0237171, 0.0320758, 0.055559, 0.126279, 0.200721, 0.324685, 0.532617, 0.879297, 1.45712" \
          );
        }
      }
    }
  }
}
