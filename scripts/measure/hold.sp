papyx track hold: leakage and capacitance of the held node in standby, and its time constant
.include @HEADER@
.include @NETLIST@
.include vco_held.spice
.include @TAPLOADS@
* The ring cell with its held track node brought out and driven at the level that the enabled
* track path leaves there. In standby (en low, the track DAC off) the source's current is the
* node's leakage and its reactive current the node's capacitance; enabled, its real current is
* the low-pass's conductance back to the DAC.
Vdd vdd 0 {vdd}
Ven en 0 0
Vctl vctl 0 0.35
@TRACKOFF@
Xh en vctl track 0 0 0 0 0 p0 p1 p2 vdd 0 held vco_held
Xl p0 p1 p2 0 tap_loads
Vheld held 0 @LEVEL@ ac 1
.options rshunt=1e12
.control
op
let leak = i(vheld)
echo "FIG leak_a = $&leak"
ac lin 1 1e6 1e6
let cap = -imag(i(vheld))/(2*pi*1e6)
echo "FIG cap_f = $&cap"
destroy all
alter ven dc = @VDD@
op
ac lin 1 1e3 1e3
let conductance = -real(i(vheld))
echo "FIG conductance_s = $&conductance"
.endc
.end
