papyx mixer and limiter noise at the limiter's first stage
.include @HEADER@
.include @NETLIST@
* The LO is held high, so slaves A and C track while the master and slave B hold; both taps sit
* at the locked vctl. The noise at the limiter's first stage and its gain
* there refer the noise to the limiter's input. The sampled kT/C of the Cs caps is counted apart.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtap tp 0 @VCTL@
Vtan tn 0 @VCTL@
Xhm en vdd tp tn ifa vdd 0 hm
Vser ifa ifb dc 0 ac 1
Xlim en ifb ifd vdd 0 lim
* Tie each holding node to the node it last tracked, so the operating point has the held levels.
* At 1 Gohm against about 10 fF the ties act below 20 kHz, under the noise band.
Rthp xhm.hp xhm.xp 1g
Rthn xhm.hn xhm.xn 1g
Rtbp xhm.hbp xhm.aop 1g
Rtbn xhm.hbn xhm.aon 1g
.options rshunt=1e12
* Hold the gain select where the front end settled at this point, and start from the clocks'
* static state.
@GAIN@
.nodeset v(xhm.ca)=0 v(xhm.cb)={vdd}
.control
set noaskquit
let g = 0
let a = 0
op
echo "noise_lim: hold nodes at $&v(xhm.hp) and $&v(xhm.hbp) V, gain select $&v(xhm.lg) V"
ac lin 1 @FIF@ @FIF@
let g = abs(v(xlim.o1))
echo "FIG lim_gain = $&g"
destroy all
noise v(xlim.o1) vser dec 10 1e6 2e10
setplot noise2
let a = onoise_total
echo "FIG lim_out_noise_v = $&a"
.endc
.end
