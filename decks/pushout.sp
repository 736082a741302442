<<title>>
* Push-out at written constraint values: one table, a few fixed D-to-CLK offsets, in one ngspice session.
* Each transient writes time, CLK, D and Q with wrdata; clock-to-Q is measured outside ngspice.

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
setplot const

* Edge times are written out in full by the caller, because $&vector substitution keeps 6 digits.
<<runs>>

echo "DONE runs=<<run_count>>"
quit 0
.endc
.end
