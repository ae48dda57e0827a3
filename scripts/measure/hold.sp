papyx track hold: capacitance and time constant of the ring's track node
.include @HEADER@
.include @NETLIST@
.include vco_held.spice
.include @TAPLOADS@
* The ring cell with its track node behind the low-pass brought out and driven at the level that
* the track DAC leaves there, in standby (en low), where the ring is static. The source's
* reactive current gives the node's capacitance and its real current the conductance back to the
* DAC's level.
Vdd vdd 0 {vdd}
Ven en 0 0
Vctl vctl 0 0.35
Vtrack track 0 @LEVEL@
Xh en vctl track 0 0 0 0 0 p0 p1 p2 vdd 0 held vco_held
Xl p0 p1 p2 0 tap_loads
Vheld held 0 @LEVEL@ ac 1
.options rshunt=1e12
.control
op
ac lin 1 1e3 1e3
let cap = -imag(i(vheld))/(2*pi*1e3)
let conductance = -real(i(vheld))
echo "FIG cap_f = $&cap"
echo "FIG conductance_s = $&conductance"
.endc
.end
