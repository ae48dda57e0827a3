papyx ring sensitivity: charge kicks into one ring against an unkicked twin
.include @HEADER@
.include @NETLIST@
.include vco_nodes.spice
.include @TAPLOADS@
* Rings A and B are the vco cell with its inner nodes n0, n1, n2 brought out, each with the
* passive equivalents of its tap loads. Both run identically until a kick of @QKICK@ C into A's n1;
* the shift of A's edges against B's after each kick gives the ring's sensitivity at that phase.
* At @TPUSH@ s the supply of both rings rises by @VPUSH@ V for the supply pushing.
Vdd vdd 0 pwl(0 {vdd} @TPUSH@ {vdd} {@TPUSH@+20p} {vdd+@VPUSH@})
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 @VCTL@
@BAND@
@TRACK@
Xa en vctl track b0 b1 b2 b3 b4 ap0 ap1 ap2 vdd 0 an0 an1 an2 vco_nodes
Xb en vctl track b0 b1 b2 b3 b4 bp0 bp1 bp2 vdd 0 bn0 bn1 bn2 vco_nodes
@LOADS@
Ikick 0 an1 pwl(@KICKS@)
.options method=trap
.save v(an1) v(bn1) v(bn0) v(bn2) v(vdd)
.control
set wr_singlescale
tran 1p @TSTOP@ 0 1p uic
wrdata isf_wave.txt v(an1) v(bn1) v(bn0) v(bn2) v(vdd)
.endc
.end
