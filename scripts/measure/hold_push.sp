papyx track hold: the ring's frequency against its held track node
.include @HEADER@
.include @NETLIST@
.include vco_held.spice
.include @TAPLOADS@
* Two copies of the ring in the locked band with the held node driven at @VLOW@ and @VHIGH@ V,
* each with the passive equivalents of its tap loads, the track input held at the DAC's level.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 @VCTL@
Vlow heldlow 0 @VLOW@
Vhigh heldhigh 0 @VHIGH@
@BAND@
@TRACKHELD@
Xlow en vctl track b0 b1 b2 b3 b4 lp0 lp1 lp2 vdd 0 heldlow vco_held
Xhigh en vctl track b0 b1 b2 b3 b4 hp0 hp1 hp2 vdd 0 heldhigh vco_held
@LOADS@
.options method=trap
.save v(lp2) v(hp2)
.control
set wr_singlescale
tran 1p @TSTOP@ 0 1p uic
wrdata slope_wave.txt v(lp2) v(hp2)
.endc
.end
