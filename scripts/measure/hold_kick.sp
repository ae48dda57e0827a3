papyx track hold: the ring's start kicks its track node
.include @HEADER@
.include @NETLIST@
.include @TAPLOADS@
* The ring in the locked band wakes at 100 ps with its track node at the DAC's level, as standby
* leaves it; the ring's start couples into that node through the footer's gate, and the low-pass
* takes microseconds to restore it.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 @VCTL@
@BAND@
@TRACKHELD@
Xh en vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd 0 vco
Xl p0 p1 p2 0 tap_loads
.options method=trap
.control
tran 1p @TSTOP@ 0 1p uic
meas tran held_v avg v(xh.@NET@) from=@TFROM@ to=@TSTOP@
echo "FIG held_v = $&held_v"
.endc
.end
