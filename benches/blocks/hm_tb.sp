* hm_tb: harmonic mixer and limiter fed by the ring's taps, LO through a kit-sized buffer
* The ring runs in band 20 at vctl 0.3 V (about 6.2 GHz at tt). A first short run measures its
* frequency f_o, and the LO is then set to f_o (N-1)/(4 N) with N = 16.368 (F 0x5E3B), so the IF
* is f_o/N (380 MHz at tt) with the sampler's products where the loop puts them. The LO comes
* from a 50 ohm generator with 30 ps edges through INVx1 and INVx2-sized inverters. The ring's p2
* carries the divider's and the clock buffer's inputs as the oscillator bench loads them.
* Lines of ifa and of the limiter's input are Hann-windowed DFTs over 200 ns, in dBc of the IF.
.param flo=1.46e9 nratio=16.368
.param tl={1/flo} tlo=30p
.param ic_mid={vdd/2}
.csparam rs={rspread}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vring vdd_ring 0 {vdd}
Ven en 0 {vdd}

* ring in band 20 on its own supply
Vrn en_vco 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 0.3
Xvco en_vco vctl 0 0 vdd 0 vdd p0 p1 p2 vdd_ring vss vco
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}
Cmmd p2 vss 0.8f
Cobuf p2 vss 2.5f

* LO through the buffer
Vlo glo 0 PULSE(0 {vdd} 0 {tlo} {tlo} {tl/2-tlo} {tl})
Rgen glo g1 50
Nl1p g2 g1 vdd vdd pmos_rvt nfin=3 l=20n
Nl1n g2 g1 vss vss nmos_rvt nfin=3 l=20n
Nl2p lo g2 vdd vdd pmos_rvt nfin=6 l=20n
Nl2n lo g2 vss vss nmos_rvt nfin=6 l=20n
Cwg g2 vss {cwire}
Cwl lo vss {cwire}

* mixer and limiter into the PFD's fb input
Xhm en lo p0 p1 ifa vdd vss hm
Xlim en ifa ifd vdd vss lim
Cwa ifa vss {cwire}
Cwd ifd vss {cwire}
Cpfd ifd vss 0.5f
.ic v(xhm.cm)={ic_mid} v(xhm.h)={ic_mid}
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set noaskquit
let vdc = @vdd[dc]
let vh = vdc/2

* Measure the ring alone, then set the LO for the IF
tran 1p 5n 0 1p uic
meas tran tp20 trig v(p2) val=$&vh rise=3 targ v(p2) val=$&vh rise=23
let fo = 20/tp20
let nr = 16.368
let fl = fo*(nr-1)/(4*nr)
let fif = fo - 4*fl
let delta = 4*fif - fl
set s_fl = "$&fl"
alterparam flo = $&fl
reset
destroy all

* Run 30 ns to settle and 200 ns to measure
tran 1p 232n 0 1p uic
let ta = 30n
let tb = 230n
let fl = $s_fl
meas tran tp100 trig v(p2) val=$&vh rise=200 targ v(p2) val=$&vh rise=1200
let fo_run = 1000/tp100
let fif = fo_run - 4*fl
let delta = 4*fif - fl
let fo_ghz = fo_run/1e9
let flo_ghz = fl/1e9
let fif_mhz = fif/1e6
echo "RESULT fo_ghz = $&fo_ghz  flo_ghz = $&flo_ghz  fif_mhz = $&fif_mhz"

* Power and levels over the window
meas tran idd avg i(vdd) from=$&ta to=$&tb
let p_uw = -idd*vdc*1e6
meas tran ifa_max max v(ifa) from=$&ta to=$&tb
meas tran ifa_min min v(ifa) from=$&ta to=$&tb
let ifa_pp_mv = (ifa_max-ifa_min)*1e3
meas tran a_max max v(xlim.a) from=$&ta to=$&tb
meas tran a_min min v(xlim.a) from=$&ta to=$&tb
let a_pp_mv = (a_max-a_min)*1e3
meas tran ifd_avg avg v(ifd) from=$&ta to=$&tb
let duty_pct = ifd_avg/vdc*100
meas tran vsf avg v(xhm.sf) from=$&ta to=$&tb
meas tran vfs avg v(xhm.fs) from=$&ta to=$&tb
let isf_ua = (vsf - vfs)/(500*rs)*1e6
echo "RESULT p_hm_lim_uw = $&p_uw"
echo "RESULT ifa_pp_mv = $&ifa_pp_mv  lim_in_pp_mv = $&a_pp_mv  duty_pct = $&duty_pct"
echo "RESULT follower_current_ua = $&isf_ua"

* Edges of ifd in the window against a fitted straight line
let te = vector(120)*0
let nedge = 0
let k = 1
let go = 1
while go > 0
  let tk = -1
  meas tran tk when v(ifd)=$&vh rise=$&k from=$&ta to=$&tb
  if tk > 0
    let te[nedge] = tk
    let nedge = nedge + 1
    let k = k + 1
  else
    let go = 0
  end
  if k > 119
    let go = 0
  end
end
let tv = te[0,nedge-1]
let kv = vector(nedge)
let km = mean(kv)
let tm = mean(tv)
let slope = mean((kv-km)*(tv-tm))/mean((kv-km)*(kv-km))
let res = tv - tm - slope*(kv-km)
let wob_pp_ps = (maximum(res)-minimum(res))*1e12
let f_ifd_mhz = 1e-6/slope
let per = tv[1,nedge-1] - tv[0,nedge-2]
let jit_rms_ps = sqrt(mean((per-slope)*(per-slope)))*1e12
let wob_rad = (maximum(res)-minimum(res))/2*2*pi*fif
let wob_dbc = 20*log10(wob_rad/2)
echo "RESULT edges = $&nedge  f_ifd_mhz = $&f_ifd_mhz  period_jitter_rms_ps = $&jit_rms_ps"
echo "RESULT edge_wobble_pp_ps = $&wob_pp_ps  spur_equiv_dbc = $&wob_dbc"

* Lines of ifa and of the limiter input, Hann window over the measuring window
set s_fif = "$&fif"
set s_delta = "$&delta"
linearize v(ifa) v(xlim.a)
let tw = time
let ta = 30n
let tb = 230n
let fif = $s_fif
let delta = $s_delta
let fl = $s_fl
let sel = (tw ge ta) * (tw le tb)
let hann = sel*(1 - cos(2*pi*(tw-ta)/(tb-ta)))
foreach nd ifa xlim.a
  let ww = v($nd)
  let wm = mean(ww*sel)/mean(sel)
  let ww = (ww - wm)*hann
  let c0 = mean(ww*cos(2*pi*fif*tw))
  let s0 = mean(ww*sin(2*pi*fif*tw))
  let a0 = sqrt(c0*c0+s0*s0)
  let a0mv = 2*a0/mean(hann)*1e3
  echo "RESULT line $nd f_IF amplitude_mv = $&a0mv"
  let m = 0
  foreach name delta if-delta if+delta 2if-delta 2if+delta image 3if+delta lo 2if 3if
    let fx = delta
    if m = 1
      let fx = fif - delta
    end
    if m = 2
      let fx = fif + delta
    end
    if m = 3
      let fx = 2*fif - delta
    end
    if m = 4
      let fx = 2*fif + delta
    end
    if m = 5
      let fx = 3*fif - delta
    end
    if m = 6
      let fx = 3*fif + delta
    end
    if m = 7
      let fx = fl
    end
    if m = 8
      let fx = 2*fif
    end
    if m = 9
      let fx = 3*fif
    end
    let ci = mean(ww*cos(2*pi*fx*tw))
    let si = mean(ww*sin(2*pi*fx*tw))
    let rel = 20*log10(sqrt(ci*ci+si*si)/a0)
    let fxm = fx/1e6
    echo "RESULT line $nd $name at $&fxm MHz: dbc = $&rel"
    let m = m + 1
  end
end

* Standby: en low, LO and ring running
alter Ven dc = 0
tran 1p 6n 0 1p uic
meas tran idd_off avg i(vdd) from=3n to=6n
let p_off_nw = -idd_off*vdc*1e9
echo "RESULT standby_p_nw = $&p_off_nw"
.endc
.end
