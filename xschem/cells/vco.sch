v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: 3-stage ring on a shared footer node vsn, tuned by vctl and by the track DAC behind a held low-pass; 5-bit switched C bank on each node; two-inverter tap buffers p0..p2 (p_i follows n_i)} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vctl}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=track}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=b3}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=b4}
C {opin.sym} -400 -120 0 0 {name=p9 lab=p0}
C {opin.sym} -400 -80 0 0 {name=p10 lab=p1}
C {opin.sym} -400 -40 0 0 {name=p11 lab=p2}
C {iopin.sym} -400 0 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p13 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_slvt nfin=120 l=40n why="ring pull-up, unstarved: half the pull-down's fins keep the rise short, so the starved fall sets the period; 2x min length for flicker"}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=n2}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=n0}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {nfet.sym} 100 -200 0 0 {name=N2 model=nmos_slvt nfin=240 l=40n why="ring pull-down: wide, so the footers and not this device set the fall and the period follows their current; 2x min length for flicker"}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=n0}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=n2}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=t0}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=vss}
C {nfet.sym} 200 -200 0 0 {name=N3 model=nmos_slvt nfin=480 l=20n why="stage enable: cuts this pull-down when en is low; twice the pull-down's fins, little drop"}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=t0}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=vsn}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
C {nfet.sym} 300 -200 0 0 {name=N4 model=nmos_rvt nfin=1000 l=40n why="fixed node load, a MOS gate so the band plan tracks Vt; 1000 fins put f_max at 6.99 GHz at ss, 25 C and f_min at 5.40 GHz at ff, -20 C"}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=n0}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 -200 0 0 {name=N5 model=pmos_lvt nfin=12 l=20n why="tap stage 1: three times its pull-down, so its threshold sits high and the taps keep 48-54 % duty against the ring's short rise and starved fall; 16 fins of gate on the ring node"}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=n0}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=q0}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {nfet.sym} 500 -200 0 0 {name=N6 model=nmos_lvt nfin=4 l=20n why="tap stage 1 pull-down, a third of its pull-up"}
C {lab_pin.sym} 520 -230 0 0 {name=l21 lab=q0}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=n0}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=vss}
C {pfet.sym} 600 -200 0 0 {name=N7 model=pmos_lvt nfin=32 l=20n why="tap stage 2: R_on of a few 100 ohm against the hm prefilter, full swing into 6.6-7.8 GHz at ss"}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=q0}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=p0}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 700 -200 0 0 {name=N8 model=nmos_lvt nfin=32 l=20n why="tap stage 2, as its pull-up; all three taps equal so the ring nodes load alike"}
C {lab_pin.sym} 720 -230 0 0 {name=l29 lab=p0}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=q0}
C {lab_pin.sym} 720 -170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l32 lab=vss}
C {pfet.sym} 800 -200 0 0 {name=N9 model=pmos_slvt nfin=10 l=20n why="band switch b0, 10 units of 1 fin: on (b0=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=n0}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=s00}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=vdd}
C {cap.sym} 920 -200 0 0 {name=C1 value=\{2.3f*cspread\} why="band cap b0, 10 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 920 -230 0 0 {name=l37 lab=s00}
C {lab_pin.sym} 920 -170 0 0 {name=l38 lab=vss}
C {cap.sym} 1020 -200 0 0 {name=C2 value=\{9*cwire*cspread\} why="wire of the other 9 unit branches merged into b0 (the netlister adds one cwire)"}
C {lab_pin.sym} 1020 -230 0 0 {name=l39 lab=s00}
C {lab_pin.sym} 1020 -170 0 0 {name=l40 lab=vss}
C {pfet.sym} 1100 -200 0 0 {name=N10 model=pmos_slvt nfin=20 l=20n why="band switch b1, 20 units of 1 fin: on (b1=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 1120 -230 0 0 {name=l41 lab=n0}
C {lab_pin.sym} 1080 -200 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 1120 -170 0 0 {name=l43 lab=s01}
C {lab_pin.sym} 1120 -200 0 0 {name=l44 lab=vdd}
C {cap.sym} 1220 -200 0 0 {name=C3 value=\{4.6f*cspread\} why="band cap b1, 20 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 1220 -230 0 0 {name=l45 lab=s01}
C {lab_pin.sym} 1220 -170 0 0 {name=l46 lab=vss}
C {cap.sym} 1320 -200 0 0 {name=C4 value=\{19*cwire*cspread\} why="wire of the other 19 unit branches merged into b1 (the netlister adds one cwire)"}
C {lab_pin.sym} 1320 -230 0 0 {name=l47 lab=s01}
C {lab_pin.sym} 1320 -170 0 0 {name=l48 lab=vss}
C {pfet.sym} 1400 -200 0 0 {name=N11 model=pmos_slvt nfin=40 l=20n why="band switch b2, 40 units of 1 fin: on (b2=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 1420 -230 0 0 {name=l49 lab=n0}
C {lab_pin.sym} 1380 -200 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1420 -170 0 0 {name=l51 lab=s02}
C {lab_pin.sym} 1420 -200 0 0 {name=l52 lab=vdd}
C {cap.sym} 1520 -200 0 0 {name=C5 value=\{9.2f*cspread\} why="band cap b2, 40 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 1520 -230 0 0 {name=l53 lab=s02}
C {lab_pin.sym} 1520 -170 0 0 {name=l54 lab=vss}
C {cap.sym} 1620 -200 0 0 {name=C6 value=\{39*cwire*cspread\} why="wire of the other 39 unit branches merged into b2 (the netlister adds one cwire)"}
C {lab_pin.sym} 1620 -230 0 0 {name=l55 lab=s02}
C {lab_pin.sym} 1620 -170 0 0 {name=l56 lab=vss}
C {pfet.sym} 1700 -200 0 0 {name=N12 model=pmos_slvt nfin=80 l=20n why="band switch b3, 80 units of 1 fin: on (b3=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 1720 -230 0 0 {name=l57 lab=n0}
C {lab_pin.sym} 1680 -200 0 0 {name=l58 lab=b3}
C {lab_pin.sym} 1720 -170 0 0 {name=l59 lab=s03}
C {lab_pin.sym} 1720 -200 0 0 {name=l60 lab=vdd}
C {cap.sym} 1820 -200 0 0 {name=C7 value=\{18.4f*cspread\} why="band cap b3, 80 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 1820 -230 0 0 {name=l61 lab=s03}
C {lab_pin.sym} 1820 -170 0 0 {name=l62 lab=vss}
C {cap.sym} 1920 -200 0 0 {name=C8 value=\{79*cwire*cspread\} why="wire of the other 79 unit branches merged into b3 (the netlister adds one cwire)"}
C {lab_pin.sym} 1920 -230 0 0 {name=l63 lab=s03}
C {lab_pin.sym} 1920 -170 0 0 {name=l64 lab=vss}
C {pfet.sym} 2000 -200 0 0 {name=N13 model=pmos_slvt nfin=160 l=20n why="band switch b4, 160 units of 1 fin: on (b4=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 2020 -230 0 0 {name=l65 lab=n0}
C {lab_pin.sym} 1980 -200 0 0 {name=l66 lab=b4}
C {lab_pin.sym} 2020 -170 0 0 {name=l67 lab=s04}
C {lab_pin.sym} 2020 -200 0 0 {name=l68 lab=vdd}
C {cap.sym} 2120 -200 0 0 {name=C9 value=\{36.8f*cspread\} why="band cap b4, 160 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 2120 -230 0 0 {name=l69 lab=s04}
C {lab_pin.sym} 2120 -170 0 0 {name=l70 lab=vss}
C {cap.sym} 2220 -200 0 0 {name=C10 value=\{159*cwire*cspread\} why="wire of the other 159 unit branches merged into b4 (the netlister adds one cwire)"}
C {lab_pin.sym} 2220 -230 0 0 {name=l71 lab=s04}
C {lab_pin.sym} 2220 -170 0 0 {name=l72 lab=vss}
C {pfet.sym} 2300 -200 0 0 {name=N14 model=pmos_slvt nfin=120 l=40n why="ring pull-up, unstarved: half the pull-down's fins keep the rise short, so the starved fall sets the period; 2x min length for flicker"}
C {lab_pin.sym} 2320 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2280 -200 0 0 {name=l74 lab=n0}
C {lab_pin.sym} 2320 -170 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 2320 -200 0 0 {name=l76 lab=vdd}
C {nfet.sym} 2400 -200 0 0 {name=N15 model=nmos_slvt nfin=240 l=40n why="ring pull-down: wide, so the footers and not this device set the fall and the period follows their current; 2x min length for flicker"}
C {lab_pin.sym} 2420 -230 0 0 {name=l77 lab=n1}
C {lab_pin.sym} 2380 -200 0 0 {name=l78 lab=n0}
C {lab_pin.sym} 2420 -170 0 0 {name=l79 lab=t1}
C {lab_pin.sym} 2420 -200 0 0 {name=l80 lab=vss}
C {nfet.sym} 2500 -200 0 0 {name=N16 model=nmos_slvt nfin=480 l=20n why="stage enable: cuts this pull-down when en is low; twice the pull-down's fins, little drop"}
C {lab_pin.sym} 2520 -230 0 0 {name=l81 lab=t1}
C {lab_pin.sym} 2480 -200 0 0 {name=l82 lab=en}
C {lab_pin.sym} 2520 -170 0 0 {name=l83 lab=vsn}
C {lab_pin.sym} 2520 -200 0 0 {name=l84 lab=vss}
C {nfet.sym} 2600 -200 0 0 {name=N17 model=nmos_rvt nfin=1000 l=40n why="fixed node load, a MOS gate so the band plan tracks Vt; 1000 fins put f_max at 6.99 GHz at ss, 25 C and f_min at 5.40 GHz at ff, -20 C"}
C {lab_pin.sym} 2620 -230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 2620 -170 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l88 lab=vss}
C {pfet.sym} 2700 -200 0 0 {name=N18 model=pmos_lvt nfin=12 l=20n why="tap stage 1: three times its pull-down, so its threshold sits high and the taps keep 48-54 % duty against the ring's short rise and starved fall; 16 fins of gate on the ring node"}
C {lab_pin.sym} 2720 -230 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l90 lab=n1}
C {lab_pin.sym} 2720 -170 0 0 {name=l91 lab=q1}
C {lab_pin.sym} 2720 -200 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2800 -200 0 0 {name=N19 model=nmos_lvt nfin=4 l=20n why="tap stage 1 pull-down, a third of its pull-up"}
C {lab_pin.sym} 2820 -230 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 2780 -200 0 0 {name=l94 lab=n1}
C {lab_pin.sym} 2820 -170 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 -200 0 0 {name=l96 lab=vss}
C {pfet.sym} 2900 -200 0 0 {name=N20 model=pmos_lvt nfin=32 l=20n why="tap stage 2: R_on of a few 100 ohm against the hm prefilter, full swing into 6.6-7.8 GHz at ss"}
C {lab_pin.sym} 2920 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2880 -200 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 2920 -170 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 2920 -200 0 0 {name=l100 lab=vdd}
C {nfet.sym} 0 100 0 0 {name=N21 model=nmos_lvt nfin=32 l=20n why="tap stage 2, as its pull-up; all three taps equal so the ring nodes load alike"}
C {lab_pin.sym} 20 70 0 0 {name=l101 lab=p1}
C {lab_pin.sym} -20 100 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 20 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l104 lab=vss}
C {pfet.sym} 100 100 0 0 {name=N22 model=pmos_slvt nfin=10 l=20n why="band switch b0, 10 units of 1 fin: on (b0=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 120 70 0 0 {name=l105 lab=n1}
C {lab_pin.sym} 80 100 0 0 {name=l106 lab=b0}
C {lab_pin.sym} 120 130 0 0 {name=l107 lab=s10}
C {lab_pin.sym} 120 100 0 0 {name=l108 lab=vdd}
C {cap.sym} 220 100 0 0 {name=C11 value=\{2.3f*cspread\} why="band cap b0, 10 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 220 70 0 0 {name=l109 lab=s10}
C {lab_pin.sym} 220 130 0 0 {name=l110 lab=vss}
C {cap.sym} 320 100 0 0 {name=C12 value=\{9*cwire*cspread\} why="wire of the other 9 unit branches merged into b0 (the netlister adds one cwire)"}
C {lab_pin.sym} 320 70 0 0 {name=l111 lab=s10}
C {lab_pin.sym} 320 130 0 0 {name=l112 lab=vss}
C {pfet.sym} 400 100 0 0 {name=N23 model=pmos_slvt nfin=20 l=20n why="band switch b1, 20 units of 1 fin: on (b1=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 420 70 0 0 {name=l113 lab=n1}
C {lab_pin.sym} 380 100 0 0 {name=l114 lab=b1}
C {lab_pin.sym} 420 130 0 0 {name=l115 lab=s11}
C {lab_pin.sym} 420 100 0 0 {name=l116 lab=vdd}
C {cap.sym} 520 100 0 0 {name=C13 value=\{4.6f*cspread\} why="band cap b1, 20 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 520 70 0 0 {name=l117 lab=s11}
C {lab_pin.sym} 520 130 0 0 {name=l118 lab=vss}
C {cap.sym} 620 100 0 0 {name=C14 value=\{19*cwire*cspread\} why="wire of the other 19 unit branches merged into b1 (the netlister adds one cwire)"}
C {lab_pin.sym} 620 70 0 0 {name=l119 lab=s11}
C {lab_pin.sym} 620 130 0 0 {name=l120 lab=vss}
C {pfet.sym} 700 100 0 0 {name=N24 model=pmos_slvt nfin=40 l=20n why="band switch b2, 40 units of 1 fin: on (b2=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 720 70 0 0 {name=l121 lab=n1}
C {lab_pin.sym} 680 100 0 0 {name=l122 lab=b2}
C {lab_pin.sym} 720 130 0 0 {name=l123 lab=s12}
C {lab_pin.sym} 720 100 0 0 {name=l124 lab=vdd}
C {cap.sym} 820 100 0 0 {name=C15 value=\{9.2f*cspread\} why="band cap b2, 40 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 820 70 0 0 {name=l125 lab=s12}
C {lab_pin.sym} 820 130 0 0 {name=l126 lab=vss}
C {cap.sym} 920 100 0 0 {name=C16 value=\{39*cwire*cspread\} why="wire of the other 39 unit branches merged into b2 (the netlister adds one cwire)"}
C {lab_pin.sym} 920 70 0 0 {name=l127 lab=s12}
C {lab_pin.sym} 920 130 0 0 {name=l128 lab=vss}
C {pfet.sym} 1000 100 0 0 {name=N25 model=pmos_slvt nfin=80 l=20n why="band switch b3, 80 units of 1 fin: on (b3=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 1020 70 0 0 {name=l129 lab=n1}
C {lab_pin.sym} 980 100 0 0 {name=l130 lab=b3}
C {lab_pin.sym} 1020 130 0 0 {name=l131 lab=s13}
C {lab_pin.sym} 1020 100 0 0 {name=l132 lab=vdd}
C {cap.sym} 1120 100 0 0 {name=C17 value=\{18.4f*cspread\} why="band cap b3, 80 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 1120 70 0 0 {name=l133 lab=s13}
C {lab_pin.sym} 1120 130 0 0 {name=l134 lab=vss}
C {cap.sym} 1220 100 0 0 {name=C18 value=\{79*cwire*cspread\} why="wire of the other 79 unit branches merged into b3 (the netlister adds one cwire)"}
C {lab_pin.sym} 1220 70 0 0 {name=l135 lab=s13}
C {lab_pin.sym} 1220 130 0 0 {name=l136 lab=vss}
C {pfet.sym} 1300 100 0 0 {name=N26 model=pmos_slvt nfin=160 l=20n why="band switch b4, 160 units of 1 fin: on (b4=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 1320 70 0 0 {name=l137 lab=n1}
C {lab_pin.sym} 1280 100 0 0 {name=l138 lab=b4}
C {lab_pin.sym} 1320 130 0 0 {name=l139 lab=s14}
C {lab_pin.sym} 1320 100 0 0 {name=l140 lab=vdd}
C {cap.sym} 1420 100 0 0 {name=C19 value=\{36.8f*cspread\} why="band cap b4, 160 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 1420 70 0 0 {name=l141 lab=s14}
C {lab_pin.sym} 1420 130 0 0 {name=l142 lab=vss}
C {cap.sym} 1520 100 0 0 {name=C20 value=\{159*cwire*cspread\} why="wire of the other 159 unit branches merged into b4 (the netlister adds one cwire)"}
C {lab_pin.sym} 1520 70 0 0 {name=l143 lab=s14}
C {lab_pin.sym} 1520 130 0 0 {name=l144 lab=vss}
C {pfet.sym} 1600 100 0 0 {name=N27 model=pmos_slvt nfin=120 l=40n why="ring pull-up, unstarved: half the pull-down's fins keep the rise short, so the starved fall sets the period; 2x min length for flicker"}
C {lab_pin.sym} 1620 70 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l146 lab=n1}
C {lab_pin.sym} 1620 130 0 0 {name=l147 lab=n2}
C {lab_pin.sym} 1620 100 0 0 {name=l148 lab=vdd}
C {nfet.sym} 1700 100 0 0 {name=N28 model=nmos_slvt nfin=240 l=40n why="ring pull-down: wide, so the footers and not this device set the fall and the period follows their current; 2x min length for flicker"}
C {lab_pin.sym} 1720 70 0 0 {name=l149 lab=n2}
C {lab_pin.sym} 1680 100 0 0 {name=l150 lab=n1}
C {lab_pin.sym} 1720 130 0 0 {name=l151 lab=t2}
C {lab_pin.sym} 1720 100 0 0 {name=l152 lab=vss}
C {nfet.sym} 1800 100 0 0 {name=N29 model=nmos_slvt nfin=480 l=20n why="stage enable: cuts this pull-down when en is low; twice the pull-down's fins, little drop"}
C {lab_pin.sym} 1820 70 0 0 {name=l153 lab=t2}
C {lab_pin.sym} 1780 100 0 0 {name=l154 lab=en}
C {lab_pin.sym} 1820 130 0 0 {name=l155 lab=vsn}
C {lab_pin.sym} 1820 100 0 0 {name=l156 lab=vss}
C {nfet.sym} 1900 100 0 0 {name=N30 model=nmos_rvt nfin=1000 l=40n why="fixed node load, a MOS gate so the band plan tracks Vt; 1000 fins put f_max at 6.99 GHz at ss, 25 C and f_min at 5.40 GHz at ff, -20 C"}
C {lab_pin.sym} 1920 70 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l158 lab=n2}
C {lab_pin.sym} 1920 130 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l160 lab=vss}
C {pfet.sym} 2000 100 0 0 {name=N31 model=pmos_lvt nfin=12 l=20n why="tap stage 1: three times its pull-down, so its threshold sits high and the taps keep 48-54 % duty against the ring's short rise and starved fall; 16 fins of gate on the ring node"}
C {lab_pin.sym} 2020 70 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1980 100 0 0 {name=l162 lab=n2}
C {lab_pin.sym} 2020 130 0 0 {name=l163 lab=q2}
C {lab_pin.sym} 2020 100 0 0 {name=l164 lab=vdd}
C {nfet.sym} 2100 100 0 0 {name=N32 model=nmos_lvt nfin=4 l=20n why="tap stage 1 pull-down, a third of its pull-up"}
C {lab_pin.sym} 2120 70 0 0 {name=l165 lab=q2}
C {lab_pin.sym} 2080 100 0 0 {name=l166 lab=n2}
C {lab_pin.sym} 2120 130 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l168 lab=vss}
C {pfet.sym} 2200 100 0 0 {name=N33 model=pmos_lvt nfin=32 l=20n why="tap stage 2: R_on of a few 100 ohm against the hm prefilter, full swing into 6.6-7.8 GHz at ss"}
C {lab_pin.sym} 2220 70 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2180 100 0 0 {name=l170 lab=q2}
C {lab_pin.sym} 2220 130 0 0 {name=l171 lab=p2}
C {lab_pin.sym} 2220 100 0 0 {name=l172 lab=vdd}
C {nfet.sym} 2300 100 0 0 {name=N34 model=nmos_lvt nfin=32 l=20n why="tap stage 2, as its pull-up; all three taps equal so the ring nodes load alike"}
C {lab_pin.sym} 2320 70 0 0 {name=l173 lab=p2}
C {lab_pin.sym} 2280 100 0 0 {name=l174 lab=q2}
C {lab_pin.sym} 2320 130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l176 lab=vss}
C {pfet.sym} 2400 100 0 0 {name=N35 model=pmos_slvt nfin=10 l=20n why="band switch b0, 10 units of 1 fin: on (b0=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 2420 70 0 0 {name=l177 lab=n2}
C {lab_pin.sym} 2380 100 0 0 {name=l178 lab=b0}
C {lab_pin.sym} 2420 130 0 0 {name=l179 lab=s20}
C {lab_pin.sym} 2420 100 0 0 {name=l180 lab=vdd}
C {cap.sym} 2520 100 0 0 {name=C21 value=\{2.3f*cspread\} why="band cap b0, 10 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 2520 70 0 0 {name=l181 lab=s20}
C {lab_pin.sym} 2520 130 0 0 {name=l182 lab=vss}
C {cap.sym} 2620 100 0 0 {name=C22 value=\{9*cwire*cspread\} why="wire of the other 9 unit branches merged into b0 (the netlister adds one cwire)"}
C {lab_pin.sym} 2620 70 0 0 {name=l183 lab=s20}
C {lab_pin.sym} 2620 130 0 0 {name=l184 lab=vss}
C {pfet.sym} 2700 100 0 0 {name=N36 model=pmos_slvt nfin=20 l=20n why="band switch b1, 20 units of 1 fin: on (b1=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 2720 70 0 0 {name=l185 lab=n2}
C {lab_pin.sym} 2680 100 0 0 {name=l186 lab=b1}
C {lab_pin.sym} 2720 130 0 0 {name=l187 lab=s21}
C {lab_pin.sym} 2720 100 0 0 {name=l188 lab=vdd}
C {cap.sym} 2820 100 0 0 {name=C23 value=\{4.6f*cspread\} why="band cap b1, 20 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 2820 70 0 0 {name=l189 lab=s21}
C {lab_pin.sym} 2820 130 0 0 {name=l190 lab=vss}
C {cap.sym} 2920 100 0 0 {name=C24 value=\{19*cwire*cspread\} why="wire of the other 19 unit branches merged into b1 (the netlister adds one cwire)"}
C {lab_pin.sym} 2920 70 0 0 {name=l191 lab=s21}
C {lab_pin.sym} 2920 130 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N37 model=pmos_slvt nfin=40 l=20n why="band switch b2, 40 units of 1 fin: on (b2=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 20 370 0 0 {name=l193 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l194 lab=b2}
C {lab_pin.sym} 20 430 0 0 {name=l195 lab=s22}
C {lab_pin.sym} 20 400 0 0 {name=l196 lab=vdd}
C {cap.sym} 120 400 0 0 {name=C25 value=\{9.2f*cspread\} why="band cap b2, 40 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 120 370 0 0 {name=l197 lab=s22}
C {lab_pin.sym} 120 430 0 0 {name=l198 lab=vss}
C {cap.sym} 220 400 0 0 {name=C26 value=\{39*cwire*cspread\} why="wire of the other 39 unit branches merged into b2 (the netlister adds one cwire)"}
C {lab_pin.sym} 220 370 0 0 {name=l199 lab=s22}
C {lab_pin.sym} 220 430 0 0 {name=l200 lab=vss}
C {pfet.sym} 300 400 0 0 {name=N38 model=pmos_slvt nfin=80 l=20n why="band switch b3, 80 units of 1 fin: on (b3=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 320 370 0 0 {name=l201 lab=n2}
C {lab_pin.sym} 280 400 0 0 {name=l202 lab=b3}
C {lab_pin.sym} 320 430 0 0 {name=l203 lab=s23}
C {lab_pin.sym} 320 400 0 0 {name=l204 lab=vdd}
C {cap.sym} 420 400 0 0 {name=C27 value=\{18.4f*cspread\} why="band cap b3, 80 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 420 370 0 0 {name=l205 lab=s23}
C {lab_pin.sym} 420 430 0 0 {name=l206 lab=vss}
C {cap.sym} 520 400 0 0 {name=C28 value=\{79*cwire*cspread\} why="wire of the other 79 unit branches merged into b3 (the netlister adds one cwire)"}
C {lab_pin.sym} 520 370 0 0 {name=l207 lab=s23}
C {lab_pin.sym} 520 430 0 0 {name=l208 lab=vss}
C {pfet.sym} 600 400 0 0 {name=N39 model=pmos_slvt nfin=160 l=20n why="band switch b4, 160 units of 1 fin: on (b4=0) adds its cap; R_on*C alike for every bit"}
C {lab_pin.sym} 620 370 0 0 {name=l209 lab=n2}
C {lab_pin.sym} 580 400 0 0 {name=l210 lab=b4}
C {lab_pin.sym} 620 430 0 0 {name=l211 lab=s24}
C {lab_pin.sym} 620 400 0 0 {name=l212 lab=vdd}
C {cap.sym} 720 400 0 0 {name=C29 value=\{36.8f*cspread\} why="band cap b4, 160 units of 0.23f; binary, b4 the MSB"}
C {lab_pin.sym} 720 370 0 0 {name=l213 lab=s24}
C {lab_pin.sym} 720 430 0 0 {name=l214 lab=vss}
C {cap.sym} 820 400 0 0 {name=C30 value=\{159*cwire*cspread\} why="wire of the other 159 unit branches merged into b4 (the netlister adds one cwire)"}
C {lab_pin.sym} 820 370 0 0 {name=l215 lab=s24}
C {lab_pin.sym} 820 430 0 0 {name=l216 lab=vss}
C {nfet.sym} 900 400 0 0 {name=N40 model=nmos_slvt nfin=1 l=600n why="fixed footer: keeps the ring running while tg is still low after power-up; one long fin carries about 1 % of the current"}
C {lab_pin.sym} 920 370 0 0 {name=l217 lab=vsn}
C {lab_pin.sym} 880 400 0 0 {name=l218 lab=en}
C {lab_pin.sym} 920 430 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l220 lab=vss}
C {nfet.sym} 1000 400 0 0 {name=N41 model=nmos_slvt nfin=7 l=20n why="vctl footer: steers a few % of the current, K_vco 1.0-3.2 GHz/V over corners; at 20 nm it turns on early enough that the gain holds within 15 % over half a band at ss"}
C {lab_pin.sym} 1020 370 0 0 {name=l221 lab=vsn}
C {lab_pin.sym} 980 400 0 0 {name=l222 lab=vctl}
C {lab_pin.sym} 1020 430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l224 lab=vss}
C {nfet.sym} 1100 400 0 0 {name=N42 model=nmos_slvt nfin=6000 l=240n why="track footer: mirror of trk's diode (same kind and length) through the low-pass, in weak inversion, so the word sets the ring's current; 6000 fins of 240 nm for low flicker, which every stage shares"}
C {lab_pin.sym} 1120 370 0 0 {name=l225 lab=vsn}
C {lab_pin.sym} 1080 400 0 0 {name=l226 lab=tg}
C {lab_pin.sym} 1120 430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l228 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=N43 model=pmos_lvt nfin=1 l=20n why="enable inverter, minimum"}
C {lab_pin.sym} 1220 370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l230 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l231 lab=enb}
C {lab_pin.sym} 1220 400 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1300 400 0 0 {name=N44 model=nmos_lvt nfin=1 l=20n why="enable inverter, minimum"}
C {lab_pin.sym} 1320 370 0 0 {name=l233 lab=enb}
C {lab_pin.sym} 1280 400 0 0 {name=l234 lab=en}
C {lab_pin.sym} 1320 430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l236 lab=vss}
C {pfet.sym} 1400 400 0 0 {name=N45 model=pmos_rvt nfin=1 l=20n why="holds n0 high when disabled; one fin, little load on the node"}
C {lab_pin.sym} 1420 370 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l238 lab=en}
C {lab_pin.sym} 1420 430 0 0 {name=l239 lab=n0}
C {lab_pin.sym} 1420 400 0 0 {name=l240 lab=vdd}
C {nfet.sym} 1500 400 0 0 {name=N46 model=nmos_rvt nfin=1 l=20n why="holds n1 low when disabled; then n2 is high and the ring is static"}
C {lab_pin.sym} 1520 370 0 0 {name=l241 lab=n1}
C {lab_pin.sym} 1480 400 0 0 {name=l242 lab=enb}
C {lab_pin.sym} 1520 430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l244 lab=vss}
C {res.sym} 1620 400 0 0 {name=R1 value=\{15k*rspread\} why="track low-pass with C: about 6 us (4-9 us over the spreads), so the DAC's noise is filtered above 30 kHz; the DAC stays on through standby and drives tg through it, because the footer's gate leakage would droop an isolated tg"}
C {lab_pin.sym} 1620 370 0 0 {name=l245 lab=track}
C {lab_pin.sym} 1620 430 0 0 {name=l246 lab=tg}
C {cap.sym} 1820 400 0 0 {name=C31 value=\{400p*cspread\} why="track low-pass capacitor; 400 pF keeps the kick that the ring's start couples into tg through the footer's gate to 0.07-0.19 mV before C32 cancels most of it"}
C {lab_pin.sym} 1820 370 0 0 {name=l251 lab=tg}
C {lab_pin.sym} 1820 430 0 0 {name=l252 lab=vss}
C {cap.sym} 1920 400 0 0 {name=C32 value=\{85f*cspread\} why="cancels the kick that the ring's start gives tg through the footer's gate: enb falls by vdd as vsn rises, so the footer's charge is taken back; 85 fF leaves -1.7, -0.6 and +6.2 MHz of the 11, 7 and 33 MHz kicks at tt, ss and ff"}
C {lab_pin.sym} 1920 370 0 0 {name=l253 lab=tg}
C {lab_pin.sym} 1920 430 0 0 {name=l254 lab=enb}
C {cap.sym} 2020 400 0 0 {name=C33 value=\{2p*cspread\} why="holds en still at the ring's frequency: the stage enables' 1440 fins couple the stages' swing into it, and behind a 200 ohm driver that ran the ring 0.7 % fast"}
C {lab_pin.sym} 2020 370 0 0 {name=l255 lab=en}
C {lab_pin.sym} 2020 430 0 0 {name=l256 lab=vss}
