* <<pin>> <<edge>>
alter @v<<pin>>[pwl] = [ 0 <<from>> $&tcs_s <<from>> $&tce_s <<to>> $&tend_s <<to>> ]
set before = "$curplot"
tran $&tstep_s $&tstop_s 0 $&tmax_s
strcmp sameplot "$curplot" "$before"
if $sameplot = 0
  echo "ABORT pin=<<pin>> edge=<<edge>> no new plot"
  quit 1
end
let n = length(time)
let tl = time[n-1] * 1e12
let vstart = v(<<pin>>)[0]
let vend = v(<<pin>>)[n-1]
meas tran charge integ i(v<<pin>>) from=0 to=$&tstop_s
let farads = abs(charge) / vdd
set s_farads = "$&farads"
set s_tl = "$&tl"
set s_vstart = "$&vstart"
set s_vend = "$&vend"
destroy all
setplot const
let farads = $s_farads
let tlast = $s_tl
let vstart = $s_vstart
let vend = $s_vend
if tlast < (lead + ramp + settle) * (1 - 1e-5)
  echo "ABORT pin=<<pin>> edge=<<edge>> stopped at $&tlast"
  quit 1
end
if abs(vstart - <<from>>) > 1e-3 * vdd
  echo "ABORT pin=<<pin>> edge=<<edge>> the pin starts at $&vstart"
  quit 1
end
if abs(vend - <<to>>) > 1e-3 * vdd
  echo "ABORT pin=<<pin>> edge=<<edge>> the pin ends at $&vend"
  quit 1
end
alter @v<<pin>>[pwl] = [ 0 <<rest>> $&tend_s <<rest>> ]
echo "CAP pin=<<pin>> edge=<<edge>> farads=$&farads"
