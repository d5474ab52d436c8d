# OpenSTA check of one generated Liberty: sta -no_init -exit cedar/views/sta_check.tcl
# Environment: STA_LIB (Liberty), STA_VERILOG (one-instance wrapper, module top), STA_CLOCK (clock
# port or ""), STA_PERIOD (ns), STA_SLEW (ns, clock input transition), STA_LOAD (pF on outputs).
# Prints: the cell's arcs (report_lib_cell), one path per output (report_checks), the clock
# min period (report_clock_min_period) and the Liberty period / pulse-width checks
# (report_check_types -min_period -min_pulse_width -verbose); the caller parses them.
read_liberty $env(STA_LIB)
read_verilog $env(STA_VERILOG)
link_design top
set lib [lindex [get_libs *] 0]
set cell [get_full_name [lindex [get_lib_cells [get_name $lib]/*] 0]]
puts "STA_CELL $cell"
report_lib_cell $cell
if {$env(STA_CLOCK) ne ""} {
  create_clock -name clk -period $env(STA_PERIOD) [get_ports $env(STA_CLOCK)]
  set_input_transition $env(STA_SLEW) [get_ports $env(STA_CLOCK)]
}
foreach p [get_ports -filter "direction == output"] {
  set_load $env(STA_LOAD) $p
}
foreach p [get_ports -filter "direction == output"] {
  puts "STA_PATH_TO [get_name $p]"
  report_checks -unconstrained -to $p -fields {slew cap} -digits 4
}
report_clock_min_period
report_check_types -min_period -min_pulse_width -verbose -digits 4
puts "STA_DONE"
