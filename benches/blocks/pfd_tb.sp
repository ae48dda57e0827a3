pfd_tb: PFD and charge pump at 380 MHz, net charge per cycle against the phase offset (no dead zone)
* offset dly > 0: ref (divider) leads fb (limiter), so the pump charges out (UP)
.param fref=380e6 tper={1/fref} t0=20.5n dly=0
* Ramp both supplies and start the transient from the ramp, with the bias lines and the pump's
* loop at their working values, because Newton finds no operating point at ss and -20 C (it ends
* in NaN). The first edge comes 20 ns later, after the bias has settled.
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
* bias from the real cell
Xbias vdd nbias pbias vdd 0 vbias
Cwn nbias 0 {cwire}
Cwp pbias 0 {cwire}
* ref and fb from 50 ohm generators through INVx1 and INVx2-sized inverters
Vref gref 0 PULSE(0 {vdd} {t0} 20p 20p {tper/2-20p} {tper})
Vfb  gfb  0 PULSE(0 {vdd} {t0+dly} 20p 20p {tper/2-20p} {tper})
Xgr gref ref vdrv drive
Xgf gfb fb vdrv drive
* the drivers on their own supply, out of the cell's power
Vdrv vdrv 0 dc {vdd} pwl(0 0 1n {vdd})
.subckt drive gen out vdd
Rgen gen g1 50
N1p g2 g1 vdd vdd pmos_rvt nfin=3 l=20n
N1n g2 g1 0 0 nmos_rvt nfin=3 l=20n
N2p out g2 vdd vdd pmos_rvt nfin=6 l=20n
N2n out g2 0 0 nmos_rvt nfin=6 l=20n
Cw1 g2 0 {cwire}
Cw2 out 0 {cwire}
.ends
* the PFD is enabled after the ramp, 0.3 ns before the first edge (its reset loop has no stable
* DC state of its own)
Ven en 0 PWL(0 0 20.2n 0 20.25n {vdd})
Xpfd en ref fb up upb dn dnb vdd 0 pfd
* code 12
Xcp vdd up upb dn dnb nbias 0 0 vdd vdd 0 0 out vdd 0 cp
Vout out 0 0.35
.options method=trap rshunt=1e12
* rshunt: nodes of the disabled or unselected paths float on leakage alone (ff, -20 C)
* the pump's loops have railed states too: start them near the working point (needed at ff)
.ic v(xcp.ng)=0.33 v(xcp.nc)=0.33 v(xcp.pc)=0.4 v(xcp.pbias)=0.45 v(xcp.dump)=0.35 v(xcp.r)=0.35
.ic v(nbias)=0.33 v(pbias)=0.37
.control
let tp = 1/380e6
let t1 = 20.5e-9 + 4.5*tp
let t2 = t1 + 8*tp
let tstop = t2 + 0.1e-9
let qs = vector(5)
let ds = vector(5)
let k = 0
foreach d -200e-12 -5e-12 0 5e-12 200e-12
  alterparam dly = $d
  reset
  tran 0.5p $&tstop 0 1p uic
  meas tran qint integ i(vout) from=$&t1 to=$&t2
  meas tran iavg avg i(vdd) from=$&t1 to=$&t2
  meas tran up_off max v(up) from=2n to=20.2n
  meas tran dn_off max v(dn) from=2n to=20.2n
  let q = qint/8*1e15
  let p = -iavg*0.7*1e3
  let qi = 12e-6*$d*1e15
  echo "offset_ps = $d  charge_per_cycle_fc = $&q  ideal_fc = $&qi  power_mw = $&p"
  let qs[k] = q
  let k = k + 1
end
* gains in uA (fC per ns of offset): small-signal through zero and large-signal each side
let g_small = (qs[3]-qs[1])/10e-3
let g_up = (qs[4]-qs[2])/200e-3
let g_dn = (qs[2]-qs[0])/200e-3
let q0_ps = qs[2]/g_small*1e3
let asym = 200*(g_up-g_dn)/(g_up+g_dn)
echo "disabled (en low, 2 to 20.2 ns): up_max_v = $&up_off  dn_max_v = $&dn_off"
echo "gain_small_ua = $&g_small  gain_up_ua = $&g_up  gain_dn_ua = $&g_dn  up_dn_asym_pct = $&asym  offset_at_zero_ps = $&q0_ps"

.endc
.end
