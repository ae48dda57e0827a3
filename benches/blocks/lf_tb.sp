lf_tb: loop filter preset from the real DAC through its switches, release, hold 1 us
* X1: filter at 0.2 V, DAC at code 177 (about 0.45 V); preset high 10-150 ns; at 210 ns the DAC
*     moves to code 6 (about 0.15 V, 0.3 V across the open switches) and the filter holds 1 us.
* X2: the same from 0.45 V towards code 6, then the DAC at code 234 (about 0.55 V, 0.4 V across):
*     the other sign of leakage, the worst voltage across the switches.
* The codes and the preset come through INVx1 and INVx2-sized inverters. The generators drive the
* first gates directly, because 50 ohm onto a bare gate is a femtosecond pole that stalls the 0.1 ns steps.
* X3-X5: preset low, vctl held at vdd/2 and the DAC at codes 42, 120 and 198 (130 mV below vctl
*     at ss, level with it and 130 mV above it): the leak of the open switches with a constant vctl,
*     and X4's own supply (follower on).
* Figures: t_set1/t_set2 (ns from the preset edge to within 1 mV of the DAC, vctl and mid,
* the later of the two), q_inj1/2 (vctl step at release, mV), drift1/2 (vctl over 1 us, mV),
* across_above_mv/across_below_mv (vctl less the DAC at X3 and X5), leak_above_na/leak_zero_na/
* leak_below_na (current out of the cell into the held vctl at X3-X5, nA), p_open_uw (X4's supply).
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
* X3-X5: preset low, vctl held at vdd/2, the DAC at codes 42, 120 and 198
Xk30 0 c30 vdrv drive
Xk31 vdrv c31 vdrv drive
Xk32 0 c32 vdrv drive
Xk33 vdrv c33 vdrv drive
Xk34 0 c34 vdrv drive
Xk35 vdrv c35 vdrv drive
Xk36 0 c36 vdrv drive
Xk37 0 c37 vdrv drive
Xk40 0 c40 vdrv drive
Xk41 0 c41 vdrv drive
Xk42 0 c42 vdrv drive
Xk43 vdrv c43 vdrv drive
Xk44 vdrv c44 vdrv drive
Xk45 vdrv c45 vdrv drive
Xk46 vdrv c46 vdrv drive
Xk47 0 c47 vdrv drive
Xk50 0 c50 vdrv drive
Xk51 vdrv c51 vdrv drive
Xk52 vdrv c52 vdrv drive
Xk53 0 c53 vdrv drive
Xk54 0 c54 vdrv drive
Xk55 0 c55 vdrv drive
Xk56 vdrv c56 vdrv drive
Xk57 vdrv c57 vdrv drive
Xd3 vdd c30 c31 c32 c33 c34 c35 c36 c37 dac3 vdd 0 dac
Xd4 vdd c40 c41 c42 c43 c44 c45 c46 c47 dac4 vdd 0 dac
Xd5 vdd c50 c51 c52 c53 c54 c55 c56 c57 dac5 vdd 0 dac
Xbp3 0 preset3 vdrv drive
Vh3 vctl3 0 {0.5*vdd}
Vh4 vctl4 0 {0.5*vdd}
Vh5 vctl5 0 {0.5*vdd}
Vdd4 vdd4 0 {vdd}
X3 vctl3 preset3 dac3 vdd 0 lf
X4 vctl4 preset3 dac4 vdd4 0 lf
X5 vctl5 preset3 dac5 vdd 0 lf
Cw5 dac3 0 {cwire}
Cw6 dac4 0 {cwire}
Cw7 dac5 0 {cwire}
Cw1 dac1 0 {cwire}
Cw2 dac2 0 {cwire}
Cw3 vctl1 0 {cwire}
Cw4 vctl2 0 {cwire}
* Start each comparator's output latch in a state. From its balanced point the latch resolved in
* the transient with trap ringing, and the run stopped with a time step too small.
.ic v(vctl1)=0.2 v(x1.mid)=0.2 v(vctl2)=0.45 v(x2.mid)=0.45 v(q1)=0 v(xc1.qb)={vdd} v(q2)=0 v(xc2.qb)={vdd}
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

* Leak of the open switches at X3-X5 and X4's supply, late in the run
* Take out the rshunt current of the filter's two nodes.
meas tran ih3 avg i(Vh3) from=1.2u to=1.3u
meas tran ih4 avg i(Vh4) from=1.2u to=1.3u
meas tran ih5 avg i(Vh5) from=1.2u to=1.3u
meas tran id4 avg i(Vdd4) from=1.2u to=1.3u
meas tran dv3 avg v(dac3) from=1.2u to=1.3u
meas tran dv5 avg v(dac5) from=1.2u to=1.3u
let vh = 0.5*@vdd[dc]
let across3 = (vh - dv3)/1m
let across5 = (vh - dv5)/1m
let leak_above = (ih3 + 2*vh/1e12)/1n
let leak_zero = (ih4 + 2*vh/1e12)/1n
let leak_below = (ih5 + 2*vh/1e12)/1n
let p_open = -id4*@vdd4[dc]/1u
echo "RESULT across_above_mv = $&across3  across_below_mv = $&across5"
echo "RESULT leak_above_na = $&leak_above  leak_zero_na = $&leak_zero  leak_below_na = $&leak_below  p_open_uw = $&p_open"
.endc
.end
