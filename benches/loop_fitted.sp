* papyx core with a fitted ring and dividers
* The ring, the divider and the LO divider are models fitted to their own benches at the corner
* (the band table in papyx_tables, the divider's state table mmd_state.txt in the run folder and
* its measured delay); every other cell is the transistor cell of spice/papyx_core.sp, with the
* same wire loads. The settling run at a corner uses it where the whole transistor deck would
* take too long; the models are ideal sources and gates and are labelled so in every figure.
.subckt papyx_core_fitted lo clk_out clk_div lo4 cmpq vctl ifd
+ en_bias en_vco en_hm en_cp en_obuf en_dac en_lo4 preset rst_div cmpclk
+ b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 i5 d0 d1 d2 d3 d4 d5 d6 d7 m0 m1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vdd vss
+ params: vdd_v=0.7 div_delay=50p ph0=0 tdig=1p

* transistor cells
xbias  en_bias nbias pbias vdd vss vbias
xobuf  en_obuf p2 clk_out vdd vss obuf
xhm    en_hm lo p0 p1 ifa vdd vss hm
xlim   en_hm ifa ifd vdd vss lim
xpfd   en_cp div_ref ifd up upb dn dnb vdd vss pfd
xcp    en_cp up upb dn dnb nbias i0 i1 i2 i3 i4 i5 vctl vdd vss cp
xlf    vctl preset dacout vdd vss lf
xdac   en_dac d0 d1 d2 d3 d4 d5 d6 d7 dacout vdd vss dac
xcmp   cmpclk vctl dacout cmpq vdd vss cmp

* ring from the band table
xtab b0 b1 b2 b3 b4 vctl fghz mism vss papyx_tables
Nvco en_vco fghz p0 p1 p2 vdd vss vco_fit
.model vco_fit vco_beh ph0={ph0} a=3

* divider 15..18 from its state table
.model bin adc_bridge(in_low={vdd_v/2} in_high={vdd_v/2} rise_delay={tdig} fall_delay={tdig})
.model bout dac_bridge(out_low=0 out_high={vdd_v} out_undef={vdd_v/2} t_rise=20p t_fall=20p)
ain [p2 rst_div m1 m0 lo en_lo4] [dvco rdiv m1d m0d dlo elo4] bin
ammd [m1d m0d] dvco rdiv [divd] mmd_m
.model mmd_m d_state(clk_delay={div_delay} reset_delay={div_delay} state_file="mmd_state.txt" reset_state=8)

* LO/4 for the logic
adiv4 dlo lo4d div4
.model div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={tdig} fall_delay={tdig})
alo4 [lo4d elo4] lo4g and_m
.model and_m d_and(rise_delay={tdig} fall_delay={tdig})
aout [divd divd lo4g] [div_ref clk_div lo4] bout

* wire loads as in papyx_core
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
Cclk clk_div vss {7.8f*cspread}
Cw14 lo4 vss {cwire}
Cw15 cmpq vss {cwire}
Cw16 vctl vss {cwire}
Cw17 ifd vss {cwire}
Cw18 div_ref vss {cwire}
.ends papyx_core_fitted
