foreach name {BIHOLD_DESIGN BIHOLD_OUR_LIB BIHOLD_KIT_LIB BIHOLD_STAT_DIR} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# SYNTHESIS
yosys read_verilog $::env(BIHOLD_DESIGN)
yosys synth -auto-top
yosys tee -q -o $::env(BIHOLD_STAT_DIR)/generic.json stat -json

# MAPPING
yosys dfflibmap -liberty $::env(BIHOLD_OUR_LIB)
yosys abc -liberty $::env(BIHOLD_KIT_LIB)
yosys opt_clean

# STATISTICS
yosys stat -liberty $::env(BIHOLD_OUR_LIB) -liberty $::env(BIHOLD_KIT_LIB)
yosys tee -q -o $::env(BIHOLD_STAT_DIR)/mapped.json stat -json -liberty $::env(BIHOLD_OUR_LIB) -liberty $::env(BIHOLD_KIT_LIB)

yosys log "bihold map_shift4: end"
