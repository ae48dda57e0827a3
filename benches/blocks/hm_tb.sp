* hm_tb: harmonic mixer and limiter fed by the ring's taps
.param flo=1.46e9 duty=0.48 enable=1
.param bit0=1 bit1=0 bit2=0 bit3=1 bit4=1
.param tl={1/flo} tlo=30p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vring vdd_ring 0 {vdd}
Ven en 0 {enable*vdd}

* ring on its own supply
* The band bits are set from the control section to the band nearest 6.2 GHz at the corner.
Vrn en_vco 0 pwl(0 0 100p 0 120p {vdd})
Vctl vctl 0 0.35
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}
Vb4 b4 0 {bit4*vdd}
Xtrk vdd_ring 0 0 0 0 0 0 0 0 0 0 0 0 vdd_ring track vdd_ring vss trk
Xvco en_vco vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd_ring vss vco
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}
Cmmd p2 vss 0.8f
Cobuf p2 vss 2.5f

* LO through the buffer
* A 50 ohm generator with 30 ps edges drives INVx1- and INVx2-sized inverters.
Vlo glo 0 PULSE(0 {vdd} 0 {tlo} {tlo} {duty*tl-tlo} {tl})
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
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set noaskquit
let vdc = @vdd[dc]
let vh = vdc/2
echo "hm_tb: ring alone in band 25, 16 ns"

* Move to the band nearest 6.2 GHz (about 0.34 GHz a band) and measure the settled ring there
tran 3p 16n 0 3p uic
meas tran tp30 trig v(p2) val=$&vh rise=50 targ v(p2) val=$&vh rise=80
let fo = 30/tp30
let band = 25 + floor((6.2e9 - fo)/0.34e9 + 0.5)
if band > 31
  let band = 31
end
if band < 0
  let band = 0
end
let rest = band
let bit = 0
while bit < 5
  let level = rest - 2*floor(rest/2)
  alterparam bit$&bit = $&level
  let rest = floor(rest/2)
  let bit = bit + 1
end
echo "RESULT band = $&band"
reset
destroy all
echo "hm_tb: ring alone in its band, 16 ns"
tran 3p 16n 0 3p uic
let vdc = @vdd[dc]
let vh = vdc/2
meas tran tp30 trig v(p2) val=$&vh rise=50 targ v(p2) val=$&vh rise=80
let fo = 30/tp30
* Set the LO to f_o (N-1)/(4 N) with N = 16.368 (F 0x5E3B), where the loop puts the products
let nr = 16.368
let flon = fo*(nr-1)/(4*nr)
set s_fl = "$&flon"
alterparam flo = $&flon
let fo_ghz = fo/1e9
echo "RESULT ring_ghz = $&fo_ghz"

* One run a duty: 30 ns to settle, 60 ns to measure
foreach dpct 48 52
  alterparam duty = 0.$dpct
  reset
  destroy all
  echo "hm_tb: LO duty $dpct %, 90 ns"
  tran 3p 90n 0 3p uic
  let ta = 30n
  let tb = 90n
  let flv = $s_fl
  let vdc = @vdd[dc]
  let vh = vdc/2
  meas tran tpr trig v(p2) val=$&vh rise=150 targ v(p2) val=$&vh rise=450
  let fring = 300/tpr
  let fif = fring - 4*flv
  let delta = 4*fif - flv
  let flo_ghz = flv/1e9
  let fif_mhz = fif/1e6
  echo "RESULT duty $dpct flo_ghz = $&flo_ghz  fif_mhz = $&fif_mhz"

  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let p_uw = -idd*vdc*1e6
  meas tran lo_avg avg v(lo) from=$&ta to=$&tb
  let lo_duty = lo_avg/vdc*100
  meas tran ifd_avg avg v(ifd) from=$&ta to=$&tb
  let ifd_duty = ifd_avg/vdc*100
  echo "RESULT duty $dpct p_hm_lim_uw = $&p_uw  lo_duty_pct = $&lo_duty  ifd_duty_pct = $&ifd_duty"
  meas tran gain_sel avg v(xhm.lg) from=$&ta to=$&tb
  let low_gain = gain_sel/vdc
  echo "RESULT duty $dpct low_gain = $&low_gain"

  * Edges of ifd against a fitted parabola
  * Only the edges that the window must hold are asked for, so no measure runs off its end.
  let nwant = floor((tb-ta)*fif) - 1
  let te = vector(nwant)*0
  let nedge = 0
  while nedge < nwant
    let k = nedge + 1
    meas tran tk when v(ifd)=$&vh rise=$&k from=$&ta to=$&tb
    let te[nedge] = tk
    let nedge = nedge + 1
  end
  let tv = te[0,nedge-1]
  * A parabola, not a line, is taken out, because the ring is still drifting slowly
  let kv = vector(nedge)
  let xv = (kv - mean(kv))/nedge
  let s2 = mean(xv*xv)
  let s3 = mean(xv*xv*xv)
  let s4 = mean(xv*xv*xv*xv)
  let t0 = mean(tv)
  let t1 = mean(tv*xv)
  let t2 = mean(tv*xv*xv)
  let det = (s2*s4 - s3*s3) - s2*(s2*s2)
  let ca = (t0*(s2*s4 - s3*s3) + t1*s2*s3 - t2*s2*s2)/det
  let cb = (t1*s4 - t2*s3 + t0*s2*s3 - s2*s2*t1)/det
  let cc = (s2*t2 - s3*t1 - t0*s2*s2)/det
  let res = tv - ca - cb*xv - cc*xv*xv
  let wob_pp_ps = (maximum(res)-minimum(res))*1e12
  let f_ifd_mhz = 1e-6*nedge/cb
  echo "RESULT duty $dpct edges = $&nedge  f_ifd_mhz = $&f_ifd_mhz  edge_wobble_pp_ps = $&wob_pp_ps"

  * Lines at the held sample (hp - hn), the mixer's output and the limiter's input
  * Each is a Hann-windowed DFT over the 60 ns, in dBc of the IF, taken after the IF and its
  * harmonics 2 and 3 have been fitted and removed, so their leakage does not mask the products.
  set s_fif = "$&fif"
  set s_delta = "$&delta"
  let hold = v(xhm.hp) - v(xhm.hn)
  let lim_a = v(xlim.a)
  linearize hold ifa lim_a
  let tw = time
  let ta = 30n
  let tb = 90n
  let fif = $s_fif
  let delta = $s_delta
  let flv = $s_fl
  let fring = 4*flv + fif
  let sel = (tw ge ta) * (tw le tb)
  let hann = sel*(1 - cos(2*pi*(tw-ta)/(tb-ta)))
  let wsum = mean(hann)
  foreach nd hold ifa lim_a
    let ww = $nd
    let wm = mean(ww*hann)/wsum
    let ww = (ww - wm)*sel
    * Fit the IF and its harmonics 2 and 3, and take them out
    let rest = ww
    let a0 = 0
    foreach hn 1 2 3
      let fh = $hn*fif
      let ch = 2*mean(ww*hann*cos(2*pi*fh*tw))/wsum
      let sh = 2*mean(ww*hann*sin(2*pi*fh*tw))/wsum
      let rest = rest - sel*(ch*cos(2*pi*fh*tw) + sh*sin(2*pi*fh*tw))
      if $hn = 1
        let a0 = sqrt(ch*ch + sh*sh)
      end
    end
    let a0mv = a0*1e3
    echo "RESULT duty $dpct line $nd if amplitude_mv = $&a0mv"
    * Products: the image, LO feedthrough, ring harmonics 2, 3 and 5 folded by the LO, the
    * lines a multiple of delta from the IF and its harmonic 3, and the hold's images above f_LO
    let m = 0
    foreach name image lo ring_h2_alias ring_h3_alias ring_h5_alias delta if-2delta if+2delta 3if+delta lo+if 2lo-if 2lo+if
      let fx = flv - fif
      if m = 1
        let fx = flv
      end
      if m = 2
        let fx = abs(flv - 2*fif)
      end
      if m = 3
        let fx = abs(flv - 3*fif)
      end
      if m = 4
        let fx = abs(5*fif - flv)
      end
      if m = 5
        let fx = delta
      end
      if m = 6
        let fx = fif - 2*delta
      end
      if m = 7
        let fx = fif + 2*delta
      end
      if m = 8
        let fx = 3*fif + delta
      end
      if m = 9
        let fx = flv + fif
      end
      if m = 10
        let fx = 2*flv - fif
      end
      if m = 11
        let fx = 2*flv + fif
      end
      let ci = 2*mean(rest*hann*cos(2*pi*fx*tw))/wsum
      let si = 2*mean(rest*hann*sin(2*pi*fx*tw))/wsum
      let rel = 20*log10(sqrt(ci*ci+si*si)/a0 + 1e-12)
      let fxm = fx/1e6
      echo "RESULT duty $dpct line $nd $name at $&fxm MHz: dbc = $&rel"
      let m = m + 1
    end
  end
end

* Standby: en low, LO and ring running
alterparam enable = 0
reset
destroy all
echo "hm_tb: standby, 6 ns"
tran 3p 6n 0 3p uic
let vdc = @vdd[dc]
meas tran idd_off avg i(vdd) from=3n to=6n
let p_off_nw = -idd_off*vdc*1e9
echo "RESULT standby_p_nw = $&p_off_nw"
.endc
.end
