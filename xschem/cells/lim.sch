v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lim: buffered, AC-coupled inverter limiter} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=ifa}
C {opin.sym} -200 -120 0 0 {name=p3 lab=ifd}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {cap.sym} 0 0 0 0 {name=Cc value=\{30f*cspread\} why="AC coupling; with Rb a high-pass near 45 MHz"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ifa}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a}
C {res.sym} 200 0 0 0 {name=Rb value=\{100k*rspread\} why="biases a from rg; 3.5 ns to settle"}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=rg}
C {pfet.sym} 400 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n why="bias divider off in standby"}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=rgt}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N2 model=pmos_lvt nfin=1 l=20n why="inverted enable"}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n why="inverted enable"}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
C {res.sym} 1000 0 0 0 {name=Rg1 value=\{10k*rspread\} why="rg at 0.8 vdd, where the input follower has headroom"}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=rgt}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=rg}
C {res.sym} 0 300 0 0 {name=Rg2 value=\{40k*rspread\} why="bias divider"}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=rg}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=vss}
C {cap.sym} 200 300 0 0 {name=Crg value=\{50f*cspread\} why="keeps rg quiet"}
C {lab_pin.sym} 200 270 0 0 {name=l21 lab=rg}
C {lab_pin.sym} 200 330 0 0 {name=l22 lab=vss}
C {nfet.sym} 400 300 0 0 {name=N4 model=nmos_slvt nfin=6 l=20n why="input follower: the stages' switching does not reach a"}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=a}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=fs}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vss}
C {res.sym} 600 300 0 0 {name=Rfs value=\{3.3k*rspread\} why="follower load, about 80 uA: its noise is the limiter's first"}
C {lab_pin.sym} 600 270 0 0 {name=l27 lab=fs}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=fz}
C {nfet.sym} 800 300 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n why="follower off in standby"}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=fz}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {cap.sym} 1000 300 0 0 {name=Cc2 value=\{30f*cspread\} why="couples the follower into stage 1"}
C {lab_pin.sym} 1000 270 0 0 {name=l33 lab=fs}
C {lab_pin.sym} 1000 330 0 0 {name=l34 lab=g1}
C {res.sym} 0 600 0 0 {name=Rb2 value=\{200k*rspread\} why="self-bias of stage 1 at its trip point"}
C {lab_pin.sym} 0 570 0 0 {name=l35 lab=g1}
C {lab_pin.sym} 0 630 0 0 {name=l36 lab=o1}
C {pfet.sym} 200 600 0 0 {name=N6 model=pmos_rvt nfin=6 l=20n why="stage 1, self-biased at its trip point"}
C {lab_pin.sym} 220 630 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=g1}
C {lab_pin.sym} 220 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=N7 model=nmos_rvt nfin=6 l=20n why="stage 1"}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=o1}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=g1}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=ft1}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 600 0 0 {name=N8 model=nmos_rvt nfin=4 l=20n why="enable foot of stage 1"}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=ft1}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=en}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vss}
C {pfet.sym} 800 600 0 0 {name=N9 model=pmos_rvt nfin=1 l=20n why="off: holds o1 high, so no stage sits at its trip point"}
C {lab_pin.sym} 820 630 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=en}
C {lab_pin.sym} 820 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vdd}
C {pfet.sym} 1000 600 0 0 {name=N10 model=pmos_rvt nfin=6 l=20n why="stage 2, a copy of stage 1 with its foot, so o1 biases it at its trip point"}
C {lab_pin.sym} 1020 630 0 0 {name=l53 lab=o2}
C {lab_pin.sym} 980 600 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1020 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l56 lab=vdd}
C {nfet.sym} 0 900 0 0 {name=N11 model=nmos_rvt nfin=6 l=20n why="stage 2"}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=o2}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=ft2}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
C {nfet.sym} 200 900 0 0 {name=N12 model=nmos_rvt nfin=4 l=20n why="enable foot of stage 2"}
C {lab_pin.sym} 220 870 0 0 {name=l61 lab=ft2}
C {lab_pin.sym} 180 900 0 0 {name=l62 lab=en}
C {lab_pin.sym} 220 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l64 lab=vss}
C {pfet.sym} 400 900 0 0 {name=N13 model=pmos_rvt nfin=1 l=20n why="off: holds o2 high (ifd then rests high)"}
C {lab_pin.sym} 420 930 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=en}
C {lab_pin.sym} 420 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l68 lab=vdd}
C {pfet.sym} 600 900 0 0 {name=N14 model=pmos_rvt nfin=2 l=20n why="stage 3: square-up"}
C {lab_pin.sym} 620 930 0 0 {name=l69 lab=o3}
C {lab_pin.sym} 580 900 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 620 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l72 lab=vdd}
C {nfet.sym} 800 900 0 0 {name=N15 model=nmos_rvt nfin=2 l=20n why="stage 3"}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=o3}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=o2}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=vss}
C {pfet.sym} 1000 900 0 0 {name=N16 model=pmos_rvt nfin=3 l=20n why="output, drives the PFD fb input"}
C {lab_pin.sym} 1020 930 0 0 {name=l77 lab=ifd}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=o3}
C {lab_pin.sym} 1020 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l80 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N17 model=nmos_rvt nfin=3 l=20n why="output, drives the PFD fb input"}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=ifd}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=o3}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
