v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 80 0 0 {name=p3 lab=m0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=m1}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {opin.sym} -400 200 0 0 {name=p8 lab=clk_div}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 200 0 0 {name=NP1A model=pmos_lvt nfin=2 l=20n why="ps1 stage1 pull-up r2 branch, full rate"}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=r2}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
C {pfet.sym} 260 200 0 0 {name=NP1B model=pmos_lvt nfin=2 l=20n why="ps1 stage1 m4 in series with r1"}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 230 0 0 {name=l6 lab=a1b}
C {lab_pin.sym} 240 200 0 0 {name=l7 lab=m4}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=vdd}
C {pfet.sym} 520 200 0 0 {name=NP1C model=pmos_lvt nfin=2 l=20n why="ps1 stage1 r1 in series with m4"}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=a1b}
C {lab_pin.sym} 540 230 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 500 200 0 0 {name=l11 lab=r1}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=vdd}
C {pfet.sym} 780 200 0 0 {name=NP1D model=pmos_lvt nfin=2 l=20n why="ps1 stage1 clocked pull-up"}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 800 230 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 760 200 0 0 {name=l15 lab=in}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1040 200 0 0 {name=NN1A model=nmos_lvt nfin=2 l=20n why="ps1 stage1 r2 in series"}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1060 230 0 0 {name=l18 lab=b1}
C {lab_pin.sym} 1020 200 0 0 {name=l19 lab=r2}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=vss}
C {nfet.sym} 1300 200 0 0 {name=NN1B model=nmos_lvt nfin=2 l=20n why="ps1 stage1 m4 or r1"}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 1320 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l23 lab=m4}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=vss}
C {nfet.sym} 1560 200 0 0 {name=NN1C model=nmos_lvt nfin=2 l=20n why="ps1 stage1 m4 or r1"}
C {lab_pin.sym} 1580 170 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1580 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l27 lab=r1}
C {lab_pin.sym} 1580 200 0 0 {name=l28 lab=vss}
C {pfet.sym} 1820 200 0 0 {name=NP1E model=pmos_lvt nfin=2 l=20n why="ps1 stage2 precharge"}
C {lab_pin.sym} 1840 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 230 0 0 {name=l30 lab=y1}
C {lab_pin.sym} 1800 200 0 0 {name=l31 lab=in}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 420 0 0 {name=NN1D model=nmos_lvt nfin=2 l=20n why="ps1 stage2 evaluate"}
C {lab_pin.sym} 20 390 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 20 450 0 0 {name=l34 lab=c1}
C {lab_pin.sym} -20 420 0 0 {name=l35 lab=x1}
C {lab_pin.sym} 20 420 0 0 {name=l36 lab=vss}
C {nfet.sym} 260 420 0 0 {name=NN1E model=nmos_lvt nfin=2 l=20n why="ps1 stage2 clocked foot"}
C {lab_pin.sym} 280 390 0 0 {name=l37 lab=c1}
C {lab_pin.sym} 280 450 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 240 420 0 0 {name=l39 lab=in}
C {lab_pin.sym} 280 420 0 0 {name=l40 lab=vss}
C {pfet.sym} 520 420 0 0 {name=NP1F model=pmos_lvt nfin=2 l=20n why="ps1 stage3 pull-up"}
C {lab_pin.sym} 540 390 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 540 450 0 0 {name=l42 lab=r1}
C {lab_pin.sym} 500 420 0 0 {name=l43 lab=y1}
C {lab_pin.sym} 540 420 0 0 {name=l44 lab=vdd}
C {nfet.sym} 780 420 0 0 {name=NN1F model=nmos_lvt nfin=2 l=20n why="ps1 stage3 data next to output, no dip at clk rise"}
C {lab_pin.sym} 800 390 0 0 {name=l45 lab=r1}
C {lab_pin.sym} 800 450 0 0 {name=l46 lab=e1}
C {lab_pin.sym} 760 420 0 0 {name=l47 lab=y1}
C {lab_pin.sym} 800 420 0 0 {name=l48 lab=vss}
C {nfet.sym} 1040 420 0 0 {name=NN1G model=nmos_lvt nfin=2 l=20n why="ps1 stage3 clocked foot"}
C {lab_pin.sym} 1060 390 0 0 {name=l49 lab=e1}
C {lab_pin.sym} 1060 450 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1020 420 0 0 {name=l51 lab=in}
C {lab_pin.sym} 1060 420 0 0 {name=l52 lab=vss}
C {pfet.sym} 1300 420 0 0 {name=NP2A model=pmos_lvt nfin=2 l=20n why="ps2 stage1 data"}
C {lab_pin.sym} 1320 390 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1320 450 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 1280 420 0 0 {name=l55 lab=r1}
C {lab_pin.sym} 1320 420 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1560 420 0 0 {name=NP2B model=pmos_lvt nfin=2 l=20n why="ps2 stage1 clocked pull-up"}
C {lab_pin.sym} 1580 390 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 1580 450 0 0 {name=l58 lab=x2}
C {lab_pin.sym} 1540 420 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1580 420 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1820 420 0 0 {name=NN2A model=nmos_lvt nfin=2 l=20n why="ps2 stage1 data"}
C {lab_pin.sym} 1840 390 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 1840 450 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1800 420 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 1840 420 0 0 {name=l64 lab=vss}
C {pfet.sym} 0 640 0 0 {name=NP2C model=pmos_lvt nfin=2 l=20n why="ps2 stage2 precharge"}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l66 lab=y2}
C {lab_pin.sym} -20 640 0 0 {name=l67 lab=in}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vdd}
C {nfet.sym} 260 640 0 0 {name=NN2B model=nmos_lvt nfin=2 l=20n why="ps2 stage2 evaluate"}
C {lab_pin.sym} 280 610 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 280 670 0 0 {name=l70 lab=c2}
C {lab_pin.sym} 240 640 0 0 {name=l71 lab=x2}
C {lab_pin.sym} 280 640 0 0 {name=l72 lab=vss}
C {nfet.sym} 520 640 0 0 {name=NN2C model=nmos_lvt nfin=2 l=20n why="ps2 stage2 clocked foot"}
C {lab_pin.sym} 540 610 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 540 670 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 500 640 0 0 {name=l75 lab=in}
C {lab_pin.sym} 540 640 0 0 {name=l76 lab=vss}
C {pfet.sym} 780 640 0 0 {name=NP2D model=pmos_lvt nfin=2 l=20n why="ps2 stage3 pull-up"}
C {lab_pin.sym} 800 610 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 800 670 0 0 {name=l78 lab=nr2}
C {lab_pin.sym} 760 640 0 0 {name=l79 lab=y2}
C {lab_pin.sym} 800 640 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1040 640 0 0 {name=NN2D model=nmos_lvt nfin=2 l=20n why="ps2 stage3 data"}
C {lab_pin.sym} 1060 610 0 0 {name=l81 lab=nr2}
C {lab_pin.sym} 1060 670 0 0 {name=l82 lab=e2}
C {lab_pin.sym} 1020 640 0 0 {name=l83 lab=y2}
C {lab_pin.sym} 1060 640 0 0 {name=l84 lab=vss}
C {nfet.sym} 1300 640 0 0 {name=NN2E model=nmos_lvt nfin=2 l=20n why="ps2 stage3 clocked foot"}
C {lab_pin.sym} 1320 610 0 0 {name=l85 lab=e2}
C {lab_pin.sym} 1320 670 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1280 640 0 0 {name=l87 lab=in}
C {lab_pin.sym} 1320 640 0 0 {name=l88 lab=vss}
C {pfet.sym} 1560 640 0 0 {name=NP2E model=pmos_lvt nfin=3 l=20n why="r2 buffer: drives ps1 and the 9 counter clock gates"}
C {lab_pin.sym} 1580 610 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 670 0 0 {name=l90 lab=r2}
C {lab_pin.sym} 1540 640 0 0 {name=l91 lab=nr2}
C {lab_pin.sym} 1580 640 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1820 640 0 0 {name=NN2F model=nmos_lvt nfin=3 l=20n why="r2 buffer"}
C {lab_pin.sym} 1840 610 0 0 {name=l93 lab=r2}
C {lab_pin.sym} 1840 670 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1800 640 0 0 {name=l95 lab=nr2}
C {lab_pin.sym} 1840 640 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 860 0 0 {name=NPXA model=pmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage1"}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 890 0 0 {name=l98 lab=aX}
C {lab_pin.sym} -20 860 0 0 {name=l99 lab=out}
C {lab_pin.sym} 20 860 0 0 {name=l100 lab=vdd}
C {pfet.sym} 260 860 0 0 {name=NPXB model=pmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage1 clocked"}
C {lab_pin.sym} 280 830 0 0 {name=l101 lab=aX}
C {lab_pin.sym} 280 890 0 0 {name=l102 lab=xX}
C {lab_pin.sym} 240 860 0 0 {name=l103 lab=r2}
C {lab_pin.sym} 280 860 0 0 {name=l104 lab=vdd}
C {nfet.sym} 520 860 0 0 {name=NNXA model=nmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage1"}
C {lab_pin.sym} 540 830 0 0 {name=l105 lab=xX}
C {lab_pin.sym} 540 890 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 500 860 0 0 {name=l107 lab=out}
C {lab_pin.sym} 540 860 0 0 {name=l108 lab=vss}
C {pfet.sym} 780 860 0 0 {name=NPXC model=pmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage2 precharge"}
C {lab_pin.sym} 800 830 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 800 890 0 0 {name=l110 lab=yX}
C {lab_pin.sym} 760 860 0 0 {name=l111 lab=r2}
C {lab_pin.sym} 800 860 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1040 860 0 0 {name=NNXB model=nmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage2"}
C {lab_pin.sym} 1060 830 0 0 {name=l113 lab=yX}
C {lab_pin.sym} 1060 890 0 0 {name=l114 lab=cX}
C {lab_pin.sym} 1020 860 0 0 {name=l115 lab=xX}
C {lab_pin.sym} 1060 860 0 0 {name=l116 lab=vss}
C {nfet.sym} 1300 860 0 0 {name=NNXC model=nmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage2 foot"}
C {lab_pin.sym} 1320 830 0 0 {name=l117 lab=cX}
C {lab_pin.sym} 1320 890 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1280 860 0 0 {name=l119 lab=r2}
C {lab_pin.sym} 1320 860 0 0 {name=l120 lab=vss}
C {pfet.sym} 1560 860 0 0 {name=NPXD model=pmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage3"}
C {lab_pin.sym} 1580 830 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1580 890 0 0 {name=l122 lab=nx}
C {lab_pin.sym} 1540 860 0 0 {name=l123 lab=yX}
C {lab_pin.sym} 1580 860 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1820 860 0 0 {name=NNXD model=nmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage3"}
C {lab_pin.sym} 1840 830 0 0 {name=l125 lab=nx}
C {lab_pin.sym} 1840 890 0 0 {name=l126 lab=eX}
C {lab_pin.sym} 1800 860 0 0 {name=l127 lab=yX}
C {lab_pin.sym} 1840 860 0 0 {name=l128 lab=vss}
C {nfet.sym} 0 1080 0 0 {name=NNXE model=nmos_rvt nfin=1 l=20n why="cnt x, 2.5 GHz max stage3 foot"}
C {lab_pin.sym} 20 1050 0 0 {name=l129 lab=eX}
C {lab_pin.sym} 20 1110 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1080 0 0 {name=l131 lab=r2}
C {lab_pin.sym} 20 1080 0 0 {name=l132 lab=vss}
C {pfet.sym} 260 1080 0 0 {name=NPXI model=pmos_rvt nfin=2 l=20n why="x = NOT nx, 2 fins: drives m4, the Z flop and the capture inverter, and its gate load limits the sag on nx while r2 is low"}
C {lab_pin.sym} 280 1050 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 280 1110 0 0 {name=l134 lab=x}
C {lab_pin.sym} 240 1080 0 0 {name=l135 lab=nx}
C {lab_pin.sym} 280 1080 0 0 {name=l136 lab=vdd}
C {nfet.sym} 520 1080 0 0 {name=NNXI model=nmos_rvt nfin=2 l=20n why="x = NOT nx, 2 fins as its pull-up"}
C {lab_pin.sym} 540 1050 0 0 {name=l137 lab=x}
C {lab_pin.sym} 540 1110 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 500 1080 0 0 {name=l139 lab=nx}
C {lab_pin.sym} 540 1080 0 0 {name=l140 lab=vss}
C {pfet.sym} 780 1080 0 0 {name=NPYA model=pmos_rvt nfin=1 l=20n why="cnt y stage1"}
C {lab_pin.sym} 800 1050 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 800 1110 0 0 {name=l142 lab=aY}
C {lab_pin.sym} 760 1080 0 0 {name=l143 lab=z}
C {lab_pin.sym} 800 1080 0 0 {name=l144 lab=vdd}
C {pfet.sym} 1040 1080 0 0 {name=NPYB model=pmos_rvt nfin=1 l=20n why="cnt y stage1 clocked"}
C {lab_pin.sym} 1060 1050 0 0 {name=l145 lab=aY}
C {lab_pin.sym} 1060 1110 0 0 {name=l146 lab=xY}
C {lab_pin.sym} 1020 1080 0 0 {name=l147 lab=r2}
C {lab_pin.sym} 1060 1080 0 0 {name=l148 lab=vdd}
C {nfet.sym} 1300 1080 0 0 {name=NNYA model=nmos_rvt nfin=1 l=20n why="cnt y stage1"}
C {lab_pin.sym} 1320 1050 0 0 {name=l149 lab=xY}
C {lab_pin.sym} 1320 1110 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1280 1080 0 0 {name=l151 lab=z}
C {lab_pin.sym} 1320 1080 0 0 {name=l152 lab=vss}
C {pfet.sym} 1560 1080 0 0 {name=NPYC model=pmos_rvt nfin=1 l=20n why="cnt y stage2 precharge"}
C {lab_pin.sym} 1580 1050 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1580 1110 0 0 {name=l154 lab=yY}
C {lab_pin.sym} 1540 1080 0 0 {name=l155 lab=r2}
C {lab_pin.sym} 1580 1080 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1820 1080 0 0 {name=NNYB model=nmos_rvt nfin=1 l=20n why="cnt y stage2"}
C {lab_pin.sym} 1840 1050 0 0 {name=l157 lab=yY}
C {lab_pin.sym} 1840 1110 0 0 {name=l158 lab=cY}
C {lab_pin.sym} 1800 1080 0 0 {name=l159 lab=xY}
C {lab_pin.sym} 1840 1080 0 0 {name=l160 lab=vss}
C {nfet.sym} 0 1300 0 0 {name=NNYC model=nmos_rvt nfin=1 l=20n why="cnt y stage2 foot"}
C {lab_pin.sym} 20 1270 0 0 {name=l161 lab=cY}
C {lab_pin.sym} 20 1330 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l163 lab=r2}
C {lab_pin.sym} 20 1300 0 0 {name=l164 lab=vss}
C {pfet.sym} 260 1300 0 0 {name=NPYD model=pmos_rvt nfin=1 l=20n why="cnt y stage3"}
C {lab_pin.sym} 280 1270 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 280 1330 0 0 {name=l166 lab=ny}
C {lab_pin.sym} 240 1300 0 0 {name=l167 lab=yY}
C {lab_pin.sym} 280 1300 0 0 {name=l168 lab=vdd}
C {nfet.sym} 520 1300 0 0 {name=NNYD model=nmos_rvt nfin=1 l=20n why="cnt y stage3"}
C {lab_pin.sym} 540 1270 0 0 {name=l169 lab=ny}
C {lab_pin.sym} 540 1330 0 0 {name=l170 lab=eY}
C {lab_pin.sym} 500 1300 0 0 {name=l171 lab=yY}
C {lab_pin.sym} 540 1300 0 0 {name=l172 lab=vss}
C {nfet.sym} 780 1300 0 0 {name=NNYE model=nmos_rvt nfin=1 l=20n why="cnt y stage3 foot"}
C {lab_pin.sym} 800 1270 0 0 {name=l173 lab=eY}
C {lab_pin.sym} 800 1330 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 760 1300 0 0 {name=l175 lab=r2}
C {lab_pin.sym} 800 1300 0 0 {name=l176 lab=vss}
C {pfet.sym} 1040 1300 0 0 {name=NPYI model=pmos_rvt nfin=3 l=20n why="out = y, drives pfd ref, cnt x, cnt z and the logic clock buffer"}
C {lab_pin.sym} 1060 1270 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1060 1330 0 0 {name=l178 lab=out}
C {lab_pin.sym} 1020 1300 0 0 {name=l179 lab=ny}
C {lab_pin.sym} 1060 1300 0 0 {name=l180 lab=vdd}
C {nfet.sym} 1300 1300 0 0 {name=NNYI model=nmos_rvt nfin=3 l=20n why="out buffer"}
C {lab_pin.sym} 1320 1270 0 0 {name=l181 lab=out}
C {lab_pin.sym} 1320 1330 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l183 lab=ny}
C {lab_pin.sym} 1320 1300 0 0 {name=l184 lab=vss}
C {pfet.sym} 1560 1300 0 0 {name=NPZA model=pmos_rvt nfin=2 l=20n why="cnt z NOR stack, 3 high"}
C {lab_pin.sym} 1580 1270 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1580 1330 0 0 {name=l186 lab=az1}
C {lab_pin.sym} 1540 1300 0 0 {name=l187 lab=x}
C {lab_pin.sym} 1580 1300 0 0 {name=l188 lab=vdd}
C {pfet.sym} 1820 1300 0 0 {name=NPZF model=pmos_rvt nfin=2 l=20n why="cnt z NOR stack"}
C {lab_pin.sym} 1840 1270 0 0 {name=l189 lab=az1}
C {lab_pin.sym} 1840 1330 0 0 {name=l190 lab=az2}
C {lab_pin.sym} 1800 1300 0 0 {name=l191 lab=out}
C {lab_pin.sym} 1840 1300 0 0 {name=l192 lab=vdd}
C {pfet.sym} 0 1520 0 0 {name=NPZG model=pmos_rvt nfin=2 l=20n why="cnt z NOR stack; rst high forces z=0, flushing the count to 000"}
C {lab_pin.sym} 20 1490 0 0 {name=l193 lab=az2}
C {lab_pin.sym} 20 1550 0 0 {name=l194 lab=az}
C {lab_pin.sym} -20 1520 0 0 {name=l195 lab=rst}
C {lab_pin.sym} 20 1520 0 0 {name=l196 lab=vdd}
C {pfet.sym} 260 1520 0 0 {name=NPZB model=pmos_rvt nfin=2 l=20n why="cnt z stage1 clocked"}
C {lab_pin.sym} 280 1490 0 0 {name=l197 lab=az}
C {lab_pin.sym} 280 1550 0 0 {name=l198 lab=xZ}
C {lab_pin.sym} 240 1520 0 0 {name=l199 lab=r2}
C {lab_pin.sym} 280 1520 0 0 {name=l200 lab=vdd}
C {nfet.sym} 520 1520 0 0 {name=NNZA model=nmos_rvt nfin=1 l=20n why="cnt z NOR"}
C {lab_pin.sym} 540 1490 0 0 {name=l201 lab=xZ}
C {lab_pin.sym} 540 1550 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 500 1520 0 0 {name=l203 lab=x}
C {lab_pin.sym} 540 1520 0 0 {name=l204 lab=vss}
C {nfet.sym} 780 1520 0 0 {name=NNZF model=nmos_rvt nfin=1 l=20n why="cnt z NOR"}
C {lab_pin.sym} 800 1490 0 0 {name=l205 lab=xZ}
C {lab_pin.sym} 800 1550 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 760 1520 0 0 {name=l207 lab=out}
C {lab_pin.sym} 800 1520 0 0 {name=l208 lab=vss}
C {nfet.sym} 1040 1520 0 0 {name=NNZG model=nmos_rvt nfin=1 l=20n why="cnt z NOR, reset"}
C {lab_pin.sym} 1060 1490 0 0 {name=l209 lab=xZ}
C {lab_pin.sym} 1060 1550 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1020 1520 0 0 {name=l211 lab=rst}
C {lab_pin.sym} 1060 1520 0 0 {name=l212 lab=vss}
C {pfet.sym} 1300 1520 0 0 {name=NPZC model=pmos_rvt nfin=1 l=20n why="cnt z stage2 precharge"}
C {lab_pin.sym} 1320 1490 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1320 1550 0 0 {name=l214 lab=yZ}
C {lab_pin.sym} 1280 1520 0 0 {name=l215 lab=r2}
C {lab_pin.sym} 1320 1520 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1560 1520 0 0 {name=NNZB model=nmos_rvt nfin=1 l=20n why="cnt z stage2"}
C {lab_pin.sym} 1580 1490 0 0 {name=l217 lab=yZ}
C {lab_pin.sym} 1580 1550 0 0 {name=l218 lab=cZ}
C {lab_pin.sym} 1540 1520 0 0 {name=l219 lab=xZ}
C {lab_pin.sym} 1580 1520 0 0 {name=l220 lab=vss}
C {nfet.sym} 1820 1520 0 0 {name=NNZC model=nmos_rvt nfin=1 l=20n why="cnt z stage2 foot"}
C {lab_pin.sym} 1840 1490 0 0 {name=l221 lab=cZ}
C {lab_pin.sym} 1840 1550 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1800 1520 0 0 {name=l223 lab=r2}
C {lab_pin.sym} 1840 1520 0 0 {name=l224 lab=vss}
C {pfet.sym} 0 1740 0 0 {name=NPZD model=pmos_rvt nfin=1 l=20n why="cnt z stage3"}
C {lab_pin.sym} 20 1710 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1770 0 0 {name=l226 lab=z}
C {lab_pin.sym} -20 1740 0 0 {name=l227 lab=yZ}
C {lab_pin.sym} 20 1740 0 0 {name=l228 lab=vdd}
C {nfet.sym} 260 1740 0 0 {name=NNZD model=nmos_rvt nfin=1 l=20n why="cnt z stage3"}
C {lab_pin.sym} 280 1710 0 0 {name=l229 lab=z}
C {lab_pin.sym} 280 1770 0 0 {name=l230 lab=eZ}
C {lab_pin.sym} 240 1740 0 0 {name=l231 lab=yZ}
C {lab_pin.sym} 280 1740 0 0 {name=l232 lab=vss}
C {nfet.sym} 520 1740 0 0 {name=NNZE model=nmos_rvt nfin=1 l=20n why="cnt z stage3 foot"}
C {lab_pin.sym} 540 1710 0 0 {name=l233 lab=eZ}
C {lab_pin.sym} 540 1770 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 500 1740 0 0 {name=l235 lab=r2}
C {lab_pin.sym} 540 1740 0 0 {name=l236 lab=vss}
C {pfet.sym} 780 1740 0 0 {name=NPMA model=pmos_rvt nfin=1 l=20n why="capture m1 stage1"}
C {lab_pin.sym} 800 1710 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 800 1770 0 0 {name=l238 lab=aM}
C {lab_pin.sym} 760 1740 0 0 {name=l239 lab=m1}
C {lab_pin.sym} 800 1740 0 0 {name=l240 lab=vdd}
C {pfet.sym} 1040 1740 0 0 {name=NPMB model=pmos_rvt nfin=1 l=20n why="capture m1 stage1 clocked"}
C {lab_pin.sym} 1060 1710 0 0 {name=l241 lab=aM}
C {lab_pin.sym} 1060 1770 0 0 {name=l242 lab=xM}
C {lab_pin.sym} 1020 1740 0 0 {name=l243 lab=capture}
C {lab_pin.sym} 1060 1740 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1300 1740 0 0 {name=NNMA model=nmos_rvt nfin=1 l=20n why="capture m1 stage1"}
C {lab_pin.sym} 1320 1710 0 0 {name=l245 lab=xM}
C {lab_pin.sym} 1320 1770 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1280 1740 0 0 {name=l247 lab=m1}
C {lab_pin.sym} 1320 1740 0 0 {name=l248 lab=vss}
C {pfet.sym} 1560 1740 0 0 {name=NPMC model=pmos_rvt nfin=1 l=20n why="capture m1 stage2 precharge"}
C {lab_pin.sym} 1580 1710 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1580 1770 0 0 {name=l250 lab=yM}
C {lab_pin.sym} 1540 1740 0 0 {name=l251 lab=capture}
C {lab_pin.sym} 1580 1740 0 0 {name=l252 lab=vdd}
C {nfet.sym} 1820 1740 0 0 {name=NNMB model=nmos_rvt nfin=1 l=20n why="capture m1 stage2"}
C {lab_pin.sym} 1840 1710 0 0 {name=l253 lab=yM}
C {lab_pin.sym} 1840 1770 0 0 {name=l254 lab=cM}
C {lab_pin.sym} 1800 1740 0 0 {name=l255 lab=xM}
C {lab_pin.sym} 1840 1740 0 0 {name=l256 lab=vss}
C {nfet.sym} 0 1960 0 0 {name=NNMC model=nmos_rvt nfin=1 l=20n why="capture m1 stage2 foot"}
C {lab_pin.sym} 20 1930 0 0 {name=l257 lab=cM}
C {lab_pin.sym} 20 1990 0 0 {name=l258 lab=vss}
C {lab_pin.sym} -20 1960 0 0 {name=l259 lab=capture}
C {lab_pin.sym} 20 1960 0 0 {name=l260 lab=vss}
C {pfet.sym} 260 1960 0 0 {name=NPMD model=pmos_rvt nfin=1 l=20n why="capture m1 stage3"}
C {lab_pin.sym} 280 1930 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 280 1990 0 0 {name=l262 lab=nm1}
C {lab_pin.sym} 240 1960 0 0 {name=l263 lab=yM}
C {lab_pin.sym} 280 1960 0 0 {name=l264 lab=vdd}
C {nfet.sym} 520 1960 0 0 {name=NNMD model=nmos_rvt nfin=1 l=20n why="clock device next to nm1: while capture is low it isolates nm1 from eM, so a held 1 shares no charge with it"}
C {lab_pin.sym} 540 1930 0 0 {name=l265 lab=nm1}
C {lab_pin.sym} 540 1990 0 0 {name=l266 lab=eM}
C {lab_pin.sym} 500 1960 0 0 {name=l267 lab=capture}
C {lab_pin.sym} 540 1960 0 0 {name=l268 lab=vss}
C {nfet.sym} 780 1960 0 0 {name=NNME model=nmos_rvt nfin=1 l=20n why="capture m1 stage3, data device at the rail"}
C {lab_pin.sym} 800 1930 0 0 {name=l269 lab=eM}
C {lab_pin.sym} 800 1990 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 760 1960 0 0 {name=l271 lab=yM}
C {lab_pin.sym} 800 1960 0 0 {name=l272 lab=vss}
C {pfet.sym} 1040 1960 0 0 {name=NPNA model=pmos_rvt nfin=1 l=20n why="capture m0 stage1"}
C {lab_pin.sym} 1060 1930 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1060 1990 0 0 {name=l274 lab=aN}
C {lab_pin.sym} 1020 1960 0 0 {name=l275 lab=m0}
C {lab_pin.sym} 1060 1960 0 0 {name=l276 lab=vdd}
C {pfet.sym} 1300 1960 0 0 {name=NPNB model=pmos_rvt nfin=1 l=20n why="capture m0 stage1 clocked"}
C {lab_pin.sym} 1320 1930 0 0 {name=l277 lab=aN}
C {lab_pin.sym} 1320 1990 0 0 {name=l278 lab=xN}
C {lab_pin.sym} 1280 1960 0 0 {name=l279 lab=capture}
C {lab_pin.sym} 1320 1960 0 0 {name=l280 lab=vdd}
C {nfet.sym} 1560 1960 0 0 {name=NNNA model=nmos_rvt nfin=1 l=20n why="capture m0 stage1"}
C {lab_pin.sym} 1580 1930 0 0 {name=l281 lab=xN}
C {lab_pin.sym} 1580 1990 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1540 1960 0 0 {name=l283 lab=m0}
C {lab_pin.sym} 1580 1960 0 0 {name=l284 lab=vss}
C {pfet.sym} 1820 1960 0 0 {name=NPNC model=pmos_rvt nfin=1 l=20n why="capture m0 stage2 precharge"}
C {lab_pin.sym} 1840 1930 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1840 1990 0 0 {name=l286 lab=yN}
C {lab_pin.sym} 1800 1960 0 0 {name=l287 lab=capture}
C {lab_pin.sym} 1840 1960 0 0 {name=l288 lab=vdd}
C {nfet.sym} 0 2180 0 0 {name=NNNB model=nmos_rvt nfin=1 l=20n why="capture m0 stage2"}
C {lab_pin.sym} 20 2150 0 0 {name=l289 lab=yN}
C {lab_pin.sym} 20 2210 0 0 {name=l290 lab=cN}
C {lab_pin.sym} -20 2180 0 0 {name=l291 lab=xN}
C {lab_pin.sym} 20 2180 0 0 {name=l292 lab=vss}
C {nfet.sym} 260 2180 0 0 {name=NNNC model=nmos_rvt nfin=1 l=20n why="capture m0 stage2 foot"}
C {lab_pin.sym} 280 2150 0 0 {name=l293 lab=cN}
C {lab_pin.sym} 280 2210 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 240 2180 0 0 {name=l295 lab=capture}
C {lab_pin.sym} 280 2180 0 0 {name=l296 lab=vss}
C {pfet.sym} 520 2180 0 0 {name=NPND model=pmos_rvt nfin=1 l=20n why="capture m0 stage3"}
C {lab_pin.sym} 540 2150 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 540 2210 0 0 {name=l298 lab=nm0}
C {lab_pin.sym} 500 2180 0 0 {name=l299 lab=yN}
C {lab_pin.sym} 540 2180 0 0 {name=l300 lab=vdd}
C {nfet.sym} 780 2180 0 0 {name=NNND model=nmos_rvt nfin=1 l=20n why="clock device next to nm0, as NNMD"}
C {lab_pin.sym} 800 2150 0 0 {name=l301 lab=nm0}
C {lab_pin.sym} 800 2210 0 0 {name=l302 lab=eN}
C {lab_pin.sym} 760 2180 0 0 {name=l303 lab=capture}
C {lab_pin.sym} 800 2180 0 0 {name=l304 lab=vss}
C {nfet.sym} 1040 2180 0 0 {name=NNNE model=nmos_rvt nfin=1 l=20n why="capture m0 stage3, data device at the rail"}
C {lab_pin.sym} 1060 2150 0 0 {name=l305 lab=eN}
C {lab_pin.sym} 1060 2210 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 1020 2180 0 0 {name=l307 lab=yN}
C {lab_pin.sym} 1060 2180 0 0 {name=l308 lab=vss}
C {nfet.sym} 1300 2180 0 0 {name=NNOA model=nmos_rvt nfin=1 l=20n why="oai: m1 swallow in S1 S2"}
C {lab_pin.sym} 1320 2150 0 0 {name=l309 lab=m4}
C {lab_pin.sym} 1320 2210 0 0 {name=l310 lab=f}
C {lab_pin.sym} 1280 2180 0 0 {name=l311 lab=nm1}
C {lab_pin.sym} 1320 2180 0 0 {name=l312 lab=vss}
C {nfet.sym} 1560 2180 0 0 {name=NNOB model=nmos_rvt nfin=1 l=20n why="oai: m1 swallow, clocked by capture"}
C {lab_pin.sym} 1580 2150 0 0 {name=l313 lab=m4}
C {lab_pin.sym} 1580 2210 0 0 {name=l314 lab=f}
C {lab_pin.sym} 1540 2180 0 0 {name=l315 lab=capture}
C {lab_pin.sym} 1580 2180 0 0 {name=l316 lab=vss}
C {nfet.sym} 1820 2180 0 0 {name=NNOC model=nmos_rvt nfin=1 l=20n why="oai: m0 swallow in S0"}
C {lab_pin.sym} 1840 2150 0 0 {name=l317 lab=f}
C {lab_pin.sym} 1840 2210 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1800 2180 0 0 {name=l319 lab=nm0}
C {lab_pin.sym} 1840 2180 0 0 {name=l320 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=NNOD model=nmos_rvt nfin=1 l=20n why="oai"}
C {lab_pin.sym} 20 2370 0 0 {name=l321 lab=f}
C {lab_pin.sym} 20 2430 0 0 {name=l322 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l323 lab=x}
C {lab_pin.sym} 20 2400 0 0 {name=l324 lab=vss}
C {nfet.sym} 260 2400 0 0 {name=NNOE model=nmos_rvt nfin=1 l=20n why="oai"}
C {lab_pin.sym} 280 2370 0 0 {name=l325 lab=f}
C {lab_pin.sym} 280 2430 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 240 2400 0 0 {name=l327 lab=ny}
C {lab_pin.sym} 280 2400 0 0 {name=l328 lab=vss}
C {pfet.sym} 520 2400 0 0 {name=NPOA model=pmos_rvt nfin=1 l=20n why="oai pull-up"}
C {lab_pin.sym} 540 2370 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 540 2430 0 0 {name=l330 lab=g1}
C {lab_pin.sym} 500 2400 0 0 {name=l331 lab=nm1}
C {lab_pin.sym} 540 2400 0 0 {name=l332 lab=vdd}
C {pfet.sym} 780 2400 0 0 {name=NPOB model=pmos_rvt nfin=1 l=20n why="oai pull-up, m1 term"}
C {lab_pin.sym} 800 2370 0 0 {name=l333 lab=g1}
C {lab_pin.sym} 800 2430 0 0 {name=l334 lab=m4}
C {lab_pin.sym} 760 2400 0 0 {name=l335 lab=capture}
C {lab_pin.sym} 800 2400 0 0 {name=l336 lab=vdd}
C {pfet.sym} 1040 2400 0 0 {name=NPOC model=pmos_rvt nfin=1 l=20n why="oai pull-up"}
C {lab_pin.sym} 1060 2370 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1060 2430 0 0 {name=l338 lab=g2}
C {lab_pin.sym} 1020 2400 0 0 {name=l339 lab=nm0}
C {lab_pin.sym} 1060 2400 0 0 {name=l340 lab=vdd}
C {pfet.sym} 1300 2400 0 0 {name=NPOD model=pmos_rvt nfin=1 l=20n why="oai pull-up"}
C {lab_pin.sym} 1320 2370 0 0 {name=l341 lab=g2}
C {lab_pin.sym} 1320 2430 0 0 {name=l342 lab=g3}
C {lab_pin.sym} 1280 2400 0 0 {name=l343 lab=x}
C {lab_pin.sym} 1320 2400 0 0 {name=l344 lab=vdd}
C {pfet.sym} 1560 2400 0 0 {name=NPOE model=pmos_rvt nfin=1 l=20n why="oai pull-up"}
C {lab_pin.sym} 1580 2370 0 0 {name=l345 lab=g3}
C {lab_pin.sym} 1580 2430 0 0 {name=l346 lab=m4}
C {lab_pin.sym} 1540 2400 0 0 {name=l347 lab=ny}
C {lab_pin.sym} 1580 2400 0 0 {name=l348 lab=vdd}
C {pfet.sym} 0 2620 0 0 {name=NPKA model=pmos_rvt nfin=4 l=20n why="logic clock buffer, first stage: 1 fF on out, drives the second stage (FO 6)"}
C {lab_pin.sym} 20 2590 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 20 2650 0 0 {name=l350 lab=nck}
C {lab_pin.sym} -20 2620 0 0 {name=l351 lab=out}
C {lab_pin.sym} 20 2620 0 0 {name=l352 lab=vdd}
C {nfet.sym} 260 2620 0 0 {name=NNKA model=nmos_rvt nfin=3 l=20n why="logic clock buffer, first stage"}
C {lab_pin.sym} 280 2590 0 0 {name=l353 lab=nck}
C {lab_pin.sym} 280 2650 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 240 2620 0 0 {name=l355 lab=out}
C {lab_pin.sym} 280 2620 0 0 {name=l356 lab=vss}
C {pfet.sym} 520 2620 0 0 {name=NPKB model=pmos_rvt nfin=24 l=20n why="logic clock driver: 40 fF of clock tree plus wire rises in about 30 ps at ss"}
C {lab_pin.sym} 540 2590 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 540 2650 0 0 {name=l358 lab=clk_div}
C {lab_pin.sym} 500 2620 0 0 {name=l359 lab=nck}
C {lab_pin.sym} 540 2620 0 0 {name=l360 lab=vdd}
C {nfet.sym} 780 2620 0 0 {name=NNKB model=nmos_rvt nfin=20 l=20n why="logic clock driver: falls as it rises"}
C {lab_pin.sym} 800 2590 0 0 {name=l361 lab=clk_div}
C {lab_pin.sym} 800 2650 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 760 2620 0 0 {name=l363 lab=nck}
C {lab_pin.sym} 800 2620 0 0 {name=l364 lab=vss}
C {pfet.sym} 1040 2620 0 0 {name=NPXJ model=pmos_rvt nfin=1 l=20n why="capture = NOT x: the ratio registers and the m1 term need a full-swing clock, and nx sags to 0.4 V by charge sharing while r2 is low"}
C {lab_pin.sym} 1060 2590 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 1020 2620 0 0 {name=l1002 lab=x}
C {lab_pin.sym} 1060 2650 0 0 {name=l1003 lab=capture}
C {lab_pin.sym} 1060 2620 0 0 {name=l1004 lab=vdd}
C {nfet.sym} 1300 2620 0 0 {name=NNXJ model=nmos_rvt nfin=1 l=20n why="capture = NOT x, 1 fin: eight 1-fin gates of load"}
C {lab_pin.sym} 1320 2590 0 0 {name=l1005 lab=capture}
C {lab_pin.sym} 1280 2620 0 0 {name=l1006 lab=x}
C {lab_pin.sym} 1320 2650 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 1320 2620 0 0 {name=l1008 lab=vss}
T {mmd: TSPC divider by 15 + 2 m1 + m0 = 5 prescaler cycles of 3 or 4 input periods} -400 -400 0 0 0.25 0.25 {}
T {count (x y z) S0 011, S1 110, S2 100, S3 000, S4 001; out = y rises at S0 entry} -400 -360 0 0 0.25 0.25 {}
T {ratio capture: m1 m0 are taken at capture rising (NOT x) = entry of S3, 9 to 12 input periods after out rises} -400 -320 0 0 0.25 0.25 {}
T {the captured ratio runs in S0 to S2 of the next division: m0 adds a 4th period in S0, m1 in S1 and S2} -400 -280 0 0 0.25 0.25 {}
T {the m1 m0 registers hold their outputs for 6 to 8 input periods with capture low, so their last stage has the clock device next to the output} -400 -160 0 0 0.25 0.25 {}
T {out goes only to the PFD and the counters; the logic clock clk_div has its own buffer, so the clock tree never slows the counters} -400 -200 0 0 0.25 0.25 {}
T {rst high forces z = 0; with in running the count flushes to S3 (out low) in 3 prescaler cycles} -400 -240 0 0 0.25 0.25 {}
