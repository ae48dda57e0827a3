v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: 3-stage ring starved on a shared NMOS footer, by vctl (fast path) and by the track DAC (slow path); 5-bit PMOS-switched C bank on each node, every bit weighted as 2^k unit branches (switch fins, cap and branch wire all scale with the weight); two-inverter tapered tap buffers p0..p2 (non-inverting: p_i follows n_i)} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vctl}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=track}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=b4}
C {opin.sym} -400 -120 0 0 {name=p8 lab=p0}
C {opin.sym} -400 -80 0 0 {name=p9 lab=p1}
C {opin.sym} -400 -40 0 0 {name=p10 lab=p2}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_slvt nfin=8 l=40n why="ring pull-up, unstarved; 2x min length for flicker; sets the rising edge (as vco)"}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=n2}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=n0}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 -100 0 0 {name=N2 model=nmos_slvt nfin=8 l=40n why="ring pull-down; 2x min length (as vco)"}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=n0}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=n2}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=t0}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_slvt nfin=16 l=20n why="stage enable: cuts this pull-down when en is low; wide, little drop (as vco)"}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=t0}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vsn}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 100 -100 0 0 {name=N4 model=nmos_rvt nfin=61 l=40n why="fixed node load, a MOS gate so the top band tracks Vt; 61 fins put band 22 at 6.22 GHz at 0.375 V (tt)"}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=n0}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=vss}
C {pfet.sym} 200 -200 0 0 {name=N5 model=pmos_lvt nfin=8 l=20n why="tap stage 1 pull-up: 8 fins, the ring node sees 8+8 fins of gate (vco: 2+2); drives stage 2 at fan-out 4"}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=n0}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=q0}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=vdd}
C {nfet.sym} 200 -100 0 0 {name=N6 model=nmos_lvt nfin=8 l=20n why="tap stage 1 pull-down, as its pull-up"}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=q0}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=n0}
C {lab_pin.sym} 220 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l24 lab=vss}
C {pfet.sym} 300 -200 0 0 {name=N7 model=pmos_lvt nfin=32 l=20n why="tap stage 2 pull-up: 32 fins, R_on a few 100 ohm << the hm prefilter 1.5 kohm: p0 swings 0.60 of 0.665 V at ss 105 C, 6.6-7.8 GHz (vco: 0.18 Vpp at tt)"}
C {lab_pin.sym} 320 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l26 lab=q0}
C {lab_pin.sym} 320 -170 0 0 {name=l27 lab=p0}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 300 -100 0 0 {name=N8 model=nmos_lvt nfin=32 l=20n why="tap stage 2 pull-down, as its pull-up; all three taps equal so the ring nodes load alike"}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=p0}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=q0}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 100 0 0 {name=N9 model=pmos_slvt nfin=1 l=20n why="band switch b0 = 1 unit switches of 1 fin merged: on (b0=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 20 70 0 0 {name=l33 lab=n0}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 20 130 0 0 {name=l35 lab=s00}
C {lab_pin.sym} 20 100 0 0 {name=l36 lab=vdd}
C {cap.sym} 20 200 0 0 {name=C1 value=\{0.2f*cspread\} why="band cap b0, 1 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=s00}
C {lab_pin.sym} 20 230 0 0 {name=l38 lab=vss}
C {pfet.sym} 60 100 0 0 {name=N10 model=pmos_slvt nfin=2 l=20n why="band switch b1 = 2 unit switches of 1 fin merged: on (b1=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 80 70 0 0 {name=l39 lab=n0}
C {lab_pin.sym} 40 100 0 0 {name=l40 lab=b1}
C {lab_pin.sym} 80 130 0 0 {name=l41 lab=s01}
C {lab_pin.sym} 80 100 0 0 {name=l42 lab=vdd}
C {cap.sym} 80 200 0 0 {name=C2 value=\{0.4f*cspread\} why="band cap b1, 2 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 80 170 0 0 {name=l43 lab=s01}
C {lab_pin.sym} 80 230 0 0 {name=l44 lab=vss}
C {cap.sym} 80 300 0 0 {name=C3 value=\{1*cwire*cspread\} why="wire of the 1 other unit branches merged into b1 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 80 270 0 0 {name=l45 lab=s01}
C {lab_pin.sym} 80 330 0 0 {name=l46 lab=vss}
C {pfet.sym} 120 100 0 0 {name=N11 model=pmos_slvt nfin=4 l=20n why="band switch b2 = 4 unit switches of 1 fin merged: on (b2=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 140 70 0 0 {name=l47 lab=n0}
C {lab_pin.sym} 100 100 0 0 {name=l48 lab=b2}
C {lab_pin.sym} 140 130 0 0 {name=l49 lab=s02}
C {lab_pin.sym} 140 100 0 0 {name=l50 lab=vdd}
C {cap.sym} 140 200 0 0 {name=C4 value=\{0.8f*cspread\} why="band cap b2, 4 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 140 170 0 0 {name=l51 lab=s02}
C {lab_pin.sym} 140 230 0 0 {name=l52 lab=vss}
C {cap.sym} 140 300 0 0 {name=C5 value=\{3*cwire*cspread\} why="wire of the 3 other unit branches merged into b2 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 140 270 0 0 {name=l53 lab=s02}
C {lab_pin.sym} 140 330 0 0 {name=l54 lab=vss}
C {pfet.sym} 180 100 0 0 {name=N12 model=pmos_slvt nfin=8 l=20n why="band switch b3 = 8 unit switches of 1 fin merged: on (b3=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 200 70 0 0 {name=l55 lab=n0}
C {lab_pin.sym} 160 100 0 0 {name=l56 lab=b3}
C {lab_pin.sym} 200 130 0 0 {name=l57 lab=s03}
C {lab_pin.sym} 200 100 0 0 {name=l58 lab=vdd}
C {cap.sym} 200 200 0 0 {name=C6 value=\{1.6f*cspread\} why="band cap b3, 8 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 200 170 0 0 {name=l59 lab=s03}
C {lab_pin.sym} 200 230 0 0 {name=l60 lab=vss}
C {cap.sym} 200 300 0 0 {name=C7 value=\{7*cwire*cspread\} why="wire of the 7 other unit branches merged into b3 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 200 270 0 0 {name=l61 lab=s03}
C {lab_pin.sym} 200 330 0 0 {name=l62 lab=vss}
C {pfet.sym} 240 100 0 0 {name=N13 model=pmos_slvt nfin=16 l=20n why="band switch b4 = 16 unit switches of 1 fin merged: on (b4=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 260 70 0 0 {name=l63 lab=n0}
C {lab_pin.sym} 220 100 0 0 {name=l64 lab=b4}
C {lab_pin.sym} 260 130 0 0 {name=l65 lab=s04}
C {lab_pin.sym} 260 100 0 0 {name=l66 lab=vdd}
C {cap.sym} 260 200 0 0 {name=C8 value=\{3.2f*cspread\} why="band cap b4, 16 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 260 170 0 0 {name=l67 lab=s04}
C {lab_pin.sym} 260 230 0 0 {name=l68 lab=vss}
C {cap.sym} 260 300 0 0 {name=C9 value=\{15*cwire*cspread\} why="wire of the 15 other unit branches merged into b4 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 260 270 0 0 {name=l69 lab=s04}
C {lab_pin.sym} 260 330 0 0 {name=l70 lab=vss}
C {pfet.sym} 700 -200 0 0 {name=N14 model=pmos_slvt nfin=8 l=40n why="ring pull-up, unstarved; 2x min length for flicker; sets the rising edge (as vco)"}
C {lab_pin.sym} 720 -230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l72 lab=n0}
C {lab_pin.sym} 720 -170 0 0 {name=l73 lab=n1}
C {lab_pin.sym} 720 -200 0 0 {name=l74 lab=vdd}
C {nfet.sym} 700 -100 0 0 {name=N15 model=nmos_slvt nfin=8 l=40n why="ring pull-down; 2x min length (as vco)"}
C {lab_pin.sym} 720 -130 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 680 -100 0 0 {name=l76 lab=n0}
C {lab_pin.sym} 720 -70 0 0 {name=l77 lab=t1}
C {lab_pin.sym} 720 -100 0 0 {name=l78 lab=vss}
C {nfet.sym} 700 0 0 0 {name=N16 model=nmos_slvt nfin=16 l=20n why="stage enable: cuts this pull-down when en is low; wide, little drop (as vco)"}
C {lab_pin.sym} 720 -30 0 0 {name=l79 lab=t1}
C {lab_pin.sym} 680 0 0 0 {name=l80 lab=en}
C {lab_pin.sym} 720 30 0 0 {name=l81 lab=vsn}
C {lab_pin.sym} 720 0 0 0 {name=l82 lab=vss}
C {nfet.sym} 800 -100 0 0 {name=N17 model=nmos_rvt nfin=61 l=40n why="fixed node load, a MOS gate so the top band tracks Vt; 61 fins put band 22 at 6.22 GHz at 0.375 V (tt)"}
C {lab_pin.sym} 820 -130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l84 lab=n1}
C {lab_pin.sym} 820 -70 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l86 lab=vss}
C {pfet.sym} 900 -200 0 0 {name=N18 model=pmos_lvt nfin=8 l=20n why="tap stage 1 pull-up: 8 fins, the ring node sees 8+8 fins of gate (vco: 2+2); drives stage 2 at fan-out 4"}
C {lab_pin.sym} 920 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l88 lab=n1}
C {lab_pin.sym} 920 -170 0 0 {name=l89 lab=q1}
C {lab_pin.sym} 920 -200 0 0 {name=l90 lab=vdd}
C {nfet.sym} 900 -100 0 0 {name=N19 model=nmos_lvt nfin=8 l=20n why="tap stage 1 pull-down, as its pull-up"}
C {lab_pin.sym} 920 -130 0 0 {name=l91 lab=q1}
C {lab_pin.sym} 880 -100 0 0 {name=l92 lab=n1}
C {lab_pin.sym} 920 -70 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l94 lab=vss}
C {pfet.sym} 1000 -200 0 0 {name=N20 model=pmos_lvt nfin=32 l=20n why="tap stage 2 pull-up: 32 fins, R_on a few 100 ohm << the hm prefilter 1.5 kohm: p0 swings 0.60 of 0.665 V at ss 105 C, 6.6-7.8 GHz (vco: 0.18 Vpp at tt)"}
C {lab_pin.sym} 1020 -230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l96 lab=q1}
C {lab_pin.sym} 1020 -170 0 0 {name=l97 lab=p1}
C {lab_pin.sym} 1020 -200 0 0 {name=l98 lab=vdd}
C {nfet.sym} 1000 -100 0 0 {name=N21 model=nmos_lvt nfin=32 l=20n why="tap stage 2 pull-down, as its pull-up; all three taps equal so the ring nodes load alike"}
C {lab_pin.sym} 1020 -130 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 980 -100 0 0 {name=l100 lab=q1}
C {lab_pin.sym} 1020 -70 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l102 lab=vss}
C {pfet.sym} 700 100 0 0 {name=N22 model=pmos_slvt nfin=1 l=20n why="band switch b0 = 1 unit switches of 1 fin merged: on (b0=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 720 70 0 0 {name=l103 lab=n1}
C {lab_pin.sym} 680 100 0 0 {name=l104 lab=b0}
C {lab_pin.sym} 720 130 0 0 {name=l105 lab=s10}
C {lab_pin.sym} 720 100 0 0 {name=l106 lab=vdd}
C {cap.sym} 720 200 0 0 {name=C10 value=\{0.2f*cspread\} why="band cap b0, 1 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 720 170 0 0 {name=l107 lab=s10}
C {lab_pin.sym} 720 230 0 0 {name=l108 lab=vss}
C {pfet.sym} 760 100 0 0 {name=N23 model=pmos_slvt nfin=2 l=20n why="band switch b1 = 2 unit switches of 1 fin merged: on (b1=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 780 70 0 0 {name=l109 lab=n1}
C {lab_pin.sym} 740 100 0 0 {name=l110 lab=b1}
C {lab_pin.sym} 780 130 0 0 {name=l111 lab=s11}
C {lab_pin.sym} 780 100 0 0 {name=l112 lab=vdd}
C {cap.sym} 780 200 0 0 {name=C11 value=\{0.4f*cspread\} why="band cap b1, 2 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 780 170 0 0 {name=l113 lab=s11}
C {lab_pin.sym} 780 230 0 0 {name=l114 lab=vss}
C {cap.sym} 780 300 0 0 {name=C12 value=\{1*cwire*cspread\} why="wire of the 1 other unit branches merged into b1 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 780 270 0 0 {name=l115 lab=s11}
C {lab_pin.sym} 780 330 0 0 {name=l116 lab=vss}
C {pfet.sym} 820 100 0 0 {name=N24 model=pmos_slvt nfin=4 l=20n why="band switch b2 = 4 unit switches of 1 fin merged: on (b2=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 840 70 0 0 {name=l117 lab=n1}
C {lab_pin.sym} 800 100 0 0 {name=l118 lab=b2}
C {lab_pin.sym} 840 130 0 0 {name=l119 lab=s12}
C {lab_pin.sym} 840 100 0 0 {name=l120 lab=vdd}
C {cap.sym} 840 200 0 0 {name=C13 value=\{0.8f*cspread\} why="band cap b2, 4 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 840 170 0 0 {name=l121 lab=s12}
C {lab_pin.sym} 840 230 0 0 {name=l122 lab=vss}
C {cap.sym} 840 300 0 0 {name=C14 value=\{3*cwire*cspread\} why="wire of the 3 other unit branches merged into b2 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 840 270 0 0 {name=l123 lab=s12}
C {lab_pin.sym} 840 330 0 0 {name=l124 lab=vss}
C {pfet.sym} 880 100 0 0 {name=N25 model=pmos_slvt nfin=8 l=20n why="band switch b3 = 8 unit switches of 1 fin merged: on (b3=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 900 70 0 0 {name=l125 lab=n1}
C {lab_pin.sym} 860 100 0 0 {name=l126 lab=b3}
C {lab_pin.sym} 900 130 0 0 {name=l127 lab=s13}
C {lab_pin.sym} 900 100 0 0 {name=l128 lab=vdd}
C {cap.sym} 900 200 0 0 {name=C15 value=\{1.6f*cspread\} why="band cap b3, 8 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 900 170 0 0 {name=l129 lab=s13}
C {lab_pin.sym} 900 230 0 0 {name=l130 lab=vss}
C {cap.sym} 900 300 0 0 {name=C16 value=\{7*cwire*cspread\} why="wire of the 7 other unit branches merged into b3 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 900 270 0 0 {name=l131 lab=s13}
C {lab_pin.sym} 900 330 0 0 {name=l132 lab=vss}
C {pfet.sym} 940 100 0 0 {name=N26 model=pmos_slvt nfin=16 l=20n why="band switch b4 = 16 unit switches of 1 fin merged: on (b4=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 960 70 0 0 {name=l133 lab=n1}
C {lab_pin.sym} 920 100 0 0 {name=l134 lab=b4}
C {lab_pin.sym} 960 130 0 0 {name=l135 lab=s14}
C {lab_pin.sym} 960 100 0 0 {name=l136 lab=vdd}
C {cap.sym} 960 200 0 0 {name=C17 value=\{3.2f*cspread\} why="band cap b4, 16 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 960 170 0 0 {name=l137 lab=s14}
C {lab_pin.sym} 960 230 0 0 {name=l138 lab=vss}
C {cap.sym} 960 300 0 0 {name=C18 value=\{15*cwire*cspread\} why="wire of the 15 other unit branches merged into b4 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 960 270 0 0 {name=l139 lab=s14}
C {lab_pin.sym} 960 330 0 0 {name=l140 lab=vss}
C {pfet.sym} 1400 -200 0 0 {name=N27 model=pmos_slvt nfin=8 l=40n why="ring pull-up, unstarved; 2x min length for flicker; sets the rising edge (as vco)"}
C {lab_pin.sym} 1420 -230 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l142 lab=n1}
C {lab_pin.sym} 1420 -170 0 0 {name=l143 lab=n2}
C {lab_pin.sym} 1420 -200 0 0 {name=l144 lab=vdd}
C {nfet.sym} 1400 -100 0 0 {name=N28 model=nmos_slvt nfin=8 l=40n why="ring pull-down; 2x min length (as vco)"}
C {lab_pin.sym} 1420 -130 0 0 {name=l145 lab=n2}
C {lab_pin.sym} 1380 -100 0 0 {name=l146 lab=n1}
C {lab_pin.sym} 1420 -70 0 0 {name=l147 lab=t2}
C {lab_pin.sym} 1420 -100 0 0 {name=l148 lab=vss}
C {nfet.sym} 1400 0 0 0 {name=N29 model=nmos_slvt nfin=16 l=20n why="stage enable: cuts this pull-down when en is low; wide, little drop (as vco)"}
C {lab_pin.sym} 1420 -30 0 0 {name=l149 lab=t2}
C {lab_pin.sym} 1380 0 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1420 30 0 0 {name=l151 lab=vsn}
C {lab_pin.sym} 1420 0 0 0 {name=l152 lab=vss}
C {nfet.sym} 1500 -100 0 0 {name=N30 model=nmos_rvt nfin=61 l=40n why="fixed node load, a MOS gate so the top band tracks Vt; 61 fins put band 22 at 6.22 GHz at 0.375 V (tt)"}
C {lab_pin.sym} 1520 -130 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1480 -100 0 0 {name=l154 lab=n2}
C {lab_pin.sym} 1520 -70 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l156 lab=vss}
C {pfet.sym} 1600 -200 0 0 {name=N31 model=pmos_lvt nfin=8 l=20n why="tap stage 1 pull-up: 8 fins, the ring node sees 8+8 fins of gate (vco: 2+2); drives stage 2 at fan-out 4"}
C {lab_pin.sym} 1620 -230 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l158 lab=n2}
C {lab_pin.sym} 1620 -170 0 0 {name=l159 lab=q2}
C {lab_pin.sym} 1620 -200 0 0 {name=l160 lab=vdd}
C {nfet.sym} 1600 -100 0 0 {name=N32 model=nmos_lvt nfin=8 l=20n why="tap stage 1 pull-down, as its pull-up"}
C {lab_pin.sym} 1620 -130 0 0 {name=l161 lab=q2}
C {lab_pin.sym} 1580 -100 0 0 {name=l162 lab=n2}
C {lab_pin.sym} 1620 -70 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l164 lab=vss}
C {pfet.sym} 1700 -200 0 0 {name=N33 model=pmos_lvt nfin=32 l=20n why="tap stage 2 pull-up: 32 fins, R_on a few 100 ohm << the hm prefilter 1.5 kohm: p0 swings 0.60 of 0.665 V at ss 105 C, 6.6-7.8 GHz (vco: 0.18 Vpp at tt)"}
C {lab_pin.sym} 1720 -230 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l166 lab=q2}
C {lab_pin.sym} 1720 -170 0 0 {name=l167 lab=p2}
C {lab_pin.sym} 1720 -200 0 0 {name=l168 lab=vdd}
C {nfet.sym} 1700 -100 0 0 {name=N34 model=nmos_lvt nfin=32 l=20n why="tap stage 2 pull-down, as its pull-up; all three taps equal so the ring nodes load alike"}
C {lab_pin.sym} 1720 -130 0 0 {name=l169 lab=p2}
C {lab_pin.sym} 1680 -100 0 0 {name=l170 lab=q2}
C {lab_pin.sym} 1720 -70 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1720 -100 0 0 {name=l172 lab=vss}
C {pfet.sym} 1400 100 0 0 {name=N35 model=pmos_slvt nfin=1 l=20n why="band switch b0 = 1 unit switches of 1 fin merged: on (b0=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 1420 70 0 0 {name=l173 lab=n2}
C {lab_pin.sym} 1380 100 0 0 {name=l174 lab=b0}
C {lab_pin.sym} 1420 130 0 0 {name=l175 lab=s20}
C {lab_pin.sym} 1420 100 0 0 {name=l176 lab=vdd}
C {cap.sym} 1420 200 0 0 {name=C19 value=\{0.2f*cspread\} why="band cap b0, 1 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 1420 170 0 0 {name=l177 lab=s20}
C {lab_pin.sym} 1420 230 0 0 {name=l178 lab=vss}
C {pfet.sym} 1460 100 0 0 {name=N36 model=pmos_slvt nfin=2 l=20n why="band switch b1 = 2 unit switches of 1 fin merged: on (b1=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 1480 70 0 0 {name=l179 lab=n2}
C {lab_pin.sym} 1440 100 0 0 {name=l180 lab=b1}
C {lab_pin.sym} 1480 130 0 0 {name=l181 lab=s21}
C {lab_pin.sym} 1480 100 0 0 {name=l182 lab=vdd}
C {cap.sym} 1480 200 0 0 {name=C20 value=\{0.4f*cspread\} why="band cap b1, 2 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 1480 170 0 0 {name=l183 lab=s21}
C {lab_pin.sym} 1480 230 0 0 {name=l184 lab=vss}
C {cap.sym} 1480 300 0 0 {name=C21 value=\{1*cwire*cspread\} why="wire of the 1 other unit branches merged into b1 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 1480 270 0 0 {name=l185 lab=s21}
C {lab_pin.sym} 1480 330 0 0 {name=l186 lab=vss}
C {pfet.sym} 1520 100 0 0 {name=N37 model=pmos_slvt nfin=4 l=20n why="band switch b2 = 4 unit switches of 1 fin merged: on (b2=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 1540 70 0 0 {name=l187 lab=n2}
C {lab_pin.sym} 1500 100 0 0 {name=l188 lab=b2}
C {lab_pin.sym} 1540 130 0 0 {name=l189 lab=s22}
C {lab_pin.sym} 1540 100 0 0 {name=l190 lab=vdd}
C {cap.sym} 1540 200 0 0 {name=C22 value=\{0.8f*cspread\} why="band cap b2, 4 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 1540 170 0 0 {name=l191 lab=s22}
C {lab_pin.sym} 1540 230 0 0 {name=l192 lab=vss}
C {cap.sym} 1540 300 0 0 {name=C23 value=\{3*cwire*cspread\} why="wire of the 3 other unit branches merged into b2 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 1540 270 0 0 {name=l193 lab=s22}
C {lab_pin.sym} 1540 330 0 0 {name=l194 lab=vss}
C {pfet.sym} 1580 100 0 0 {name=N38 model=pmos_slvt nfin=8 l=20n why="band switch b3 = 8 unit switches of 1 fin merged: on (b3=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 1600 70 0 0 {name=l195 lab=n2}
C {lab_pin.sym} 1560 100 0 0 {name=l196 lab=b3}
C {lab_pin.sym} 1600 130 0 0 {name=l197 lab=s23}
C {lab_pin.sym} 1600 100 0 0 {name=l198 lab=vdd}
C {cap.sym} 1600 200 0 0 {name=C24 value=\{1.6f*cspread\} why="band cap b3, 8 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 1600 170 0 0 {name=l199 lab=s23}
C {lab_pin.sym} 1600 230 0 0 {name=l200 lab=vss}
C {cap.sym} 1600 300 0 0 {name=C25 value=\{7*cwire*cspread\} why="wire of the 7 other unit branches merged into b3 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 1600 270 0 0 {name=l201 lab=s23}
C {lab_pin.sym} 1600 330 0 0 {name=l202 lab=vss}
C {pfet.sym} 1640 100 0 0 {name=N39 model=pmos_slvt nfin=16 l=20n why="band switch b4 = 16 unit switches of 1 fin merged: on (b4=0) adds the cap; R_on*C the same for every bit"}
C {lab_pin.sym} 1660 70 0 0 {name=l203 lab=n2}
C {lab_pin.sym} 1620 100 0 0 {name=l204 lab=b4}
C {lab_pin.sym} 1660 130 0 0 {name=l205 lab=s24}
C {lab_pin.sym} 1660 100 0 0 {name=l206 lab=vdd}
C {cap.sym} 1660 200 0 0 {name=C26 value=\{3.2f*cspread\} why="band cap b4, 16 x unit 0.2f; binary weight, b4 the MSB"}
C {lab_pin.sym} 1660 170 0 0 {name=l207 lab=s24}
C {lab_pin.sym} 1660 230 0 0 {name=l208 lab=vss}
C {cap.sym} 1660 300 0 0 {name=C27 value=\{15*cwire*cspread\} why="wire of the 15 other unit branches merged into b4 (the netlister adds one cwire): the branch wire scales with the weight, so b4 outweighs b0-b3 at every corner"}
C {lab_pin.sym} 1660 270 0 0 {name=l209 lab=s24}
C {lab_pin.sym} 1660 330 0 0 {name=l210 lab=vss}
C {nfet.sym} 2200 -100 0 0 {name=N40 model=nmos_slvt nfin=3 l=40n why="fixed footer: keeps the ring running with the track word at 0; the track footer N46 carries most of the pull-down current at mid-word"}
C {lab_pin.sym} 2220 -130 0 0 {name=l211 lab=vsn}
C {lab_pin.sym} 2180 -100 0 0 {name=l212 lab=en}
C {lab_pin.sym} 2220 -70 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2220 -100 0 0 {name=l214 lab=vss}
C {nfet.sym} 2300 -100 0 0 {name=N41 model=nmos_slvt nfin=4 l=40n why="vctl footer: sets K_vco, about 1.7 GHz/V at band 20 and tt with the track word at 2048; frequency rises with vctl over 0.2-0.5 V"}
C {lab_pin.sym} 2320 -130 0 0 {name=l215 lab=vsn}
C {lab_pin.sym} 2280 -100 0 0 {name=l216 lab=vctl}
C {lab_pin.sym} 2320 -70 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2320 -100 0 0 {name=l218 lab=vss}
C {pfet.sym} 2400 -200 0 0 {name=N42 model=pmos_lvt nfin=1 l=20n why="enable inverter, minimum"}
C {lab_pin.sym} 2420 -230 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l220 lab=en}
C {lab_pin.sym} 2420 -170 0 0 {name=l221 lab=enb}
C {lab_pin.sym} 2420 -200 0 0 {name=l222 lab=vdd}
C {nfet.sym} 2400 -100 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n why="enable inverter, minimum"}
C {lab_pin.sym} 2420 -130 0 0 {name=l223 lab=enb}
C {lab_pin.sym} 2380 -100 0 0 {name=l224 lab=en}
C {lab_pin.sym} 2420 -70 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l226 lab=vss}
C {pfet.sym} 2500 -200 0 0 {name=N44 model=pmos_rvt nfin=1 l=20n why="holds n0 high when disabled; one fin, little load on the node"}
C {lab_pin.sym} 2520 -230 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2480 -200 0 0 {name=l228 lab=en}
C {lab_pin.sym} 2520 -170 0 0 {name=l229 lab=n0}
C {lab_pin.sym} 2520 -200 0 0 {name=l230 lab=vdd}
C {nfet.sym} 2500 -100 0 0 {name=N45 model=nmos_rvt nfin=1 l=20n why="holds n1 low when disabled; then n2 is high and the ring is static"}
C {lab_pin.sym} 2520 -130 0 0 {name=l231 lab=n1}
C {lab_pin.sym} 2480 -100 0 0 {name=l232 lab=enb}
C {lab_pin.sym} 2520 -70 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2520 -100 0 0 {name=l234 lab=vss}
C {nfet.sym} 2600 -100 0 0 {name=N46 model=nmos_slvt nfin=82 l=40n why="track footer, a mirror of the track DAC's diode (210 fins of the same kind and length): carries most of the pull-down current from word 2048 up"}
C {lab_pin.sym} 2620 -130 0 0 {name=l235 lab=vsn}
C {lab_pin.sym} 2580 -100 0 0 {name=l236 lab=track}
C {lab_pin.sym} 2620 -70 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2620 -100 0 0 {name=l238 lab=vss}
