* Placement of one setup or hold step: D and CLK ramps at offset x, counted in the safe direction, after CLK's
* fall from the prior state and its low phase. Sets tcs (the capturing clock ramp's start), tce, tstop, tend and
* every *_s value the transient uses.
    let begin = tfall + rc + low
    if sense > 0
      let tdat = begin + rd / 2
      let tclk = tdat + x
      if tclk - rc / 2 < begin
        let shift = begin - (tclk - rc / 2)
        let tdat = tdat + shift
        let tclk = tclk + shift
      end
    else
      let tclk = begin + rc / 2
      let tdat = tclk + x
      if tdat - rd / 2 < begin
        let shift = begin - (tdat - rd / 2)
        let tdat = tdat + shift
        let tclk = tclk + shift
      end
    end
    let tcs = tclk - rc / 2
    let tce = tclk + rc / 2
    let tds = tdat - rd / 2
    let tde = tdat + rd / 2
    let tstop = tclk + rc / 2 + 3 * tcqnom + 50
    if tde + 50 > tstop
      let tstop = tde + 50
    end
    let tend = tstop + 1000
    let tfs_s = tfall * 1e-12
    let tfe_s = (tfall + rc) * 1e-12
    let tcs_s = tcs * 1e-12
    let tce_s = tce * 1e-12
    let tds_s = tds * 1e-12
    let tde_s = tde * 1e-12
    let tend_s = tend * 1e-12
    let tstop_s = tstop * 1e-12
    let tstep_s = tstep * 1e-12
    let tmax_s = tmax * 1e-12
    alter @vclk[pwl] = [ 0 $&vdd $&tfs_s $&vdd $&tfe_s 0 $&tcs_s 0 $&tce_s $&vdd $&tend_s $&vdd ]
    alter @vdat[pwl] = [ <<data_prior>> $&tds_s $&d0 $&tde_s $&d1 $&tend_s $&d1 ]
