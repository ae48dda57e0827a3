v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: clock output buffer with duty correction, NAND2 then an inverter: out = in AND en. en low holds out low.
in: the ring's buffered tap, rail-to-rail, 5.6-6.8 GHz, about 15 ps edges, 57 % high at tt. out: 20 fF clock load plus wires.
in reaches the NAND through Cc, so the NAND's input a sits at the level vb. The stacked inverter N7-N10 compares out's
average (Rf, Cf) with its own trip point, about vdd/2, and sets vb through Rb: a duty above 50 % lowers vb, so a crosses
the NAND's threshold later on the rise and earlier on the fall. The loop settles in about 4 ns from enable.
in is on the NAND's top nmos (next to x) so that the stack's inner node is already low when a rises.} 0 -300 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -200 -150 0 0 {name=p2 lab=in}
C {opin.sym} -200 -100 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=12 l=20n why="NAND pull-up from a: x rises in 7 ps into the output stage (78 fins, about 7 fF); 12 against the 16+16 stack gives equal x edges"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 150 0 0 0 {name=N2 model=pmos_rvt nfin=1 l=20n why="NAND pull-up from en: static, holds x high when disabled; minimum, to load x least"}
C {lab_pin.sym} 170 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 170 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 150 0 0 {name=N3 model=nmos_rvt nfin=16 l=20n why="NAND pull-down from a, top of the stack: two in series, each 16: x falls in 7.5 ps, as it rises"}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 300 0 0 {name=N4 model=nmos_rvt nfin=16 l=20n why="NAND pull-down from en, bottom of the stack: as the top one, static"}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N5 model=pmos_rvt nfin=42 l=20n why="output pull-up: 20 fF + 2 fF wire rises 20-80 % in 11 ps at tt, 17 ps at ss (limit 25); 42:36 gives equal edges; the loop sets the duty"}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 150 0 0 {name=N6 model=nmos_rvt nfin=36 l=20n why="output pull-down: falls in 10 ps at tt, 14 ps at ss; see the pull-up for the ratio"}
C {lab_pin.sym} 420 120 0 0 {name=l21 lab=out}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=x}
C {lab_pin.sym} 420 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l24 lab=vss}
C {cap.sym} 600 0 0 0 {name=Cc value=\{25f*cspread\} why="couples in onto a: 10x the NAND's input gate, so a keeps 0.9 of the swing and in sees about the 2.5 fF it saw before"}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=in}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=a}
C {res.sym} 700 0 0 0 {name=Rb value=\{12k*rspread\} why="sets a's level from vb: Rb Cc = 0.3 ns, two periods, so a droops little over a half cycle"}
C {lab_pin.sym} 700 -30 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 700 30 0 0 {name=l28 lab=a}
C {res.sym} 800 0 0 0 {name=Rf value=\{5k*rspread\} why="averages out with Cf: 0.25 ns, well inside the loop's 1 ns so it costs little phase; leaves about 40 mV of ripple"}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=avg}
C {cap.sym} 900 0 0 0 {name=Cf value=\{50f*cspread\} why="see Rf"}
C {lab_pin.sym} 900 -30 0 0 {name=l31 lab=avg}
C {lab_pin.sym} 900 30 0 0 {name=l32 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N7 model=pmos_rvt nfin=16 l=40n why="error amplifier, a stacked inverter at its trip point: 0.347 V at tt for vdd/2 = 0.35 V, gain about 100 for a few uA; 16 fins and two a side hold the trip point's mismatch to about 3 mV, 0.5 % of duty"}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=avg}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=m1}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1000 150 0 0 {name=N8 model=pmos_rvt nfin=16 l=40n why="as N7"}
C {lab_pin.sym} 1020 120 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 980 150 0 0 {name=l38 lab=avg}
C {lab_pin.sym} 1020 180 0 0 {name=l39 lab=vb}
C {lab_pin.sym} 1020 150 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1000 300 0 0 {name=N9 model=nmos_rvt nfin=16 l=40n why="as N7"}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=avg}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=vss}
C {nfet.sym} 1000 450 0 0 {name=N10 model=nmos_rvt nfin=16 l=40n why="as N7"}
C {lab_pin.sym} 1020 420 0 0 {name=l45 lab=m2}
C {lab_pin.sym} 980 450 0 0 {name=l46 lab=avg}
C {lab_pin.sym} 1020 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 450 0 0 {name=l48 lab=vss}
C {cap.sym} 1100 0 0 0 {name=Cb value=\{100f*cspread\} why="the loop's dominant pole: settles in about 4 ns and holds the amplified ripple on vb to a few mV"}
C {lab_pin.sym} 1100 -30 0 0 {name=l49 lab=vb}
C {lab_pin.sym} 1100 30 0 0 {name=l50 lab=vss}
