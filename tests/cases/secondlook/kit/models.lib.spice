* A made-up model library for bihold's second-look tests (tests/test_secondlook.py).

.lib tt
.param mc_switch=0
.param corner_factor=1
.include "fets.spice"
.endl tt

.lib ss
.param mc_switch=0
.param corner_factor=2
.include "fets.spice"
.endl ss

.lib nofile
.include "missing.spice"
.endl nofile
