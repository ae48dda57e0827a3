# Conventions for papyx cells and benches

## Leaf cells
- One xschem schematic a cell: `xschem/cells/CELL.sch`, flat (devices only, no subcircuit
  instances), ports as `ipin.sym`/`opin.sym`/`iopin.sym` labels, nets joined by `lab_pin.sym`
  labels placed exactly on the symbol pins (wires are optional).
- Devices: `nfet.sym` and `pfet.sym` from `xschem/sym/` (attributes `name` starting with N,
  `model` one of nmos_rvt/nmos_lvt/nmos_slvt/pmos_rvt/pmos_lvt/pmos_slvt, `nfin`, `l`,
  and `why`, the reason for the size, shown beside the device). Pins of a device placed at
  (X, Y) with rotation 0: nfet d (X+20, Y-30), g (X-20, Y), s (X+20, Y+30), b (X+20, Y);
  pfet s (X+20, Y-30), g (X-20, Y), d (X+20, Y+30), b (X+20, Y).
- `res.sym` and `cap.sym` (pins P at (X, Y-30), M at (X, Y+30)); every value is written
  `\{VALUE*rspread\}` or `\{VALUE*cspread\}` (braces escaped in the .sch), and a `why`.
- `{cwire}` is added to every local (non-port) net by `scripts/netlist.tcl`; ports are loaded
  by the parent.
- Netlist: `tclsh scripts/netlist.tcl xschem/cells/CELL.sch` writes `build/netlist/CELL.spice`.
- Supply ports are always last: `... vdd vss`.

## Benches while designing
- `tclsh scripts/spice.tcl CORNER DECK [RUNDIR] [temp=T]` runs a deck at tt, ss or ff; the deck is
  written as signoff takes it (a title line, then the circuit; no models, no cell netlists, no
  `.temp`; supplies from `{vdd}`); the script puts in the corner's header (models, `.temp`,
  parameters, every netlisted cell in build/netlist) after the title. One ngspice thread a run; use a run folder of your own.
- `.options method=trap`; a step of 1 ps or less at the ring's frequencies; XSPICE delays set
  explicitly (never the 1 ns default).
- `tclsh scripts/tuning.tcl --corner tt [--temp T] [--bands "20 21"] [--vctl "0.2 0.35"] DIR`
  writes `DIR/tuning.txt` (band, vctl, frequency), and `tclsh benches/osc.tcl --corner ss --temp
  105 DIR` prints the oscillator figures.
