cmp_tb: decisions of +-2 mV at common modes 0.2, 0.35, 0.5 V (and the range ends 0.15, 0.55 V)
* clk 375 MHz (LO/4 at 1.5 GHz): evaluate while high, reset while low; inputs change mid-reset.
* Each common mode gets six decisions, + - + - - +, so that a decision follows both a like
* and an unlike one (memory). inn is the DAC's output (3 pF), inp the loop filter's vctl (1.5 pF),
* both fed with the same 0.15 ns time constant so that a common-mode jump stays common.
Vdd vdd 0 {vdd}
Vclk ck 0 pulse(0 {vdd} 1n 30p 30p 1.3033n 2.6667n)
* the clock from a 50 ohm generator through INVx1 and INVx2-sized inverters
Xgck ck clk vdrv drive
* the drivers on their own supply, out of the cell's power
Vdrv vdrv 0 {vdd}
.subckt drive gen out vdd
Rgen gen g1 50
N1p g2 g1 vdd vdd pmos_rvt nfin=3 l=20n
N1n g2 g1 0 0 nmos_rvt nfin=3 l=20n
N2p out g2 vdd vdd pmos_rvt nfin=6 l=20n
N2n out g2 0 0 nmos_rvt nfin=6 l=20n
Cw1 g2 0 {cwire}
Cw2 out 0 {cwire}
.ends
Vcm cm 0 pwl(0 0.2000 3n 0.2000 3.02n 0.2000 5.667n 0.2000 5.687n 0.2000 8.333n 0.2000 8.353n 0.2000 11n 0.2000 11.02n 0.2000 13.67n 0.2000 13.69n 0.2000 16.33n 0.2000 16.35n 0.3500 19n 0.3500 19.02n 0.3500 21.67n 0.3500 21.69n 0.3500 24.33n 0.3500 24.35n 0.3500 27n 0.3500 27.02n 0.3500 29.67n 0.3500 29.69n 0.3500 32.33n 0.3500 32.35n 0.5000 35n 0.5000 35.02n 0.5000 37.67n 0.5000 37.69n 0.5000 40.33n 0.5000 40.35n 0.5000 43n 0.5000 43.02n 0.5000 45.67n 0.5000 45.69n 0.5000 48.33n 0.5000 48.35n 0.1500 51n 0.1500 51.02n 0.1500 53.67n 0.1500 53.69n 0.1500 56.33n 0.1500 56.35n 0.1500 59n 0.1500 59.02n 0.1500 61.67n 0.1500 61.69n 0.1500 64.33n 0.1500 64.35n 0.5500 67n 0.5500 67.02n 0.5500 69.67n 0.5500 69.69n 0.5500 72.33n 0.5500 72.35n 0.5500 75n 0.5500 75.02n 0.5500 77.67n 0.5500 77.69n 0.5500)
Vs s 0 pwl(0 1.0000 3n 1.0000 3.02n -1.0000 5.667n -1.0000 5.687n 1.0000 8.333n 1.0000 8.353n -1.0000 11n -1.0000 11.02n -1.0000 13.67n -1.0000 13.69n 1.0000 16.33n 1.0000 16.35n 1.0000 19n 1.0000 19.02n -1.0000 21.67n -1.0000 21.69n 1.0000 24.33n 1.0000 24.35n -1.0000 27n -1.0000 27.02n -1.0000 29.67n -1.0000 29.69n 1.0000 32.33n 1.0000 32.35n 1.0000 35n 1.0000 35.02n -1.0000 37.67n -1.0000 37.69n 1.0000 40.33n 1.0000 40.35n -1.0000 43n -1.0000 43.02n -1.0000 45.67n -1.0000 45.69n 1.0000 48.33n 1.0000 48.35n 1.0000 51n 1.0000 51.02n -1.0000 53.67n -1.0000 53.69n 1.0000 56.33n 1.0000 56.35n -1.0000 59n -1.0000 59.02n -1.0000 61.67n -1.0000 61.69n 1.0000 64.33n 1.0000 64.35n 1.0000 67n 1.0000 67.02n -1.0000 69.67n -1.0000 69.69n 1.0000 72.33n 1.0000 72.35n -1.0000 75n -1.0000 75.02n -1.0000 77.67n -1.0000 77.69n 1.0000)
Bp pin 0 v=v(cm)+2m*v(s)
Rp pin inp 100
Cp inp 0 1.5p
Rn cm inn 50
Cn inn 0 3p
Xc clk inp inn q vdd 0 cmp
Cq q 0 2f
.options method=trap
.control
tran 1p 81.5n
let vh = v(vdd)[0]/2
let errors = 0
let tdmax = 0
meas tran iavg avg i(vdd) from=1n to=81n
let p_uw = -iavg*v(vdd)[0]*1e6
meas tran q0 find v(q) at=3.5333n
if (q0 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 0 cm 0.20 sign +1"
end
meas tran q1 find v(q) at=6.2n
if (q1 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 1 cm 0.20 sign -1"
end
meas tran d1 trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh td=3.6667n cross=1
if d1 > tdmax
  let tdmax = d1
end
meas tran q2 find v(q) at=8.8667n
if (q2 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 2 cm 0.20 sign +1"
end
meas tran d2 trig v(clk) val=$&vh rise=3 targ v(q) val=$&vh td=6.3333n cross=1
if d2 > tdmax
  let tdmax = d2
end
meas tran q3 find v(q) at=11.533n
if (q3 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 3 cm 0.20 sign -1"
end
meas tran d3 trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh td=9n cross=1
if d3 > tdmax
  let tdmax = d3
end
meas tran q4 find v(q) at=14.2n
if (q4 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 4 cm 0.20 sign -1"
end
meas tran q5 find v(q) at=16.867n
if (q5 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 5 cm 0.20 sign +1"
end
meas tran d5 trig v(clk) val=$&vh rise=6 targ v(q) val=$&vh td=14.333n cross=1
if d5 > tdmax
  let tdmax = d5
end
meas tran q6 find v(q) at=19.533n
if (q6 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 6 cm 0.35 sign +1"
end
meas tran q7 find v(q) at=22.2n
if (q7 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 7 cm 0.35 sign -1"
end
meas tran d7 trig v(clk) val=$&vh rise=8 targ v(q) val=$&vh td=19.667n cross=1
if d7 > tdmax
  let tdmax = d7
end
meas tran q8 find v(q) at=24.867n
if (q8 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 8 cm 0.35 sign +1"
end
meas tran d8 trig v(clk) val=$&vh rise=9 targ v(q) val=$&vh td=22.333n cross=1
if d8 > tdmax
  let tdmax = d8
end
meas tran q9 find v(q) at=27.533n
if (q9 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 9 cm 0.35 sign -1"
end
meas tran d9 trig v(clk) val=$&vh rise=10 targ v(q) val=$&vh td=25n cross=1
if d9 > tdmax
  let tdmax = d9
end
meas tran q10 find v(q) at=30.2n
if (q10 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 10 cm 0.35 sign -1"
end
meas tran q11 find v(q) at=32.867n
if (q11 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 11 cm 0.35 sign +1"
end
meas tran d11 trig v(clk) val=$&vh rise=12 targ v(q) val=$&vh td=30.333n cross=1
if d11 > tdmax
  let tdmax = d11
end
meas tran q12 find v(q) at=35.533n
if (q12 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 12 cm 0.50 sign +1"
end
meas tran q13 find v(q) at=38.2n
if (q13 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 13 cm 0.50 sign -1"
end
meas tran d13 trig v(clk) val=$&vh rise=14 targ v(q) val=$&vh td=35.667n cross=1
if d13 > tdmax
  let tdmax = d13
end
meas tran q14 find v(q) at=40.867n
if (q14 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 14 cm 0.50 sign +1"
end
meas tran d14 trig v(clk) val=$&vh rise=15 targ v(q) val=$&vh td=38.333n cross=1
if d14 > tdmax
  let tdmax = d14
end
meas tran q15 find v(q) at=43.533n
if (q15 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 15 cm 0.50 sign -1"
end
meas tran d15 trig v(clk) val=$&vh rise=16 targ v(q) val=$&vh td=41n cross=1
if d15 > tdmax
  let tdmax = d15
end
meas tran q16 find v(q) at=46.2n
if (q16 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 16 cm 0.50 sign -1"
end
meas tran q17 find v(q) at=48.867n
if (q17 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 17 cm 0.50 sign +1"
end
meas tran d17 trig v(clk) val=$&vh rise=18 targ v(q) val=$&vh td=46.333n cross=1
if d17 > tdmax
  let tdmax = d17
end
meas tran q18 find v(q) at=51.533n
if (q18 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 18 cm 0.15 sign +1"
end
meas tran q19 find v(q) at=54.2n
if (q19 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 19 cm 0.15 sign -1"
end
meas tran d19 trig v(clk) val=$&vh rise=20 targ v(q) val=$&vh td=51.667n cross=1
if d19 > tdmax
  let tdmax = d19
end
meas tran q20 find v(q) at=56.867n
if (q20 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 20 cm 0.15 sign +1"
end
meas tran d20 trig v(clk) val=$&vh rise=21 targ v(q) val=$&vh td=54.333n cross=1
if d20 > tdmax
  let tdmax = d20
end
meas tran q21 find v(q) at=59.533n
if (q21 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 21 cm 0.15 sign -1"
end
meas tran d21 trig v(clk) val=$&vh rise=22 targ v(q) val=$&vh td=57n cross=1
if d21 > tdmax
  let tdmax = d21
end
meas tran q22 find v(q) at=62.2n
if (q22 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 22 cm 0.15 sign -1"
end
meas tran q23 find v(q) at=64.867n
if (q23 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 23 cm 0.15 sign +1"
end
meas tran d23 trig v(clk) val=$&vh rise=24 targ v(q) val=$&vh td=62.333n cross=1
if d23 > tdmax
  let tdmax = d23
end
meas tran q24 find v(q) at=67.533n
if (q24 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 24 cm 0.55 sign +1"
end
meas tran q25 find v(q) at=70.2n
if (q25 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 25 cm 0.55 sign -1"
end
meas tran d25 trig v(clk) val=$&vh rise=26 targ v(q) val=$&vh td=67.667n cross=1
if d25 > tdmax
  let tdmax = d25
end
meas tran q26 find v(q) at=72.867n
if (q26 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 26 cm 0.55 sign +1"
end
meas tran d26 trig v(clk) val=$&vh rise=27 targ v(q) val=$&vh td=70.333n cross=1
if d26 > tdmax
  let tdmax = d26
end
meas tran q27 find v(q) at=75.533n
if (q27 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 27 cm 0.55 sign -1"
end
meas tran d27 trig v(clk) val=$&vh rise=28 targ v(q) val=$&vh td=73n cross=1
if d27 > tdmax
  let tdmax = d27
end
meas tran q28 find v(q) at=78.2n
if (q28 > vh) ne 0
  let errors = errors + 1
  echo "wrong decision: cycle 28 cm 0.55 sign -1"
end
meas tran q29 find v(q) at=80.867n
if (q29 > vh) ne 1
  let errors = errors + 1
  echo "wrong decision: cycle 29 cm 0.55 sign +1"
end
meas tran d29 trig v(clk) val=$&vh rise=30 targ v(q) val=$&vh td=78.333n cross=1
if d29 > tdmax
  let tdmax = d29
end
let tdmax_ps = tdmax*1e12
print errors tdmax_ps p_uw
.endc
.end
