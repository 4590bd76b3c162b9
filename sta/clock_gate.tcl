# Usage: CLOCK_GATE_LIBERTY=lib CLOCK_GATE_CELL=sg13g2_lgcp_1 sta -no_init -no_splash -exit sta/clock_gate.tcl

# SETTINGS
foreach name {CLOCK_GATE_LIBERTY CLOCK_GATE_CELL} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "clock_gate: $name is not set"
  }
}
set liberty $::env(CLOCK_GATE_LIBERTY)
set cell_name $::env(CLOCK_GATE_CELL)
if {![file readable $liberty]} {
  error "clock_gate: cannot read $liberty"
}

# LIBRARY
read_liberty $liberty
if {[llength [get_lib_cells -quiet */$cell_name]] != 1} {
  error "clock_gate: $liberty has no single $cell_name"
}
set inputs {}
set outputs {}
foreach port [get_lib_pins */$cell_name/*] {
  set direction [get_property $port direction]
  if {$direction eq "input"} {
    lappend inputs [get_name $port]
  } elseif {$direction eq "output"} {
    lappend outputs [get_name $port]
  }
}

# DESIGN
# One instance of the cell with each of its terminals on a top port of the same name
set ports [concat $inputs $outputs]
set channel [file tempfile verilog clock_gate.v]
puts $channel "module clock_gate_top ([join $ports {, }]);"
foreach name $inputs {
  puts $channel "  input $name;"
}
foreach name $outputs {
  puts $channel "  output $name;"
}
set connections {}
foreach name $ports {
  lappend connections ".$name\($name\)"
}
puts $channel "  $cell_name gate ([join $connections {, }]);"
puts $channel "endmodule"
close $channel
read_verilog $verilog
file delete $verilog
link_design clock_gate_top

# ROLES
# OpenSTA holds the gated clock low while the clock or the enable pin of a
# clock gate is at logic zero, whatever the output's function. The enable is
# therefore the input that does so and is not a clock.
set enable {}
foreach name $inputs {
  set pin [get_pins gate/$name]
  set_case_analysis 0 $pin
  set held 0
  foreach output $outputs {
    if {[sta::pin_sim_logic_value [get_pins gate/$output]] eq "0"} {
      set held 1
    }
  }
  unset_case_analysis $pin
  if {$held && ![get_property [get_lib_pins */$cell_name/$name] is_clock]} {
    lappend enable $name
  }
}
if {$enable eq {}} {
  set enable none
}
puts [format "CLOCK_GATE cell=%s is_clock_gate=%s enable=%s" $cell_name \
        [get_property [get_cells gate] is_clock_gate] [join $enable ,]]
