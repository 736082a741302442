<<title>>
* Constraint search: one table, every slew pair, in one ngspice session.
* Times in the control script are in ps. x is the searched figure, counted in the safe direction:
* the D-to-CLK offset (50% to 50%) of a setup or hold search, or the width of a clock pulse.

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
setplot const

* JOB CONSTANTS
let npairs = <<pair_count>>
compose drampv values <<data_ramps>>
compose crampv values <<clock_ramps>>
compose xrelaxv values <<relaxed>>
compose xtightv values <<tight>>
compose nb1v values <<neighbour>>
compose nb2v values <<second_neighbour>>
compose fxv values <<extrapolation>>
compose m0v values <<margin>>
compose knownv values <<known>>
compose guessv values <<guesses>>
let sense = <<sense>>
let keep = <<keep>>
let vdd = <<vdd>>
let vmid = vdd / 2
let d0 = <<data_from>>
let d1 = <<data_to>>
let qold = <<q_old>>
let qnew = <<q_new>>
let pushlimit = <<pushout>>
let swinglimit = <<settled>>
let tcqguess = <<tcq_guess>>
let tfall = <<clock_fall>>
let low = <<low_phase>>
let tstep = <<tstep>>
let tmax = <<tmax>>
let res = <<resolution>>
let capres = <<capture_resolution>>
let capstep = <<capture_step>>
let maxpush = <<push_steps>>
let maxcap = <<capture_steps>>
let maxwiden = <<widen_steps>>
let sentinel = -1e30

* RESULTS BY PAIR, FOR WARM STARTS
let pushv = vector(npairs) * 0 + sentinel
let capv = vector(npairs) * 0 + sentinel

let p = 0
while p < npairs
  let rd = drampv[p]
  let rc = crampv[p]
  let xrelax = xrelaxv[p]
  let xtight = xtightv[p]
  let cold = 1
  let guess = 0
  let margin = 0
  if nb1v[p] ge 0
    let cold = 0
    let guess = pushv[nb1v[p]]
    let slope = 0
    if nb2v[p] ge 0
      let slope = fxv[p] * (pushv[nb1v[p]] - pushv[nb2v[p]])
    end
    let guess = guess + slope
    let margin = m0v[p] + 0.25 * abs(slope)
  end
  if knownv[p] = 1
    let cold = 0
    let guess = guessv[p]
    let margin = m0v[p]
  end

* SEARCH STATE
  let phase = 0
  let steps = 0
  let widen = 0
  let havea = 0
  let haveb = 0
  let a = xrelax
  let ga = 0
  let b = xtight
  let gb = 0
  let bnog = 0
  let last = 0
  let nsec = 0
  let s1x = 0
  let s1g = 0
  let s2x = 0
  let s2g = 0
  let caphi = xrelax
  let caplo = xtight
  let havecaplo = 0
  let order = 0
  let tcqnom = tcqguess
  let enom = 0
  let it = 0
  let x = xrelax

  while phase < 6

* ONE STEP AT X: EDGES, TRANSIENT, STATUS
<<placement>>
    let qend = sentinel
    let qbefore = sentinel
    let cross = sentinel
    let exc = sentinel
    let tlast = sentinel
    let tcq = sentinel
    set before = "$curplot"
    tran $&tstep_s $&tstop_s 0 $&tmax_s
    strcmp sameplot "$curplot" "$before"
    if $sameplot = 0
      echo "ABORT p=$&p x=$&x no new plot"
      quit 1
    end
    let n = length(time)
    let above = v(<<output_node>>) gt vmid
    let ncross = floor(mean(abs(above[1,n-1] - above[0,n-2])) * (n - 1) + 0.5)
    let qlast = v(<<output_node>>)[n-1]
    let tl = time[n-1] * 1e12
    let qmax = vecmax(v(<<output_node>>))
    let qmin = vecmin(v(<<output_node>>))
    meas tran qstart find v(<<output_node>>) at=$&tcs_s
    set s_qlast = "$&qlast"
    set s_tl = "$&tl"
    set s_ncross = "$&ncross"
    set s_qmax = "$&qmax"
    set s_qmin = "$&qmin"
    set s_qstart = "$&qstart"
    set s_tcq = "-1e30"
    let captured = 0
    if keep = 0
      if abs(qlast - qnew) < swinglimit * vdd
        if ncross = 1
          if abs(qstart - qold) < swinglimit * vdd
            let captured = 1
          end
        end
      end
    else
      if abs(qlast - qold) < swinglimit * vdd
        if ncross = 0
          let captured = 1
        end
      end
    end
    if captured = 1
      if keep = 0
        meas tran tcqm <<capture_trigger>> targ v(<<output_node>>) val=$&vmid <<q_edge>>=1
        let tcqps = tcqm * 1e12
        set s_tcq = "$&tcqps"
      end
    end
    set s_captured = "$&captured"
    destroy all
    setplot const
    let captured = $s_captured
    let qend = $s_qlast
    let tlast = $s_tl
    let cross = $s_ncross
    let qhigh = $s_qmax
    let qlow = $s_qmin
    let qst = $s_qstart
    let tcq = $s_tcq
    if tlast < tstop * (1 - 1e-5)
      echo "ABORT p=$&p x=$&x stopped at $&tlast of $&tstop"
      quit 1
    end
    if qend = sentinel
      echo "ABORT p=$&p x=$&x no final value"
      quit 1
    end
    let exc = qhigh - qold
    if qold - qlow > exc
      let exc = qold - qlow
    end
    let exc = exc / vdd
    let st = 3
    let g = 0
    if captured = 1
      if keep = 0
        if tcq = sentinel
          echo "ABORT p=$&p x=$&x captured with no clock-to-Q"
          quit 1
        end
        if phase = 0
          let tcqnom = tcq
        end
        let over = tcq - tcqnom
        if over < 1e-3
          let over = 1e-3
        end
        let g = ln(over) - ln(pushlimit * tcqnom)
      else
        if phase = 0
          let enom = exc
        end
        let over = exc
        if over < 1e-6
          let over = 1e-6
        end
        let g = ln(over) - ln(pushlimit)
      end
      let st = 1
      if g > 0
        let st = 2
      end
    end
    let steps = steps + 1
    set word = FAIL
    if st = 1
      set word = PASS
    end
    if st = 2
      set word = PUSH
    end
    echo "STEP p=$&p phase=$&phase x=$&x status=$word tcq=$&tcq excursion=$&exc cross=$&cross qend=$&qend qstart=$&qst"

* LAST TWO CAPTURED POINTS, FOR THE SECANT
    if st < 3
      if phase > 0
        let s2x = s1x
        let s2g = s1g
        let s1x = x
        let s1g = g
        let nsec = nsec + 1
      end
    end

* CAPTURE BOUNDS FROM EVERY STEP
    if st < 3
      if x < caphi
        let caphi = x
      end
      if havecaplo = 1
        if x le caplo
          let order = order + 1
        end
      end
    else
      if havecaplo = 0
        let caplo = x
        let havecaplo = 1
      end
      if x > caplo
        let caplo = x
      end
      if x ge caphi
        let order = order + 1
      end
    end

* NEXT X BY PHASE
    if phase = 0
      if st > 1
        echo "FATAL p=$&p the relaxed end x=$&x fails (status $&st)"
        quit 1
      end
      let a = x
      let ga = g
      let havea = 1
      if cold = 1
        let phase = 2
        let x = xtight
      else
        let phase = 1
        let x = guess + margin
        if x > xrelax
          let x = xrelax
        end
        let widen = 0
      end
    else
      if phase = 1
        if st = 1
          let a = x
          let ga = g
          let phase = 2
          let widen = 0
          let x = guess - margin
          if haveb = 1
            let phase = 3
          end
          if x < xtight
            let x = xtight
          end
        else
          let b = x
          let gb = g
          let bnog = 0
          if st = 3
            let bnog = 1
          end
          let haveb = 1
          let widen = widen + 1
          if widen > maxwiden
            echo "FATAL p=$&p the bracket did not close on the relaxed side"
            quit 1
          end
          let x = x + margin * 2 ^ widen
          if x ge xrelax
            let x = xrelax
            let phase = 3
          end
        end
      else
        if phase = 2
          if st = 1
            let a = x
            let ga = g
            if x le xtight
              echo "FATAL p=$&p the tight end x=$&x passes"
              quit 1
            end
            let widen = widen + 1
            if widen > maxwiden
              echo "FATAL p=$&p the bracket did not close on the tight side"
              quit 1
            end
            let x = x - margin * 2 ^ widen
            if cold = 1
              let x = xtight
            end
            if x < xtight
              let x = xtight
            end
          else
            let b = x
            let gb = g
            let bnog = 0
            if st = 3
              let bnog = 1
            end
            let haveb = 1
            let phase = 3
            let it = 0
          end
        else
          if phase = 3
            if st = 1
              if last = 1
                let gb = gb / 2
              end
              let a = x
              let ga = g
              let last = 1
            else
              if last = 2
                let ga = ga / 2
              end
              let b = x
              let gb = g
              let bnog = 0
              if st = 3
                let bnog = 1
              end
              let last = 2
            end
            let it = it + 1
          else
            if phase = 4
              if st = 3
                let phase = 5
                let it = 0
              else
                let widen = widen + 1
                if widen > maxwiden
                  echo "FATAL p=$&p no failed capture found below x=$&x"
                  quit 1
                end
                if x le xtight
                  echo "FATAL p=$&p the tight end x=$&x still captures"
                  quit 1
                end
              end
            else
              if phase = 5
                let it = it + 1
              end
            end
          end
        end
      end
    end

* PHASE 3 STEP CHOICE
* g is the log of the push-out over its limit, which is close to linear in x near the limit.
* A secant through the last two captured points, else regula falsi (Illinois) on the bracket,
* else bisection while the failing end has no clock-to-Q.
    if phase = 3
      if a - b le res
        let phase = 4
        let widen = 0
      else
        if it ge maxpush
          echo "FATAL p=$&p push-out search did not reach $&res ps in $&maxpush steps"
          quit 1
        end
        let x = (a + b) / 2
        if bnog = 0
          let x = b + gb * (a - b) / (gb - ga)
        end
        if nsec ge 2
          if s1g ne s2g
            let c = s1x - s1g * (s1x - s2x) / (s1g - s2g)
            if c > b
              if c < a
                let x = c
              end
            end
          end
        end
        if x < b + 0.4 * res
          let x = b + 0.4 * res
        end
        if x > a - 0.4 * res
          let x = a - 0.4 * res
        end
      end
    end
    if phase = 4
      if havecaplo = 1
        let phase = 5
        let it = 0
      else
        let x = caphi - capstep * 2 ^ widen
        if x < xtight
          let x = xtight
        end
      end
    end
    if phase = 5
      if caphi - caplo le capres
        let phase = 6
      else
        if it ge maxcap
          let phase = 6
        else
          let x = (caphi + caplo) / 2
        end
      end
    end
  end

  let pushv[p] = a
  let capv[p] = caphi
  let width = a - b
  let capwidth = caphi - caplo
  echo "PAIR p=$&p push=$&a pushwidth=$&width capture=$&caphi capwidth=$&capwidth tcqnom=$&tcqnom excursion=$&enom steps=$&steps order=$&order"
  let p = p + 1
end
echo "DONE pairs=$&npairs"
quit 0
.endc
.end
