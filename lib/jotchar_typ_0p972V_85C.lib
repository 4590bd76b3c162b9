/*
 jotchar library at typ_0p972V_85C (tt, 0.972 V, 85 C)
 delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured
 pin capacitance from charge, the largest over the other pins' static states
 delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:
   input slew (ns) 0.0424, load (pF) 0.00286, 0.00818
 not characterised yet: setup and hold, RESET_B clear and preset arcs, recovery, removal and
 minimum pulse width (each is a row of signoff/pending)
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
    }
  }
}
