v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trk: 13-bit binary current DAC of identical one-fin PMOS units into a diode that the ring's track footer mirrors} -400 -560 0 0 0.3 0.3 {}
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
C {ipin.sym} -400 120 0 0 {name=p14 lab=t12}
C {opin.sym} -400 160 0 0 {name=p15 lab=track}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p17 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_rvt nfin=4480 l=40n why="reference diode: one unit fin carries a 4480th of the reference current; RVT keeps its own drop at 88 mV or more at 105 C, so it stays saturated and matches the units' 0.45 V"}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 -200 0 0 {name=N2 model=nmos_slvt nfin=1 l=200n why="reference and enable: a long device in strong inversion with its gate at vdd"}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=vss}
C {pfet.sym} 200 -200 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n why="pulls pg to vdd in standby so every unit is off"}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {pfet.sym} 300 -200 0 0 {name=N4 model=pmos_rvt nfin=13824 l=40n why="always-on units: 13824 against 8191 switched, so the word moves the footer's current by -23 to +23 % about word 4096 in steps of 1/13824 or finer"}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=track}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 500 -200 0 0 {name=N5 model=nmos_slvt nfin=360 l=240n why="diode of the track footer's kind and length, in weak inversion like the footer, which it mirrors 6000:360 with no resistor, so the ring's current at a word is free of the R spread and of kT/q"}
C {lab_pin.sym} 520 -230 0 0 {name=l19 lab=track}
C {lab_pin.sym} 480 -200 0 0 {name=l20 lab=track}
C {lab_pin.sym} 520 -170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l22 lab=vss}
C {pfet.sym} 600 -200 0 0 {name=N6 model=pmos_rvt nfin=1 l=40n why="bit 0: 1 unit fin; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 620 -170 0 0 {name=l25 lab=d0}
C {lab_pin.sym} 620 -200 0 0 {name=l26 lab=vdd}
C {nfet.sym} 700 -200 0 0 {name=N7 model=nmos_lvt nfin=1 l=20n why="bit 0 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 720 -230 0 0 {name=l27 lab=d0}
C {lab_pin.sym} 680 -200 0 0 {name=l28 lab=t0}
C {lab_pin.sym} 720 -170 0 0 {name=l29 lab=track}
C {lab_pin.sym} 720 -200 0 0 {name=l30 lab=vss}
C {pfet.sym} 800 -200 0 0 {name=N8 model=pmos_rvt nfin=2 l=40n why="bit 1: 2 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 820 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 820 -170 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=vdd}
C {nfet.sym} 900 -200 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n why="bit 1 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 920 -230 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 880 -200 0 0 {name=l36 lab=t1}
C {lab_pin.sym} 920 -170 0 0 {name=l37 lab=track}
C {lab_pin.sym} 920 -200 0 0 {name=l38 lab=vss}
C {pfet.sym} 1000 -200 0 0 {name=N10 model=pmos_rvt nfin=4 l=40n why="bit 2: 4 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 1020 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1020 -170 0 0 {name=l41 lab=d2}
C {lab_pin.sym} 1020 -200 0 0 {name=l42 lab=vdd}
C {nfet.sym} 1100 -200 0 0 {name=N11 model=nmos_lvt nfin=4 l=20n why="bit 2 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 1120 -230 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 1080 -200 0 0 {name=l44 lab=t2}
C {lab_pin.sym} 1120 -170 0 0 {name=l45 lab=track}
C {lab_pin.sym} 1120 -200 0 0 {name=l46 lab=vss}
C {pfet.sym} 1200 -200 0 0 {name=N12 model=pmos_rvt nfin=8 l=40n why="bit 3: 8 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1220 -170 0 0 {name=l49 lab=d3}
C {lab_pin.sym} 1220 -200 0 0 {name=l50 lab=vdd}
C {nfet.sym} 1300 -200 0 0 {name=N13 model=nmos_lvt nfin=8 l=20n why="bit 3 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 1320 -230 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 1280 -200 0 0 {name=l52 lab=t3}
C {lab_pin.sym} 1320 -170 0 0 {name=l53 lab=track}
C {lab_pin.sym} 1320 -200 0 0 {name=l54 lab=vss}
C {pfet.sym} 1400 -200 0 0 {name=N14 model=pmos_rvt nfin=16 l=40n why="bit 4: 16 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 1420 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1420 -170 0 0 {name=l57 lab=d4}
C {lab_pin.sym} 1420 -200 0 0 {name=l58 lab=vdd}
C {nfet.sym} 1500 -200 0 0 {name=N15 model=nmos_lvt nfin=16 l=20n why="bit 4 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 1520 -230 0 0 {name=l59 lab=d4}
C {lab_pin.sym} 1480 -200 0 0 {name=l60 lab=t4}
C {lab_pin.sym} 1520 -170 0 0 {name=l61 lab=track}
C {lab_pin.sym} 1520 -200 0 0 {name=l62 lab=vss}
C {pfet.sym} 1600 -200 0 0 {name=N16 model=pmos_rvt nfin=32 l=40n why="bit 5: 32 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 1620 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1620 -170 0 0 {name=l65 lab=d5}
C {lab_pin.sym} 1620 -200 0 0 {name=l66 lab=vdd}
C {nfet.sym} 1700 -200 0 0 {name=N17 model=nmos_lvt nfin=32 l=20n why="bit 5 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 1720 -230 0 0 {name=l67 lab=d5}
C {lab_pin.sym} 1680 -200 0 0 {name=l68 lab=t5}
C {lab_pin.sym} 1720 -170 0 0 {name=l69 lab=track}
C {lab_pin.sym} 1720 -200 0 0 {name=l70 lab=vss}
C {pfet.sym} 1800 -200 0 0 {name=N18 model=pmos_rvt nfin=64 l=40n why="bit 6: 64 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 1820 -230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 1820 -170 0 0 {name=l73 lab=d6}
C {lab_pin.sym} 1820 -200 0 0 {name=l74 lab=vdd}
C {nfet.sym} 1900 -200 0 0 {name=N19 model=nmos_lvt nfin=64 l=20n why="bit 6 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 1920 -230 0 0 {name=l75 lab=d6}
C {lab_pin.sym} 1880 -200 0 0 {name=l76 lab=t6}
C {lab_pin.sym} 1920 -170 0 0 {name=l77 lab=track}
C {lab_pin.sym} 1920 -200 0 0 {name=l78 lab=vss}
C {pfet.sym} 2000 -200 0 0 {name=N20 model=pmos_rvt nfin=128 l=40n why="bit 7: 128 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 2020 -230 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 2020 -170 0 0 {name=l81 lab=d7}
C {lab_pin.sym} 2020 -200 0 0 {name=l82 lab=vdd}
C {nfet.sym} 2100 -200 0 0 {name=N21 model=nmos_lvt nfin=128 l=20n why="bit 7 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 2120 -230 0 0 {name=l83 lab=d7}
C {lab_pin.sym} 2080 -200 0 0 {name=l84 lab=t7}
C {lab_pin.sym} 2120 -170 0 0 {name=l85 lab=track}
C {lab_pin.sym} 2120 -200 0 0 {name=l86 lab=vss}
C {pfet.sym} 2200 -200 0 0 {name=N22 model=pmos_rvt nfin=256 l=40n why="bit 8: 256 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 2220 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2180 -200 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 2220 -170 0 0 {name=l89 lab=d8}
C {lab_pin.sym} 2220 -200 0 0 {name=l90 lab=vdd}
C {nfet.sym} 2300 -200 0 0 {name=N23 model=nmos_lvt nfin=256 l=20n why="bit 8 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 2320 -230 0 0 {name=l91 lab=d8}
C {lab_pin.sym} 2280 -200 0 0 {name=l92 lab=t8}
C {lab_pin.sym} 2320 -170 0 0 {name=l93 lab=track}
C {lab_pin.sym} 2320 -200 0 0 {name=l94 lab=vss}
C {pfet.sym} 2400 -200 0 0 {name=N24 model=pmos_rvt nfin=512 l=40n why="bit 9: 512 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 2420 -230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l96 lab=pg}
C {lab_pin.sym} 2420 -170 0 0 {name=l97 lab=d9}
C {lab_pin.sym} 2420 -200 0 0 {name=l98 lab=vdd}
C {nfet.sym} 2500 -200 0 0 {name=N25 model=nmos_lvt nfin=512 l=20n why="bit 9 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 2520 -230 0 0 {name=l99 lab=d9}
C {lab_pin.sym} 2480 -200 0 0 {name=l100 lab=t9}
C {lab_pin.sym} 2520 -170 0 0 {name=l101 lab=track}
C {lab_pin.sym} 2520 -200 0 0 {name=l102 lab=vss}
C {pfet.sym} 2600 -200 0 0 {name=N26 model=pmos_rvt nfin=1024 l=40n why="bit 10: 1024 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 2620 -230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 2620 -170 0 0 {name=l105 lab=d10}
C {lab_pin.sym} 2620 -200 0 0 {name=l106 lab=vdd}
C {nfet.sym} 2700 -200 0 0 {name=N27 model=nmos_lvt nfin=1024 l=20n why="bit 10 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 2720 -230 0 0 {name=l107 lab=d10}
C {lab_pin.sym} 2680 -200 0 0 {name=l108 lab=t10}
C {lab_pin.sym} 2720 -170 0 0 {name=l109 lab=track}
C {lab_pin.sym} 2720 -200 0 0 {name=l110 lab=vss}
C {pfet.sym} 2800 -200 0 0 {name=N28 model=pmos_rvt nfin=2048 l=40n why="bit 11: 2048 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 2820 -230 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l112 lab=pg}
C {lab_pin.sym} 2820 -170 0 0 {name=l113 lab=d11}
C {lab_pin.sym} 2820 -200 0 0 {name=l114 lab=vdd}
C {nfet.sym} 2900 -200 0 0 {name=N29 model=nmos_lvt nfin=2048 l=20n why="bit 11 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 2920 -230 0 0 {name=l115 lab=d11}
C {lab_pin.sym} 2880 -200 0 0 {name=l116 lab=t11}
C {lab_pin.sym} 2920 -170 0 0 {name=l117 lab=track}
C {lab_pin.sym} 2920 -200 0 0 {name=l118 lab=vss}
C {pfet.sym} 0 100 0 0 {name=N30 model=pmos_rvt nfin=4096 l=40n why="bit 12: 4096 unit fins; every unit the same one-fin device, so the weights are exact and the word monotonic"}
C {lab_pin.sym} 20 70 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l120 lab=pg}
C {lab_pin.sym} 20 130 0 0 {name=l121 lab=d12}
C {lab_pin.sym} 20 100 0 0 {name=l122 lab=vdd}
C {nfet.sym} 100 100 0 0 {name=N31 model=nmos_lvt nfin=4096 l=20n why="bit 12 switch, scaled with its units so every branch drops the same voltage"}
C {lab_pin.sym} 120 70 0 0 {name=l123 lab=d12}
C {lab_pin.sym} 80 100 0 0 {name=l124 lab=t12}
C {lab_pin.sym} 120 130 0 0 {name=l125 lab=track}
C {lab_pin.sym} 120 100 0 0 {name=l126 lab=vss}
