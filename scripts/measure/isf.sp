papyx ring sensitivity: charge kicks of both signs into two of three rings
.include @HEADER@
.include @NETLIST@
.include vco_nodes.spice
.include @TAPLOADS@
* Rings A, B and C are the vco cell with its inner nodes n0, n1, n2 brought out, each with the
* passive equivalents of its tap loads. They run identically until kicks of @QKICK@ C into A's n1
* and as much out of C's at the same times; the shift of A's edges against C's after each kick,
* over twice the charge, gives the ring's sensitivity at that phase, and ring B, never kicked,
* gives the phases and the bias points. Kicks of one sign alone add a term in the square of the
* charge, which moves the ISF's mean by tens of percent in a ring whose lobes nearly cancel.
* At @TPUSH@ s the supply of every ring rises by @VPUSH@ V for the supply pushing. The track
* input is held at the track DAC's operating point and steps to the DAC's level at the higher
* supply: from zero the DAC takes several ns to settle, and the kicks would land on a drifting ring.
Vdd vdd 0 pwl(0 {vdd} @TPUSH@ {vdd} {@TPUSH@+20p} {vdd+@VPUSH@})
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 @VCTL@
@BAND@
@TRACKHELD@
Xa en vctl track b0 b1 b2 b3 b4 ap0 ap1 ap2 vdd 0 an0 an1 an2 avsn vco_nodes
Xb en vctl track b0 b1 b2 b3 b4 bp0 bp1 bp2 vdd 0 bn0 bn1 bn2 bvsn vco_nodes
Xc en vctl track b0 b1 b2 b3 b4 cp0 cp1 cp2 vdd 0 cn0 cn1 cn2 cvsn vco_nodes
@LOADS@
Ikick 0 an1 pwl(@KICKS@)
Ikickminus 0 cn1 pwl(@KICKSMINUS@)
.options method=trap
.save v(an1) v(bn1) v(bn0) v(bn2) v(vdd) v(cn1)
.control
set wr_singlescale
tran 1p @TSTOP@ 0 1p uic
wrdata isf_wave.txt v(an1) v(bn1) v(bn0) v(bn2) v(vdd) v(cn1)
.endc
.end
