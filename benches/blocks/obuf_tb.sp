obuf_tb: output buffer fed by the ring at about 6.8 GHz, into 20 fF plus 2 fF of wire
* The ring (band 24, vctl 0.4 V: 6.8 GHz at tt) carries the loads of the oscillator bench on
* p0 and p1 and the divider's input on p2. Figures: 20-80 % rise and fall at out (ps), duty
* at vdd/2 at out and at the ring's tap p2 (%), delay from p2 (ps), power from the buffer's own
* supply, then en low (out must stay low), then one duty a seed with Vt mismatch in the buffer
* (sigma 25 mV/sqrt(nfin), BSIM-CMG delvtrand, seeds 1-8). The duty loop settles in about 4 ns,
* so every figure is taken after 5 ns. The windows count edges from 5 ns on, not from time zero,
* because the ring's rate varies by corner (5.0 GHz at ss).
.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd1 vdd1 0 {vdd}
Vrn en_vco 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 0.4
Xtrk vdd 0 0 0 0 0 0 0 0 0 0 0 0 vdd track vdd vss trk
Xvco en_vco vctl track 0 0 0 vdd vdd p0 p1 p2 vdd vss vco
* wire of the taps at the core level (papyx_core Cw3..Cw5)
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}
* hm input p (tap p0): hm R1, C1, R2, C2 and the wire of its nets xp, yp
Rh1 p0 hxp {1.5k*rspread}
Ch1 hxp vss {45f*cspread}
Rh2 hxp hyp {1.5k*rspread}
Ch2 hyp vss {10f*cspread}
Cwh1 hxp vss {cwire}
Cwh2 hyp vss {cwire}
* hm input n (tap p1): hm R3, C3, R4, C4, wire of xn, yn
Rh3 p1 hxn {1.5k*rspread}
Ch3 hxn vss {45f*cspread}
Rh4 hxn hyn {1.5k*rspread}
Ch4 hyn vss {10f*cspread}
Cwh3 hxn vss {cwire}
Cwh4 hyn vss {cwire}
* hm sampler, track state: Cs across yp-yn through the track TGs (the heavier half of the LO cycle)
Chs hyp hyn {10f*cspread}
* hm common mode: Rcm1, Rcm2 into Ccm, started at mid-rail as the hm bench does
Rh5 hxp hcm {20k*rspread}
Rh6 hxn hcm {20k*rspread}
Chcm hcm vss {1p*cspread}
Cwh5 hcm vss {cwire}
.ic v(hcm)={vdd/2}
* p2: mmd input, the gates of 8 TSPC devices (2 lvt fins each): about 0.8 fF of gate
Cmmd p2 vss 0.8f

* the buffer under test on its own supply, into the ADC's 20 fF and 2 fF of wire
Ven en 0 {vdd}
X1 en p2 out vdd1 vss obuf
Cl1 out vss 20f
Cwo out vss 2f
.control
set noaskquit
let vdv = @vdd[dc]
let v2 = 0.2*@vdd[dc]
let v5 = 0.5*@vdd[dc]
let v8 = 0.8*@vdd[dc]
* Leave room for 10 cycles after 5 ns at the slowest crossing
tran 0.25p 8n 0 0.25p uic

* Edges, duty and delay over the 10 cycles after 5 ns
meas tran ti1 WHEN v(p2)=$&v5 TD=5n RISE=1
meas tran ti2 WHEN v(p2)=$&v5 TD=ti1 FALL=1
meas tran ti3 WHEN v(p2)=$&v5 TD=5n RISE=11
meas tran tr1 WHEN v(out)=$&v2 TD=ti1 RISE=1
meas tran tr2 WHEN v(out)=$&v8 TD=ti1 RISE=1
meas tran th1 WHEN v(out)=$&v5 TD=ti1 RISE=1
meas tran tf1 WHEN v(out)=$&v8 TD=th1 FALL=1
meas tran tf2 WHEN v(out)=$&v2 TD=th1 FALL=1
meas tran th2 WHEN v(out)=$&v5 TD=th1 FALL=1
meas tran th3 WHEN v(out)=$&v5 TD=ti1 RISE=11
meas tran hi_out AVG v(out) FROM=th1 TO=th3
meas tran i1 AVG i(Vdd1) FROM=th1 TO=th3
let f_ghz = 10/(th3-th1)/1e9
let t_rise = (tr2-tr1)/1p
let t_fall = (tf2-tf1)/1p
let duty = 100*(th2-th1)/((th3-th1)/10)
let duty_p2 = 100*(ti2-ti1)/((ti3-ti1)/10)
let t_dr = (th1-ti1)/1p
let t_df = (th2-ti2)/1p
let p_uw = -i1*@vdd[dc]/1u
echo "RESULT f_ghz = $&f_ghz"
echo "RESULT t_rise_ps = $&t_rise  t_fall_ps = $&t_fall"
echo "RESULT duty_pct = $&duty  duty_p2_pct = $&duty_p2"
echo "RESULT delay_rise_ps = $&t_dr  delay_fall_ps = $&t_df  p_uw = $&p_uw"

* Hold out low with en low
alter Ven dc = 0
tran 0.25p 2n 0 0.25p uic
meas tran vmax_off MAX v(out) FROM=0.5n TO=2n
echo "RESULT out_max_disabled_v = $&vmax_off"
alter Ven dc = $&vdv

* Duty a seed with mismatch; nfin of N1..N10 as in the cell (12 1 16 16 42 36 16 16 16 16)
set vh = "$&v5"
foreach s 1 2 3 4 5 6 7 8
  setseed $s
  let dv1 = 0.025*sgauss(0)/sqrt(12)
  let dv2 = 0.025*sgauss(0)/sqrt(1)
  let dv3 = 0.025*sgauss(0)/sqrt(16)
  let dv4 = 0.025*sgauss(0)/sqrt(16)
  let dv5 = 0.025*sgauss(0)/sqrt(42)
  let dv6 = 0.025*sgauss(0)/sqrt(36)
  alter @n.x1.n1[delvtrand] = $&dv1
  alter @n.x1.n2[delvtrand] = $&dv2
  alter @n.x1.n3[delvtrand] = $&dv3
  alter @n.x1.n4[delvtrand] = $&dv4
  alter @n.x1.n5[delvtrand] = $&dv5
  alter @n.x1.n6[delvtrand] = $&dv6
  let dv7 = 0.025*sgauss(0)/sqrt(16)
  let dv8 = 0.025*sgauss(0)/sqrt(16)
  let dv9 = 0.025*sgauss(0)/sqrt(16)
  let dv10 = 0.025*sgauss(0)/sqrt(16)
  alter @n.x1.n7[delvtrand] = $&dv7
  alter @n.x1.n8[delvtrand] = $&dv8
  alter @n.x1.n9[delvtrand] = $&dv9
  alter @n.x1.n10[delvtrand] = $&dv10
  tran 0.5p 6.5n 0 0.5p uic
  meas tran h1 WHEN v(out)=$vh TD=5n RISE=1
  meas tran h2 WHEN v(out)=$vh TD=h1 FALL=1
  meas tran h3 WHEN v(out)=$vh TD=5n RISE=5
  let dty = 100*(h2-h1)/((h3-h1)/4)
  echo "RESULT duty_s$s = $&dty"
end
.endc
.end
