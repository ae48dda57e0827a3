* papyx behavioural core
* The model is ideal where it says so: sources, switches and gates stand in for the cells, with
* the delays, levels and currents measured on the cells' own benches at the same corner. It needs
* the subcircuit papyx_tables (the band table and the pump's mismatch over vctl) and the divider's
* state table mmd_state.txt in the run folder, both written by scripts/loopdeck.tcl.
* The track word t0..t12 is taken and ignored: the loop runs hold it at the calibration word,
* at which the band table is measured.
.subckt papyx_core_beh lo clk_out clk_div lo4 cmpq vctl ifd
+ en_bias en_vco en_hm en_cp en_obuf en_dac en_lo4 preset rst_div cmpclk
+ b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 i5 d0 d1 d2 d3 d4 d5 d6 d7 m0 m1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vdd vss
+ params: vdd_v=0.7 r1=2.8k c1=38p c2=1.52p icp_per_code=1.05u
+ fpost=195e6 tlim=10p div_delay=50p dac_zero=0.1402 dac_lsb=1.755m rdac=150
+ bias_startup=12.7n ring_startup=2n ph0=0 fnom=6.22e9 lofeed=0 flo=1.46e9 cmp_offset=0 tdig=1p
+ track_wake=0 track_tau=1u track_on=0

* inputs to digital
.model bin adc_bridge(in_low={vdd_v/2} in_high={vdd_v/2} rise_delay={tdig} fall_delay={tdig})
.model bout dac_bridge(out_low=0 out_high={vdd_v} out_undef={vdd_v/2} t_rise=10p t_fall=10p)
.model bunit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
ain [en_bias en_vco en_hm en_cp en_obuf en_dac en_lo4 rst_div cmpclk lo]
+ [ebias evco ehm ecp eobuf edac elo4 rdiv ccmp dlo] bin

* bias start-up and ring start-up as delays on their enables
abias ebias bias_ok bias_dly
.model bias_dly d_buffer(rise_delay={bias_startup} fall_delay={tdig})
aring evco ring_ok ring_dly
.model ring_dly d_buffer(rise_delay={ring_startup} fall_delay={tdig})
aana [bias_ok ring_ok eobuf edac] [bias_a ring_a obuf_a dac_a] bunit

* ring: band table, the low-pass taking back the kick of its start on the track node (GHz), which
* the band table holds because the tuning reads a ring just woken, then the phase integrator
xtab b0 b1 b2 b3 b4 vctl fghz mism vss papyx_tables
Bftrk ftrk vss V = v(fghz) - track_wake*(1 - exp(-max(time - track_on, 0)/track_tau))
Eron ron vss ring_a vss {vdd_v}
Nvco ron ftrk p0 p1 p2 vdd vss vco_m
.model vco_m vco_beh ph0={ph0} fnom={fnom} a=3

* output buffer into the clock load
Bobuf clk_out vss V = v(p2, vss)*v(obuf_a)

* sampled mixer: difference of two taps, tracked while the LO is high, then three real poles
* placed for the measured image level, then a slicer holding the rest of the measured delay
Vcm cm vss {vdd_v/2}
Ed hin cm p0 p1 0.5
* The track switch is a smooth conductance (100 ohm on) rather than a switch model, to avoid
* rejected time steps at every LO edge.
Bsh hin hold I = 0.005*(1 + tanh(40*(v(lo, vss) - {vdd_v/2})))*v(hin, hold)
Ch hold cm 50f
Eb1 b1n cm hold cm 1
Rp1 b1n a1 10k
Cp1 a1 cm {1/(6.283185307*10k*fpost)}
Eb2 b2n cm a1 cm 1
Rp2 b2n a2 10k
Cp2 a2 cm {1/(6.283185307*10k*fpost)}
Eb3 b3n cm a2 cm 1
Rp3 b3n a3 10k
Cp3 a3 cm {1/(6.283185307*10k*fpost)}

* LO feedthrough at the limiter input, at its measured level against the IF
Bfeed ifa cm V = v(a3, cm) + lofeed*sin(6.283185307*flo*time)
aif [ifa] [ifraw] bin
alim ifraw ifgo lim_dly
.model lim_dly d_buffer(rise_delay={tlim} fall_delay={tlim})
aifen [ifgo ehm] ifdd and_z
.model and_z d_and(rise_delay={tdig} fall_delay={tdig})
aifo [ifdd] [ifd] bout

* divider 15..18: the state table counts ring edges and takes the ratio at its capture point
atap [p2] [dvco] bin
amash [m1 m0] [m1d m0d] bin
ammd [m1d m0d] dvco rdiv [divd] mmd_m
.model mmd_m d_state(clk_delay={div_delay} reset_delay={div_delay} state_file="mmd_state.txt" reset_state=8)
adivo [divd] [clk_div] bout

* PFD: ref the divider, fb the limiter, UP when the divider leads; held in reset while disabled
aone one pull1
.model pull1 d_pullup(load=0)
azero nset pull0
.model pull0 d_pulldown(load=0)
aup one divd nset rst up upb dff_m
adn one ifdd nset rst dn dnb dff_m
aboth [up dn] both and_m
.model and_m d_and(rise_delay=50p fall_delay=10p)
aoff ecp cpoff inv_m
.model inv_m d_inverter(rise_delay={tdig} fall_delay={tdig})
arst [both cpoff] rst or_m
.model or_m d_or(rise_delay={tdig} fall_delay={tdig})
.model dff_m d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)

* pump: code times the unit current, UP and DN split by the measured mismatch, off until bias
acp [up dn] [upa dna] bunit
Bcode code vss V = (v(i0)>{vdd_v/2}) + 2*(v(i1)>{vdd_v/2}) + 4*(v(i2)>{vdd_v/2})
+ + 8*(v(i3)>{vdd_v/2}) + 16*(v(i4)>{vdd_v/2}) + 32*(v(i5)>{vdd_v/2})
Bcp vss vctl I = v(bias_a)*v(code)*{icp_per_code}
+ * ((1 + v(mism)/2)*v(upa) - (1 - v(mism)/2)*v(dna))

* loop filter and its preset switches from the DAC
Nlf vctl mid vss lf_m
.model lf_m lf_beh R1={r1} C1={c1} C2={c2}
Bword word vss V = (v(d0)>{vdd_v/2}) + 2*(v(d1)>{vdd_v/2}) + 4*(v(d2)>{vdd_v/2})
+ + 8*(v(d3)>{vdd_v/2}) + 16*(v(d4)>{vdd_v/2}) + 32*(v(d5)>{vdd_v/2})
+ + 64*(v(d6)>{vdd_v/2}) + 128*(v(d7)>{vdd_v/2})
Bdac dacv vss V = v(dac_a)*({dac_zero} + {dac_lsb}*v(word))
Rdac dacv dacout {rdac}
Cdac dacout vss 20f
Spv dacout vctl preset vss sw_pre
Spm dacout mid preset vss sw_pre
.model sw_pre sw vt={vdd_v/2} vh=0 ron=10 roff=1e15

* comparator: vctl against the DAC, taken on cmpclk
Bcmp cmpd vss V = v(vctl) - v(dacout) - {cmp_offset}
.model bcmpm adc_bridge(in_low=0 in_high=0 rise_delay={tdig} fall_delay={tdig})
acmpi [cmpd] [cmpdd] bcmpm
acmp cmpdd ccmp nset nset cq cqb dff_m
acmpo [cq] [cmpq] bout

* LO/4 for the logic
adiv4 dlo lo4d div4
.model div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay={tdig} fall_delay={tdig})
alo4 [lo4d elo4] lo4g and_z
alo4o [lo4g] [lo4] bout
.ends papyx_core_beh
