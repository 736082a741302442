<<title>>
* One transient at a fixed D-to-CLK offset: both sources written out in full, no search and no alter.

.lib "<<models>>" <<section>>
.include "<<netlist>>"
.option <<options>>
.temp <<temp>>

* SUPPLIES AND SIDE PINS
<<supplies>>

* CLOCK AND CONSTRAINED PIN
vclk <<clock_node>> 0 pwl(<<clock_pwl>>)
vdat <<data_node>> 0 pwl(<<data_pwl>>)

* CELL AND LOAD
<<instance>>
cload <<output_node>> 0 <<load>>

* PRIOR STATE: both latches at Q's old level in the operating point, which is solved with CLK high
<<initial>>

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran <<tstep>> <<tstop>> 0 <<tmax>>
wrdata <<file>> v(<<clock_node>>) v(<<data_node>>) v(<<output_node>>)
echo "WAVE file=<<file>>"
quit 0
.endc
.end
