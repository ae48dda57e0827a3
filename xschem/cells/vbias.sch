v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 100 0 0 {name=N1 model=nmos_rvt nfin=2 l=40n why="the 1 uA unit diode the pump mirrors: nbias is its gate"}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {nfet.sym} 260 100 0 0 {name=N2 model=nmos_rvt nfin=16 l=40n why="8x N1: dVgs = n*Vt*ln8 ~ 62 mV across R1 at 1 uA"}
C {lab_pin.sym} 280 70 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 280 130 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=vss}
C {res.sym} 520 100 0 0 {name=R1 value=\{62k*rspread\} why="same kind as the loop filter's R1: I = dVgs/R, so I*R holds over the R spread; dVgs is n Vt ln 8, so I*R rises with absolute temperature"}
C {lab_pin.sym} 520 70 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 520 130 0 0 {name=l10 lab=vss}
C {pfet.sym} 780 100 0 0 {name=N3 model=pmos_rvt nfin=2 l=40n why="mirror of N4 into N1"}
C {lab_pin.sym} 800 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 800 130 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 800 100 0 0 {name=l14 lab=vdd}
C {pfet.sym} 1040 100 0 0 {name=N4 model=pmos_rvt nfin=2 l=40n why="the 1 uA unit pmos diode: pbias is its gate"}
C {lab_pin.sym} 1060 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1060 130 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1060 100 0 0 {name=l18 lab=vdd}
C {nfet.sym} 1300 100 0 0 {name=N5 model=nmos_rvt nfin=1 l=20n why="enable inverter, minimum"}
C {lab_pin.sym} 1320 70 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 1280 100 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1320 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l22 lab=vss}
C {pfet.sym} 0 300 0 0 {name=N6 model=pmos_rvt nfin=1 l=20n why="enable inverter, minimum"}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vdd}
C {nfet.sym} 260 300 0 0 {name=N7 model=nmos_rvt nfin=1 l=20n why="en low: nbias to vss"}
C {lab_pin.sym} 280 270 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 240 300 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 280 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vss}
C {pfet.sym} 520 300 0 0 {name=N8 model=pmos_rvt nfin=1 l=20n why="en low: pbias to vdd"}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l32 lab=en}
C {lab_pin.sym} 540 330 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 540 300 0 0 {name=l34 lab=vdd}
C {pfet.sym} 780 300 0 0 {name=N9 model=pmos_rvt nfin=1 l=100n why="start-up sense, sourced from en (no path when en low); long: ~1 uA"}
C {lab_pin.sym} 800 270 0 0 {name=l35 lab=en}
C {lab_pin.sym} 760 300 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 800 330 0 0 {name=l37 lab=su}
C {lab_pin.sym} 800 300 0 0 {name=l38 lab=vdd}
C {nfet.sym} 1040 300 0 0 {name=N10 model=nmos_rvt nfin=4 l=20n why="pulls su low once nbias is up (4x N9's drive)"}
C {lab_pin.sym} 1060 270 0 0 {name=l39 lab=su}
C {lab_pin.sym} 1020 300 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 1060 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1060 300 0 0 {name=l42 lab=vss}
C {nfet.sym} 1300 300 0 0 {name=N11 model=nmos_rvt nfin=1 l=20n why="start-up kick: pbias down, nbias up while su is high"}
C {lab_pin.sym} 1320 270 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 1280 300 0 0 {name=l44 lab=su}
C {lab_pin.sym} 1320 330 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 1320 300 0 0 {name=l46 lab=vss}
T {vbias: constant-gm (beta-multiplier) reference in weak inversion; I*R = n*Vt*ln(8) holds over the R spread (R4) but follows absolute temperature (R11)} -400 -80 0 0 0.3 0.3 {}
