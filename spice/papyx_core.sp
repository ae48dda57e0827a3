* papyx_core: the analog core of papyx, every leaf cell connected (the loop above the cells).
* The logic (papyx_ctrl) reaches it through individual bit ports.
*
*   lo ─► hm (S/H of p0−p1 at f_LO, postfilter) ─► lim ─► ifd ─► pfd.fb ─┐
*   vco ─┬─► p2 ─► mmd ÷(15..18) ─► div_ref ─────────────────► pfd.ref ─┤
*        │                        └─► clk_div (buffered, the logic's clock)
*        └─► p2 ─► obuf ─► clk_out (20 fF)                               ▼
*   vctl ◄── lf (R1–C1 ∥ C2, preset from dac) ◄── cp (nbias from vbias) ◄── up/dn
*   cmp: vctl against the dac, for the preset word's capture; lodiv: the logic's LO/4 clock
*   trk: the track word to the ring's second input (a mirror into its footer); it stays on through
*   standby, so the ring's isolated track node sees its own level across its switch and cannot droop
*
* Ports: LO in, clock out, divider clock and LO/4 to the logic, the comparator's decision;
* enables; band, pump code, preset word, divider ratio and track word bits from the logic;
* vctl and ifd brought out for the benches; supplies last.
.subckt papyx_core lo clk_out clk_div lo4 cmpq vctl ifd
+ en_bias en_vco en_hm en_cp en_obuf en_dac en_lo4 preset rst_div cmpclk
+ b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 i5 d0 d1 d2 d3 d4 d5 d6 d7 m0 m1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vdd vss
xbias  en_bias nbias pbias vdd vss vbias
xtrk   vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 track vdd vss trk
xvco   en_vco vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd vss vco
xobuf  en_obuf p2 clk_out vdd vss obuf
xmmd   p2 rst_div m0 m1 div_ref clk_div vdd vss mmd
xhm    en_hm lo p0 p1 ifa vdd vss hm
xlim   en_hm ifa ifd vdd vss lim
xpfd   en_cp div_ref ifd up upb dn dnb vdd vss pfd
xcp    en_cp up upb dn dnb nbias i0 i1 i2 i3 i4 i5 vctl vdd vss cp
xlf    vctl preset dacout vdd vss lf
xdac   en_dac d0 d1 d2 d3 d4 d5 d6 d7 dacout vdd vss dac
xcmp   cmpclk vctl dacout cmpq vdd vss cmp
xlodiv en_lo4 lo lo4 vdd vss lodiv
* the wire load on each net of this level (the 20 fF clock load is the ADC's: benches add it)
Cw1 nbias vss {cwire}
Cw2 pbias vss {cwire}
Cw3 p0 vss {cwire}
Cw4 p1 vss {cwire}
Cw5 p2 vss {cwire}
Cw6 ifa vss {cwire}
Cw7 up vss {cwire}
Cw8 upb vss {cwire}
Cw9 dn vss {cwire}
Cw10 dnb vss {cwire}
Cw11 dacout vss {cwire}
Cw12 clk_out vss {cwire}
Cw13 clk_div vss {cwire}
* the logic's clock tree on clk_div: its routed root net, wire and the tree's first buffers
* (bench flow, clk_div_load_ff 7.76 fF at the slow Liberty, CI run of 0f3a001)
Cclk clk_div vss {7.8f*cspread}
Cw14 lo4 vss {cwire}
Cw15 cmpq vss {cwire}
Cw16 vctl vss {cwire}
Cw17 ifd vss {cwire}
Cw18 div_ref vss {cwire}
Cw19 track vss {cwire}
.ends papyx_core
