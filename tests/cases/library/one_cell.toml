include = "signoff/jotchar.limits.toml"

[[corner]]
name = "tt_1p20v_25c"
lib = ["release/jotchar_typ_1p20V_25C.lib"]

[library]
cells = ["sg13g2_dfrbp_1"]
