v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hm: tap sampler, 1:2:1 hold, gain select} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=lo}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -40 0 0 {name=p5 lab=ifa}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n why="lo NAND en, pull-up"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ca}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lo}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n why="holds ca high in standby, so both phases rest"}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=ca}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n why="lo NAND en; the rising lo edge starts the sampling edge here"}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ca}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=lo}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=nandx}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n why="en foot of the NAND"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=nandx}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt nfin=2 l=20n why="cb follows lo"}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=cb}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ca}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n why="cb follows lo"}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=cb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ca}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 300 0 0 {name=N7 model=pmos_lvt nfin=4 l=20n why="NOR of the non-overlap pair, phase 1"}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=t1x}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=cb}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {pfet.sym} 200 300 0 0 {name=N8 model=pmos_lvt nfin=4 l=20n why="NOR of the non-overlap pair, phase 1"}
C {lab_pin.sym} 220 330 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=t2d}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=t1x}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vdd}
C {nfet.sym} 400 300 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n why="pulls phase 1 down as lo rises: the first gate of the sampling edge"}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=t1}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=cb}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {nfet.sym} 600 300 0 0 {name=N10 model=nmos_lvt nfin=2 l=20n why="phase 1 waits for phase 2 to end"}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=t2d}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 300 0 0 {name=N11 model=pmos_lvt nfin=4 l=20n why="NOR of the non-overlap pair, phase 2"}
C {lab_pin.sym} 820 330 0 0 {name=l41 lab=t2x}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=ca}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1000 300 0 0 {name=N12 model=pmos_lvt nfin=4 l=20n why="NOR of the non-overlap pair, phase 2"}
C {lab_pin.sym} 1020 330 0 0 {name=l45 lab=t2}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=t1d}
C {lab_pin.sym} 1020 270 0 0 {name=l47 lab=t2x}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt nfin=2 l=20n why="phase 2 ends with lo"}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=t2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ca}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {nfet.sym} 200 600 0 0 {name=N14 model=nmos_lvt nfin=2 l=20n why="phase 2 waits for phase 1 to end"}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=t1d}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
C {pfet.sym} 400 600 0 0 {name=N15 model=pmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 420 630 0 0 {name=l57 lab=t1n}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=t1}
C {lab_pin.sym} 420 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=vdd}
C {nfet.sym} 600 600 0 0 {name=N16 model=nmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=t1n}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
C {pfet.sym} 800 600 0 0 {name=N17 model=pmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 820 630 0 0 {name=l65 lab=t1d}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=t1n}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vdd}
C {nfet.sym} 1000 600 0 0 {name=N18 model=nmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=t1d}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=t1n}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
C {pfet.sym} 0 900 0 0 {name=N19 model=pmos_lvt nfin=4 l=20n why="phase 1 drive for the pmos halves of the gates"}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=ph1n}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=t1d}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
C {nfet.sym} 200 900 0 0 {name=N20 model=nmos_lvt nfin=4 l=20n why="phase 1 drive for the pmos halves of the gates"}
C {lab_pin.sym} 220 870 0 0 {name=l77 lab=ph1n}
C {lab_pin.sym} 180 900 0 0 {name=l78 lab=t1d}
C {lab_pin.sym} 220 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l80 lab=vss}
C {pfet.sym} 400 900 0 0 {name=N21 model=pmos_lvt nfin=4 l=20n why="phase 1 drive for the nmos halves of the gates"}
C {lab_pin.sym} 420 930 0 0 {name=l81 lab=ph1}
C {lab_pin.sym} 380 900 0 0 {name=l82 lab=ph1n}
C {lab_pin.sym} 420 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l84 lab=vdd}
C {nfet.sym} 600 900 0 0 {name=N22 model=nmos_lvt nfin=4 l=20n why="phase 1 drive for the nmos halves of the gates"}
C {lab_pin.sym} 620 870 0 0 {name=l85 lab=ph1}
C {lab_pin.sym} 580 900 0 0 {name=l86 lab=ph1n}
C {lab_pin.sym} 620 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l88 lab=vss}
C {pfet.sym} 800 900 0 0 {name=N23 model=pmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 820 930 0 0 {name=l89 lab=t2n}
C {lab_pin.sym} 780 900 0 0 {name=l90 lab=t2}
C {lab_pin.sym} 820 870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1000 900 0 0 {name=N24 model=nmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 1020 870 0 0 {name=l93 lab=t2n}
C {lab_pin.sym} 980 900 0 0 {name=l94 lab=t2}
C {lab_pin.sym} 1020 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=t2d}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=t2n}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
C {nfet.sym} 200 1200 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n why="delay of the non-overlap gap"}
C {lab_pin.sym} 220 1170 0 0 {name=l101 lab=t2d}
C {lab_pin.sym} 180 1200 0 0 {name=l102 lab=t2n}
C {lab_pin.sym} 220 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l104 lab=vss}
C {pfet.sym} 400 1200 0 0 {name=N27 model=pmos_lvt nfin=4 l=20n why="phase 2 drive for the pmos halves of the gates"}
C {lab_pin.sym} 420 1230 0 0 {name=l105 lab=ph2n}
C {lab_pin.sym} 380 1200 0 0 {name=l106 lab=t2d}
C {lab_pin.sym} 420 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l108 lab=vdd}
C {nfet.sym} 600 1200 0 0 {name=N28 model=nmos_lvt nfin=4 l=20n why="phase 2 drive for the pmos halves of the gates"}
C {lab_pin.sym} 620 1170 0 0 {name=l109 lab=ph2n}
C {lab_pin.sym} 580 1200 0 0 {name=l110 lab=t2d}
C {lab_pin.sym} 620 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l112 lab=vss}
C {pfet.sym} 800 1200 0 0 {name=N29 model=pmos_lvt nfin=4 l=20n why="phase 2 drive for the nmos halves of the gates"}
C {lab_pin.sym} 820 1230 0 0 {name=l113 lab=ph2}
C {lab_pin.sym} 780 1200 0 0 {name=l114 lab=ph2n}
C {lab_pin.sym} 820 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1000 1200 0 0 {name=N30 model=nmos_lvt nfin=4 l=20n why="phase 2 drive for the nmos halves of the gates"}
C {lab_pin.sym} 1020 1170 0 0 {name=l117 lab=ph2}
C {lab_pin.sym} 980 1200 0 0 {name=l118 lab=ph2n}
C {lab_pin.sym} 1020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l120 lab=vss}
C {pfet.sym} 0 1500 0 0 {name=N31 model=pmos_lvt nfin=4 l=20n why="NOR of the two phases"}
C {lab_pin.sym} 20 1530 0 0 {name=l121 lab=botx}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=t1}
C {lab_pin.sym} 20 1470 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=vdd}
C {pfet.sym} 200 1500 0 0 {name=N32 model=pmos_lvt nfin=4 l=20n why="NOR of the two phases"}
C {lab_pin.sym} 220 1530 0 0 {name=l125 lab=botn}
C {lab_pin.sym} 180 1500 0 0 {name=l126 lab=t2}
C {lab_pin.sym} 220 1470 0 0 {name=l127 lab=botx}
C {lab_pin.sym} 220 1500 0 0 {name=l128 lab=vdd}
C {nfet.sym} 400 1500 0 0 {name=N33 model=nmos_lvt nfin=2 l=20n why="NOR of the two phases"}
C {lab_pin.sym} 420 1470 0 0 {name=l129 lab=botn}
C {lab_pin.sym} 380 1500 0 0 {name=l130 lab=t1}
C {lab_pin.sym} 420 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l132 lab=vss}
C {nfet.sym} 600 1500 0 0 {name=N34 model=nmos_lvt nfin=2 l=20n why="NOR of the two phases"}
C {lab_pin.sym} 620 1470 0 0 {name=l133 lab=botn}
C {lab_pin.sym} 580 1500 0 0 {name=l134 lab=t2}
C {lab_pin.sym} 620 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l136 lab=vss}
C {pfet.sym} 800 1500 0 0 {name=N35 model=pmos_lvt nfin=4 l=20n why="bottom-plate switches open at the gap after phase 1: the sampling instant"}
C {lab_pin.sym} 820 1530 0 0 {name=l137 lab=bot}
C {lab_pin.sym} 780 1500 0 0 {name=l138 lab=botn}
C {lab_pin.sym} 820 1470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l140 lab=vdd}
C {nfet.sym} 1000 1500 0 0 {name=N36 model=nmos_lvt nfin=4 l=20n why="bottom-plate switches open at the gap after phase 1: the sampling instant"}
C {lab_pin.sym} 1020 1470 0 0 {name=l141 lab=bot}
C {lab_pin.sym} 980 1500 0 0 {name=l142 lab=botn}
C {lab_pin.sym} 1020 1530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l144 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=N37 model=pmos_lvt nfin=1 l=20n why="inverted enable"}
C {lab_pin.sym} 20 1830 0 0 {name=l145 lab=enb}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=en}
C {lab_pin.sym} 20 1770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vdd}
C {nfet.sym} 200 1800 0 0 {name=N38 model=nmos_lvt nfin=1 l=20n why="inverted enable"}
C {lab_pin.sym} 220 1770 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 180 1800 0 0 {name=l150 lab=en}
C {lab_pin.sym} 220 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l152 lab=vss}
C {pfet.sym} 400 1800 0 0 {name=N39 model=pmos_lvt nfin=4 l=20n why="switches the reference off in standby"}
C {lab_pin.sym} 420 1830 0 0 {name=l153 lab=refx}
C {lab_pin.sym} 380 1800 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 420 1770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 420 1800 0 0 {name=l156 lab=vdd}
C {res.sym} 600 1800 0 0 {name=Rref value=\{6k*rspread\} why="reference current, about 45 uA at tt"}
C {lab_pin.sym} 600 1770 0 0 {name=l157 lab=refx}
C {lab_pin.sym} 600 1830 0 0 {name=l158 lab=nb}
C {nfet.sym} 800 1800 0 0 {name=N40 model=nmos_slvt nfin=8 l=100n why="reference diode; l 100 nm for the mirrors' output resistance"}
C {lab_pin.sym} 820 1770 0 0 {name=l159 lab=nb}
C {lab_pin.sym} 780 1800 0 0 {name=l160 lab=nb}
C {lab_pin.sym} 820 1830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l162 lab=vss}
C {nfet.sym} 1000 1800 0 0 {name=N41 model=nmos_lvt nfin=1 l=20n why="holds nb low in standby"}
C {lab_pin.sym} 1020 1770 0 0 {name=l163 lab=nb}
C {lab_pin.sym} 980 1800 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 1020 1830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l166 lab=vss}
C {nfet.sym} 0 2100 0 0 {name=N42 model=nmos_slvt nfin=8 l=100n why="copies the reference into the pmos diode"}
C {lab_pin.sym} 20 2070 0 0 {name=l167 lab=pb}
C {lab_pin.sym} -20 2100 0 0 {name=l168 lab=nb}
C {lab_pin.sym} 20 2130 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l170 lab=vss}
C {pfet.sym} 200 2100 0 0 {name=N43 model=pmos_slvt nfin=8 l=100n why="pmos reference diode"}
C {lab_pin.sym} 220 2130 0 0 {name=l171 lab=pb}
C {lab_pin.sym} 180 2100 0 0 {name=l172 lab=pb}
C {lab_pin.sym} 220 2070 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 220 2100 0 0 {name=l174 lab=vdd}
C {pfet.sym} 400 2100 0 0 {name=N44 model=pmos_lvt nfin=1 l=20n why="holds pb high in standby"}
C {lab_pin.sym} 420 2130 0 0 {name=l175 lab=pb}
C {lab_pin.sym} 380 2100 0 0 {name=l176 lab=en}
C {lab_pin.sym} 420 2070 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 420 2100 0 0 {name=l178 lab=vdd}
C {res.sym} 600 2100 0 0 {name=R1p value=\{800*rspread\} why="prefilter; with the ladder it cuts ring harmonics 5 and 7 before the sampler"}
C {lab_pin.sym} 600 2070 0 0 {name=l179 lab=inp}
C {lab_pin.sym} 600 2130 0 0 {name=l180 lab=y1p}
C {cap.sym} 800 2100 0 0 {name=C1p value=\{15.4f*cspread\} why="prefilter: first pole near 13 GHz at tt and 9 GHz at ss, above the 6.8 GHz tap"}
C {lab_pin.sym} 800 2070 0 0 {name=l181 lab=y1p}
C {lab_pin.sym} 800 2130 0 0 {name=l182 lab=vss}
C {res.sym} 1000 2100 0 0 {name=R2p value=\{800*rspread\} why="prefilter"}
C {lab_pin.sym} 1000 2070 0 0 {name=l183 lab=y1p}
C {lab_pin.sym} 1000 2130 0 0 {name=l184 lab=y2p}
C {cap.sym} 0 2400 0 0 {name=C2p value=\{3.84f*cspread\} why="prefilter, scaled with C1"}
C {lab_pin.sym} 0 2370 0 0 {name=l185 lab=y2p}
C {lab_pin.sym} 0 2430 0 0 {name=l186 lab=vss}
C {res.sym} 200 2400 0 0 {name=R3p value=\{800*rspread\} why="prefilter"}
C {lab_pin.sym} 200 2370 0 0 {name=l187 lab=y2p}
C {lab_pin.sym} 200 2430 0 0 {name=l188 lab=y3p}
C {cap.sym} 400 2400 0 0 {name=C3p value=\{7.68f*cspread\} why="prefilter, scaled with C1"}
C {lab_pin.sym} 400 2370 0 0 {name=l189 lab=y3p}
C {lab_pin.sym} 400 2430 0 0 {name=l190 lab=vss}
C {res.sym} 600 2400 0 0 {name=R4p value=\{1.6k*rspread\} why="prefilter"}
C {lab_pin.sym} 600 2370 0 0 {name=l191 lab=y3p}
C {lab_pin.sym} 600 2430 0 0 {name=l192 lab=y4p}
C {cap.sym} 800 2400 0 0 {name=C4p value=\{1.92f*cspread\} why="prefilter, scaled with C1"}
C {lab_pin.sym} 800 2370 0 0 {name=l193 lab=y4p}
C {lab_pin.sym} 800 2430 0 0 {name=l194 lab=vss}
C {res.sym} 1000 2400 0 0 {name=R5p value=\{800*rspread\} why="last prefilter section, with the sampling gate and cap"}
C {lab_pin.sym} 1000 2370 0 0 {name=l195 lab=y4p}
C {lab_pin.sym} 1000 2430 0 0 {name=l196 lab=xp}
C {res.sym} 0 2700 0 0 {name=Rpup value=\{12k*rspread\} why="lifts the taps' mean (0.40 V at tt) to about 0.46 V, where the followers have headroom"}
C {lab_pin.sym} 0 2670 0 0 {name=l197 lab=pup}
C {lab_pin.sym} 0 2730 0 0 {name=l198 lab=y4p}
C {res.sym} 200 2700 0 0 {name=R1n value=\{800*rspread\} why="prefilter; with the ladder it cuts ring harmonics 5 and 7 before the sampler"}
C {lab_pin.sym} 200 2670 0 0 {name=l199 lab=inn}
C {lab_pin.sym} 200 2730 0 0 {name=l200 lab=y1n}
C {cap.sym} 400 2700 0 0 {name=C1n value=\{15.4f*cspread\} why="prefilter: first pole near 13 GHz at tt and 9 GHz at ss, above the 6.8 GHz tap"}
C {lab_pin.sym} 400 2670 0 0 {name=l201 lab=y1n}
C {lab_pin.sym} 400 2730 0 0 {name=l202 lab=vss}
C {res.sym} 600 2700 0 0 {name=R2n value=\{800*rspread\} why="prefilter"}
C {lab_pin.sym} 600 2670 0 0 {name=l203 lab=y1n}
C {lab_pin.sym} 600 2730 0 0 {name=l204 lab=y2n}
C {cap.sym} 800 2700 0 0 {name=C2n value=\{3.84f*cspread\} why="prefilter, scaled with C1"}
C {lab_pin.sym} 800 2670 0 0 {name=l205 lab=y2n}
C {lab_pin.sym} 800 2730 0 0 {name=l206 lab=vss}
C {res.sym} 1000 2700 0 0 {name=R3n value=\{800*rspread\} why="prefilter"}
C {lab_pin.sym} 1000 2670 0 0 {name=l207 lab=y2n}
C {lab_pin.sym} 1000 2730 0 0 {name=l208 lab=y3n}
C {cap.sym} 0 3000 0 0 {name=C3n value=\{7.68f*cspread\} why="prefilter, scaled with C1"}
C {lab_pin.sym} 0 2970 0 0 {name=l209 lab=y3n}
C {lab_pin.sym} 0 3030 0 0 {name=l210 lab=vss}
C {res.sym} 200 3000 0 0 {name=R4n value=\{1.6k*rspread\} why="prefilter"}
C {lab_pin.sym} 200 2970 0 0 {name=l211 lab=y3n}
C {lab_pin.sym} 200 3030 0 0 {name=l212 lab=y4n}
C {cap.sym} 400 3000 0 0 {name=C4n value=\{1.92f*cspread\} why="prefilter, scaled with C1"}
C {lab_pin.sym} 400 2970 0 0 {name=l213 lab=y4n}
C {lab_pin.sym} 400 3030 0 0 {name=l214 lab=vss}
C {res.sym} 600 3000 0 0 {name=R5n value=\{800*rspread\} why="last prefilter section, with the sampling gate and cap"}
C {lab_pin.sym} 600 2970 0 0 {name=l215 lab=y4n}
C {lab_pin.sym} 600 3030 0 0 {name=l216 lab=xn}
C {res.sym} 800 3000 0 0 {name=Rpun value=\{12k*rspread\} why="lifts the taps' mean (0.40 V at tt) to about 0.46 V, where the followers have headroom"}
C {lab_pin.sym} 800 2970 0 0 {name=l217 lab=pun}
C {lab_pin.sym} 800 3030 0 0 {name=l218 lab=y4n}
C {pfet.sym} 1000 3000 0 0 {name=N45 model=pmos_lvt nfin=2 l=20n why="pull-up off in standby"}
C {lab_pin.sym} 1020 3030 0 0 {name=l219 lab=pup}
C {lab_pin.sym} 980 3000 0 0 {name=l220 lab=enb}
C {lab_pin.sym} 1020 2970 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1020 3000 0 0 {name=l222 lab=vdd}
C {pfet.sym} 0 3300 0 0 {name=N46 model=pmos_lvt nfin=2 l=20n why="pull-up off in standby"}
C {lab_pin.sym} 20 3330 0 0 {name=l223 lab=pun}
C {lab_pin.sym} -20 3300 0 0 {name=l224 lab=enb}
C {lab_pin.sym} 20 3270 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 3300 0 0 {name=l226 lab=vdd}
C {nfet.sym} 200 3300 0 0 {name=N47 model=nmos_slvt nfin=8 l=20n why="track gate, nmos half; opens after the bottom plate, so its charge does not set the sample"}
C {lab_pin.sym} 220 3270 0 0 {name=l227 lab=xp}
C {lab_pin.sym} 180 3300 0 0 {name=l228 lab=ph1}
C {lab_pin.sym} 220 3330 0 0 {name=l229 lab=hp}
C {lab_pin.sym} 220 3300 0 0 {name=l230 lab=vss}
C {pfet.sym} 400 3300 0 0 {name=N48 model=pmos_slvt nfin=8 l=20n why="track gate, pmos half"}
C {lab_pin.sym} 420 3330 0 0 {name=l231 lab=xp}
C {lab_pin.sym} 380 3300 0 0 {name=l232 lab=ph1n}
C {lab_pin.sym} 420 3270 0 0 {name=l233 lab=hp}
C {lab_pin.sym} 420 3300 0 0 {name=l234 lab=vdd}
C {cap.sym} 600 3300 0 0 {name=Csp value=\{6f*cspread\} why="sampling cap, held on its top plate"}
C {lab_pin.sym} 600 3270 0 0 {name=l235 lab=hp}
C {lab_pin.sym} 600 3330 0 0 {name=l236 lab=bp}
C {nfet.sym} 800 3300 0 0 {name=N49 model=nmos_lvt nfin=4 l=20n why="bottom-plate switch: its opening is the sampling instant, signal-independent"}
C {lab_pin.sym} 820 3270 0 0 {name=l237 lab=bp}
C {lab_pin.sym} 780 3300 0 0 {name=l238 lab=bot}
C {lab_pin.sym} 820 3330 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 820 3300 0 0 {name=l240 lab=vss}
C {nfet.sym} 1000 3300 0 0 {name=N50 model=nmos_slvt nfin=8 l=20n why="track gate, nmos half; opens after the bottom plate, so its charge does not set the sample"}
C {lab_pin.sym} 1020 3270 0 0 {name=l241 lab=xn}
C {lab_pin.sym} 980 3300 0 0 {name=l242 lab=ph1}
C {lab_pin.sym} 1020 3330 0 0 {name=l243 lab=hn}
C {lab_pin.sym} 1020 3300 0 0 {name=l244 lab=vss}
C {pfet.sym} 0 3600 0 0 {name=N51 model=pmos_slvt nfin=8 l=20n why="track gate, pmos half"}
C {lab_pin.sym} 20 3630 0 0 {name=l245 lab=xn}
C {lab_pin.sym} -20 3600 0 0 {name=l246 lab=ph1n}
C {lab_pin.sym} 20 3570 0 0 {name=l247 lab=hn}
C {lab_pin.sym} 20 3600 0 0 {name=l248 lab=vdd}
C {cap.sym} 200 3600 0 0 {name=Csn value=\{6f*cspread\} why="sampling cap, held on its top plate"}
C {lab_pin.sym} 200 3570 0 0 {name=l249 lab=hn}
C {lab_pin.sym} 200 3630 0 0 {name=l250 lab=bn}
C {nfet.sym} 400 3600 0 0 {name=N52 model=nmos_lvt nfin=4 l=20n why="bottom-plate switch: its opening is the sampling instant, signal-independent"}
C {lab_pin.sym} 420 3570 0 0 {name=l251 lab=bn}
C {lab_pin.sym} 380 3600 0 0 {name=l252 lab=bot}
C {lab_pin.sym} 420 3630 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 420 3600 0 0 {name=l254 lab=vss}
C {nfet.sym} 600 3600 0 0 {name=N53 model=nmos_slvt nfin=16 l=20n why="buffers the held sample: the hold node sees a gate only"}
C {lab_pin.sym} 620 3570 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l256 lab=hp}
C {lab_pin.sym} 620 3630 0 0 {name=l257 lab=msp}
C {lab_pin.sym} 620 3600 0 0 {name=l258 lab=vss}
C {nfet.sym} 800 3600 0 0 {name=N54 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 820 3570 0 0 {name=l259 lab=mop}
C {lab_pin.sym} 780 3600 0 0 {name=l260 lab=mop}
C {lab_pin.sym} 820 3630 0 0 {name=l261 lab=msp}
C {lab_pin.sym} 820 3600 0 0 {name=l262 lab=vss}
C {nfet.sym} 1000 3600 0 0 {name=N55 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 1020 3570 0 0 {name=l263 lab=msp}
C {lab_pin.sym} 980 3600 0 0 {name=l264 lab=nb}
C {lab_pin.sym} 1020 3630 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1020 3600 0 0 {name=l266 lab=vss}
C {pfet.sym} 0 3900 0 0 {name=N56 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 20 3930 0 0 {name=l267 lab=mop}
C {lab_pin.sym} -20 3900 0 0 {name=l268 lab=pb}
C {lab_pin.sym} 20 3870 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 20 3900 0 0 {name=l270 lab=vdd}
C {nfet.sym} 200 3900 0 0 {name=N57 model=nmos_slvt nfin=6 l=20n why="slave A tracks the sample while it is held"}
C {lab_pin.sym} 220 3870 0 0 {name=l271 lab=mop}
C {lab_pin.sym} 180 3900 0 0 {name=l272 lab=ph2}
C {lab_pin.sym} 220 3930 0 0 {name=l273 lab=hap}
C {lab_pin.sym} 220 3900 0 0 {name=l274 lab=vss}
C {pfet.sym} 400 3900 0 0 {name=N58 model=pmos_slvt nfin=6 l=20n why="slave A tracks the sample while it is held"}
C {lab_pin.sym} 420 3930 0 0 {name=l275 lab=mop}
C {lab_pin.sym} 380 3900 0 0 {name=l276 lab=ph2n}
C {lab_pin.sym} 420 3870 0 0 {name=l277 lab=hap}
C {lab_pin.sym} 420 3900 0 0 {name=l278 lab=vdd}
C {cap.sym} 600 3900 0 0 {name=Csap value=\{12f*cspread\} why="slave A: the sample over a whole LO period"}
C {lab_pin.sym} 600 3870 0 0 {name=l279 lab=hap}
C {lab_pin.sym} 600 3930 0 0 {name=l280 lab=vss}
C {nfet.sym} 800 3900 0 0 {name=N59 model=nmos_slvt nfin=16 l=20n why="buffers slave A"}
C {lab_pin.sym} 820 3870 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 780 3900 0 0 {name=l282 lab=hap}
C {lab_pin.sym} 820 3930 0 0 {name=l283 lab=asp}
C {lab_pin.sym} 820 3900 0 0 {name=l284 lab=vss}
C {nfet.sym} 1000 3900 0 0 {name=N60 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 1020 3870 0 0 {name=l285 lab=aop}
C {lab_pin.sym} 980 3900 0 0 {name=l286 lab=aop}
C {lab_pin.sym} 1020 3930 0 0 {name=l287 lab=asp}
C {lab_pin.sym} 1020 3900 0 0 {name=l288 lab=vss}
C {nfet.sym} 0 4200 0 0 {name=N61 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 20 4170 0 0 {name=l289 lab=asp}
C {lab_pin.sym} -20 4200 0 0 {name=l290 lab=nb}
C {lab_pin.sym} 20 4230 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l292 lab=vss}
C {pfet.sym} 200 4200 0 0 {name=N62 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 220 4230 0 0 {name=l293 lab=aop}
C {lab_pin.sym} 180 4200 0 0 {name=l294 lab=pb}
C {lab_pin.sym} 220 4170 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 220 4200 0 0 {name=l296 lab=vdd}
C {nfet.sym} 400 4200 0 0 {name=N63 model=nmos_slvt nfin=6 l=20n why="slave B: slave A half a period later"}
C {lab_pin.sym} 420 4170 0 0 {name=l297 lab=aop}
C {lab_pin.sym} 380 4200 0 0 {name=l298 lab=ph1}
C {lab_pin.sym} 420 4230 0 0 {name=l299 lab=hbp}
C {lab_pin.sym} 420 4200 0 0 {name=l300 lab=vss}
C {pfet.sym} 600 4200 0 0 {name=N64 model=pmos_slvt nfin=6 l=20n why="slave B: slave A half a period later"}
C {lab_pin.sym} 620 4230 0 0 {name=l301 lab=aop}
C {lab_pin.sym} 580 4200 0 0 {name=l302 lab=ph1n}
C {lab_pin.sym} 620 4170 0 0 {name=l303 lab=hbp}
C {lab_pin.sym} 620 4200 0 0 {name=l304 lab=vdd}
C {cap.sym} 800 4200 0 0 {name=Csbp value=\{12f*cspread\} why="slave B"}
C {lab_pin.sym} 800 4170 0 0 {name=l305 lab=hbp}
C {lab_pin.sym} 800 4230 0 0 {name=l306 lab=vss}
C {nfet.sym} 1000 4200 0 0 {name=N65 model=nmos_slvt nfin=16 l=20n why="buffers slave B"}
C {lab_pin.sym} 1020 4170 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 980 4200 0 0 {name=l308 lab=hbp}
C {lab_pin.sym} 1020 4230 0 0 {name=l309 lab=bsp}
C {lab_pin.sym} 1020 4200 0 0 {name=l310 lab=vss}
C {nfet.sym} 0 4500 0 0 {name=N66 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 20 4470 0 0 {name=l311 lab=bop}
C {lab_pin.sym} -20 4500 0 0 {name=l312 lab=bop}
C {lab_pin.sym} 20 4530 0 0 {name=l313 lab=bsp}
C {lab_pin.sym} 20 4500 0 0 {name=l314 lab=vss}
C {nfet.sym} 200 4500 0 0 {name=N67 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 220 4470 0 0 {name=l315 lab=bsp}
C {lab_pin.sym} 180 4500 0 0 {name=l316 lab=nb}
C {lab_pin.sym} 220 4530 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 220 4500 0 0 {name=l318 lab=vss}
C {pfet.sym} 400 4500 0 0 {name=N68 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 420 4530 0 0 {name=l319 lab=bop}
C {lab_pin.sym} 380 4500 0 0 {name=l320 lab=pb}
C {lab_pin.sym} 420 4470 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 420 4500 0 0 {name=l322 lab=vdd}
C {nfet.sym} 600 4500 0 0 {name=N69 model=nmos_slvt nfin=6 l=20n why="slave C: slave A a period later"}
C {lab_pin.sym} 620 4470 0 0 {name=l323 lab=bop}
C {lab_pin.sym} 580 4500 0 0 {name=l324 lab=ph2}
C {lab_pin.sym} 620 4530 0 0 {name=l325 lab=hcp}
C {lab_pin.sym} 620 4500 0 0 {name=l326 lab=vss}
C {pfet.sym} 800 4500 0 0 {name=N70 model=pmos_slvt nfin=6 l=20n why="slave C: slave A a period later"}
C {lab_pin.sym} 820 4530 0 0 {name=l327 lab=bop}
C {lab_pin.sym} 780 4500 0 0 {name=l328 lab=ph2n}
C {lab_pin.sym} 820 4470 0 0 {name=l329 lab=hcp}
C {lab_pin.sym} 820 4500 0 0 {name=l330 lab=vdd}
C {cap.sym} 1000 4500 0 0 {name=Cscp value=\{12f*cspread\} why="slave C"}
C {lab_pin.sym} 1000 4470 0 0 {name=l331 lab=hcp}
C {lab_pin.sym} 1000 4530 0 0 {name=l332 lab=vss}
C {nfet.sym} 0 4800 0 0 {name=N71 model=nmos_slvt nfin=16 l=20n why="buffers slave C"}
C {lab_pin.sym} 20 4770 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} -20 4800 0 0 {name=l334 lab=hcp}
C {lab_pin.sym} 20 4830 0 0 {name=l335 lab=csp}
C {lab_pin.sym} 20 4800 0 0 {name=l336 lab=vss}
C {nfet.sym} 200 4800 0 0 {name=N72 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 220 4770 0 0 {name=l337 lab=cop}
C {lab_pin.sym} 180 4800 0 0 {name=l338 lab=cop}
C {lab_pin.sym} 220 4830 0 0 {name=l339 lab=csp}
C {lab_pin.sym} 220 4800 0 0 {name=l340 lab=vss}
C {nfet.sym} 400 4800 0 0 {name=N73 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 420 4770 0 0 {name=l341 lab=csp}
C {lab_pin.sym} 380 4800 0 0 {name=l342 lab=nb}
C {lab_pin.sym} 420 4830 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 420 4800 0 0 {name=l344 lab=vss}
C {pfet.sym} 600 4800 0 0 {name=N74 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 620 4830 0 0 {name=l345 lab=cop}
C {lab_pin.sym} 580 4800 0 0 {name=l346 lab=pb}
C {lab_pin.sym} 620 4770 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 620 4800 0 0 {name=l348 lab=vdd}
C {cap.sym} 800 4800 0 0 {name=Cfap value=\{10f*cspread\} why="FIR weight 1 (A)"}
C {lab_pin.sym} 800 4770 0 0 {name=l349 lab=aop}
C {lab_pin.sym} 800 4830 0 0 {name=l350 lab=sump}
C {cap.sym} 1000 4800 0 0 {name=Cfbp value=\{24f*cspread\} why="FIR weight 2 (B), raised for one more follower"}
C {lab_pin.sym} 1000 4770 0 0 {name=l351 lab=bop}
C {lab_pin.sym} 1000 4830 0 0 {name=l352 lab=sump}
C {cap.sym} 0 5100 0 0 {name=Cfcp value=\{14f*cspread\} why="FIR weight 1 (C), raised for two more followers"}
C {lab_pin.sym} 0 5070 0 0 {name=l353 lab=cop}
C {lab_pin.sym} 0 5130 0 0 {name=l354 lab=sump}
C {res.sym} 200 5100 0 0 {name=Rsump value=\{200k*rspread\} why="holds the sum at the taps' mean; 9 ns with the FIR caps, and its noise falls below the IF band"}
C {lab_pin.sym} 200 5070 0 0 {name=l355 lab=xp}
C {lab_pin.sym} 200 5130 0 0 {name=l356 lab=sump}
C {nfet.sym} 400 5100 0 0 {name=N75 model=nmos_slvt nfin=16 l=20n why="buffers the held sample: the hold node sees a gate only"}
C {lab_pin.sym} 420 5070 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 380 5100 0 0 {name=l358 lab=hn}
C {lab_pin.sym} 420 5130 0 0 {name=l359 lab=msn}
C {lab_pin.sym} 420 5100 0 0 {name=l360 lab=vss}
C {nfet.sym} 600 5100 0 0 {name=N76 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 620 5070 0 0 {name=l361 lab=mon}
C {lab_pin.sym} 580 5100 0 0 {name=l362 lab=mon}
C {lab_pin.sym} 620 5130 0 0 {name=l363 lab=msn}
C {lab_pin.sym} 620 5100 0 0 {name=l364 lab=vss}
C {nfet.sym} 800 5100 0 0 {name=N77 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 820 5070 0 0 {name=l365 lab=msn}
C {lab_pin.sym} 780 5100 0 0 {name=l366 lab=nb}
C {lab_pin.sym} 820 5130 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 820 5100 0 0 {name=l368 lab=vss}
C {pfet.sym} 1000 5100 0 0 {name=N78 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 1020 5130 0 0 {name=l369 lab=mon}
C {lab_pin.sym} 980 5100 0 0 {name=l370 lab=pb}
C {lab_pin.sym} 1020 5070 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1020 5100 0 0 {name=l372 lab=vdd}
C {nfet.sym} 0 5400 0 0 {name=N79 model=nmos_slvt nfin=6 l=20n why="slave A tracks the sample while it is held"}
C {lab_pin.sym} 20 5370 0 0 {name=l373 lab=mon}
C {lab_pin.sym} -20 5400 0 0 {name=l374 lab=ph2}
C {lab_pin.sym} 20 5430 0 0 {name=l375 lab=han}
C {lab_pin.sym} 20 5400 0 0 {name=l376 lab=vss}
C {pfet.sym} 200 5400 0 0 {name=N80 model=pmos_slvt nfin=6 l=20n why="slave A tracks the sample while it is held"}
C {lab_pin.sym} 220 5430 0 0 {name=l377 lab=mon}
C {lab_pin.sym} 180 5400 0 0 {name=l378 lab=ph2n}
C {lab_pin.sym} 220 5370 0 0 {name=l379 lab=han}
C {lab_pin.sym} 220 5400 0 0 {name=l380 lab=vdd}
C {cap.sym} 400 5400 0 0 {name=Csan value=\{12f*cspread\} why="slave A: the sample over a whole LO period"}
C {lab_pin.sym} 400 5370 0 0 {name=l381 lab=han}
C {lab_pin.sym} 400 5430 0 0 {name=l382 lab=vss}
C {nfet.sym} 600 5400 0 0 {name=N81 model=nmos_slvt nfin=16 l=20n why="buffers slave A"}
C {lab_pin.sym} 620 5370 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 580 5400 0 0 {name=l384 lab=han}
C {lab_pin.sym} 620 5430 0 0 {name=l385 lab=asn}
C {lab_pin.sym} 620 5400 0 0 {name=l386 lab=vss}
C {nfet.sym} 800 5400 0 0 {name=N82 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 820 5370 0 0 {name=l387 lab=aon}
C {lab_pin.sym} 780 5400 0 0 {name=l388 lab=aon}
C {lab_pin.sym} 820 5430 0 0 {name=l389 lab=asn}
C {lab_pin.sym} 820 5400 0 0 {name=l390 lab=vss}
C {nfet.sym} 1000 5400 0 0 {name=N83 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 1020 5370 0 0 {name=l391 lab=asn}
C {lab_pin.sym} 980 5400 0 0 {name=l392 lab=nb}
C {lab_pin.sym} 1020 5430 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 1020 5400 0 0 {name=l394 lab=vss}
C {pfet.sym} 0 5700 0 0 {name=N84 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 20 5730 0 0 {name=l395 lab=aon}
C {lab_pin.sym} -20 5700 0 0 {name=l396 lab=pb}
C {lab_pin.sym} 20 5670 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 20 5700 0 0 {name=l398 lab=vdd}
C {nfet.sym} 200 5700 0 0 {name=N85 model=nmos_slvt nfin=6 l=20n why="slave B: slave A half a period later"}
C {lab_pin.sym} 220 5670 0 0 {name=l399 lab=aon}
C {lab_pin.sym} 180 5700 0 0 {name=l400 lab=ph1}
C {lab_pin.sym} 220 5730 0 0 {name=l401 lab=hbn}
C {lab_pin.sym} 220 5700 0 0 {name=l402 lab=vss}
C {pfet.sym} 400 5700 0 0 {name=N86 model=pmos_slvt nfin=6 l=20n why="slave B: slave A half a period later"}
C {lab_pin.sym} 420 5730 0 0 {name=l403 lab=aon}
C {lab_pin.sym} 380 5700 0 0 {name=l404 lab=ph1n}
C {lab_pin.sym} 420 5670 0 0 {name=l405 lab=hbn}
C {lab_pin.sym} 420 5700 0 0 {name=l406 lab=vdd}
C {cap.sym} 600 5700 0 0 {name=Csbn value=\{12f*cspread\} why="slave B"}
C {lab_pin.sym} 600 5670 0 0 {name=l407 lab=hbn}
C {lab_pin.sym} 600 5730 0 0 {name=l408 lab=vss}
C {nfet.sym} 800 5700 0 0 {name=N87 model=nmos_slvt nfin=16 l=20n why="buffers slave B"}
C {lab_pin.sym} 820 5670 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 780 5700 0 0 {name=l410 lab=hbn}
C {lab_pin.sym} 820 5730 0 0 {name=l411 lab=bsn}
C {lab_pin.sym} 820 5700 0 0 {name=l412 lab=vss}
C {nfet.sym} 1000 5700 0 0 {name=N88 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 1020 5670 0 0 {name=l413 lab=bon}
C {lab_pin.sym} 980 5700 0 0 {name=l414 lab=bon}
C {lab_pin.sym} 1020 5730 0 0 {name=l415 lab=bsn}
C {lab_pin.sym} 1020 5700 0 0 {name=l416 lab=vss}
C {nfet.sym} 0 6000 0 0 {name=N89 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 20 5970 0 0 {name=l417 lab=bsn}
C {lab_pin.sym} -20 6000 0 0 {name=l418 lab=nb}
C {lab_pin.sym} 20 6030 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 20 6000 0 0 {name=l420 lab=vss}
C {pfet.sym} 200 6000 0 0 {name=N90 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 220 6030 0 0 {name=l421 lab=bon}
C {lab_pin.sym} 180 6000 0 0 {name=l422 lab=pb}
C {lab_pin.sym} 220 5970 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 220 6000 0 0 {name=l424 lab=vdd}
C {nfet.sym} 400 6000 0 0 {name=N91 model=nmos_slvt nfin=6 l=20n why="slave C: slave A a period later"}
C {lab_pin.sym} 420 5970 0 0 {name=l425 lab=bon}
C {lab_pin.sym} 380 6000 0 0 {name=l426 lab=ph2}
C {lab_pin.sym} 420 6030 0 0 {name=l427 lab=hcn}
C {lab_pin.sym} 420 6000 0 0 {name=l428 lab=vss}
C {pfet.sym} 600 6000 0 0 {name=N92 model=pmos_slvt nfin=6 l=20n why="slave C: slave A a period later"}
C {lab_pin.sym} 620 6030 0 0 {name=l429 lab=bon}
C {lab_pin.sym} 580 6000 0 0 {name=l430 lab=ph2n}
C {lab_pin.sym} 620 5970 0 0 {name=l431 lab=hcn}
C {lab_pin.sym} 620 6000 0 0 {name=l432 lab=vdd}
C {cap.sym} 800 6000 0 0 {name=Cscn value=\{12f*cspread\} why="slave C"}
C {lab_pin.sym} 800 5970 0 0 {name=l433 lab=hcn}
C {lab_pin.sym} 800 6030 0 0 {name=l434 lab=vss}
C {nfet.sym} 1000 6000 0 0 {name=N93 model=nmos_slvt nfin=16 l=20n why="buffers slave C"}
C {lab_pin.sym} 1020 5970 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 980 6000 0 0 {name=l436 lab=hcn}
C {lab_pin.sym} 1020 6030 0 0 {name=l437 lab=csn}
C {lab_pin.sym} 1020 6000 0 0 {name=l438 lab=vss}
C {nfet.sym} 0 6300 0 0 {name=N94 model=nmos_slvt nfin=16 l=20n why="diode as the follower: out returns to the input level"}
C {lab_pin.sym} 20 6270 0 0 {name=l439 lab=con}
C {lab_pin.sym} -20 6300 0 0 {name=l440 lab=con}
C {lab_pin.sym} 20 6330 0 0 {name=l441 lab=csn}
C {lab_pin.sym} 20 6300 0 0 {name=l442 lab=vss}
C {nfet.sym} 200 6300 0 0 {name=N95 model=nmos_slvt nfin=16 l=100n why="sink of follower and diode, 2 I"}
C {lab_pin.sym} 220 6270 0 0 {name=l443 lab=csn}
C {lab_pin.sym} 180 6300 0 0 {name=l444 lab=nb}
C {lab_pin.sym} 220 6330 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 220 6300 0 0 {name=l446 lab=vss}
C {pfet.sym} 400 6300 0 0 {name=N96 model=pmos_slvt nfin=8 l=100n why="feeds the diode, I"}
C {lab_pin.sym} 420 6330 0 0 {name=l447 lab=con}
C {lab_pin.sym} 380 6300 0 0 {name=l448 lab=pb}
C {lab_pin.sym} 420 6270 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 420 6300 0 0 {name=l450 lab=vdd}
C {cap.sym} 600 6300 0 0 {name=Cfan value=\{10f*cspread\} why="FIR weight 1 (A)"}
C {lab_pin.sym} 600 6270 0 0 {name=l451 lab=aon}
C {lab_pin.sym} 600 6330 0 0 {name=l452 lab=sumn}
C {cap.sym} 800 6300 0 0 {name=Cfbn value=\{24f*cspread\} why="FIR weight 2 (B), raised for one more follower"}
C {lab_pin.sym} 800 6270 0 0 {name=l453 lab=bon}
C {lab_pin.sym} 800 6330 0 0 {name=l454 lab=sumn}
C {cap.sym} 1000 6300 0 0 {name=Cfcn value=\{14f*cspread\} why="FIR weight 1 (C), raised for two more followers"}
C {lab_pin.sym} 1000 6270 0 0 {name=l455 lab=con}
C {lab_pin.sym} 1000 6330 0 0 {name=l456 lab=sumn}
C {res.sym} 0 6600 0 0 {name=Rsumn value=\{200k*rspread\} why="holds the sum at the taps' mean; 9 ns with the FIR caps, and its noise falls below the IF band"}
C {lab_pin.sym} 0 6570 0 0 {name=l457 lab=xn}
C {lab_pin.sym} 0 6630 0 0 {name=l458 lab=sumn}
C {nfet.sym} 200 6600 0 0 {name=N97 model=nmos_slvt nfin=48 l=100n why="tail, side p: its current sets the gain into the 3 k load"}
C {lab_pin.sym} 220 6570 0 0 {name=l459 lab=ot1}
C {lab_pin.sym} 180 6600 0 0 {name=l460 lab=nb}
C {lab_pin.sym} 220 6630 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 220 6600 0 0 {name=l462 lab=vss}
C {nfet.sym} 400 6600 0 0 {name=N98 model=nmos_slvt nfin=48 l=100n why="tail, side n, as side p"}
C {lab_pin.sym} 420 6570 0 0 {name=l463 lab=ot2}
C {lab_pin.sym} 380 6600 0 0 {name=l464 lab=nb}
C {lab_pin.sym} 420 6630 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 420 6600 0 0 {name=l466 lab=vss}
C {res.sym} 600 6600 0 0 {name=Rdeg value=\{2k*rspread\} why="degeneration at low gain, keeps the pair linear for the large IF"}
C {lab_pin.sym} 600 6570 0 0 {name=l467 lab=ot1}
C {lab_pin.sym} 600 6630 0 0 {name=l468 lab=ot2}
C {nfet.sym} 800 6600 0 0 {name=N99 model=nmos_slvt nfin=192 l=20n why="shorts the degeneration at high gain"}
C {lab_pin.sym} 820 6570 0 0 {name=l469 lab=ot1}
C {lab_pin.sym} 780 6600 0 0 {name=l470 lab=lgb}
C {lab_pin.sym} 820 6630 0 0 {name=l471 lab=ot2}
C {lab_pin.sym} 820 6600 0 0 {name=l472 lab=vss}
C {nfet.sym} 1000 6600 0 0 {name=N100 model=nmos_slvt nfin=96 l=20n why="input pair: the first point where p and n are subtracted"}
C {lab_pin.sym} 1020 6570 0 0 {name=l473 lab=od1}
C {lab_pin.sym} 980 6600 0 0 {name=l474 lab=sump}
C {lab_pin.sym} 1020 6630 0 0 {name=l475 lab=ot1}
C {lab_pin.sym} 1020 6600 0 0 {name=l476 lab=vss}
C {nfet.sym} 0 6900 0 0 {name=N101 model=nmos_slvt nfin=96 l=20n why="input pair"}
C {lab_pin.sym} 20 6870 0 0 {name=l477 lab=od2}
C {lab_pin.sym} -20 6900 0 0 {name=l478 lab=sumn}
C {lab_pin.sym} 20 6930 0 0 {name=l479 lab=ot2}
C {lab_pin.sym} 20 6900 0 0 {name=l480 lab=vss}
C {pfet.sym} 200 6900 0 0 {name=N102 model=pmos_slvt nfin=48 l=60n why="mirror diode, side p"}
C {lab_pin.sym} 220 6930 0 0 {name=l481 lab=od1}
C {lab_pin.sym} 180 6900 0 0 {name=l482 lab=od1}
C {lab_pin.sym} 220 6870 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 220 6900 0 0 {name=l484 lab=vdd}
C {pfet.sym} 400 6900 0 0 {name=N103 model=pmos_slvt nfin=48 l=60n why="output pull-up"}
C {lab_pin.sym} 420 6930 0 0 {name=l485 lab=oi}
C {lab_pin.sym} 380 6900 0 0 {name=l486 lab=od1}
C {lab_pin.sym} 420 6870 0 0 {name=l487 lab=vdd}
C {lab_pin.sym} 420 6900 0 0 {name=l488 lab=vdd}
C {pfet.sym} 600 6900 0 0 {name=N104 model=pmos_slvt nfin=48 l=60n why="mirror diode, side n"}
C {lab_pin.sym} 620 6930 0 0 {name=l489 lab=od2}
C {lab_pin.sym} 580 6900 0 0 {name=l490 lab=od2}
C {lab_pin.sym} 620 6870 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 620 6900 0 0 {name=l492 lab=vdd}
C {pfet.sym} 800 6900 0 0 {name=N105 model=pmos_slvt nfin=48 l=60n why="side n turned round for the pull-down"}
C {lab_pin.sym} 820 6930 0 0 {name=l493 lab=oe}
C {lab_pin.sym} 780 6900 0 0 {name=l494 lab=od2}
C {lab_pin.sym} 820 6870 0 0 {name=l495 lab=vdd}
C {lab_pin.sym} 820 6900 0 0 {name=l496 lab=vdd}
C {nfet.sym} 1000 6900 0 0 {name=N106 model=nmos_slvt nfin=48 l=60n why="pull-down mirror diode"}
C {lab_pin.sym} 1020 6870 0 0 {name=l497 lab=oe}
C {lab_pin.sym} 980 6900 0 0 {name=l498 lab=oe}
C {lab_pin.sym} 1020 6930 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 1020 6900 0 0 {name=l500 lab=vss}
C {nfet.sym} 0 7200 0 0 {name=N107 model=nmos_slvt nfin=48 l=60n why="output pull-down"}
C {lab_pin.sym} 20 7170 0 0 {name=l501 lab=oi}
C {lab_pin.sym} -20 7200 0 0 {name=l502 lab=oe}
C {lab_pin.sym} 20 7230 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 20 7200 0 0 {name=l504 lab=vss}
C {res.sym} 200 7200 0 0 {name=Ro value=\{3k*rspread\} why="output load to vref, low against the output devices' resistance, so their Vds hardly bends the IF"}
C {lab_pin.sym} 200 7170 0 0 {name=l505 lab=oi}
C {lab_pin.sym} 200 7230 0 0 {name=l506 lab=vref}
C {cap.sym} 400 7200 0 0 {name=Co value=\{40f*cspread\} why="first output pole, 1.3 GHz at tt; with Rx and Cx it keeps the hold's images at f_LO + f_IF and 2 f_LO +- f_IF off the limiter"}
C {lab_pin.sym} 400 7170 0 0 {name=l507 lab=oi}
C {lab_pin.sym} 400 7230 0 0 {name=l508 lab=vss}
C {pfet.sym} 600 7200 0 0 {name=N108 model=pmos_lvt nfin=2 l=20n why="reference divider off in standby"}
C {lab_pin.sym} 620 7230 0 0 {name=l509 lab=vtop}
C {lab_pin.sym} 580 7200 0 0 {name=l510 lab=enb}
C {lab_pin.sym} 620 7170 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 620 7200 0 0 {name=l512 lab=vdd}
C {res.sym} 800 7200 0 0 {name=Rv1 value=\{9.72k*rspread\} why="divider: thi is 0.18 V above vref at tt (0.26 vdd)"}
C {lab_pin.sym} 800 7170 0 0 {name=l513 lab=vtop}
C {lab_pin.sym} 800 7230 0 0 {name=l514 lab=thi}
C {res.sym} 1000 7200 0 0 {name=Rv2 value=\{10.28k*rspread\} why="divider"}
C {lab_pin.sym} 1000 7170 0 0 {name=l515 lab=thi}
C {lab_pin.sym} 1000 7230 0 0 {name=l516 lab=vref}
C {res.sym} 0 7500 0 0 {name=Rv3 value=\{20k*rspread\} why="divider: vref at vdd/2"}
C {lab_pin.sym} 0 7470 0 0 {name=l517 lab=vref}
C {lab_pin.sym} 0 7530 0 0 {name=l518 lab=vss}
C {cap.sym} 200 7500 0 0 {name=Cv value=\{300f*cspread\} why="keeps vref still under the output current"}
C {lab_pin.sym} 200 7470 0 0 {name=l519 lab=vref}
C {lab_pin.sym} 200 7530 0 0 {name=l520 lab=vss}
C {nfet.sym} 400 7500 0 0 {name=N109 model=nmos_slvt nfin=8 l=20n why="peak follower on the output"}
C {lab_pin.sym} 420 7470 0 0 {name=l521 lab=vdd}
C {lab_pin.sym} 380 7500 0 0 {name=l522 lab=oi}
C {lab_pin.sym} 420 7530 0 0 {name=l523 lab=pk}
C {lab_pin.sym} 420 7500 0 0 {name=l524 lab=vss}
C {cap.sym} 600 7500 0 0 {name=Cpk value=\{15f*cspread\} why="peak hold"}
C {lab_pin.sym} 600 7470 0 0 {name=l525 lab=pk}
C {lab_pin.sym} 600 7530 0 0 {name=l526 lab=vss}
C {res.sym} 800 7500 0 0 {name=Rpk value=\{2meg*rspread\} why="peak decay, 30 ns: slow against the IF period"}
C {lab_pin.sym} 800 7470 0 0 {name=l527 lab=pk}
C {lab_pin.sym} 800 7530 0 0 {name=l528 lab=vss}
C {nfet.sym} 1000 7500 0 0 {name=N110 model=nmos_slvt nfin=8 l=20n why="replica follower: rh is thi one vgs down, as pk is the peak"}
C {lab_pin.sym} 1020 7470 0 0 {name=l529 lab=vdd}
C {lab_pin.sym} 980 7500 0 0 {name=l530 lab=thi}
C {lab_pin.sym} 1020 7530 0 0 {name=l531 lab=rh}
C {lab_pin.sym} 1020 7500 0 0 {name=l532 lab=vss}
C {cap.sym} 0 7800 0 0 {name=Crh value=\{15f*cspread\} why="replica of the peak hold"}
C {lab_pin.sym} 0 7770 0 0 {name=l533 lab=rh}
C {lab_pin.sym} 0 7830 0 0 {name=l534 lab=vss}
C {res.sym} 200 7800 0 0 {name=Rrh value=\{2meg*rspread\} why="replica of the peak decay"}
C {lab_pin.sym} 200 7770 0 0 {name=l535 lab=rh}
C {lab_pin.sym} 200 7830 0 0 {name=l536 lab=vss}
C {pfet.sym} 400 7800 0 0 {name=N111 model=pmos_slvt nfin=4 l=100n why="comparator tail"}
C {lab_pin.sym} 420 7830 0 0 {name=l537 lab=ct}
C {lab_pin.sym} 380 7800 0 0 {name=l538 lab=pb}
C {lab_pin.sym} 420 7770 0 0 {name=l539 lab=vdd}
C {lab_pin.sym} 420 7800 0 0 {name=l540 lab=vdd}
C {pfet.sym} 600 7800 0 0 {name=N112 model=pmos_slvt nfin=4 l=40n why="comparator pair"}
C {lab_pin.sym} 620 7830 0 0 {name=l541 lab=cmo}
C {lab_pin.sym} 580 7800 0 0 {name=l542 lab=pk}
C {lab_pin.sym} 620 7770 0 0 {name=l543 lab=ct}
C {lab_pin.sym} 620 7800 0 0 {name=l544 lab=vdd}
C {pfet.sym} 800 7800 0 0 {name=N113 model=pmos_slvt nfin=4 l=40n why="comparator pair"}
C {lab_pin.sym} 820 7830 0 0 {name=l545 lab=cmm}
C {lab_pin.sym} 780 7800 0 0 {name=l546 lab=rh}
C {lab_pin.sym} 820 7770 0 0 {name=l547 lab=ct}
C {lab_pin.sym} 820 7800 0 0 {name=l548 lab=vdd}
C {nfet.sym} 1000 7800 0 0 {name=N114 model=nmos_slvt nfin=2 l=40n why="comparator mirror"}
C {lab_pin.sym} 1020 7770 0 0 {name=l549 lab=cmm}
C {lab_pin.sym} 980 7800 0 0 {name=l550 lab=cmm}
C {lab_pin.sym} 1020 7830 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 1020 7800 0 0 {name=l552 lab=vss}
C {nfet.sym} 0 8100 0 0 {name=N115 model=nmos_slvt nfin=2 l=40n why="comparator mirror"}
C {lab_pin.sym} 20 8070 0 0 {name=l553 lab=cmo}
C {lab_pin.sym} -20 8100 0 0 {name=l554 lab=cmm}
C {lab_pin.sym} 20 8130 0 0 {name=l555 lab=vss}
C {lab_pin.sym} 20 8100 0 0 {name=l556 lab=vss}
C {pfet.sym} 200 8100 0 0 {name=N116 model=pmos_lvt nfin=1 l=20n why="holds cmo high in standby"}
C {lab_pin.sym} 220 8130 0 0 {name=l557 lab=cmo}
C {lab_pin.sym} 180 8100 0 0 {name=l558 lab=en}
C {lab_pin.sym} 220 8070 0 0 {name=l559 lab=vdd}
C {lab_pin.sym} 220 8100 0 0 {name=l560 lab=vdd}
C {pfet.sym} 400 8100 0 0 {name=N117 model=pmos_lvt nfin=1 l=20n why="hit is high while the peak is over the threshold"}
C {lab_pin.sym} 420 8130 0 0 {name=l561 lab=hit}
C {lab_pin.sym} 380 8100 0 0 {name=l562 lab=cmo}
C {lab_pin.sym} 420 8070 0 0 {name=l563 lab=vdd}
C {lab_pin.sym} 420 8100 0 0 {name=l564 lab=vdd}
C {nfet.sym} 600 8100 0 0 {name=N118 model=nmos_lvt nfin=1 l=20n why="hit is high while the peak is over the threshold"}
C {lab_pin.sym} 620 8070 0 0 {name=l565 lab=hit}
C {lab_pin.sym} 580 8100 0 0 {name=l566 lab=cmo}
C {lab_pin.sym} 620 8130 0 0 {name=l567 lab=vss}
C {lab_pin.sym} 620 8100 0 0 {name=l568 lab=vss}
C {res.sym} 800 8100 0 0 {name=Rarm value=\{200k*rspread\} why="arm delay: the latch stays clear for about 6 ns after en rises"}
C {lab_pin.sym} 800 8070 0 0 {name=l569 lab=en}
C {lab_pin.sym} 800 8130 0 0 {name=l570 lab=arm}
C {cap.sym} 1000 8100 0 0 {name=Carm value=\{30f*cspread\} why="arm delay"}
C {lab_pin.sym} 1000 8070 0 0 {name=l571 lab=arm}
C {lab_pin.sym} 1000 8130 0 0 {name=l572 lab=vss}
C {pfet.sym} 0 8400 0 0 {name=N119 model=pmos_lvt nfin=1 l=20n why="clears the latch until arm rises"}
C {lab_pin.sym} 20 8430 0 0 {name=l573 lab=armb}
C {lab_pin.sym} -20 8400 0 0 {name=l574 lab=arm}
C {lab_pin.sym} 20 8370 0 0 {name=l575 lab=vdd}
C {lab_pin.sym} 20 8400 0 0 {name=l576 lab=vdd}
C {nfet.sym} 200 8400 0 0 {name=N120 model=nmos_lvt nfin=1 l=20n why="clears the latch until arm rises"}
C {lab_pin.sym} 220 8370 0 0 {name=l577 lab=armb}
C {lab_pin.sym} 180 8400 0 0 {name=l578 lab=arm}
C {lab_pin.sym} 220 8430 0 0 {name=l579 lab=vss}
C {lab_pin.sym} 220 8400 0 0 {name=l580 lab=vss}
C {pfet.sym} 400 8400 0 0 {name=N121 model=pmos_lvt nfin=2 l=20n why="latch, set side"}
C {lab_pin.sym} 420 8430 0 0 {name=l581 lab=lx1}
C {lab_pin.sym} 380 8400 0 0 {name=l582 lab=hit}
C {lab_pin.sym} 420 8370 0 0 {name=l583 lab=vdd}
C {lab_pin.sym} 420 8400 0 0 {name=l584 lab=vdd}
C {pfet.sym} 600 8400 0 0 {name=N122 model=pmos_lvt nfin=2 l=20n why="latch, set side"}
C {lab_pin.sym} 620 8430 0 0 {name=l585 lab=lgb}
C {lab_pin.sym} 580 8400 0 0 {name=l586 lab=lg}
C {lab_pin.sym} 620 8370 0 0 {name=l587 lab=lx1}
C {lab_pin.sym} 620 8400 0 0 {name=l588 lab=vdd}
C {nfet.sym} 800 8400 0 0 {name=N123 model=nmos_lvt nfin=1 l=20n why="latch, set side"}
C {lab_pin.sym} 820 8370 0 0 {name=l589 lab=lgb}
C {lab_pin.sym} 780 8400 0 0 {name=l590 lab=hit}
C {lab_pin.sym} 820 8430 0 0 {name=l591 lab=vss}
C {lab_pin.sym} 820 8400 0 0 {name=l592 lab=vss}
C {nfet.sym} 1000 8400 0 0 {name=N124 model=nmos_lvt nfin=1 l=20n why="latch, set side"}
C {lab_pin.sym} 1020 8370 0 0 {name=l593 lab=lgb}
C {lab_pin.sym} 980 8400 0 0 {name=l594 lab=lg}
C {lab_pin.sym} 1020 8430 0 0 {name=l595 lab=vss}
C {lab_pin.sym} 1020 8400 0 0 {name=l596 lab=vss}
C {pfet.sym} 0 8700 0 0 {name=N125 model=pmos_lvt nfin=2 l=20n why="latch, clear side"}
C {lab_pin.sym} 20 8730 0 0 {name=l597 lab=lx2}
C {lab_pin.sym} -20 8700 0 0 {name=l598 lab=armb}
C {lab_pin.sym} 20 8670 0 0 {name=l599 lab=vdd}
C {lab_pin.sym} 20 8700 0 0 {name=l600 lab=vdd}
C {pfet.sym} 200 8700 0 0 {name=N126 model=pmos_lvt nfin=2 l=20n why="latch, clear side"}
C {lab_pin.sym} 220 8730 0 0 {name=l601 lab=lg}
C {lab_pin.sym} 180 8700 0 0 {name=l602 lab=lgb}
C {lab_pin.sym} 220 8670 0 0 {name=l603 lab=lx2}
C {lab_pin.sym} 220 8700 0 0 {name=l604 lab=vdd}
C {nfet.sym} 400 8700 0 0 {name=N127 model=nmos_lvt nfin=1 l=20n why="latch, clear side"}
C {lab_pin.sym} 420 8670 0 0 {name=l605 lab=lg}
C {lab_pin.sym} 380 8700 0 0 {name=l606 lab=armb}
C {lab_pin.sym} 420 8730 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 420 8700 0 0 {name=l608 lab=vss}
C {nfet.sym} 600 8700 0 0 {name=N128 model=nmos_lvt nfin=1 l=20n why="latch, clear side"}
C {lab_pin.sym} 620 8670 0 0 {name=l609 lab=lg}
C {lab_pin.sym} 580 8700 0 0 {name=l610 lab=lgb}
C {lab_pin.sym} 620 8730 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 620 8700 0 0 {name=l612 lab=vss}
C {res.sym} 0 9000 0 0 {name=Rx value=\{3k*rspread\} why="second output pole, with Cx"}
C {lab_pin.sym} 0 8970 0 0 {name=l613 lab=oi}
C {lab_pin.sym} 0 9030 0 0 {name=l614 lab=ifa}
C {cap.sym} 200 9000 0 0 {name=Cx value=\{32f*cspread\} why="second output pole, 1.7 GHz at tt with the limiter's input"}
C {lab_pin.sym} 200 8970 0 0 {name=l615 lab=ifa}
C {lab_pin.sym} 200 9030 0 0 {name=l616 lab=vss}
