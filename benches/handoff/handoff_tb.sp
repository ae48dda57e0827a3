* handoff_tb: divider 15..18 at the ring's top frequency, ratio from the kit-cell MASH on clk_div
.options method=trap rshunt=1e10 klu
* rshunt: the TSPC nodes float at DC (clocked devices off); 1e10 ohm adds 70 pA, far below leakage
* klu: the MASH's 3500 devices make each step about 16 % cheaper than with the sparse solver
* handoff.inc is written into the run folder by benches/handoff/run.tcl. It holds the MASH with
* its frac word, the clk_div load of spice/papyx_core.sp, the probe dividers, the saved nodes
* and the run's length.
.include handoff.inc

Vdd vdd 0 {vdd}
Vss vss 0 0

* input: the ring's top frequency (ringtop_tb: 7.59 GHz at ss, 9.38 at tt, 10.76 at ff)
.param fin={vdd < 0.68 ? 7.6e9 : vdd > 0.72 ? 10.8e9 : 9.4e9}
Vgen gen 0 PULSE(0 {vdd} 0.2n 15p 15p {0.5/fin-15p} {1/fin})

* one divider as in mmd_tb: a 50 ohm generator through a copy of the ring's tap buffer (8 then 32
* lvt fins), the clock output buffer into the ADC's 20 fF, the real PFD on out and the clock tree
* on clk_div
.subckt channel gen rst pen m0 m1 out clk_div vdd vss
Rgen gen g1 50
Ntp1 t1 g1 vdd vdd pmos_lvt nfin=8 l=20n
Ntn1 t1 g1 vss vss nmos_lvt nfin=8 l=20n
Ntp2 p2 t1 vdd vdd pmos_lvt nfin=32 l=20n
Ntn2 p2 t1 vss vss nmos_lvt nfin=32 l=20n
Cwt t1 vss {cwire}
Cw2 p2 vss {cwire}
Xobuf vdd p2 clk_out vdd vss obuf
Cadc clk_out vss 20f
Xdut p2 rst m0 m1 out clk_div vdd vss mmd
Xpfd pen out vss up upb dn dnb vdd vss pfd
Cwo out vss {cwire}
Cclk clk_div vss {clock_load}
Cwc clk_div vss {cwire}
Cwm0 m0 vss {cwire}
Cwm1 m1 vss {cwire}
.ends channel

* the divider that clocks the MASH
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
* the PFD is enabled after the operating point (its reset loop has no DC state of its own)
Vpen pen 0 PWL(0 0 0.2n 0 0.25n {vdd})
Xmain gen rst pen m0 m1 out clk_div vdd vss channel

* MASH reset released on a falling edge of clk_div, half a division away from its clocks.
* The request ends two divisions after the divider's reset at ss.
.param t_request=5.5n
Vreq req 0 pwl(0 {vdd} {t_request} {vdd} {t_request+20p} 0)
Xsync clk_div req rst_n vdd vss dfflqnx1_asap7_75t_r
Cwr rst_n vss {cwire}

* run length, for the control section
Vspan par_span 0 {span_periods}
Vtreq par_treq 0 {t_request}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let vd = @vdd[dc]
let fgen = 9.4e9
if vd > 0.72
  let fgen = 10.8e9
end
if vd < 0.68
  let fgen = 7.6e9
end
let tstop = @vtreq[dc] + @vspan[dc]/fgen
tran 1p $&tstop 0 1p uic
wrdata handoff.txt all
rusage all
echo "RESULT vdd $&vd"
.endc
.end
