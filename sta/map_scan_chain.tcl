foreach name {BIHOLD_DESIGN BIHOLD_OUR_LIB BIHOLD_STAT_DIR} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# SYNTHESIS
yosys read_verilog $::env(BIHOLD_DESIGN)
yosys synth -auto-top
yosys tee -q -o $::env(BIHOLD_STAT_DIR)/generic.json stat -json
yosys design -stash gate

# REFERENCE
yosys read_verilog $::env(BIHOLD_DESIGN)
yosys hierarchy -auto-top
yosys proc
yosys design -stash gold

# SCAN PATTERN
# dfflibmap skips a cell whose next_state is a scan mux, so the mux and flop pair is
# replaced by extract. Its pattern is written here because extract reads it from a file.
set pattern $::env(BIHOLD_STAT_DIR)/bh_sdff_tg_1.v
set channel [open $pattern w]
puts $channel {module bh_sdff_tg_1 (input wire CLK, input wire D, input wire SE, input wire SI, output wire Q);
    wire next_state;
    \$_MUX_ scan_mux (.A(D), .B(SI), .S(SE), .Y(next_state));
    \$_DFF_P_ flop (.C(CLK), .D(next_state), .Q(Q));
endmodule}
close $channel

# MAPPING
yosys design -load gate
yosys read_liberty -lib $::env(BIHOLD_OUR_LIB)
yosys extract -map $pattern
yosys hierarchy -check -auto-top
yosys opt_clean

# STATISTICS
yosys stat -liberty $::env(BIHOLD_OUR_LIB)
yosys tee -q -o $::env(BIHOLD_STAT_DIR)/mapped.json stat -json -liberty $::env(BIHOLD_OUR_LIB)
yosys design -stash gate

# EQUIVALENCE
# Prove the mapped netlist against the RTL with the scan cell modelled from its own ff group,
# so that a cell whose pins match the pattern but whose next_state does not is refused.
yosys read_liberty $::env(BIHOLD_OUR_LIB)
yosys design -copy-from gold -as gold A:top
yosys design -copy-from gate -as gate A:top
yosys flatten gate
yosys equiv_make gold gate equiv
yosys equiv_induct equiv
yosys equiv_status -assert equiv

yosys log "bihold map_scan_chain: end"
