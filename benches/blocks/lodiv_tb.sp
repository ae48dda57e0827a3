* lodiv_tb: LO divider by 4, period against 4/f_LO while enabled, held high while disabled, power
* LO: 1.46 GHz at tt, 1.60 GHz (top of the LO range) at ss and ff, from a 50 ohm generator with
* 20 ps edges through INVx1 and INVx2-sized inverters.
* en rises at 1 ns, falls after 48 output periods; the LO keeps running while disabled.
.param flo={vdd < 0.68 || vdd > 0.72 ? 1.6e9 : 1.46e9}
.param tlo={1/flo}
.param tdis={1n + 48*4*tlo}
.param tstop={tdis + 16*tlo}
.options method=trap rshunt=1e10
* rshunt: the TSPC nodes float at DC (clocked devices off); 1e10 ohm adds 70 pA, far below leakage

Vdd vdd 0 {vdd}
Vlo glo 0 PULSE(0 {vdd} 0.5n 20p 20p {tlo/2-20p} {tlo})
Xglo glo lo vdrv drive
* the drivers on their own supply, out of the cell's power
Vdrv vdrv 0 {vdd}
.subckt drive gen out vdd
Rgen gen g1 50
N1p g2 g1 vdd vdd pmos_rvt nfin=3 l=20n
N1n g2 g1 0 0 nmos_rvt nfin=3 l=20n
N2p out g2 vdd vdd pmos_rvt nfin=6 l=20n
N2n out g2 0 0 nmos_rvt nfin=6 l=20n
Cw1 g2 0 {cwire}
Cw2 out 0 {cwire}
.ends
Ven en 0 PWL(0 0 1n 0 1.02n {vdd} {tdis} {vdd} {tdis+20p} 0)
Xdut en lo lo4 vdd 0 lodiv
* lo4 load: the logic's clock-tree input and wire
Clo4 lo4 0 3f

.tran 1p {tstop} 0 2p

.control
set noaskquit
run
meas tran vdd_v avg v(vdd)
let vh = vdd_v/2
meas tran tlo10 trig v(lo) val=$&vh rise=2 targ v(lo) val=$&vh rise=12
meas tran t40 trig v(lo4) val=$&vh rise=4 targ v(lo4) val=$&vh rise=44
let ratio = t40/40/(tlo10/10)
meas tran tdis when v(en)=$&vh fall=1
let ta = tdis + 2.5n
meas tran lo4_min_dis min v(lo4) from=$&ta
meas tran t4 when v(lo4)=$&vh rise=4
meas tran t44 when v(lo4)=$&vh rise=44
meas tran ivdd avg i(Vdd) from=$&t4 to=$&t44
meas tran ivdd_dis avg i(Vdd) from=$&ta
let p_on = -ivdd*vdd_v
let p_off = -ivdd_dis*vdd_v
let held = lo4_min_dis gt 0.9*vdd_v
let flo_meas = 10/tlo10
echo "RESULT flo_hz $&flo_meas"
echo "RESULT division_ratio $&ratio"
echo "RESULT lo4_held_high_when_disabled $&held"
echo "RESULT lo4_min_v_when_disabled $&lo4_min_dis"
echo "RESULT p_lodiv_w $&p_on"
echo "RESULT p_lodiv_disabled_w $&p_off"
.endc
.end
