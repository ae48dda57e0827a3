* ringtop_tb: the ring's top frequency (band 31, vctl 0.5 V) with the loads of the oscillator bench
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 0.5
* track DAC at the mid word 2048, on from the start
Xtrk vdd 0 0 0 0 0 0 0 0 0 0 0 0 vdd track vdd vss trk
Xvco en vctl track vdd vdd vdd vdd vdd p0 p1 p2 vdd vss vco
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
* p2: obuf input inverter, 12 + 16 rvt fins: about 2.5 fF of gate
Cobuf p2 vss 2.5f
.options method=trap
.control
let vh = @vdd[dc]/2
* Start timing after 12 ns, when the track DAC has settled from zero.
tran 1p 15.5n 0 1p uic
let tper = -1
meas tran tper trig v(p2) val=$&vh rise=3 td=12n targ v(p2) val=$&vh rise=23 td=12n
if tper < 0
  echo "error: the ring is not running"
end
let f = 20/tper/1e9
echo "RESULT f_top_ghz $&f"
.endc
.end
