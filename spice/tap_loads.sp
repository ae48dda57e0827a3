* Passive equivalents of the ring taps' loads in spice/papyx_core.sp, for the decks that run the
* ring alone (scripts/tuning.tcl, benches/drift.tcl, the model's ring decks). A deck that starts
* from uic sets the common mode hcm of each instance.
.subckt tap_loads p0 p1 p2 vss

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

* mmd input (8 TSPC gates of 2 lvt fins) and obuf input (12p + 16n rvt fins) on p2; gate
* capacitance, so no passive spread
Cmmd p2 vss 0.8f
Cobuf p2 vss 2.5f
.ends
