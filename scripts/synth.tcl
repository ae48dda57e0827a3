# Logic synthesis to ASAP7 cells
# Run by Yosys: SYNTH_OUT=DIR [SYNTH_TOP=MODULE] TMPDIR=SCRATCH yosys -c scripts/synth.tcl
yosys -import

# Find the sources, the kit's Liberty and the output folder
if {![info exists ::env(SYNTH_OUT)]} { puts stderr "synth.tcl: SYNTH_OUT is not set"; exit 2 }
set out [file normalize $::env(SYNTH_OUT)]
set top [expr {[info exists ::env(SYNTH_TOP)] ? $::env(SYNTH_TOP) : "papyx_ctrl"}]
set root [file dirname [file dirname [file normalize [info script]]]]
set platform [file join $::env(FLOW_HOME) platforms asap7]
set lib_dir [file join $platform lib NLDM]

# Keep this order. With the flops' Liberty first, the library that abc merges and caches in
# TMPDIR has no inverter and its mapper crashes. A cache left by such a run breaks later runs too.
set liberty [list \
    [file join $lib_dir asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz] \
    [file join $lib_dir asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz] \
    [file join $lib_dir asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz] \
    [file join $lib_dir asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib] \
    [file join $lib_dir asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz]]
set sources [lsearch -all -inline -not [lsort [glob [file join $root rtl *.sv]]] *_tb.sv]
foreach name [concat $liberty $sources] {
    if {![file exists $name]} { puts stderr "synth.tcl: no file $name"; exit 1 }
}
file mkdir $out

# Keep the kit flow's cell choices: no fractional drive strengths, scan flops or gates
set dont_use {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} { lappend dont_use -dont_use $pattern }
set liberty_args {}
foreach name $liberty { lappend liberty_args -liberty $name }

# Read the design
foreach name $liberty { read_liberty -lib $name }
read_slang -D SYNTHESIS --top $top {*}$sources
hierarchy -check -top $top

# Map to generic gates. The state machines keep their own encoding, because the power bench
# loads each flop's state by its register name from a simulation of the RTL.
synth -flatten -nofsm -top $top
techmap -map [file join $platform yoSys cells_latch_R.v]
opt_clean -purge
write_json [file join $out generic.json]

# Map flops, then logic the way the kit flow does. Plain abc on this Liberty set crashes in
# its mapper, so the flow's own script and driving-cell constraints are used.
dfflibmap -liberty [lindex $liberty 3] {*}$dont_use
opt
setundef -zero
set constraints [file join $out abc.constr]
set fh [open $constraints w]
puts $fh "set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898"
close $fh
abc -script [file join $::env(FLOW_HOME) scripts abc_speed.script] -constr $constraints -D 2500 \
    {*}$liberty_args {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
splitnets
opt_clean -purge
check -assert -mapped

# Write the netlist and the cell count
tee -o [file join $out stat.txt] stat {*}$liberty_args
write_verilog -noattr [file join $out $top.v]
write_json [file join $out $top.json]
