papyx ring pushing at the lock
.include @HEADER@
.include @NETLIST@
.include vco_nodes.spice
.include @TAPLOADS@
* Three copies of the vco cell at the locked vctl, with n0, n1, n2 and the shared node vsn
* brought out and the passive equivalents of their tap loads. Ring B takes @IPUSH@ A more into
* vsn and ring C as much into n1, both as DC currents, so that their frequencies against ring A
* give the ring's sensitivity to slow currents at those nodes. The track input is held at the
* track DAC's operating point, as in deck slope.
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 @VCTL@
@BAND@
@TRACKHELD@
Xa en vctl track b0 b1 b2 b3 b4 ap0 ap1 ap2 vdd 0 an0 an1 an2 avsn vco_nodes
Xb en vctl track b0 b1 b2 b3 b4 bp0 bp1 bp2 vdd 0 bn0 bn1 bn2 bvsn vco_nodes
Xc en vctl track b0 b1 b2 b3 b4 cp0 cp1 cp2 vdd 0 cn0 cn1 cn2 cvsn vco_nodes
@LOADS@
Ivsn 0 bvsn @IPUSH@
Inode 0 cn1 @IPUSH@
.options method=trap
.save v(an1) v(bn1) v(cn1) v(avsn)
.control
set wr_singlescale
tran 1p @TSTOP@ 0 1p uic
wrdata push_wave.txt v(an1) v(bn1) v(cn1) v(avsn)
.endc
.end
