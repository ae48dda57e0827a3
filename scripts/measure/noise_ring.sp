papyx ring stage noise at the bias points of its cycle
.include @HEADER@
.include @NETLIST@
.include vco_nodes.spice
* The ring cell with n0 and n2 held at a point of the cycle and n1 into 1 ohm that adds no
* noise at its own point, so the noise current into n1 is that of the stage driving it there.
* Each noise run also gives every device's share (the 1 at its end), so the part from the node
* vsn that all stages share (its footers and the track DAC behind them) is summed on its own.
* An AC run before it gives the current that vctl, through its footer, pulls out of n1.
Vdd vdd 0 {vdd}
@BAND@
Vctl vctl 0 @VCTL@ ac 0
@TRACK@
Xr vdd vctl track b0 b1 b2 b3 b4 rp0 rp1 rp2 vdd 0 rn0 rn1 rn2 rvsn vco_nodes
Vn0 rn0 0 0.35
Vn2 rn2 0 0.35
Rn1 rn1 rf1 1 noisy=0
Vn1 rf1 0 0.35 ac 1
.options rshunt=1e9
.control
set noaskquit
let j = 0
let a = 0
let b = 0
let g = 0
let vv = 0
@RINGPOINTS@
.endc
.end
