papyx mixer and limiter noise at the limiter's first stage
.include @HEADER@
.include @NETLIST@
* The LO is held high (tracking) with the taps at the locked vctl and 50 mV below it; the
* noise at the limiter's first stage and its gain there refer the noise to the limiter's input.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtap tp 0 @VCTL@
Vtan tn 0 {@VCTL@-0.05}
Xhm en vdd tp tn ifa vdd 0 hm
Vser ifa ifb dc 0 ac 1
Xlim en ifb ifd vdd 0 lim
.options rshunt=1e12
* Start from the clock inverters' static state, with a small gmin. With the LO held high the
* hold node floats between gates, and the operating point fails at some corners otherwise.
.options gmin=1e-10
.nodeset v(xhm.ca)=0 v(xhm.cb)={vdd}
.control
set noaskquit
let g = 0
let a = 0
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
