* Placement of one pulse-width step: a CLK pulse of width x (50% to 50% of its two ramps) with D at the new level.
* Each edge is a full ramp of rc, and a pulse narrower than rc is the sum of the two ramps, so it turns back before
* the rail. A width near rc keeps a flat top of 0.05 ps, because edge times pass with six digits.
* CLK is high in the prior state. A high pulse follows its fall and low phase; a low pulse is that fall. Clock-to-Q
* runs from the capturing edge's 50% time (the pulse's leading edge when high, its trailing edge when low).
    let high = <<pulse_high>>
    let lo = x
    if rc < lo
      let lo = rc
    end
    let hi = x + rc - lo
    if hi - lo < 0.05
      let hi = lo + 0.05
    end
    let swing = vdd * lo / rc
    if high = 1
      let tps = tfall + rc + low
      let tcs = tps
      let tstop = tps + rc + 3 * tcqnom + 50
      if tps + x + rc + 2 * tcqnom + 50 > tstop
        let tstop = tps + x + rc + 2 * tcqnom + 50
      end
    else
      let tps = tfall
      let tcs = tps + x
      let tstop = tcs + rc + 3 * tcqnom + 50
    end
    let tce = tcs + rc
    let tcap = tcs + rc / 2
    let tend = tstop + 1000
    let tps_s = tps * 1e-12
    let tlo_s = (tps + lo) * 1e-12
    let thi_s = (tps + hi) * 1e-12
    let tpe_s = (tps + x + rc) * 1e-12
    let tcap_s = tcap * 1e-12
    let tcs_s = tcs * 1e-12
    let tend_s = tend * 1e-12
    let tstop_s = tstop * 1e-12
    let tstep_s = tstep * 1e-12
    let tmax_s = tmax * 1e-12
    if high = 1
      let tfs_s = tfall * 1e-12
      let tfe_s = (tfall + rc) * 1e-12
      alter @vclk[pwl] = [ 0 $&vdd $&tfs_s $&vdd $&tfe_s 0 $&tps_s 0 $&tlo_s $&swing $&thi_s $&swing $&tpe_s 0 $&tend_s 0 ]
    else
      let dip = vdd - swing
      alter @vclk[pwl] = [ 0 $&vdd $&tps_s $&vdd $&tlo_s $&dip $&thi_s $&dip $&tpe_s $&vdd $&tend_s $&vdd ]
    end
    alter @vdat[pwl] = [ <<data_prior>> $&tend_s $&d1 ]
