dac_tb: preset DAC into the real loop filter and comparator: transfer at vctl, power, en-low draw, preset settling
* The DAC drives the loop filter cell through its own preset switches and the comparator's inn
* (clock low), as in the core. The word and the preset come from the logic: each bit and the
* preset through a 50 ohm source and INVx1 and INVx2-sized inverters.
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd} pwl(0 0 20n 0 20.02n {vdd})
* the code as a voltage (0..255, swept by operating points), decoded into the eight bit levels; in
* the transient the code stays 0 and 'all' (0..1) steps every bit at once: code 0 -> 255 -> 0,
* then with the preset switches open (out loaded by its comparator only) 0 -> 255 at 1000 ns
Vcode code 0 dc 0
Vall all 0 dc 0 pwl(0 0 300n 0 300.02n 1 600n 1 600.02n 0 1000n 0 1000.02n 1)
Bd0 g0 0 v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2) + v(all))
Bd1 g1 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4) + v(all))
Bd2 g2 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8) + v(all))
Bd3 g3 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16) + v(all))
Bd4 g4 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32) + v(all))
Bd5 g5 0 v={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64) + v(all))
Bd6 g6 0 v={vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128) + v(all))
Bd7 g7 0 v={vdd}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256) + v(all))
Xb0 g0 d0 vdrv drive
Xb1 g1 d1 vdrv drive
Xb2 g2 d2 vdrv drive
Xb3 g3 d3 vdrv drive
Xb4 g4 d4 vdrv drive
Xb5 g5 d5 vdrv drive
Xb6 g6 d6 vdrv drive
Xb7 g7 d7 vdrv drive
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
Xd en d0 d1 d2 d3 d4 d5 d6 d7 out vdd 0 dac
Cwo out 0 {cwire}

* the preset closes with en at 20 ns and opens at 900 ns
Vpre gpre 0 dc {vdd} pwl(0 0 20n 0 20.02n {vdd} 900n {vdd} 900.02n 0)
Xbp gpre preset vdrv drive
Xlf vctl preset out vdd 0 lf
Cwv vctl 0 {cwire}
Xcmp 0 vctl out q vdd 0 cmp
Cq q 0 {cwire}
* the filter starts at the top of the window
.ic v(vctl)=0.55 v(xlf.mid)=0.55
* rshunt: 1 Tohm on every node, for the operating points of the megohm ladder (without it
* Newton fails at some codes at ss); it moves out by < 1 uV
.options method=trap rshunt=1e12
.control
* --- DC transfer, en high: all 256 codes, one operating point each (a DC sweep across the
* bits' jumps does not always converge)
set vals = ( )
let c = 0
while c < 256
  alter vcode dc = $&c
  op
  set vals = ( $vals $&v(vctl) )

  let c = c + 1
end
compose vo values $vals
let lsb = (vo[255]-vo[0])/255
let k = vector(256)
let inl = (vo - vo[0])/lsb - k
let dnl = (vo[1,255] - vo[0,254])/lsb - 1
let v0 = vo[0]
let vfs = vo[255]
let lsb_mv = lsb*1e3
let inl_max = maximum(abs(inl))
let dnl_max = maximum(abs(dnl))
let dnl_min = minimum(dnl)
print v0 vfs lsb_mv inl_max dnl_max dnl_min
echo "RESULT dac_zero_v = $&v0  dac_full_v = $&vfs  dac_lsb_mv = $&lsb_mv  inl_lsb = $&inl_max  dnl_lsb = $&dnl_max"
wrdata dac_dc.txt vo inl
* --- power with en high at codes 0 and 255
alter vcode dc = 0
op
let p0_uw = -i(vdd)*v(vdd)*1e6
print p0_uw
alter vcode dc = 255
op
let p255_uw = -i(vdd)*v(vdd)*1e6
print p255_uw
alter vcode dc = 0
* --- preset: en and switches at 20 ns (filter from 0.55 V to code 0), code 255 at 300 ns, 0 at 600 ns
tran 10p 1200n uic
meas tran voff avg i(vdd) from=5n to=18n
let ioff_na = -voff*1e9
* settled: both filter nodes within 1 LSB of the window's final value for good
meas tran vf_a find v(vctl) at=299n
meas tran vf_b find v(vctl) at=599n
meas tran vf_c find v(vctl) at=899n
meas tran cf_a find v(xlf.mid) at=299n
meas tran cf_b find v(xlf.mid) at=599n
meas tran cf_c find v(xlf.mid) at=899n
let lsbt = (vf_b-vf_a)/255
let ea = abs(v(vctl)-vf_a)/lsbt
let eb = abs(v(vctl)-vf_b)/lsbt
let ec = abs(v(vctl)-vf_c)/lsbt
let fa = abs(v(xlf.mid)-cf_a)/lsbt
let fb = abs(v(xlf.mid)-cf_b)/lsbt
let fc = abs(v(xlf.mid)-cf_c)/lsbt
meas tran ta when ea=1 cross=last from=20n to=299n
meas tran tb when eb=1 cross=last from=300n to=599n
meas tran tc when ec=1 cross=last from=600n to=899n
meas tran sa when fa=1 cross=last from=20n to=299n
meas tran sb when fb=1 cross=last from=300n to=599n
meas tran sc when fc=1 cross=last from=600n to=899n
let wake_vctl_ns = (ta-20.02n)*1e9
let wake_c1_ns = (sa-20.02n)*1e9
let up_vctl_ns = (tb-300.02n)*1e9
let up_c1_ns = (sb-300.02n)*1e9
let dn_vctl_ns = (tc-600.02n)*1e9
let dn_c1_ns = (sc-600.02n)*1e9
let lsb_mv = lsbt*1e3
print ioff_na lsb_mv wake_vctl_ns wake_c1_ns up_vctl_ns up_c1_ns dn_vctl_ns dn_c1_ns
echo "RESULT settle_1lsb_ns: wake $&wake_c1_ns up $&up_c1_ns down $&dn_c1_ns at C1, wake $&wake_vctl_ns up $&up_vctl_ns down $&dn_vctl_ns at vctl"
meas tran ipeak min i(vdd) from=300n to=899n
let ipeak_ua = -ipeak*1e6
print ipeak_ua
* switches open: out alone (comparator input and the cell's own 3 pF), code 0 -> 255 at 1000 ns
meas tran vf_d find v(out) at=1199n
let ed = abs(v(out)-vf_d)/lsbt
meas tran td when ed=1 cross=last from=1000n to=1199n
meas tran omax max v(out) from=1000n to=1199n
let open_ns = (td-1000.02n)*1e9
let open_overshoot_mv = (omax-vf_d)*1e3
print open_ns open_overshoot_mv
.endc
.end
