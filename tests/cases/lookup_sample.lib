/*
 sg13g2_dfrbp_1 alone of release/jotchar_typ_0p972V_85C.lib at commit 9124487 (make library), kept as the lookup test's input; the library itself was withdrawn (design review row L1)
 released by jotchar library (jotchar/library.py) from build/library/lib/jotchar_typ_0p972V_85C.lib; release/README.md records its verify and signoff
*/
/*
 jotchar library at typ_0p972V_85C (tt, 0.972 V, 85 C), written by jotchar assemble (jotchar/assemble.py)
 delays 50% to 50%, output slews 20% to 80%, straight-ramp inputs, 1 fF on the output not measured
 pin capacitance from charge, the largest over the other pins' static states
 delay index: the kit's values, with each interval wider than a factor of 3 split in equal ratios; added:
   input slew (ns) 0.0424, load (pF) 0.00262, 0.00286, 0.00684, 0.00818, 0.0179
 setup and hold criterion: capture with clock-to-output pushout of at most 0.2 of the relaxed delay (f = 0.2)
 constraint offsets 50% to 50%, signed, a flip-flop's output starting at the complement of the stored value and a latch's at the old data value, a latch's setup judged on D to Q and its hold on a glitch under 10% of the swing, a clock gate's enable judged on GCLK (a full pulse for a stored 1, a glitch under 10% of the swing for a stored 0)
 fitted constraint entries, never searched, PCHIP in log slew (data slew, clock slew in ns):
   sg13g2_dfrbp_1 D:hold_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.618, 0.0305), (0.738, 0.0305), (0.883, 0.0305), (1.06, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_1 D:hold_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_1 D:setup_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.618, 0.0305), (0.738, 0.0305), (0.883, 0.0305), (1.06, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_1 D:setup_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_2 D:hold_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.618, 0.0305), (0.738, 0.0305), (0.883, 0.0305), (1.06, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_2 D:hold_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_2 D:setup_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.618, 0.0305), (0.738, 0.0305), (0.883, 0.0305), (1.06, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dfrbp_2 D:setup_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dlhq_1 D:hold_falling fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.11, 0.0305), (2.5074, 0.0305)
   sg13g2_dlhq_1 D:hold_falling rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dlhq_1 D:setup_falling fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.646), (0.0305, 0.808), (0.0305, 1.01), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.696, 0.0305), (0.937, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.11, 0.0305), (2.5074, 0.0305)
   sg13g2_dlhq_1 D:setup_falling rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dllrq_1 D:hold_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dllrq_1 D:hold_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.646, 0.0305), (0.808, 0.0305), (1.01, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dllrq_1 D:setup_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.267), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_dllrq_1 D:setup_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.195, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.646, 0.0305), (0.808, 0.0305), (1.01, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_lgcp_1 GATE:hold_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.646, 0.0305), (0.808, 0.0305), (1.01, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.11, 0.0305), (2.5074, 0.0305)
   sg13g2_lgcp_1 GATE:hold_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.0846, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
   sg13g2_lgcp_1 GATE:setup_rising fall_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.696), (0.0305, 0.937), (0.0305, 1.263), (0.0305, 1.5), (0.0305, 1.78), (0.0305, 2.11), (0.0305, 2.5074), (0.05, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.371, 0.0305), (0.51636, 0.0305), (0.646, 0.0305), (0.808, 0.0305), (1.01, 0.0305), (1.263, 0.0305), (1.5, 0.0305), (1.78, 0.0305), (2.11, 0.0305), (2.5074, 0.0305)
   sg13g2_lgcp_1 GATE:setup_rising rise_constraint: (0.0186, 0.0305), (0.0305, 0.0186), (0.0305, 0.0305), (0.0305, 0.05), (0.0305, 0.0846), (0.0305, 0.11), (0.0305, 0.143), (0.0305, 0.195), (0.0305, 0.267), (0.0305, 0.371), (0.0305, 0.51636), (0.0305, 0.808), (0.0305, 1.263), (0.0305, 1.78), (0.0305, 2.5074), (0.05, 0.0305), (0.0846, 0.0305), (0.143, 0.0305), (0.267, 0.0305), (0.51636, 0.0305), (0.808, 0.0305), (1.263, 0.0305), (1.78, 0.0305), (2.5074, 0.0305)
 constraint index: the base grid, refined where the estimated interpolation error of a row passes a third of its bound, at most 3 rounds and 6 added values an axis; added (data slew; clock slew, in ns), rounds, and intervals still flagged at the cap:
   sg13g2_dfrbp_1 D:hold_rising fall_constraint: 0.371, 0.618, 0.738, 0.883, 1.06, 1.5; 0.195, 0.371, 0.646, 0.808, 1.01, 1.5; 1 rounds; flagged data 0.371 to 0.51636, data 0.143 to 0.267, clock 1.78 to 2.5074, clock 0.371 to 0.51636, clock 0.05 to 0.143
   sg13g2_dfrbp_1 D:hold_rising rise_constraint: 0.371, 0.696, 0.937; 0.0846, 0.195, 0.371, 0.696, 0.937, 1.5; 1 rounds; flagged none
   sg13g2_dfrbp_1 D:setup_rising fall_constraint: 0.371, 0.618, 0.738, 0.883, 1.06, 1.5; 0.371, 0.646, 0.808, 1.01, 1.5, 2.11; 1 rounds; flagged clock 0.371 to 0.51636, clock 1.01 to 1.263, clock 0.143 to 0.267, clock 0.267 to 0.371, clock 0.808 to 1.01
   sg13g2_dfrbp_1 D:setup_rising rise_constraint: 0.371, 0.696, 0.937; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged none
   sg13g2_dfrbp_2 D:hold_rising fall_constraint: 0.371, 0.618, 0.738, 0.883, 1.06, 1.5; 0.195, 0.371, 0.646, 0.808, 1.01, 1.5; 1 rounds; flagged data 0.371 to 0.51636, clock 1.78 to 2.5074, clock 0.371 to 0.51636, clock 0.05 to 0.143
   sg13g2_dfrbp_2 D:hold_rising rise_constraint: 0.195, 0.371, 0.696, 0.937; 0.0846, 0.195, 0.371, 0.696, 0.937, 1.5; 1 rounds; flagged clock 1.78 to 2.5074
   sg13g2_dfrbp_2 D:setup_rising fall_constraint: 0.371, 0.618, 0.738, 0.883, 1.06, 1.5; 0.371, 0.646, 0.808, 1.01, 1.5, 2.11; 1 rounds; flagged clock 0.371 to 0.51636, clock 1.01 to 1.263, clock 0.143 to 0.267, clock 0.267 to 0.371, clock 0.808 to 1.01
   sg13g2_dfrbp_2 D:setup_rising rise_constraint: 0.371, 0.696, 0.937; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged none
   sg13g2_dlhq_1 D:hold_falling fall_constraint: 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 0.371, 0.646, 0.808, 1.01, 1.5, 2.11; 1 rounds; flagged data 0.05 to 0.143, data 0.937 to 1.263, data 0.696 to 0.937, data 0.371 to 0.51636, data 0.51636 to 0.696, data 0.267 to 0.371, clock 0.143 to 0.267, clock 0.371 to 0.51636, clock 0.267 to 0.371, clock 1.01 to 1.263, clock 0.808 to 1.01
   sg13g2_dlhq_1 D:hold_falling rise_constraint: 0.371, 0.808; 0.0846, 0.808; 1 rounds; flagged none
   sg13g2_dlhq_1 D:setup_falling fall_constraint: 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 0.371, 0.646, 0.808, 1.01, 1.5, 2.11; 1 rounds; flagged data 0.937 to 1.263, data 0.05 to 0.143, data 0.696 to 0.937, data 0.371 to 0.51636, data 0.51636 to 0.696, data 0.267 to 0.371, clock 0.143 to 0.267, clock 0.371 to 0.51636, clock 0.267 to 0.371, clock 1.01 to 1.263, clock 0.808 to 1.01
   sg13g2_dlhq_1 D:setup_falling rise_constraint: 0.808; 0.0846, 0.195, 0.808; 1 rounds; flagged none
   sg13g2_dllrq_1 D:hold_rising fall_constraint: 0.371, 0.808; 0.0846, 0.808; 1 rounds; flagged none
   sg13g2_dllrq_1 D:hold_rising rise_constraint: 0.195, 0.371, 0.646, 0.808, 1.01, 1.5; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged data 0.05 to 0.143, data 0.371 to 0.51636, data 0.267 to 0.371, clock 0.937 to 1.263, clock 0.696 to 0.937, clock 0.371 to 0.51636, clock 0.51636 to 0.696, clock 0.267 to 0.371
   sg13g2_dllrq_1 D:setup_rising fall_constraint: 0.371, 0.808; 0.0846, 0.808; 1 rounds; flagged none
   sg13g2_dllrq_1 D:setup_rising rise_constraint: 0.195, 0.371, 0.646, 0.808, 1.01, 1.5; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged data 0.05 to 0.143, data 0.371 to 0.51636, data 0.267 to 0.371, clock 0.937 to 1.263, clock 0.696 to 0.937, clock 0.51636 to 0.696, clock 0.371 to 0.51636, clock 0.267 to 0.371
   sg13g2_lgcp_1 GATE:hold_rising fall_constraint: 0.371, 0.646, 0.808, 1.01, 1.5, 2.11; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged data 0.05 to 0.143, data 0.143 to 0.267, data 0.371 to 0.51636, clock 0.937 to 1.263, clock 0.05 to 0.143, clock 0.696 to 0.937, clock 0.371 to 0.51636, clock 0.51636 to 0.696, clock 0.267 to 0.371
   sg13g2_lgcp_1 GATE:hold_rising rise_constraint: 0.0846, 0.371, 0.808; 0.0846, 0.195, 0.808; 1 rounds; flagged none
   sg13g2_lgcp_1 GATE:setup_rising fall_constraint: 0.371, 0.646, 0.808, 1.01, 1.5, 2.11; 0.195, 0.371, 0.696, 0.937, 1.5, 2.11; 1 rounds; flagged data 0.05 to 0.143, data 0.371 to 0.51636, data 0.143 to 0.267, data 1.01 to 1.263, data 0.808 to 1.01, clock 0.937 to 1.263, clock 0.696 to 0.937, clock 0.05 to 0.143, clock 0.51636 to 0.696, clock 0.371 to 0.51636
   sg13g2_lgcp_1 GATE:setup_rising rise_constraint: 0.0846, 0.808; 0.0846, 0.195, 0.371, 0.808, 0.11; 2 rounds; flagged none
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
      "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.646, 0.808, 1.01, 1.263, 1.5, 1.78, 2.11, 2.5074" \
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
  lu_table_template (jotchar_delay_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.00262, 0.00684, 0.0179, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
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
  lu_table_template (jotchar_constraint_11x11) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.267, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
    );
  }
  lu_table_template (jotchar_constraint_11x14) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.267, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.11, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
    );
  }
  lu_table_template (jotchar_constraint_12x12) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.267, 0.371, 0.51636, 0.808, 1.263, 1.78, 2.5074" \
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
            "0.192146, 0.185694, 0.176146, 0.143071, 0.131474, 0.118528, 0.103513, 0.0864206, 0.0684462, 0.047823, 0.023667, 0.0080547, -0.00853903, -0.0266356, -0.0463808", \
            "0.196149, 0.189758, 0.18024, 0.147061, 0.135529, 0.122621, 0.107573, 0.0905514, 0.07252, 0.0518244, 0.0276815, 0.0121829, -0.00451428, -0.0225999, -0.0422476", \
            "0.204494, 0.198151, 0.18866, 0.155418, 0.143909, 0.131005, 0.115912, 0.0988978, 0.0808147, 0.0600417, 0.0358979, 0.0204873, 0.00369185, -0.0143653, -0.033974", \
            "0.242689, 0.236331, 0.226855, 0.19379, 0.182041, 0.168933, 0.153704, 0.136309, 0.118189, 0.0972805, 0.0730491, 0.0575978, 0.040701, 0.022791, 0.00287262", \
            "0.293737, 0.287398, 0.277903, 0.244613, 0.232685, 0.219209, 0.203435, 0.185492, 0.166837, 0.145501, 0.12095, 0.105326, 0.0882951, 0.0701259, 0.0501693", \
            "0.334618, 0.328315, 0.318831, 0.285435, 0.273104, 0.259089, 0.242697, 0.224025, 0.204812, 0.182935, 0.158102, 0.141958, 0.124852, 0.10652, 0.0864193", \
            "0.388562, 0.382407, 0.37288, 0.338414, 0.325256, 0.310176, 0.292772, 0.272949, 0.252846, 0.230085, 0.204227, 0.187989, 0.170468, 0.151818, 0.131465", \
            "0.446898, 0.440922, 0.431317, 0.395347, 0.381279, 0.365227, 0.346668, 0.325717, 0.304491, 0.28076, 0.254071, 0.237284, 0.219439, 0.200475, 0.179831", \
            "0.515374, 0.509381, 0.499574, 0.462259, 0.447208, 0.429938, 0.409915, 0.387514, 0.364955, 0.339913, 0.312005, 0.294561, 0.276169, 0.256692, 0.235666", \
            "0.595258, 0.589286, 0.579283, 0.540445, 0.524373, 0.505807, 0.484292, 0.460186, 0.435973, 0.40936, 0.380032, 0.361767, 0.342536, 0.322384, 0.300673", \
            "0.701744, 0.695574, 0.685217, 0.644938, 0.627697, 0.607496, 0.583982, 0.557774, 0.531676, 0.503127, 0.471619, 0.452236, 0.432023, 0.410965, 0.388287", \
            "0.824586, 0.81824, 0.807525, 0.76564, 0.747185, 0.725574, 0.700271, 0.671749, 0.643627, 0.61277, 0.579068, 0.558549, 0.537107, 0.514951, 0.491245" \
          );
        }
        fall_constraint (jotchar_constraint_15x15) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.618, 0.738, 0.883, 1.06, 1.263, 1.5, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.646, 0.808, 1.01, 1.263, 1.5, 1.78, 2.11, 2.5074" \
          );
          values ( \
            "0.185319, 0.180439, 0.170094, 0.122229, 0.0719511, 0.0393465, 0.00173282, -0.0269269, -0.058283, -0.0926063, -0.130173, -0.161359, -0.194502, -0.229364, -0.267217", \
            "0.189964, 0.185084, 0.174739, 0.126862, 0.0766635, 0.0440332, 0.00635895, -0.0222272, -0.0535416, -0.0878406, -0.125372, -0.156667, -0.189811, -0.224702, -0.262629", \
            "0.199405, 0.194525, 0.18418, 0.136315, 0.0862046, 0.0535451, 0.0158118, -0.0127441, -0.04405, -0.078346, -0.11587, -0.147225, -0.180374, -0.215326, -0.253307", \
            "0.241895, 0.237003, 0.22667, 0.178962, 0.12903, 0.0963089, 0.0585063, 0.0297227, -0.0017762, -0.0362001, -0.0738807, -0.105023, -0.138198, -0.173428, -0.21136", \
            "0.29738, 0.292467, 0.282155, 0.234738, 0.185145, 0.152442, 0.114339, 0.085169, 0.0531922, 0.0183179, -0.0196738, -0.0511348, -0.0846562, -0.119987, -0.158174", \
            "0.341132, 0.336134, 0.325806, 0.278807, 0.229344, 0.196719, 0.158271, 0.128817, 0.0965588, 0.0612638, 0.0229343, -0.00894106, -0.0425303, -0.0781189, -0.116684", \
            "0.397794, 0.392797, 0.382569, 0.336324, 0.287296, 0.254446, 0.216002, 0.186392, 0.153829, 0.118248, 0.0793898, 0.0473374, 0.0132218, -0.0227594, -0.0617999", \
            "0.434812, 0.42977, 0.419578, 0.373887, 0.325085, 0.292344, 0.25372, 0.224045, 0.191336, 0.155566, 0.11663, 0.0840508, 0.0497007, 0.0133805, -0.0258669", \
            "0.474752, 0.469759, 0.459652, 0.414287, 0.365596, 0.33296, 0.294522, 0.264835, 0.232061, 0.196152, 0.157007, 0.124221, 0.0896204, 0.0531501, 0.0135956", \
            "0.518925, 0.513935, 0.503887, 0.458959, 0.41073, 0.378235, 0.339733, 0.310211, 0.277286, 0.24129, 0.201809, 0.169015, 0.134313, 0.0973466, 0.0575551", \
            "0.567843, 0.562939, 0.553032, 0.508626, 0.460583, 0.428486, 0.39007, 0.360595, 0.327779, 0.291857, 0.252203, 0.219325, 0.184295, 0.147162, 0.106933", \
            "0.618958, 0.613913, 0.603954, 0.560023, 0.512695, 0.480662, 0.442646, 0.413196, 0.380511, 0.344513, 0.305022, 0.272012, 0.236807, 0.199652, 0.15913", \
            "0.673097, 0.667935, 0.657938, 0.614445, 0.567703, 0.535997, 0.498206, 0.468945, 0.436583, 0.400652, 0.361127, 0.328136, 0.292967, 0.255589, 0.215032", \
            "0.731094, 0.725826, 0.715794, 0.672671, 0.626311, 0.595115, 0.557739, 0.528721, 0.496507, 0.460973, 0.421565, 0.3887, 0.353561, 0.316132, 0.275435", \
            "0.860273, 0.854852, 0.844697, 0.801574, 0.756142, 0.725648, 0.689483, 0.661231, 0.629732, 0.594797, 0.556021, 0.523467, 0.488708, 0.451417, 0.410908" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (jotchar_constraint_12x15) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.0846, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.696, 0.937, 1.263, 1.5, 1.78, 2.5074" \
          );
          values ( \
            "-0.085179, -0.0814956, -0.0758825, -0.0670614, -0.0577354, -0.0513514, -0.0431102, -0.0323156, -0.0191275, -0.00515446, 0.0112814, 0.0308873, 0.0436461, 0.0577532, 0.0905472", \
            "-0.0897377, -0.0860718, -0.0804511, -0.0715782, -0.0613143, -0.055164, -0.047189, -0.0363496, -0.0232667, -0.00926818, 0.0071717, 0.026808, 0.0396825, 0.0537557, 0.0865278", \
            "-0.0988558, -0.0952004, -0.0895594, -0.080613, -0.0692686, -0.063253, -0.0553491, -0.0445718, -0.0315765, -0.017552, -0.00110041, 0.0185689, 0.0315379, 0.0455838, 0.0783777", \
            "-0.139442, -0.135757, -0.130011, -0.120829, -0.108817, -0.100704, -0.0916766, -0.0816444, -0.068659, -0.0545963, -0.0380813, -0.0183508, -0.0053869, 0.00866409, 0.041759", \
            "-0.190426, -0.186791, -0.180995, -0.171589, -0.158941, -0.150629, -0.140967, -0.129317, -0.116153, -0.101942, -0.0851838, -0.0654243, -0.0522992, -0.0380775, -0.00482239", \
            "-0.225954, -0.222345, -0.216639, -0.207432, -0.194915, -0.186586, -0.177307, -0.165653, -0.15174, -0.137676, -0.120872, -0.100967, -0.0878795, -0.0735048, -0.040043", \
            "-0.267153, -0.263814, -0.258389, -0.249471, -0.237431, -0.229275, -0.219926, -0.20843, -0.194715, -0.180312, -0.163775, -0.143987, -0.130868, -0.11664, -0.0832031", \
            "-0.309162, -0.30635, -0.301484, -0.293148, -0.281724, -0.274045, -0.265073, -0.253733, -0.24012, -0.225702, -0.208839, -0.189107, -0.17613, -0.161871, -0.128721", \
            "-0.355667, -0.353227, -0.348963, -0.341611, -0.33161, -0.324736, -0.316463, -0.305667, -0.292326, -0.278062, -0.261214, -0.241233, -0.228216, -0.213899, -0.180684", \
            "-0.406993, -0.405072, -0.401527, -0.395206, -0.387135, -0.381648, -0.374709, -0.364817, -0.352245, -0.338408, -0.321764, -0.301877, -0.28866, -0.274305, -0.241104", \
            "-0.471317, -0.469888, -0.467227, -0.46246, -0.457026, -0.453962, -0.449508, -0.441781, -0.430815, -0.417819, -0.401979, -0.382443, -0.369305, -0.354871, -0.32144", \
            "-0.541264, -0.540322, -0.538442, -0.53494, -0.532308, -0.532167, -0.531465, -0.527294, -0.519159, -0.508091, -0.493544, -0.475074, -0.462413, -0.448226, -0.414983" \
          );
        }
        fall_constraint (jotchar_constraint_15x15) {
          index_1 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.267, 0.371, 0.51636, 0.618, 0.738, 0.883, 1.06, 1.263, 1.5, 1.78, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0305, 0.05, 0.143, 0.195, 0.267, 0.371, 0.51636, 0.646, 0.808, 1.01, 1.263, 1.5, 1.78, 2.5074" \
          );
          values ( \
            "-0.0434371, -0.0388987, -0.0306719, 0.00339435, 0.0199745, 0.0401363, 0.0650646, 0.0948256, 0.117734, 0.143094, 0.17116, 0.202157, 0.228355, 0.256634, 0.320647", \
            "-0.0480891, -0.0435556, -0.0353239, -0.00119239, 0.0153454, 0.035328, 0.0602169, 0.0900334, 0.112884, 0.138316, 0.166353, 0.197487, 0.223662, 0.25195, 0.316034", \
            "-0.0576098, -0.0530879, -0.0448446, -0.0105599, 0.00599237, 0.0258525, 0.0507158, 0.0805418, 0.103359, 0.12884, 0.156858, 0.188095, 0.214262, 0.242572, 0.306747", \
            "-0.100656, -0.0961908, -0.0878909, -0.0528542, -0.0359293, -0.0158886, 0.00902224, 0.0385814, 0.0615059, 0.0869026, 0.114964, 0.146135, 0.172375, 0.200801, 0.265228", \
            "-0.154774, -0.15057, -0.1424, -0.106767, -0.0896038, -0.0692158, -0.0440918, -0.0143129, 0.00878795, 0.0342284, 0.0623934, 0.0937208, 0.120187, 0.148799, 0.213886", \
            "-0.193719, -0.189613, -0.181634, -0.146832, -0.130012, -0.109777, -0.0847197, -0.0548875, -0.0317774, -0.00621502, 0.022124, 0.0535337, 0.0802594, 0.108968, 0.174292", \
            "-0.238952, -0.23513, -0.227596, -0.194395, -0.177918, -0.158233, -0.133724, -0.10425, -0.0814388, -0.0562272, -0.0281858, 0.00323613, 0.0297348, 0.0584996, 0.124118", \
            "-0.266234, -0.262629, -0.255438, -0.223496, -0.207492, -0.188261, -0.164153, -0.135154, -0.112505, -0.0873794, -0.0595042, -0.0283265, -0.00184951, 0.0268795, 0.0924395", \
            "-0.295064, -0.291578, -0.284712, -0.254484, -0.238981, -0.220426, -0.1969, -0.168432, -0.146108, -0.12123, -0.093576, -0.0625964, -0.0362433, -0.00757878, 0.0579834", \
            "-0.325847, -0.322708, -0.316391, -0.288149, -0.273441, -0.255579, -0.232836, -0.205063, -0.183174, -0.15871, -0.131322, -0.100633, -0.0744519, -0.0459196, 0.0195331", \
            "-0.35889, -0.356059, -0.350342, -0.324721, -0.310979, -0.294139, -0.27235, -0.245533, -0.224233, -0.200306, -0.173406, -0.143033, -0.117115, -0.0888011, -0.0236163", \
            "-0.392163, -0.389606, -0.384525, -0.36201, -0.349223, -0.333675, -0.313018, -0.287342, -0.266764, -0.24351, -0.217057, -0.187298, -0.161689, -0.133571, -0.0687134", \
            "-0.425978, -0.423909, -0.419693, -0.400687, -0.389122, -0.374785, -0.355531, -0.331282, -0.31154, -0.288936, -0.26356, -0.234359, -0.20912, -0.181205, -0.117164", \
            "-0.46141, -0.459694, -0.456279, -0.441125, -0.430998, -0.418423, -0.4007, -0.37776, -0.359117, -0.337596, -0.31297, -0.284636, -0.25996, -0.232473, -0.1691", \
            "-0.536619, -0.535723, -0.534186, -0.528093, -0.521464, -0.512605, -0.498814, -0.47967, -0.4634, -0.444382, -0.42208, -0.39596, -0.372716, -0.346842, -0.285263" \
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
}
