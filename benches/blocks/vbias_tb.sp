vbias_tb: reference current, I*R over the R spread, start-up from en low, draw with en low
* The cell drives two 1 uA unit mirrors (nmos_rvt and pmos_rvt nfin=2 l=40n at 0.35 V, as the
* pump uses them) and 20 fF on each bias line (the pump's mirror gates and their wire).
* Ramp the supply and start the transient from it, because Newton finds no en-low operating
* point at ss and -20 C (it ends in NaN on the cell's floating start-up node)
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
Ven en 0 dc {vdd} pwl(0 0 10n 0 10.02n {vdd})
Xb en nb pb vdd 0 vbias
Nln dn nb 0 0 nmos_rvt nfin=2 l=40n
Vln dn 0 0.35
Nlp dp pb vdd vdd pmos_rvt nfin=2 l=40n
Vlp dp 0 0.35
Cln nb 0 20f
Clp pb 0 20f
.options method=trap
.control
* operating point, en high, at the corner's own rspread
op
let in_ua = -i(vln)*1e6
let ip_ua = i(vlp)*1e6
let p_uw = -i(vdd)*vdd*1e6
print v(nb) v(pb) in_ua ip_ua p_uw
* start-up: en rises at 10 ns; settled = unit current within 1% of its final value for good
tran 5p 100n uic
let ifin = -i(vln)[length(time)-1]
let err = abs(-i(vln)/ifin - 1)
meas tran t_on when err=0.01 cross=last
let tstart_ns = (t_on - 10.02e-9)*1e9
print ifin tstart_ns
* en low: draw of the cell (leakage only), after the ramp's charging has died out (3 ns at ss, -20 C)
meas tran i_off avg i(vdd) from=5n to=9n
let ioff_na = -i_off*1e9
print ioff_na
* I*R: the mirrored unit current times the cell's resistor (62k*rspread), at rspread 0.8 1.0 1.2
foreach r 0.8 1.0 1.2
  alterparam rspread=$r
  reset
  op
  let iu = -i(vln)*1e6
  let ir_mv = -i(vln)*62e3*$r*1e3
  echo "rspread $r"
  print iu ir_mv
end
.endc
.end
