<<title>>
* Input pin capacitance as charge over swing: each input, each edge, the other inputs low or at their held levels.

.lib "<<models>>" <<section>>
.include "<<netlist>>"
.option <<options>>
.temp <<temp>>

* SUPPLIES AND INPUTS
<<supplies>>
<<sources>>

* CELL AND LOAD
<<instance>>
cload <<output_node>> 0 <<load>>

* PRIOR STATE
<<initial>>

.control
set num_threads=1
setplot const
let vdd = <<vdd>>
let ramp = <<ramp>>
let lead = <<lead>>
let settle = <<settle>>
let tstep = <<tstep>>
let tmax = <<tmax>>
let tcs_s = lead * 1e-12
let tce_s = (lead + ramp) * 1e-12
let tstop_s = (lead + ramp + settle) * 1e-12
let tend_s = tstop_s + 1e-9
let tstep_s = tstep * 1e-12
let tmax_s = tmax * 1e-12

<<measurements>>

echo "DONE"
quit 0
.endc
.end
