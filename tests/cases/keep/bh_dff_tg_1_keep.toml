# bh_dff_tg_1 with one keep-value table, for the search tests.

name = "bh_dff_tg_1"
netlist = "cells/bh_dff_tg_1.spice"
verilog = "verilog/bh_dff_tg_1.v"
ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
# No layout yet: 26 transistors, taken as 18 unithd sites (0.46 um x 2.72 um).
area = 22.5216

[pins]
CLK = "clock"
D = "data"
Q = "output"
VPWR = "power"
VGND = "ground"
VPB = "nwell"
VNB = "pwell"

[ff]
clocked_on = "CLK"
next_state = "D"
output = "Q"
function = "IQ"

[clock_to_q]
data = "D"

# The slave latch, set by .ic before each transient (master follows D while CLK is low).
[storage]
slv = "IQ"
slvb = "!IQ"

[search]
pushout = 0.10
clock_to_q_guess_ps = 250

# D rises after the edge while Q already holds the stored 0: Q must not move.
[[constraint]]
pin = "D"
timing_type = "hold_rising"
edge = "rise"
side = {}
outcome = "keep"
