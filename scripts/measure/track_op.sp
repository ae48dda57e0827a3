papyx track DAC at its start word, operating point
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
@TRACK@
.control
op
let level = v(track)
echo "FIG track_v = $&level"
destroy all
alter vdd dc = @VDDPUSH@
op
let level = v(track)
echo "FIG track_push_v = $&level"
.endc
.end
