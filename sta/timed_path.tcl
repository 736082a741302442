foreach name {BIHOLD_LIBERTY BIHOLD_NETLIST BIHOLD_DATA_PIN BIHOLD_SLEWS} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set."
    exit 1
  }
}

read_liberty $::env(BIHOLD_LIBERTY)
read_verilog $::env(BIHOLD_NETLIST)
link_design timed_path

create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]

# ARRIVAL AT THE CAPTURE FLOP
set endpoint r2/$::env(BIHOLD_DATA_PIN)
foreach slew $::env(BIHOLD_SLEWS) {
  set_input_transition $slew [get_ports clk]
  # An ideal clock reaches the flops with its set_clock_transition slew, not the port's input transition,
  # so both are set to the same value.
  set_clock_transition $slew [get_clocks clk]
  foreach edge {rise fall} {
    puts "bihold timed_path: slew $slew $edge"
    report_checks -path_delay max -${edge}_to $endpoint -fields {slew cap} -digits 6
  }
}

puts "bihold timed_path: end"
