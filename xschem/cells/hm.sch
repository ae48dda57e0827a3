v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hm: LO buffer, RC prefilter, flying-cap S/H of inp-inn at f_LO, 3rd-order RC postfilter} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=lo}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -40 0 0 {name=p5 lab=ifa}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n why="LO NAND pull-up; lvt for a sharp track edge"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lo}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ca}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n why="en pull-up: holds ca high (switches in track, no draw) when off"}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ca}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n why="LO NAND pull-down; its fall ends the track (sampling instant)"}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ca}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=lo}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=nx}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n why="en foot of the NAND"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=nx}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt nfin=2 l=20n why="hold-clock inverter: cb is ca inverted one gate delay late, so at each LO edge the p half of one TG and the n half of the other are on together for that delay; the clocks overlap"}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ca}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=cb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n why="hold-clock inverter"}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=cb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ca}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {res.sym} 0 300 0 0 {name=R1 value=\{1.5k*rspread\} why="prefilter pole 1 of tap p (about 2.4 GHz with C1): cuts ring harmonic 5 (folds to f_IF+delta) and sets the tap swing at the sampler to about 0.26 Vpp, where the TG sampler stays linear"}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=xp}
C {cap.sym} 200 300 0 0 {name=C1 value=\{45f*cspread\} why="prefilter pole 1; also the tap load seen by the ring (about 45 fF behind 1.5 kOhm)"}
C {lab_pin.sym} 200 270 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 200 330 0 0 {name=l28 lab=vss}
C {res.sym} 400 300 0 0 {name=R2 value=\{1.5k*rspread\} why="prefilter pole 2 of tap p, with C2 and the sampling cap"}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=xp}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=yp}
C {cap.sym} 600 300 0 0 {name=C2 value=\{10f*cspread\} why="prefilter pole 2"}
C {lab_pin.sym} 600 270 0 0 {name=l31 lab=yp}
C {lab_pin.sym} 600 330 0 0 {name=l32 lab=vss}
C {res.sym} 800 300 0 0 {name=R3 value=\{1.5k*rspread\} why="prefilter of tap n, matched to tap p"}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=xn}
C {cap.sym} 1000 300 0 0 {name=C3 value=\{45f*cspread\} why="as C1"}
C {lab_pin.sym} 1000 270 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 1000 330 0 0 {name=l36 lab=vss}
C {res.sym} 0 600 0 0 {name=R4 value=\{1.5k*rspread\} why="as R2"}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=yn}
C {cap.sym} 200 600 0 0 {name=C4 value=\{10f*cspread\} why="as C2"}
C {lab_pin.sym} 200 570 0 0 {name=l39 lab=yn}
C {lab_pin.sym} 200 630 0 0 {name=l40 lab=vss}
C {nfet.sym} 400 600 0 0 {name=N7 model=nmos_slvt nfin=4 l=20n why="track TG, top plate, n half; TGs keep R_on flat at mid-rail (sampler distortion folds next to f_IF)"}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=yp}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=ca}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=tp}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {pfet.sym} 600 600 0 0 {name=N13 model=pmos_slvt nfin=4 l=20n why="track TG, top plate, p half"}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=tp}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=cb}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=yp}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=N8 model=nmos_slvt nfin=4 l=20n why="track TG, bottom plate, matched to the top"}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=ca}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=bp}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 600 0 0 {name=N14 model=pmos_slvt nfin=4 l=20n why="track TG, bottom plate, p half"}
C {lab_pin.sym} 1020 570 0 0 {name=l53 lab=bp}
C {lab_pin.sym} 980 600 0 0 {name=l54 lab=cb}
C {lab_pin.sym} 1020 630 0 0 {name=l55 lab=yn}
C {lab_pin.sym} 1020 600 0 0 {name=l56 lab=vdd}
C {cap.sym} 0 900 0 0 {name=Cs value=\{10f*cspread\} why="flying sampling cap: holds inp-inn, so the taps 3rd harmonics cancel; kT/C 0.64 mV against a 50 mV IF at hp"}
C {lab_pin.sym} 0 870 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 0 930 0 0 {name=l58 lab=bp}
C {nfet.sym} 200 900 0 0 {name=N9 model=nmos_slvt nfin=4 l=20n why="hold TG: top plate onto the hold node"}
C {lab_pin.sym} 220 870 0 0 {name=l59 lab=tp}
C {lab_pin.sym} 180 900 0 0 {name=l60 lab=cb}
C {lab_pin.sym} 220 930 0 0 {name=l61 lab=hp}
C {lab_pin.sym} 220 900 0 0 {name=l62 lab=vss}
C {pfet.sym} 400 900 0 0 {name=N15 model=pmos_slvt nfin=4 l=20n why="hold TG, p half"}
C {lab_pin.sym} 420 870 0 0 {name=l63 lab=hp}
C {lab_pin.sym} 380 900 0 0 {name=l64 lab=ca}
C {lab_pin.sym} 420 930 0 0 {name=l65 lab=tp}
C {lab_pin.sym} 420 900 0 0 {name=l66 lab=vdd}
C {nfet.sym} 600 900 0 0 {name=N10 model=nmos_slvt nfin=4 l=20n why="hold TG: bottom plate onto the common-mode node"}
C {lab_pin.sym} 620 870 0 0 {name=l67 lab=bp}
C {lab_pin.sym} 580 900 0 0 {name=l68 lab=cb}
C {lab_pin.sym} 620 930 0 0 {name=l69 lab=hn}
C {lab_pin.sym} 620 900 0 0 {name=l70 lab=vss}
C {pfet.sym} 800 900 0 0 {name=N16 model=pmos_slvt nfin=4 l=20n why="hold TG, p half"}
C {lab_pin.sym} 820 870 0 0 {name=l71 lab=hn}
C {lab_pin.sym} 780 900 0 0 {name=l72 lab=ca}
C {lab_pin.sym} 820 930 0 0 {name=l73 lab=bp}
C {lab_pin.sym} 820 900 0 0 {name=l74 lab=vdd}
C {cap.sym} 1000 900 0 0 {name=Ch value=\{2f*cspread\} why="hold cap: small, hp takes nearly the whole sample (y = 0.83 d + 0.17 y_old); the follower gate holds it"}
C {lab_pin.sym} 1000 870 0 0 {name=l75 lab=hp}
C {lab_pin.sym} 1000 930 0 0 {name=l76 lab=vss}
C {res.sym} 0 1200 0 0 {name=Rcm1 value=\{20k*rspread\} why="common mode of the taps (mid-rail, no DC current while the ring runs)"}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 0 1230 0 0 {name=l78 lab=hn}
C {res.sym} 200 1200 0 0 {name=Rcm2 value=\{20k*rspread\} why="common mode, matched"}
C {lab_pin.sym} 200 1170 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 200 1230 0 0 {name=l80 lab=hn}
C {cap.sym} 400 1200 0 0 {name=Ccm value=\{1p*cspread\} why="stiff common-mode node: bottom-plate kicks under 1 mV; 20 ns to settle, start it at vdd/2 with .ic"}
C {lab_pin.sym} 400 1170 0 0 {name=l81 lab=hn}
C {lab_pin.sym} 400 1230 0 0 {name=l82 lab=vss}
C {nfet.sym} 600 1200 0 0 {name=N11 model=nmos_slvt nfin=16 l=20n why="source follower: hp sees only a gate, so it holds a whole LO period; wide for a low output impedance into 300 fF"}
C {lab_pin.sym} 620 1170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l84 lab=hp}
C {lab_pin.sym} 620 1230 0 0 {name=l85 lab=sf}
C {lab_pin.sym} 620 1200 0 0 {name=l86 lab=vss}
C {res.sym} 800 1200 0 0 {name=Rsf value=\{500*rspread\} why="follower load: 128 uA at tt with the ring's taps (hm_tb), about 5 times the peak signal current into Rf1 (50 mV at hp over 2 kOhm), so the follower stays linear"}
C {lab_pin.sym} 800 1170 0 0 {name=l87 lab=sf}
C {lab_pin.sym} 800 1230 0 0 {name=l88 lab=fs}
C {nfet.sym} 1000 1200 0 0 {name=N12 model=nmos_lvt nfin=16 l=20n why="follower foot: off with en, no draw; as wide as N11 so it drops little"}
C {lab_pin.sym} 1020 1170 0 0 {name=l89 lab=fs}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1020 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l92 lab=vss}
C {res.sym} 0 1500 0 0 {name=Rf1 value=\{2k*rspread\} why="postfilter pole 1 (400 MHz alone); impedance rises x2 a section; poles below f_IF cut the image at f_LO-f_IF and keep the group delay at f_IF short"}
C {lab_pin.sym} 0 1470 0 0 {name=l93 lab=sf}
C {lab_pin.sym} 0 1530 0 0 {name=l94 lab=f1}
C {cap.sym} 200 1500 0 0 {name=Cf1 value=\{200f*cspread\} why="postfilter pole 1"}
C {lab_pin.sym} 200 1470 0 0 {name=l95 lab=f1}
C {lab_pin.sym} 200 1530 0 0 {name=l96 lab=vss}
C {res.sym} 400 1500 0 0 {name=Rf2 value=\{4k*rspread\} why="postfilter pole 2"}
C {lab_pin.sym} 400 1470 0 0 {name=l97 lab=f1}
C {lab_pin.sym} 400 1530 0 0 {name=l98 lab=f2}
C {cap.sym} 600 1500 0 0 {name=Cf2 value=\{100f*cspread\} why="postfilter pole 2"}
C {lab_pin.sym} 600 1470 0 0 {name=l99 lab=f2}
C {lab_pin.sym} 600 1530 0 0 {name=l100 lab=vss}
C {res.sym} 800 1500 0 0 {name=Rf3 value=\{8k*rspread\} why="postfilter pole 3"}
C {lab_pin.sym} 800 1470 0 0 {name=l101 lab=f2}
C {lab_pin.sym} 800 1530 0 0 {name=l102 lab=ifa}
C {cap.sym} 1000 1500 0 0 {name=Cf3 value=\{50f*cspread\} why="postfilter pole 3, with the limiter input; kT/C 0.29 mV"}
C {lab_pin.sym} 1000 1470 0 0 {name=l103 lab=ifa}
C {lab_pin.sym} 1000 1530 0 0 {name=l104 lab=vss}
