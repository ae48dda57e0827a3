papyx mixer, limiter, divider and PFD driven by the ring at the locked band
.include @HEADER@
.include @NETLIST@
* The ring runs at its locked band and vctl, its track input held at the track DAC's level; its
* taps drive the mixer and the divider as in the core. The LO reaches the mixer through two inverters of 2 and 4 fins a side behind 50 ohm. At
* @TSTEP@ s vctl rises by @DV@ V, a step of about 100 MHz in the ring's frequency, whose extra phase
* lag at the limiter gives the group delay of hm and lim (its mean over that span of the IF).
* The output buffer is its 2.5 fF input, clk_div carries the routed clock tree (as in the core), the
* PFD's outputs 1 fF each for the pump's switch gates, and the LO divider its input's 1 fF: the
* pump and the LO divider would double the run.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vring ren 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 pwl(0 @VCTL@ @TSTEP@ @VCTL@ {@TSTEP@+20p} @VCTL2@)
@BAND@
@TRACKHELD@
Xvco ren vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd 0 vco
Vlo los 0 pulse(0 {vdd} 0 30p 30p {0.5/@FLO@-30p} {1/@FLO@})
Rlo los loa 50
Nl1p lob loa vdd vdd pmos_rvt nfin=2 l=20n
Nl1n lob loa 0 0 nmos_rvt nfin=2 l=20n
Nl2p lo lob vdd vdd pmos_rvt nfin=4 l=20n
Nl2n lo lob 0 0 nmos_rvt nfin=4 l=20n
Xhm en lo p0 p1 ifa vdd 0 hm
Xlim en ifa ifd vdd 0 lim
Clodiv lo 0 1f
Vrst rst 0 0
Xmmd p2 rst vdd 0 div clk_div vdd 0 mmd
Cclk clk_div 0 {7.8f*cspread}
Cobuf p2 0 2.5f
Xpfd en div ifd up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Cw1 p0 0 {cwire}
Cw2 p1 0 {cwire}
Cw3 p2 0 {cwire}
Cw4 ifa 0 {cwire}
Cw5 ifd 0 {cwire}
Cw6 div 0 {cwire}
Cw7 up 0 {cwire}
Cw8 dn 0 {cwire}
Cw9 lo 0 {cwire}
* The ring has no usable operating point, so the run starts from zero (uic); the mixer and the
* limiter settle by themselves within about 10 ns. The mixer's gain select (xhm.lg) is kept last
* in the waveform for the noise deck.
.options method=trap rshunt=1e10
.save v(p2) v(ifd) v(xlim.a) v(div) v(up) v(dn) v(xhm.hp) v(xhm.hn) v(xhm.lg)
.control
set wr_singlescale
tran 3p @TSTOP@ 0 3p uic
wrdata frontend_wave.txt v(p2) v(ifd) v(xlim.a) v(div) v(up) v(dn) v(xhm.hp) v(xhm.hn) v(xhm.lg)
.endc
.end
