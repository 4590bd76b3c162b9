# Usage: PATHS_LIBERTY=lib PATHS_VERILOG=tests/cases/paths.v PATHS_SLEW_NS=0.1 sta -no_init -no_splash -exit sta/paths.tcl

# SETTINGS
foreach name {PATHS_LIBERTY PATHS_VERILOG PATHS_SLEW_NS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "paths: $name is not set"
  }
}
set liberty $::env(PATHS_LIBERTY)
set verilog $::env(PATHS_VERILOG)
set slew_ns $::env(PATHS_SLEW_NS)
foreach file [list $liberty $verilog] {
  if {![file readable $file]} {
    error "paths: cannot read $file"
  }
}
if {![string is double -strict $slew_ns] || $slew_ns <= 0} {
  error "paths: PATHS_SLEW_NS must be a positive number of nanoseconds, not '$slew_ns'"
}

# DESIGN
read_liberty $liberty
if {[llength [get_lib_cells -quiet */sg13g2_dfrbp_1]] != 1} {
  error "paths: $liberty has no single sg13g2_dfrbp_1"
}
read_verilog $verilog
link_design paths

# CONSTRAINTS
create_clock -name clk -period 10 [get_ports clk]
set_input_transition $slew_ns [get_ports clk]
# An ideal clock reaches the register pins with its own transition and not the
# port's, so the same slew is given to the clock as well.
set_clock_transition $slew_ns [get_clocks clk]

# ARRIVALS
# Paths start at ff1/CLK so that the unclocked rst_n port, through the clear
# arc, never stands in for the clock path. The unconstrained flag keeps the
# path when the library has no setup check on D.
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -from [get_pins ff1/CLK] -${edge}_to [get_pins ff2/D] -path_delay max]
  if {[llength $ends] != 1} {
    error "paths: expected one $edge path to ff2/D, found [llength $ends]"
  }
  set end [lindex $ends 0]
  set pin [get_full_name [$end pin]]
  set arrow [expr {$edge eq "rise" ? "^" : "v"}]
  if {$pin ne "ff2/D" || [$end end_transition] ne $arrow} {
    error "paths: the $edge path ends at $pin [$end end_transition]"
  }
  puts [format "PATH edge=%s arrival_ns=%.6f" $edge [expr {[$end data_arrival_time] * 1e9}]]
}
