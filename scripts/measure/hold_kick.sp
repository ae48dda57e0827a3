papyx track hold: the ring's start kicks its track node
.include @HEADER@
.include @NETLIST@
.include @TAPLOADS@
* The ring in the locked band sits in standby from a start at zero until its nodes have settled,
* then wakes at @TWAKE@ s; the kick is the track node's level after the ring has started less its
* level just before the wake, because the start from zero moves that node as well. The ring's
* start couples into the node through the footer's gate, and the low-pass takes microseconds to
* restore it.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 @TWAKE@ 0 @TWAKEUP@ {vdd})
Vctl vctl 0 @VCTL@
@BAND@
@TRACKHELD@
Xh en vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd 0 vco
Xl p0 p1 p2 0 tap_loads
.options method=trap
.control
tran 1p @TSTOP@ 0 1p uic
meas tran before_v avg v(xh.@NET@) from=@TBEFORE0@ to=@TBEFORE1@
meas tran after_v avg v(xh.@NET@) from=@TFROM@ to=@TSTOP@
let kick = after_v - before_v
echo "FIG kick_v = $&kick"
.endc
.end
