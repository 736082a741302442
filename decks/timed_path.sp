<<title>>
* Clock to r2's D pin through r1: one Q edge of r1, every clock slew, in one session.
* Times in the control script are in ps. r1's D pin stands at the new level from the start.

.lib "<<models>>" <<section>>
.include "<<netlist>>"
.option <<options>>
.temp <<temp>>

* SUPPLIES AND INPUTS
<<supplies>>
vd <<data_node>> 0 <<data_level>>
vclk <<clock_node>> 0 pwl(<<clock_pwl>>)

* LAUNCH AND CAPTURE FLOPS
<<launch>>
<<capture>>

* PRIOR STATE
<<initial>>

.control
set num_threads=1
setplot const

* JOB CONSTANTS
let nslews = <<slew_count>>
compose crampv values <<clock_ramps>>
let vdd = <<vdd>>
let qnew = <<q_new>>
let vin = <<input_threshold>> * vdd
let vout = <<output_threshold>> * vdd
let settled = <<settled>>
let window = <<window>>
let lead = <<lead>>
let tstep = <<tstep>>
let tmax = <<tmax>>
let sentinel = -1e30

let p = 0
while p < nslews
  let rc = crampv[p]

* ONE TRANSIENT
  let tcs = lead
  let tce = lead + rc
  let tstop = tce + window
  let tend = tstop + 1000
  let tcs_s = tcs * 1e-12
  let tce_s = tce * 1e-12
  let tend_s = tend * 1e-12
  let tstop_s = tstop * 1e-12
  let tstep_s = tstep * 1e-12
  let tmax_s = tmax * 1e-12
  alter @vclk[pwl] = [ 0 0 $&tcs_s 0 $&tce_s $&vdd $&tend_s $&vdd ]
  set before = "$curplot"
  tran $&tstep_s $&tstop_s 0 $&tmax_s
  strcmp sameplot "$curplot" "$before"
  if $sameplot = 0
    echo "ABORT p=$&p no new plot"
    quit 1
  end

* CLASSIFY, THEN MEASURE A CLEAN SWITCH ONLY
  let n = length(time)
  let above = v(<<path_node>>) gt vout
  let ncross = floor(mean(abs(above[1,n-1] - above[0,n-2])) * (n - 1) + 0.5)
  let qlast = v(<<path_node>>)[n-1]
  let tl = time[n-1] * 1e12
  set s_qlast = "$&qlast"
  set s_tl = "$&tl"
  set s_ncross = "$&ncross"
  set s_arrival = "-1e30"
  let switched = 0
  if abs(qlast - qnew) < settled * vdd
    if ncross = 1
      let switched = 1
    end
  end
  if switched = 1
    meas tran tarrival trig v(<<clock_node>>) val=$&vin rise=1 targ v(<<path_node>>) val=$&vout <<q_edge>>=1
    let arrivalps = tarrival * 1e12
    set s_arrival = "$&arrivalps"
  end
  set s_switched = "$&switched"
  destroy all
  setplot const
  let switched = $s_switched
  let qend = $s_qlast
  let tlast = $s_tl
  let cross = $s_ncross
  let arrival = $s_arrival
  if tlast < tstop * (1 - 1e-5)
    echo "ABORT p=$&p stopped at $&tlast of $&tstop"
    quit 1
  end
  if switched = 1
    if arrival = sentinel
      echo "ABORT p=$&p switched with no arrival"
      quit 1
    end
  end
  echo "ARRIVAL p=$&p switched=$&switched arrival=$&arrival qend=$&qend cross=$&cross"
  let p = p + 1
end
echo "DONE slews=$&nslews"
quit 0
.endc
.end
