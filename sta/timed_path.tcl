foreach name {BIHOLD_LIBERTY BIHOLD_KIT_LIBERTY BIHOLD_NETLIST BIHOLD_PERIOD BIHOLD_SLEWS BIHOLD_LAUNCH BIHOLD_ENDPOINT} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set."
    exit 1
  }
}

read_liberty $::env(BIHOLD_LIBERTY)
read_liberty $::env(BIHOLD_KIT_LIBERTY)
read_verilog $::env(BIHOLD_NETLIST)
link_design timed_path

set period $::env(BIHOLD_PERIOD)
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk]

# PATH AND PULSE WIDTH AT EACH CLOCK SLEW
foreach slew $::env(BIHOLD_SLEWS) {
  set_input_transition $slew [get_ports clk]
  # An ideal clock reaches the flops with its set_clock_transition slew, not the port's input transition,
  # so both are set to the same value.
  set_clock_transition $slew [get_clocks clk]
  foreach edge {rise fall} {
    puts "bihold timed_path: slew $slew $edge"
    report_checks -path_delay max -${edge}_through $::env(BIHOLD_LAUNCH) -to $::env(BIHOLD_ENDPOINT) \
      -fields {slew cap input_pins} -digits 6
  }
  puts "bihold timed_path: slew $slew pulse width"
  report_check_types -min_pulse_width -verbose -digits 6 -max_count 16
}

puts "bihold timed_path: end"
