lf_tb: loop filter preset from the real DAC through its switches, release, hold 1 us
* X1: filter at 0.2 V, DAC at code 177 (about 0.45 V); preset high 10-150 ns; at 210 ns the DAC
*     moves to code 6 (about 0.15 V, 0.3 V across the open switches) and the filter holds 1 us.
* X2: the same from 0.45 V towards code 6, then the DAC at code 234 (about 0.55 V, 0.4 V across):
*     the other sign of leakage, the worst voltage across the switches.
* The codes and the preset come through INVx1 and INVx2-sized inverters. The generators drive the
* first gates directly, because 50 ohm onto a bare gate is a femtosecond pole that stalls the 0.1 ns steps.
* Figures: t_set1/t_set2 (ns from the preset edge to within 1 mV of the DAC, vctl and mid,
* the later of the two), q_inj1/2 (vctl step at release, mV), drift1/2 (vctl over 1 us, mV).
.options method=trap reltol=1e-4 rshunt=1e12
Vdd vdd 0 {vdd}
Vpre gpre 0 PULSE(0 {vdd} 10n 100p 100p 140n 2u)
Xbp gpre preset vdrv drive
* the drivers on their own supply, out of the cell's power
Vdrv vdrv 0 {vdd}
.subckt drive gen out vdd
N1p g2 gen vdd vdd pmos_rvt nfin=3 l=20n
N1n g2 gen 0 0 nmos_rvt nfin=3 l=20n
N2p out g2 vdd vdd pmos_rvt nfin=6 l=20n
N2n out g2 0 0 nmos_rvt nfin=6 l=20n
Cw1 g2 0 {cwire}
Cw2 out 0 {cwire}
.ends
Va0 ga0 0 PWL(0 {1*vdd} 210n {1*vdd} 210.02n {0*vdd})
Xab0 ga0 a0 vdrv drive
Va1 ga1 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {1*vdd})
Xab1 ga1 a1 vdrv drive
Va2 ga2 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {1*vdd})
Xab2 ga2 a2 vdrv drive
Va3 ga3 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {0*vdd})
Xab3 ga3 a3 vdrv drive
Va4 ga4 0 PWL(0 {1*vdd} 210n {1*vdd} 210.02n {0*vdd})
Xab4 ga4 a4 vdrv drive
Va5 ga5 0 PWL(0 {1*vdd} 210n {1*vdd} 210.02n {0*vdd})
Xab5 ga5 a5 vdrv drive
Va6 ga6 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {0*vdd})
Xab6 ga6 a6 vdrv drive
Va7 ga7 0 PWL(0 {1*vdd} 210n {1*vdd} 210.02n {0*vdd})
Xab7 ga7 a7 vdrv drive
Vb0 gb0 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {0*vdd})
Xbb0 gb0 b0 vdrv drive
Vb1 gb1 0 PWL(0 {1*vdd} 210n {1*vdd} 210.02n {1*vdd})
Xbb1 gb1 b1 vdrv drive
Vb2 gb2 0 PWL(0 {1*vdd} 210n {1*vdd} 210.02n {0*vdd})
Xbb2 gb2 b2 vdrv drive
Vb3 gb3 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {1*vdd})
Xbb3 gb3 b3 vdrv drive
Vb4 gb4 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {0*vdd})
Xbb4 gb4 b4 vdrv drive
Vb5 gb5 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {1*vdd})
Xbb5 gb5 b5 vdrv drive
Vb6 gb6 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {1*vdd})
Xbb6 gb6 b6 vdrv drive
Vb7 gb7 0 PWL(0 {0*vdd} 210n {0*vdd} 210.02n {1*vdd})
Xbb7 gb7 b7 vdrv drive
Xd1 vdd a0 a1 a2 a3 a4 a5 a6 a7 dac1 vdd 0 dac
Xd2 vdd b0 b1 b2 b3 b4 b5 b6 b7 dac2 vdd 0 dac
X1 vctl1 preset dac1 vdd 0 lf
X2 vctl2 preset dac2 vdd 0 lf
Xc1 0 vctl1 dac1 q1 vdd 0 cmp
Xc2 0 vctl2 dac2 q2 vdd 0 cmp
Cw1 dac1 0 {cwire}
Cw2 dac2 0 {cwire}
Cw3 vctl1 0 {cwire}
Cw4 vctl2 0 {cwire}
.ic v(vctl1)=0.2 v(x1.mid)=0.2 v(vctl2)=0.45 v(x2.mid)=0.45
.control
set noaskquit
tran 0.1n 1.3u 0 0.1n

* Settle to within 1 mV of each DAC, at vctl and at C1, the later of the two
meas tran d1 find v(dac1) at=149n
meas tran d2 find v(dac2) at=149n
let l1 = d1 - 1m
let l2 = d2 + 1m
meas tran tv1 when v(vctl1)=$&l1 rise=last
meas tran tm1 when v(x1.mid)=$&l1 rise=last
meas tran tv2 when v(vctl2)=$&l2 fall=last
meas tran tm2 when v(x2.mid)=$&l2 fall=last
let t_set1 = (max(tv1,tm1) - 10.05n)/1n
let t_set2 = (max(tv2,tm2) - 10.05n)/1n

* Step at release and drift over 1 us
meas tran va1 find v(vctl1) at=149n
meas tran vb1 find v(vctl1) at=200n
meas tran vc1 find v(vctl1) at=1250n
meas tran va2 find v(vctl2) at=149n
meas tran vb2 find v(vctl2) at=200n
meas tran vc2 find v(vctl2) at=1250n
let q_inj1 = (vb1 - va1)/1m
let q_inj2 = (vb2 - va2)/1m
let drift1 = (vc1 - vb1)/1m
let drift2 = (vc2 - vb2)/1m
echo "RESULT dac1_v = $&d1  dac2_v = $&d2"
echo "RESULT t_set1_ns = $&t_set1  t_set2_ns = $&t_set2"
echo "RESULT q_inj1_mv = $&q_inj1  q_inj2_mv = $&q_inj2"
echo "RESULT drift1_mv = $&drift1  drift2_mv = $&drift2"
.endc
.end
