papyx comparator offset under threshold mismatch
.include @HEADER@
.include @NETLIST@
* The comparator is clocked at f_LO/4 through 100 ohm with its first rising edge at @TCLK0@ s;
* inn is the DAC's output at the locked vctl (50 ohm, 3 pF) and inp a level beside it (100 ohm,
* 1.5 pF). Each seed draws the threshold of every device with sigma 25 mV/sqrt(nfin), and the
* input difference at which q goes high is bisected. A trial starts from the operating point and
* reads q a quarter clock after its one rising edge.
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} @TCLK0@ 30p 30p {@TCLK@/2-30p} @TCLK@)
Rck ck clk 100
Vcm cm 0 @VCTL@
Rn cm inn 50
Cn inn 0 3p
Vp pin 0 dc @VCTL@
Rp pin inp 100
Cp inp 0 1.5p
Xc clk inp inn q vdd 0 cmp
Cq q 0 2f
* rshunt gives every node a path to ground, because one trial's operating point failed at ff,
* f_LO 1.32 GHz with vctl at 0.386 V, and the bisection then read a stale decision.
.options method=trap rshunt=1e12
* The run takes 1 ps steps: with 5 ps ones it stops at a clock edge at ff, -20 C (timestep too small).
.control
set noaskquit
let vh = @VDD@/2
let lo = 0
let hi = 0
let mid = 0
let level = 0
let last = 0
let qend = 0
let qlo = 0
let qhi = 0
let k = 0
@SEEDS@
.endc
.end
