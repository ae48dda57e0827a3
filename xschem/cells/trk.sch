v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trk: 12-bit binary current DAC of identical one-fin PMOS units; the units drive a resistor over a diode, and the ring's track footer mirrors that diode} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=t0}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=t1}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=t4}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=t5}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=t6}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=t7}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=t8}
C {ipin.sym} -400 0 0 0 {name=p11 lab=t9}
C {ipin.sym} -400 40 0 0 {name=p12 lab=t10}
C {ipin.sym} -400 80 0 0 {name=p13 lab=t11}
C {opin.sym} -400 120 0 0 {name=p14 lab=track}
C {iopin.sym} -400 160 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=1024 l=40n why="reference diode: one unit fin carries a 1024th of the reference current, about 16 nA at tt; wide so that pg settles within a few ns against the gates of 6100 unit fins"}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 -100 0 0 {name=N2 model=nmos_slvt nfin=1 l=200n why="reference and enable: a long device in strong inversion with its gate at vdd, flat over temperature like the ring's fixed footer, so K_vco holds in the top bands at 105 C; a reference half from the constant-gm bias saturated them there (overlap -0.09 at tt, 105 C)"}
C {lab_pin.sym} 120 -130 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 120 -70 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=l7 lab=en}
C {lab_pin.sym} 120 -100 0 0 {name=l8 lab=vss}
C {pfet.sym} 300 -200 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n why="pulls pg to vdd in standby so every unit is off"}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=en}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {pfet.sym} 500 -200 0 0 {name=N4 model=pmos_lvt nfin=2048 l=40n why="always-on units: word 0 carries a third of the current of word 4095"}
C {lab_pin.sym} 520 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 520 -170 0 0 {name=l14 lab=track}
C {lab_pin.sym} 480 -200 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 520 -200 0 0 {name=l16 lab=vdd}
C {res.sym} 600 -100 0 0 {name=R1 value=\{571*rspread\} why="expands the top of the range: track = Vgs(N5) + I R1, so the footer's current grows faster than the word and offsets the ring's saturation near its unstarved speed"}
C {lab_pin.sym} 600 -130 0 0 {name=l17 lab=track}
C {lab_pin.sym} 600 -70 0 0 {name=l18 lab=dio}
C {nfet.sym} 600 50 0 0 {name=N5 model=nmos_slvt nfin=210 l=40n why="diode of the track footer's own kind and length: the footer is its mirror, so the word sets a current, not a voltage, over process and temperature"}
C {lab_pin.sym} 620 20 0 0 {name=l19 lab=dio}
C {lab_pin.sym} 620 80 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 580 50 0 0 {name=l21 lab=dio}
C {lab_pin.sym} 620 50 0 0 {name=l22 lab=vss}
C {pfet.sym} 700 -200 0 0 {name=N6 model=pmos_lvt nfin=1 l=40n why="bit 0: 1 unit fin; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 720 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -170 0 0 {name=l24 lab=d0}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 720 -200 0 0 {name=l26 lab=vdd}
C {nfet.sym} 700 -50 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n why="bit 0 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 720 -80 0 0 {name=l27 lab=d0}
C {lab_pin.sym} 720 -20 0 0 {name=l28 lab=track}
C {lab_pin.sym} 680 -50 0 0 {name=l29 lab=t0}
C {lab_pin.sym} 720 -50 0 0 {name=l30 lab=vss}
C {pfet.sym} 800 -200 0 0 {name=N8 model=pmos_lvt nfin=2 l=40n why="bit 1: 2 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 820 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 820 -170 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 780 -200 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=vdd}
C {nfet.sym} 800 -50 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n why="bit 1 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 820 -80 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 820 -20 0 0 {name=l36 lab=track}
C {lab_pin.sym} 780 -50 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 820 -50 0 0 {name=l38 lab=vss}
C {pfet.sym} 900 -200 0 0 {name=N10 model=pmos_lvt nfin=4 l=40n why="bit 2: 4 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 920 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l40 lab=d2}
C {lab_pin.sym} 880 -200 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 920 -200 0 0 {name=l42 lab=vdd}
C {nfet.sym} 900 -50 0 0 {name=N11 model=nmos_lvt nfin=4 l=20n why="bit 2 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 920 -80 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 920 -20 0 0 {name=l44 lab=track}
C {lab_pin.sym} 880 -50 0 0 {name=l45 lab=t2}
C {lab_pin.sym} 920 -50 0 0 {name=l46 lab=vss}
C {pfet.sym} 1000 -200 0 0 {name=N12 model=pmos_lvt nfin=8 l=40n why="bit 3: 8 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1020 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -170 0 0 {name=l48 lab=d3}
C {lab_pin.sym} 980 -200 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 1020 -200 0 0 {name=l50 lab=vdd}
C {nfet.sym} 1000 -50 0 0 {name=N13 model=nmos_lvt nfin=8 l=20n why="bit 3 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1020 -80 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 1020 -20 0 0 {name=l52 lab=track}
C {lab_pin.sym} 980 -50 0 0 {name=l53 lab=t3}
C {lab_pin.sym} 1020 -50 0 0 {name=l54 lab=vss}
C {pfet.sym} 1100 -200 0 0 {name=N14 model=pmos_lvt nfin=16 l=40n why="bit 4: 16 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1120 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 -170 0 0 {name=l56 lab=d4}
C {lab_pin.sym} 1080 -200 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 1120 -200 0 0 {name=l58 lab=vdd}
C {nfet.sym} 1100 -50 0 0 {name=N15 model=nmos_lvt nfin=16 l=20n why="bit 4 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1120 -80 0 0 {name=l59 lab=d4}
C {lab_pin.sym} 1120 -20 0 0 {name=l60 lab=track}
C {lab_pin.sym} 1080 -50 0 0 {name=l61 lab=t4}
C {lab_pin.sym} 1120 -50 0 0 {name=l62 lab=vss}
C {pfet.sym} 1200 -200 0 0 {name=N16 model=pmos_lvt nfin=32 l=40n why="bit 5: 32 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1220 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l64 lab=d5}
C {lab_pin.sym} 1180 -200 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 1220 -200 0 0 {name=l66 lab=vdd}
C {nfet.sym} 1200 -50 0 0 {name=N17 model=nmos_lvt nfin=32 l=20n why="bit 5 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1220 -80 0 0 {name=l67 lab=d5}
C {lab_pin.sym} 1220 -20 0 0 {name=l68 lab=track}
C {lab_pin.sym} 1180 -50 0 0 {name=l69 lab=t5}
C {lab_pin.sym} 1220 -50 0 0 {name=l70 lab=vss}
C {pfet.sym} 1300 -200 0 0 {name=N18 model=pmos_lvt nfin=64 l=40n why="bit 6: 64 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1320 -230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l72 lab=d6}
C {lab_pin.sym} 1280 -200 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 1320 -200 0 0 {name=l74 lab=vdd}
C {nfet.sym} 1300 -50 0 0 {name=N19 model=nmos_lvt nfin=64 l=20n why="bit 6 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1320 -80 0 0 {name=l75 lab=d6}
C {lab_pin.sym} 1320 -20 0 0 {name=l76 lab=track}
C {lab_pin.sym} 1280 -50 0 0 {name=l77 lab=t6}
C {lab_pin.sym} 1320 -50 0 0 {name=l78 lab=vss}
C {pfet.sym} 1400 -200 0 0 {name=N20 model=pmos_lvt nfin=128 l=40n why="bit 7: 128 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1420 -230 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 -170 0 0 {name=l80 lab=d7}
C {lab_pin.sym} 1380 -200 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 1420 -200 0 0 {name=l82 lab=vdd}
C {nfet.sym} 1400 -50 0 0 {name=N21 model=nmos_lvt nfin=128 l=20n why="bit 7 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1420 -80 0 0 {name=l83 lab=d7}
C {lab_pin.sym} 1420 -20 0 0 {name=l84 lab=track}
C {lab_pin.sym} 1380 -50 0 0 {name=l85 lab=t7}
C {lab_pin.sym} 1420 -50 0 0 {name=l86 lab=vss}
C {pfet.sym} 1500 -200 0 0 {name=N22 model=pmos_lvt nfin=256 l=40n why="bit 8: 256 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1520 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 -170 0 0 {name=l88 lab=d8}
C {lab_pin.sym} 1480 -200 0 0 {name=l89 lab=pg}
C {lab_pin.sym} 1520 -200 0 0 {name=l90 lab=vdd}
C {nfet.sym} 1500 -50 0 0 {name=N23 model=nmos_lvt nfin=256 l=20n why="bit 8 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1520 -80 0 0 {name=l91 lab=d8}
C {lab_pin.sym} 1520 -20 0 0 {name=l92 lab=track}
C {lab_pin.sym} 1480 -50 0 0 {name=l93 lab=t8}
C {lab_pin.sym} 1520 -50 0 0 {name=l94 lab=vss}
C {pfet.sym} 1600 -200 0 0 {name=N24 model=pmos_lvt nfin=512 l=40n why="bit 9: 512 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1620 -230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 -170 0 0 {name=l96 lab=d9}
C {lab_pin.sym} 1580 -200 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 1620 -200 0 0 {name=l98 lab=vdd}
C {nfet.sym} 1600 -50 0 0 {name=N25 model=nmos_lvt nfin=512 l=20n why="bit 9 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1620 -80 0 0 {name=l99 lab=d9}
C {lab_pin.sym} 1620 -20 0 0 {name=l100 lab=track}
C {lab_pin.sym} 1580 -50 0 0 {name=l101 lab=t9}
C {lab_pin.sym} 1620 -50 0 0 {name=l102 lab=vss}
C {pfet.sym} 1700 -200 0 0 {name=N26 model=pmos_lvt nfin=1024 l=40n why="bit 10: 1024 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1720 -230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1720 -170 0 0 {name=l104 lab=d10}
C {lab_pin.sym} 1680 -200 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 1720 -200 0 0 {name=l106 lab=vdd}
C {nfet.sym} 1700 -50 0 0 {name=N27 model=nmos_lvt nfin=1024 l=20n why="bit 10 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1720 -80 0 0 {name=l107 lab=d10}
C {lab_pin.sym} 1720 -20 0 0 {name=l108 lab=track}
C {lab_pin.sym} 1680 -50 0 0 {name=l109 lab=t10}
C {lab_pin.sym} 1720 -50 0 0 {name=l110 lab=vss}
C {pfet.sym} 1800 -200 0 0 {name=N28 model=pmos_lvt nfin=2048 l=40n why="bit 11: 2048 unit fins; every unit is the same one-fin device, so the weights are exact and the word is monotonic"}
C {lab_pin.sym} 1820 -230 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 -170 0 0 {name=l112 lab=d11}
C {lab_pin.sym} 1780 -200 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 1820 -200 0 0 {name=l114 lab=vdd}
C {nfet.sym} 1800 -50 0 0 {name=N29 model=nmos_lvt nfin=2048 l=20n why="bit 11 switch: scaled with its units, so every branch drops the same voltage"}
C {lab_pin.sym} 1820 -80 0 0 {name=l115 lab=d11}
C {lab_pin.sym} 1820 -20 0 0 {name=l116 lab=track}
C {lab_pin.sym} 1780 -50 0 0 {name=l117 lab=t11}
C {lab_pin.sym} 1820 -50 0 0 {name=l118 lab=vss}
