* mmd_tb: divider 15..18 at the ring's top frequency, ratio from kit flip-flops on the logic clock
.options method=trap rshunt=1e10
* rshunt: the TSPC nodes float at DC (clocked devices off); 1e10 ohm adds 70 pA, far below leakage
.include ../../../blocks/kitcells.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* input: the ring's top frequency (ringtop_tb: 7.59 GHz at ss, 9.38 at tt, 10.76 at ff), from a
* 50 ohm generator through a copy of the ring's tap buffer (8 then 32 lvt fins)
.param fin={vdd < 0.68 ? 7.6e9 : vdd > 0.72 ? 10.8e9 : 9.4e9}
Vgen gen 0 PULSE(0 {vdd} 0.2n 15p 15p {0.5/fin-15p} {1/fin})
Rgen gen g1 50
Ntp1 t1 g1 vdd vdd pmos_lvt nfin=8 l=20n
Ntn1 t1 g1 vss vss nmos_lvt nfin=8 l=20n
Ntp2 p2 t1 vdd vdd pmos_lvt nfin=32 l=20n
Ntn2 p2 t1 vss vss nmos_lvt nfin=32 l=20n
Cwt t1 vss {cwire}
Cw2 p2 vss {cwire}

* clock output buffer on p2 into the ADC's 20 fF
Xobuf vdd p2 clk_out vdd vss obuf
Cadc clk_out vss 20f

* divider: out to the real PFD, clk_div into 40 fF, about five times the routed clock tree's load
* (spice/papyx_core.sp), so the edge is shown with margin
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Xdut p2 rst m0 m1 out clk_div vdd vss mmd
* the PFD is enabled after the operating point (its reset loop has no DC state of its own)
Vpen pen 0 PWL(0 0 0.2n 0 0.25n {vdd})
Xpfd pen out vss up upb dn dnb vdd vss pfd
Cwo out vss {cwire}
Cclk clk_div vss 40f
Cwc clk_div vss {cwire}

* ratio pattern from kit flip-flops on clk_div: a 4-bit ripple count c0..c3, then
* m0 = c1 and m1 = c2 xor (c0 and c3) registered on clk_div, which visits all 16 transitions
Xc0 clk_div c0 c0 vdd vss dffhqnx1_asap7_75t_r
Xc1 c0 c1 c1 vdd vss dffhqnx1_asap7_75t_r
Xc2 c1 c2 c2 vdd vss dffhqnx1_asap7_75t_r
Xc3 c2 c3 c3 vdd vss dffhqnx1_asap7_75t_r
Xand c0 c3 vdd vss c03 and2x2_asap7_75t_r
Xxor c2 c03 vdd vss n1 xor2xp5_asap7_75t_r
Xr0 clk_div c1 m0 vdd vss dffhqnx1_asap7_75t_r
Xr1 clk_div n1 m1 vdd vss dffhqnx1_asap7_75t_r
Cwm0 m0 vss {cwire}
Cwm1 m1 vss {cwire}

.control
set noaskquit
let vd = @vdd[dc]
let vh = vd/2
* Run 680 input periods after reset, time for 38 divisions
let fgen = 9.4e9
if vd > 0.72
  let fgen = 10.8e9
end
if vd < 0.68
  let fgen = 7.6e9
end
let tstop = 2.5n + 680/fgen
tran 1p $&tstop 0 1p uic

* Measure the input over 100 periods
meas tran tp100 trig v(p2) val=$&vh rise=20 targ v(p2) val=$&vh rise=120
let tper = tp100/100

* Compare every executed ratio with the bits seen at its start
let nbad = 0
let nchk = 0
let n15 = 0
let n16 = 0
let n17 = 0
let n18 = 0
let late = 0
let k = 4
while k < 38
  let k1 = k + 1
  meas tran ta when v(out)=$&vh rise=$&k
  meas tran tb when v(out)=$&vh rise=$&k1
  let ts = ta - 50p
  meas tran m0s find v(m0) at=$&ts
  meas tran m1s find v(m1) at=$&ts
  let ratio = floor((tb - ta)/tper + 0.5)
  let want = 15 + (m0s gt vh) + 2*(m1s gt vh)
  if ratio = 15
    let n15 = n15 + 1
  end
  if ratio = 16
    let n16 = n16 + 1
  end
  if ratio = 17
    let n17 = n17 + 1
  end
  if ratio = 18
    let n18 = n18 + 1
  end
  if ratio ne want
    let nbad = nbad + 1
    echo "mismatch at out edge $&k: executed $&ratio programmed $&want"
  end
  let nchk = nchk + 1
  let k = k + 1
end

* Time the logic clock and the ratio bits after each out edge
meas tran t_out when v(out)=$&vh rise=20
meas tran t_clk when v(clk_div)=$&vh rise=1 from=$&t_out
let v20 = 0.2*vd
let v80 = 0.8*vd
meas tran tr_clk trig v(clk_div) val=$&v20 rise=20 targ v(clk_div) val=$&v80 rise=20
meas tran tf_clk trig v(clk_div) val=$&v80 fall=20 targ v(clk_div) val=$&v20 fall=20
let tlast = 0
let k = 20
while k < 36
  meas tran to when v(out)=$&vh rise=$&k
  meas tran tm0 when v(m0)=$&vh cross=1 from=$&to
  meas tran tm1 when v(m1)=$&vh cross=1 from=$&to
  let d0 = tm0 - to
  let d1 = tm1 - to
  if d0 < 9*tper
    if d0 > tlast
      let tlast = d0
    end
  end
  if d1 < 9*tper
    if d1 > tlast
      let tlast = d1
    end
  end
  let k = k + 1
end

* Fail when the run ended before the last division
let t38 = -1
meas tran t38 when v(out)=$&vh rise=38
if t38 < 0
  echo "error: fewer than 38 divider edges in the run"
  let nbad = 99
end
if nchk < 34
  echo "error: only $&nchk ratios checked"
  let nbad = 99
end
let fin = 1/tper/1e9
let clk_delay = t_clk - t_out
let margin_periods = 9 - tlast/tper
echo "RESULT fin_ghz $&fin"
echo "RESULT ratios_checked $&nchk"
echo "RESULT ratio_counts 15:$&n15 16:$&n16 17:$&n17 18:$&n18"
echo "RESULT wrong_ratios $&nbad"
echo "RESULT clk_div_delay_ps $&clk_delay"
echo "RESULT clk_div_rise_ps $&tr_clk"
echo "RESULT clk_div_fall_ps $&tf_clk"
echo "RESULT ratio_settled_after_out_ps $&tlast"
echo "RESULT capture_margin_periods $&margin_periods"
.endc
.end
