# mash2 synthesis to ASAP7 cells
# Run by Yosys: SYNTH_OUT=DIR TMPDIR=SCRATCH yosys -c benches/handoff/synth.tcl
yosys -import

# Find the source, the kit's Liberty and the output folder
if {![info exists ::env(SYNTH_OUT)]} { puts stderr "synth.tcl: SYNTH_OUT is not set"; exit 2 }
set out [file normalize $::env(SYNTH_OUT)]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set platform [file join $::env(FLOW_HOME) platforms asap7]
set lib_dir [file join $platform lib NLDM]

# Keep the order of scripts/synth.tcl. With the flops' Liberty first, abc's merged library has
# no inverter and its mapper crashes.
set liberty [list \
    [file join $lib_dir asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz] \
    [file join $lib_dir asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz] \
    [file join $lib_dir asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz] \
    [file join $lib_dir asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib] \
    [file join $lib_dir asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz]]
set source [file join $root rtl mash2.sv]
foreach name [concat $liberty [list $source]] {
    if {![file exists $name]} { puts stderr "synth.tcl: no file $name"; exit 1 }
}
file mkdir $out

# Keep the kit flow's cell choices
set dont_use {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} { lappend dont_use -dont_use $pattern }
set liberty_args {}
foreach name $liberty { lappend liberty_args -liberty $name }

# Read the design
foreach name $liberty { read_liberty -lib $name }
read_slang -D SYNTHESIS --top mash2 $source
hierarchy -check -top mash2

# Map to generic gates, keeping the flops' names for the register presets
synth -flatten -nofsm -top mash2
techmap -map [file join $platform yoSys cells_latch_R.v]
opt_clean -purge
write_json [file join $out generic.json]

# Map flops, then logic with the kit flow's abc script, because plain abc crashes on this set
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
write_verilog -noattr [file join $out mash2.v]
write_json [file join $out mash2.json]
