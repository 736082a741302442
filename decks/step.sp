<<title>>
* One step of a constraint search: one transient at one D-to-CLK offset, edges written out in full.
* Q is measured in the control block and classified by the caller.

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
tran <<tstep>> <<tstop>> 0 <<tmax>>

* Q LEVELS AND 50% CROSSINGS
let vmid = <<vdd>> / 2
let n = length(time)
let above = v(<<output_node>>) gt vmid
let ncross = floor(mean(abs(above[1,n-1] - above[0,n-2])) * (n - 1) + 0.5)
let qend = v(<<output_node>>)[n-1]
let tend = time[n-1] * 1e12
meas tran qstart find v(<<output_node>>) at=<<clock_start>>

* Clock-to-Q only with exactly one crossing, because meas reports an error when Q has none.
let tcq = -1e30
if ncross = 1
  meas tran tcqm trig v(<<clock_node>>) val=$&vmid <<clock_edge>>=1 targ v(<<output_node>>) val=$&vmid cross=1
  let tcq = tcqm * 1e12
end
echo "MEASURE qend=$&qend qstart=$&qstart cross=$&ncross tcq=$&tcq tend=$&tend"
quit 0
.endc
.end
