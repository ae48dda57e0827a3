duty: the ring at its locked point into the output buffer, with Vt mismatch on both
.include @HEADER@
.include @NETLIST@
.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl vctl 0 @VCTL@
@BAND@
@TRACK@
Vrn en_vco 0 pwl(0 0 100p 0 120p {vdd})
@VCO@

* core wire of the taps
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}

* hm prefilters on p0 and p1
Rh1 p0 hxp {1.5k*rspread}
Ch1 hxp vss {45f*cspread}
Rh2 hxp hyp {1.5k*rspread}
Ch2 hyp vss {10f*cspread}
Cwh1 hxp vss {cwire}
Cwh2 hyp vss {cwire}
Rh3 p1 hxn {1.5k*rspread}
Ch3 hxn vss {45f*cspread}
Rh4 hxn hyn {1.5k*rspread}
Ch4 hyn vss {10f*cspread}
Cwh3 hxn vss {cwire}
Cwh4 hyn vss {cwire}

* hm sampler in track, and its common mode
Chs hyp hyn {10f*cspread}
Rh5 hxp hcm {20k*rspread}
Rh6 hxn hcm {20k*rspread}
Chcm hcm vss {1p*cspread}
Cwh5 hcm vss {cwire}
.ic v(hcm)={vdd/2}

* mmd input on p2
Cmmd p2 vss 0.8f

* output buffer on its own supply, into the ADC's 20 fF and its wire
Vbuf vbuf 0 {vdd}
Ven en 0 {vdd}
Xobuf en p2 out vbuf vss obuf
Cl out vss 20f
Cwo out vss 2f

.control
set noaskquit
let vh = 0.5*@vdd[dc]
let period = @PERIOD@
let settle = @SETTLE@
let tstop = settle + 5.5*period
let dv = 0
let sigma = 0
let duty = 0
let duty_late = 0
let duty_p2 = 0
let f_ghz = 0
foreach seed @SEEDS@

  * draw the mismatch, none for seed 0
  let sigma = 0
  if $seed > 0
    setseed $seed
    let sigma = @SIGMA@
  end
@MISMATCH@

  tran @STEP@ $&tstop 0 @STEP@ uic

  * one cycle after the settle time and one four cycles later
  meas tran r1 when v(out)=$&vh rise=1 td=$&settle
  meas tran f1 when v(out)=$&vh fall=1 td=$&r1
  meas tran r2 when v(out)=$&vh rise=1 td=$&f1
  meas tran r4 when v(out)=$&vh rise=4 td=$&settle
  meas tran f4 when v(out)=$&vh fall=1 td=$&r4
  meas tran r5 when v(out)=$&vh rise=1 td=$&f4
  meas tran q1 when v(p2)=$&vh rise=1 td=$&settle
  meas tran g1 when v(p2)=$&vh fall=1 td=$&q1
  meas tran q2 when v(p2)=$&vh rise=1 td=$&g1
  let duty = 100*(f1 - r1)/(r2 - r1)
  let duty_late = 100*(f4 - r4)/(r5 - r4)
  let duty_p2 = 100*(g1 - q1)/(q2 - q1)
  let f_ghz = 1e-9/(r5 - r4)
  echo "SEED $seed $&duty $&duty_late $&duty_p2 $&f_ghz"
  destroy all
end
.endc
.end
