* Made-up transistors: two bins of bh_nfet, and a bh_pfet whose card lacks cgdo.

.option scale=1.0u

.param
+ tox_nom = 4.0e-09
* the corner thickness, continued past a comment
+ tox_corner = {4.0e-09*corner_factor} + mc_switch*agauss(0,1e-10,1) ; nominal at mc_switch=0
.param tox_ratio = {tox_corner/tox_nom}

.subckt bh_nfet d g s b mult=1
.param l = 1 w = 1
Mbh_nfet d g s b nmodel l = {l} w = {w}
.model nmodel.1 nmos
+ lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.0e-7 wmax = 1.0e-6
+ toxe = 4.0e-9 epsrox = 3.9
+ cgso = {2.0e-10/tox_ratio} cgdo = {3.0e-10/tox_ratio}
.model nmodel.2 nmos
+ lmin = 1.5e-7 lmax = 1.0e-6 wmin = 1.0e-6 wmax = 1.0e-4
+ toxe = 5.0e-9 epsrox = 3.9
+ cgso = 1.0e-10 cgdo = 1.0e-10
.ends bh_nfet

.subckt bh_pfet d g s b
.param l = 1 w = 1
Mbh_pfet d g s b pmodel l = {l} w = {w}
.model pmodel.1 pmos
+ lmin = 1.0e-7 lmax = 1.0e-6 wmin = 1.0e-7 wmax = 1.0e-4
+ toxe = 4.0e-9 epsrox = 3.9 cgso = 1.0e-10
.ends bh_pfet

.subckt bh_oddfet d g s b
.param l = 1 w = 1
Mbh_oddfet d g s b oddmodel l = {l} w = {w}
.model oddmodel.1 nmos
+ lmin = 1.0e-7 lmax = 1.0e-6 wmin = 1.0e-7 wmax = 1.0e-4
+ toxe = 4.0e-9 epsrox = 3.9 cgso = {2.0e-10/no_such_param} cgdo = {2.0e-10 +* 3}
.ends bh_oddfet
