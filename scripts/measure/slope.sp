papyx ring slope at the lock
.include @HEADER@
.include @NETLIST@
.include @TAPLOADS@
* Two copies of the vco cell in the locked band, at vctl @VLOW@ and @VHIGH@ V, each with the
* passive equivalents of its tap loads. The track input is held at the track DAC's operating
* point: from zero the DAC takes several ns to settle, and the rings would still be drifting.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vlow vlow 0 @VLOW@
Vhigh vhigh 0 @VHIGH@
@BAND@
@TRACKHELD@
Xlow en vlow track b0 b1 b2 b3 b4 lp0 lp1 lp2 vdd 0 vco
Xhigh en vhigh track b0 b1 b2 b3 b4 hp0 hp1 hp2 vdd 0 vco
@LOADS@
.options method=trap
.save v(lp2) v(hp2) i(vdd)
.control
set wr_singlescale
tran 1p @TSTOP@ 0 1p uic
wrdata slope_wave.txt v(lp2) v(hp2)
meas tran supply avg i(vdd) from=@TSETTLE@ to=@TSTOP@
let ring = -supply/2
echo "FIG ring_supply_a = $&ring"
.endc
.end
