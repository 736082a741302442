<<title>>
* Clock-to-Q delay and output slew: one edge of one cell, every (clock slew, load) point, in one session.
* Times in the control script are in ps. The data pin moves to the new level in the prior state, while CLK is high,
* and the tested rising edge follows CLK's fall and low phase.

.lib "<<models>>" <<section>>
.include "<<netlist>>"
.option <<options>>
.temp <<temp>>

* SUPPLIES AND INPUTS
<<supplies>>
vclk <<clock_node>> 0 pwl(<<clock_pwl>>)

* CELL AND LOAD
<<instance>>
cload <<output_node>> 0 <<load>>

* PRIOR STATE: both latches at Q's old level in the operating point, which is solved with CLK high
<<initial>>

.control
set num_threads=1
setplot const

* JOB CONSTANTS
let npoints = <<point_count>>
compose crampv values <<clock_ramps>>
compose loadv values <<loads>>
let vdd = <<vdd>>
let qold = <<q_old>>
let qnew = <<q_new>>
let vin = <<input_threshold>> * vdd
let vout = <<output_threshold>> * vdd
let vlow = <<slew_lower>> * vdd
let vhigh = <<slew_upper>> * vdd
let settled = <<settled>>
let guess = <<tcq_guess>>
let tfall = <<clock_fall>>
let low = <<low_phase>>
let tstep = <<tstep>>
let tmax = <<tmax>>
let maxlong = <<lengthen_steps>>
let sentinel = -1e30

let p = 0
while p < npoints
  let rc = crampv[p]
  let cl = loadv[p]
  let window = 4 * guess + rc
  let tries = 0
  let done = 0
  while done = 0

* ONE TRANSIENT
    let tcs = tfall + rc + low
    let tce = tcs + rc
    let tstop = tce + window
    let tend = tstop + 1000
    let tfs_s = tfall * 1e-12
    let tfe_s = (tfall + rc) * 1e-12
    let tcs_s = tcs * 1e-12
    let tce_s = tce * 1e-12
    let tend_s = tend * 1e-12
    let tstop_s = tstop * 1e-12
    let tstep_s = tstep * 1e-12
    let tmax_s = tmax * 1e-12
    alter @vclk[pwl] = [ 0 $&vdd $&tfs_s $&vdd $&tfe_s 0 $&tcs_s 0 $&tce_s $&vdd $&tend_s $&vdd ]
    alter cload = $&cl
    set before = "$curplot"
    tran $&tstep_s $&tstop_s 0 $&tmax_s
    strcmp sameplot "$curplot" "$before"
    if $sameplot = 0
      echo "ABORT p=$&p no new plot"
      quit 1
    end
    let n = length(time)
    let above = v(<<output_node>>) gt (vdd / 2)
    let ncross = floor(mean(abs(above[1,n-1] - above[0,n-2])) * (n - 1) + 0.5)
    let qlast = v(<<output_node>>)[n-1]
    let tl = time[n-1] * 1e12
    set s_qlast = "$&qlast"
    set s_tl = "$&tl"
    set s_ncross = "$&ncross"
    set s_delay = "-1e30"
    set s_slew = "-1e30"
    let switched = 0
    if abs(qlast - qnew) < settled * vdd
      if ncross = 1
        let switched = 1
      end
    end
    if switched = 1
      meas tran tdelay trig v(<<clock_node>>) val=$&vin <<clock_edge>>=1 targ v(<<output_node>>) val=$&vout <<q_edge>>=1
      meas tran tslew trig v(<<output_node>>) val=<<slew_from>> <<q_edge>>=1 targ v(<<output_node>>) val=<<slew_to>> <<q_edge>>=1
      let delayps = tdelay * 1e12
      let slewps = tslew * 1e12
      set s_delay = "$&delayps"
      set s_slew = "$&slewps"
    end
    set s_switched = "$&switched"
    destroy all
    setplot const
    let switched = $s_switched
    let qend = $s_qlast
    let tlast = $s_tl
    let cross = $s_ncross
    let delay = $s_delay
    let slew = $s_slew
    if tlast < tstop * (1 - 1e-5)
      echo "ABORT p=$&p stopped at $&tlast of $&tstop"
      quit 1
    end

* A LOAD TOO SLOW FOR THE WINDOW GETS A LONGER ONE
    if switched = 1
      if delay = sentinel
        echo "ABORT p=$&p switched with no delay"
        quit 1
      end
      if slew = sentinel
        echo "ABORT p=$&p switched with no slew"
        quit 1
      end
      let done = 1
    else
      let tries = tries + 1
      if tries > maxlong
        echo "FATAL p=$&p Q did not settle at the new level (end $&qend, crossings $&cross)"
        quit 1
      end
      let window = window * 2
    end
  end
  echo "POINT p=$&p delay=$&delay slew=$&slew window=$&window tries=$&tries"
  let p = p + 1
end
echo "DONE points=$&npoints"
quit 0
.endc
.end
