v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf: second-order passive loop filter, R1 + C1 in series and C2, both to vss, with a DAC preset.
Pump current into vctl. preset high: dac drives the node t through S0, and t drives the R1-C1 junction (mid) through S2
and vctl through S1, so C1 and C2 start the loop at the DAC's voltage. preset low: S0, S1 and S2 open and S3 ties t
to vf, a follower of vctl, so the open S1 and S2 have only the follower's offset across them and the filter floats on
the pump. S0 takes the DAC's difference and leaks into the follower. Node range 0.15-0.55 V, a transmission gate a switch.
The gate of every NMOS switch takes preset directly (about 80 fF for the logic); the PMOS gates take presetb from the one inverter in the cell,
which also enables the follower.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vctl}
C {ipin.sym} -200 -150 0 0 {name=p2 lab=preset}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=dac}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vss}
C {res.sym} 300 0 0 0 {name=R1 value=\{2.8k*rspread\} why="zero: 1/(2pi R1 C1) = 1.5 MHz, bandwidth/5 for the 7.5 MHz loop"}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=vctl}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=mid}
C {cap.sym} 300 120 0 0 {name=C1 value=\{38p*cspread\} why="integrating cap: 7.5 MHz with Icp 12 uA, Kvco 1.5 GHz/V, R1 2.8k"}
C {lab_pin.sym} 300 90 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 300 150 0 0 {name=l4 lab=vss}
C {cap.sym} 400 60 0 0 {name=C2 value=\{38p/25*cspread\} why="C1/25: ripple pole at 26 x zero, margin ceiling 67 deg (R4)"}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 400 90 0 0 {name=l6 lab=vss}
C {nfet.sym} 600 0 0 0 {name=N1 model=nmos_lvt nfin=600 l=20n why="S0 n: dac to t, 25 ohm with its pmos at ss; with S2 in series the preset path keeps the 75 ohm of the single switch it replaced, so C1 settles as before"}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=dac}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=preset}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {pfet.sym} 600 150 0 0 {name=N2 model=pmos_lvt nfin=600 l=20n why="S0 p: as S0 n, carries the top of the window; its leakage goes into the follower, never into the filter"}
C {lab_pin.sym} 620 120 0 0 {name=l11 lab=dac}
C {lab_pin.sym} 580 150 0 0 {name=l12 lab=presetb}
C {lab_pin.sym} 620 180 0 0 {name=l13 lab=t}
C {lab_pin.sym} 620 150 0 0 {name=l14 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=16 l=20n why="S1 n: t to vctl's C2 only (1.8 pF at ss), 1 k is enough; small, so little charge lands on vctl"}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=t}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=preset}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vctl}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {pfet.sym} 800 150 0 0 {name=N4 model=pmos_lvt nfin=16 l=20n why="S1 p: as S1 n"}
C {lab_pin.sym} 820 120 0 0 {name=l19 lab=t}
C {lab_pin.sym} 780 150 0 0 {name=l20 lab=presetb}
C {lab_pin.sym} 820 180 0 0 {name=l21 lab=vctl}
C {lab_pin.sym} 820 150 0 0 {name=l22 lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=N5 model=pmos_rvt nfin=8 l=20n why="presetb pull-up: about 920 pmos fins (about 80 fF) in about 0.1 ns; preset is slow"}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=preset}
C {lab_pin.sym} 1020 30 0 0 {name=l25 lab=presetb}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=vdd}
C {nfet.sym} 1000 150 0 0 {name=N6 model=nmos_rvt nfin=8 l=20n why="presetb pull-down, as the pull-up"}
C {lab_pin.sym} 1020 120 0 0 {name=l27 lab=presetb}
C {lab_pin.sym} 980 150 0 0 {name=l28 lab=preset}
C {lab_pin.sym} 1020 180 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l30 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N7 model=nmos_lvt nfin=300 l=20n why="S2 n: t to mid, 50 ohm with its pmos at ss; open, it has only the follower's few mV across it"}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=t}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=preset}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=vss}
C {pfet.sym} 1200 150 0 0 {name=N8 model=pmos_lvt nfin=300 l=20n why="S2 p: as S2 n"}
C {lab_pin.sym} 1220 120 0 0 {name=l35 lab=t}
C {lab_pin.sym} 1180 150 0 0 {name=l36 lab=presetb}
C {lab_pin.sym} 1220 180 0 0 {name=l37 lab=mid}
C {lab_pin.sym} 1220 150 0 0 {name=l38 lab=vdd}
C {nfet.sym} 1400 0 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n why="S3 n: ties t to the follower while preset is low; carries only S0's leakage"}
C {lab_pin.sym} 1420 -30 0 0 {name=l39 lab=t}
C {lab_pin.sym} 1380 0 0 0 {name=l40 lab=presetb}
C {lab_pin.sym} 1420 30 0 0 {name=l41 lab=vf}
C {lab_pin.sym} 1420 0 0 0 {name=l42 lab=vss}
C {pfet.sym} 1400 150 0 0 {name=N10 model=pmos_lvt nfin=2 l=20n why="S3 p: as S3 n"}
C {lab_pin.sym} 1420 120 0 0 {name=l43 lab=t}
C {lab_pin.sym} 1380 150 0 0 {name=l44 lab=preset}
C {lab_pin.sym} 1420 180 0 0 {name=l45 lab=vf}
C {lab_pin.sym} 1420 150 0 0 {name=l46 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=N11 model=nmos_slvt nfin=16 l=40n why="follower input from vctl: slvt, so the pair's tail keeps 60 mV at vctl 0.2 V; 16 fins hold the offset to about 9 mV rms; its gate is vctl's only new load"}
C {lab_pin.sym} 1620 -30 0 0 {name=l47 lab=da}
C {lab_pin.sym} 1580 0 0 0 {name=l48 lab=vctl}
C {lab_pin.sym} 1620 30 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l50 lab=vss}
C {nfet.sym} 1700 0 0 0 {name=N12 model=nmos_slvt nfin=16 l=40n why="follower feedback input, as N11; vf is within 6 mV of vctl over 0.2-0.5 V at every corner"}
C {lab_pin.sym} 1720 -30 0 0 {name=l51 lab=vf}
C {lab_pin.sym} 1680 0 0 0 {name=l52 lab=vf}
C {lab_pin.sym} 1720 30 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1720 0 0 0 {name=l54 lab=vss}
C {pfet.sym} 1600 -150 0 0 {name=N13 model=pmos_lvt nfin=4 l=40n why="follower mirror, diode side"}
C {lab_pin.sym} 1620 -180 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 -150 0 0 {name=l56 lab=da}
C {lab_pin.sym} 1620 -120 0 0 {name=l57 lab=da}
C {lab_pin.sym} 1620 -150 0 0 {name=l58 lab=vdd}
C {pfet.sym} 1700 -150 0 0 {name=N14 model=pmos_lvt nfin=4 l=40n why="follower mirror, output side"}
C {lab_pin.sym} 1720 -180 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1680 -150 0 0 {name=l60 lab=da}
C {lab_pin.sym} 1720 -120 0 0 {name=l61 lab=vf}
C {lab_pin.sym} 1720 -150 0 0 {name=l62 lab=vdd}
C {nfet.sym} 1650 150 0 0 {name=N15 model=nmos_lvt nfin=4 l=40n why="follower tail, twice the bias"}
C {lab_pin.sym} 1670 120 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1630 150 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 1670 180 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1670 150 0 0 {name=l66 lab=vss}
C {nfet.sym} 1800 150 0 0 {name=N16 model=nmos_lvt nfin=2 l=40n why="follower bias diode"}
C {lab_pin.sym} 1820 120 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1780 150 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 1820 180 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=l70 lab=vss}
C {res.sym} 1800 0 0 0 {name=RB value=\{200k*rspread\} why="follower bias from presetb, so the follower runs only while the switches are open: about 1.3 uA, 2.5 uW in all with the tail"}
C {lab_pin.sym} 1800 -30 0 0 {name=l71 lab=presetb}
C {lab_pin.sym} 1800 30 0 0 {name=l72 lab=nb}
