* Passive equivalents of the ring taps' loads in spice/papyx_core.sp, for the decks that run the
* ring alone (scripts/tuning.tcl, benches/drift.tcl, the model's ring decks).
.subckt tap_loads p0 p1 p2 vss

* core wire of the taps
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}

* hm prefilters on p0 and p1, the sampler in track and the pull-ups to vdd
Vpu pu vss {vdd}
Rh1 p0 hy1p {800*rspread}
Ch1 hy1p vss {15.4f*cspread}
Rh2 hy1p hy2p {800*rspread}
Ch2 hy2p vss {3.84f*cspread}
Rh3 hy2p hy3p {800*rspread}
Ch3 hy3p vss {7.68f*cspread}
Rh4 hy3p hy4p {1.6k*rspread}
Ch4 hy4p vss {1.92f*cspread}
Rh5 hy4p hxp {800*rspread}
Rh6 pu hy4p {12k*rspread}
Rh7 hxp hsp 150
Chs1 hsp vss {6f*cspread}
Rn1 p1 hy1n {800*rspread}
Cn1 hy1n vss {15.4f*cspread}
Rn2 hy1n hy2n {800*rspread}
Cn2 hy2n vss {3.84f*cspread}
Rn3 hy2n hy3n {800*rspread}
Cn3 hy3n vss {7.68f*cspread}
Rn4 hy3n hy4n {1.6k*rspread}
Cn4 hy4n vss {1.92f*cspread}
Rn5 hy4n hxn {800*rspread}
Rn6 pu hy4n {12k*rspread}
Rn7 hxn hsn 150
Chs2 hsn vss {6f*cspread}

* mmd input (8 TSPC gates of 2 lvt fins) and obuf input (12p + 16n rvt fins) on p2; gate
* capacitance, so no passive spread
Cmmd p2 vss 0.8f
Cobuf p2 vss 2.5f
.ends
