<<title>>
* The whole timed path r1/Q -> u1 -> u2 -> r2/D under a 50% duty clock: one Q edge of r1, every clock slew,
* in one session. Times in the control script are in ps. r1's D pin moves to the new level in the prior state, while
* the clock is high, and the launch edge follows the clock's fall and low phase.

.lib "<<models>>" <<section>>
.include "<<netlist>>"
.include "<<gates>>"
.option <<options>>
.temp <<temp>>

* SUPPLIES AND INPUTS
<<supplies>>
vd <<data_node>> 0 pwl(<<data_pwl>>)
vclk <<clock_node>> 0 pwl(<<clock_pwl>>)

* FLOPS AND GATES
<<launch>>
<<inverter>>
<<buffer>>
<<capture>>

* PRIOR STATE: both latches of both flops in the operating point, which is solved with the clock high
<<initial>>

.control
set num_threads=1
setplot const

* JOB CONSTANTS
let nslews = <<slew_count>>
compose crampv values <<clock_ramps>>
let vdd = <<vdd>>
let vclock = <<clock_threshold>> * vdd
let vlaunch = <<launch_threshold>> * vdd
let vinvout = <<inverter_threshold>> * vdd
let vbufout = <<buffer_threshold>> * vdd
let vcapture = <<capture_threshold>> * vdd
let q1new = <<launch_new>>
let n2new = <<inverter_new>>
let q2old = <<capture_old>>
let q2new = <<capture_new>>
let pushlimit = <<pushout>>
let settled = <<settled>> * vdd
let window = <<window>>
let tprior = <<clock_fall>>
let low = <<low_phase>>
let longperiod = <<long_period>>
let tightfraction = <<tight_fraction>>
let res = <<resolution>>
let maxsteps = <<step_limit>>
let merge = <<merge>>
let tstep = <<tstep>>
let tmax = <<tmax>>
let tstep_s = tstep * 1e-12
let tmax_s = tmax * 1e-12
let sentinel = -1e30

let p = 0
while p < nslews
  let rc = crampv[p]
  let lead = tprior + rc + low

* SEARCH STATE
* Phase 0 is the long period, 1 the short end, 2 the bracket and 3 the end of the search.
  let phase = 0
  let steps = 0
  let period = longperiod
  let tcqnom = sentinel
  let hi = longperiod
  let ghi = 0 - pushlimit
  let tcqhi = sentinel
  let lo = 0
  let glo = 0
  let lopush = 0
  let last = 0
  set reason = none

  while phase < 3

* CLOCK PWL AT THIS PERIOD
* After the prior state's fall, the clock is the sum of straight ramps of length rc, rising at k*period and falling
* at k*period + period/2 from the launch edge on, so a half period shorter than the ramp gives the partial swing a
* slow clock has.
* Breakpoints closer than merge are taken once, because $& prints six digits and PWL times must rise.
    let half = period / 2
    let tcap = lead + period
    let tfall = tcap + half
    let tnext = tcap + period
    let tstop = tcap + rc + window
    let tend = tstop + 1000
    let span = tend - lead
    let room = 2 * floor(span / half) + 10
    let pwlv = vector(2 * room) * 0
    let pwlv[1] = vdd
    let pwlv[2] = tprior * 1e-12
    let pwlv[3] = vdd
    let pwlv[4] = (tprior + rc) * 1e-12
    let npt = 3
    let ia = 0
    let ib = 0
    let u = 0
    let prev = 0 - 1
    let more = 1
    while more = 1
      let ta = ia * half
      let tb = ib * half + rc
      let u = ta
      if tb < ta
        let u = tb
      end
      if ta - u < merge
        let ia = ia + 1
      end
      if tb - u < merge
        let ib = ib + 1
      end
      if u ge span
        let u = span
        let more = 0
      end
      if u - prev ge merge
        let level = 0
        let sg = 1
        let m = 0
        while m * half < u
          let part = (u - m * half) / rc
          if part > 1
            let part = 1
          end
          let level = level + sg * part
          let sg = 0 - sg
          let m = m + 1
        end
        if npt ge room
          echo "ABORT p=$&p period=$&period more than $&room clock points"
          quit 1
        end
        let pwlv[2 * npt] = (lead + u) * 1e-12
        let pwlv[2 * npt + 1] = level * vdd
        let npt = npt + 1
        let prev = u
      end
    end
    let lastpoint = 2 * npt - 1
    let clockpoints = pwlv[0, lastpoint]
    alter @vclk[pwl] = [ $&clockpoints ]

* ONE TRANSIENT
    let tcap_s = tcap * 1e-12
    let tfall_s = tfall * 1e-12
    let tstop_s = tstop * 1e-12
    set before = "$curplot"
    tran $&tstep_s $&tstop_s 0 $&tmax_s
    strcmp sameplot "$curplot" "$before"
    if $sameplot = 0
      echo "ABORT p=$&p period=$&period no new plot"
      quit 1
    end

* CAPTURE AT THE CAPTURE EDGE
* r2/Q must hold its old level until the capture ramp starts, cross once and end at its new level, and the clock
* must cross its threshold on the capture edge before that edge's falling ramp starts.
    let n = length(time)
    let tl = time[n-1] * 1e12
    let early = time le tcap_s
    let drift = vecmax(abs(v(<<capture_node>>) - q2old) * early)
    let above = v(<<capture_node>>) gt vcapture
    let ncross = floor(mean(abs(above[1,n-1] - above[0,n-2])) * (n - 1) + 0.5)
    let q2last = v(<<capture_node>>)[n-1]
    let cabove = v(<<clock_node>>) gt vclock
    let cup = (cabove[1,n-1] - cabove[0,n-2]) gt 0.5
    let inside = (time[1,n-1] gt tcap_s) * (time[1,n-1] lt tfall_s)
    let nclock = floor(mean(cup * inside) * (n - 1) + 0.5)
    let captured = 0
    if drift < settled
      if ncross = 1
        if abs(q2last - q2new) < settled
          if nclock ge 1
            let captured = 1
          end
        end
      end
    end
    set s_tl = "$&tl"
    set s_ncross = "$&ncross"
    set s_q2last = "$&q2last"
    set s_captured = "$&captured"
    set s_tcq = "-1e30"
    set s_tq = "-1e30"
    if captured = 1
      meas tran tclock when v(<<clock_node>>)=$&vclock rise=1 td=$&tcap_s
      meas tran tq when v(<<capture_node>>)=$&vcapture <<capture_edge>>=1 td=$&tcap_s
      let tcqps = (tq - tclock) * 1e12
      let tqps = tq * 1e12
      set s_tcq = "$&tcqps"
      set s_tq = "$&tqps"
    end

* PATH AT THE LONG PERIOD
* Every node of the path must cross once and end at its new level before the stages are measured. Each stage
* counts from the output threshold at its input node, so the stages add up to the arrival.
    set s_path = "0"
    set s_arrival = "-1e30"
    set s_launch = "-1e30"
    set s_inverter = "-1e30"
    set s_buffer = "-1e30"
    if phase = 0
      let a1 = v(<<launch_node>>) gt vlaunch
      let c1 = floor(mean(abs(a1[1,n-1] - a1[0,n-2])) * (n - 1) + 0.5)
      let e1 = abs(v(<<launch_node>>)[n-1] - q1new)
      let a2 = v(<<inverter_node>>) gt vinvout
      let c2 = floor(mean(abs(a2[1,n-1] - a2[0,n-2])) * (n - 1) + 0.5)
      let e2 = abs(v(<<inverter_node>>)[n-1] - n2new)
      let a3 = v(<<buffer_node>>) gt vbufout
      let c3 = floor(mean(abs(a3[1,n-1] - a3[0,n-2])) * (n - 1) + 0.5)
      let e3 = abs(v(<<buffer_node>>)[n-1] - q2new)
      let clean = 0
      if c1 = 1
        if c2 = 1
          if c3 = 1
            if e1 < settled
              if e2 < settled
                if e3 < settled
                  let clean = 1
                end
              end
            end
          end
        end
      end
      if clean = 1
        meas tran tlaunch when v(<<clock_node>>)=$&vclock rise=1
        meas tran tq1 when v(<<launch_node>>)=$&vlaunch <<launch_edge>>=1
        meas tran tn2 when v(<<inverter_node>>)=$&vinvout <<path_edge>>=1
        meas tran tn3 when v(<<buffer_node>>)=$&vbufout <<path_edge>>=1
        let arrivalps = (tn3 - tlaunch) * 1e12
        let launchps = (tq1 - tlaunch) * 1e12
        let inverterps = (tn2 - tq1) * 1e12
        let bufferps = (tn3 - tn2) * 1e12
        set s_arrival = "$&arrivalps"
        set s_launch = "$&launchps"
        set s_inverter = "$&inverterps"
        set s_buffer = "$&bufferps"
      end
      set s_path = "$&clean"
    end
    destroy all
    setplot const
    let tlast = $s_tl
    let cross = $s_ncross
    let qend = $s_q2last
    let captured = $s_captured
    let tcq = $s_tcq
    let tq = $s_tq
    if tlast < tstop * (1 - 1e-5)
      echo "ABORT p=$&p period=$&period stopped at $&tlast of $&tstop"
      quit 1
    end
    if captured = 1
      if tcq = sentinel
        echo "ABORT p=$&p period=$&period captured with no clock-to-Q"
        quit 1
      end

* A later edge that captures instead counts as a failed capture.
      if tq ge tnext
        let captured = 0
      end
    end

* STATUS: 1 pass, 2 pushed out past the limit, 3 failed capture
    let st = 3
    let g = 0
    if captured = 1
      if phase = 0
        let tcqnom = tcq
      end
      let g = (tcq - tcqnom) / tcqnom - pushlimit
      let st = 1
      if g > 0
        let st = 2
      end
    end
    let steps = steps + 1
    set word = fail
    if st = 1
      set word = pass
    end
    if st = 2
      set word = push
    end
    echo "STEP p=$&p phase=$&phase period=$&period status=$word tcq=$&tcq cross=$&cross qend=$&qend"

* NEXT PERIOD BY PHASE
    if phase = 0
      let pathok = $s_path
      if st = 1
        if pathok = 1
          let arrival = $s_arrival
          echo "LONG p=$&p status=1 period=$&period arrival=$&arrival launch=$s_launch inverter=$s_inverter buffer=$s_buffer capture=$&tcq"
          let tcqhi = tcq
          let period = tightfraction * arrival
          let phase = 1
        else
          set reason = path
          let phase = 3
        end
      else
        set reason = capture
        let phase = 3
      end
      if phase = 3
        echo "LONG p=$&p status=0 period=$&period arrival=-1e30 launch=-1e30 inverter=-1e30 buffer=-1e30 capture=$&tcq"
      end
    else
      if phase = 1
        if st = 1
          set reason = tight
          let phase = 3
        else
          let lo = period
          let glo = g
          let lopush = 0
          if st = 2
            let lopush = 1
          end
          let phase = 2
        end
      else

* Illinois: the end that stays twice in a row has its g halved.
        if st = 1
          if last = 1
            let glo = glo / 2
          end
          let hi = period
          let ghi = g
          let tcqhi = tcq
          let last = 1
        else
          if last = 2
            let ghi = ghi / 2
          end
          let lo = period
          let glo = g
          let lopush = 0
          if st = 2
            let lopush = 1
          end
          let last = 2
        end
      end
    end

* BRACKET STEP: regula falsi while the short end has a clock-to-Q, else bisection
    if phase = 2
      if hi - lo le res
        let phase = 3
      else
        if steps ge maxsteps
          set reason = steps
          let phase = 3
        else
          let period = (lo + hi) / 2
          if lopush = 1
            let period = hi - ghi * (hi - lo) / (ghi - glo)
          end
          if period < lo + 0.4 * res
            let period = lo + 0.4 * res
          end
          if period > hi - 0.4 * res
            let period = hi - 0.4 * res
          end
        end
      end
    end
  end

  strcmp open "$reason" "none"
  if $open = 0
    let width = hi - lo
    set failing = fail
    if lopush = 1
      set failing = push
    end
    echo "PERIOD p=$&p status=1 period=$&hi width=$&width failing=$failing tcq=$&tcqhi nominal=$&tcqnom steps=$&steps"
  else
    echo "PERIOD p=$&p status=0 reason=$reason steps=$&steps"
  end
  let p = p + 1
end
echo "DONE slews=$&nslews"
quit 0
.endc
.end
