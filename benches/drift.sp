* drift: a band chosen at 0.70 V and 25 C, held over supply and temperature
.param vsup=0.70 band=20 v0=0.10 v1=0.35 v2=0.60 v3=0.60 w1=1n w2=2n w3=3n
.param bb0={band-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)} bb2={floor(band/4)-2*floor(band/8)}
.param bb3={floor(band/8)-2*floor(band/16)} bb4={floor(band/16)}
Vdd vdd 0 {vsup}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vsup})
Vctl vctl 0 pwl(0 {v0} {w1} {v0} {w1+20p} {v1} {w2} {v1} {w2+20p} {v2} {w3} {v2} {w3+20p} {v3})
Vb0 b0 0 {bb0*vsup}
Vb1 b1 0 {bb1*vsup}
Vb2 b2 0 {bb2*vsup}
Vb3 b3 0 {bb3*vsup}
Vb4 b4 0 {bb4*vsup}
Xvco en vctl b0 b1 b2 b3 b4 p0 p1 p2 vdd vss vco

* tap loads as in scripts/tuning.tcl
Cw0 p0 vss {cwire}
Cw1 p1 vss {cwire}
Cw2 p2 vss {cwire}
Rh1 p0 hxp {1.5k*rspread}
Ch1 hxp vss {45f*cspread}
Rh2 hxp hyp {1.5k*rspread}
Ch2 hyp vss {10f*cspread}
Cwh1 hxp vss {cwire}
Cwh2 hyp vss {cwire}
Rh3 p1 hxn {1.5k*rspread}
Ch3 hxn vss {45f*cspread}
Rh4 hxn hyn {1.5k*rspread}
Ch4 hyn vss {10f*cspread}
Cwh3 hxn vss {cwire}
Cwh4 hyn vss {cwire}
Chs hyp hyn {10f*cspread}
Rh5 hxp hcm {20k*rspread}
Rh6 hxn hcm {20k*rspread}
Chcm hcm vss {1p*cspread}
Cwh5 hcm vss {cwire}
.ic v(hcm)={vsup/2}
Cmmd p2 vss 0.8f
Cobuf p2 vss 2.5f

.options method=trap
.control
set noaskquit
let ftarget = 6.22e9
let fband = vector(32)*0
let grid = 0.10 + 0.05*vector(11)
let fgrid = vector(11)*0
let fl = vector(4)*0
let lv = vector(4)*0
let fwindow = vector(4)*0
let start = 0.5n
let ramp = 20p
let points = 50
let window = 7.7
let tail = 1.3
let settle = 1

* conditions: nominal, then 0.665 V at -20 and 105 C, 0.735 V at -20 and 105 C
* Every run sets option temp after its reset because the header's .temp would hold otherwise.
let vsl = vector(5)
let tl = vector(5)
let vsl[0] = 0.70
let vsl[1] = 0.665
let vsl[2] = 0.665
let vsl[3] = 0.735
let vsl[4] = 0.735
let tl[0] = 25
let tl[1] = -20
let tl[2] = 105
let tl[3] = -20
let tl[4] = 105
let vx = 0.70
let tx = 25
let vh = 0.35
let lo = 0
let hi = 31
let mid = 0
let f = -1
let i = 0
let m = 0
let nl = 3
let pass = 0
let first = 0
let g = 0
let fguess = 0
let fkept = 0
let step = 2p
let vt = 9
let vbest = 9
let bbest = -1
let cand = 0
let dmin = 1e9
let dd = 0
let vmin = 1e9
let vmax = -1e9
let nfail = 0
let tw = 0
let tend = 0
let tstop = 0
let tfirst = -1
let tlast = -1
let short = 0
let tries = 0
let done = 0

* find the highest band at or below 6.22 GHz at vctl 0.35 V, 0.70 V and 25 C
* The search runs at 2 ps, 50 points a cycle at 10 GHz.
alterparam vsup=0.70
alterparam v0=0.35
alterparam w1=1u
alterparam w2=2u
alterparam w3=3u
while hi - lo gt 1
  let mid = floor((lo + hi)/2)
  alterparam band=$&mid
  reset
  option temp=25
  let tstop = start + tail*window/3e9
  tran $&step $&tstop 0 $&step uic
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(p2)=$&vh rise=2 td=$&start > /dev/null
  meas tran tlast when v(p2)=$&vh rise=7 td=$&start > /dev/null
  let fband[mid] = 5/(tlast - tfirst)
  let f = fband[mid]/1e9
  echo "search: band $&mid at vctl 0.35 V, GHz $&f"
  if fband[mid] gt ftarget
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end

* sweep the two bands around the target at 0.70 V and 25 C, then the kept band at each condition
* Each condition runs vctl 0.10, 0.35 and 0.60 V first and then the four 0.05 V points of the
* half that holds 6.22 GHz. The interpolation uses only the two grid points around 6.22 GHz, so
* this gives the same vctl as a whole 0.10-0.60 V sweep.
let m = -1
while m lt 5
  if m lt 1
    let cand = lo
    if m = 0
      let cand = hi
    end
    let vx = 0.70
    let tx = 25
    let fguess = 4e9
    if fband[cand] gt 0
      let fguess = fband[cand]
    end
  else
    let cand = bbest
    let vx = vsl[m]
    let tx = tl[m]
    let fguess = fkept
  end
  alterparam band=$&cand
  alterparam vsup=$&vx
  let vh = vx/2
  let fgrid = vector(11)*0
  let vt = 9
  let pass = 0
  while pass lt 2

    * choose the levels of this pass
    if pass = 0
      let nl = 3
      let lv[0] = 0.10
      let lv[1] = 0.35
      let lv[2] = 0.60
      let fwindow = vector(4)*0 + 0.75*fguess
      let step = 1/(points*1.3*fguess)
    else
      let nl = 4
      let i = 0
      while i lt 4
        let lv[i] = grid[first + 1 + i]
        let i = i + 1
      end
      let fwindow = vector(4)*0 + 0.95*fgrid[first]
      let step = 1/(points*1.05*fgrid[first + 5])
    end
    let i = 0
    while i lt 4
      let f = lv[i]
      if i ge nl
        let f = lv[nl-1]
      end
      alterparam v$&i=$&f
      let i = i + 1
    end
    let tries = 0
    let done = 0
    while done = 0
      let tries = tries + 1

      * place the vctl steps
      let tw = start
      let i = 1
      while i lt 4
        if i lt nl
          let tw = tw + window/fwindow[i-1]
          alterparam w$&i=$&tw
          let tw = tw + ramp + settle/fwindow[i]
        else
          alterparam w$&i=1u
        end
        let i = i + 1
      end
      let tstop = tw + tail*window/fwindow[nl-1]
      reset
      option temp=$&tx
      tran $&step $&tstop 0 $&step uic

      * time five periods of p2 in each window
      * Skip the first rise. ngspice times a crossing within one step after td from the point before td.
      let short = 0
      let tw = start
      let i = 0
      while i lt nl
        let tend = tw + window/fwindow[i]
        let tfirst = -1
        let tlast = -1
        meas tran tfirst when v(p2)=$&vh rise=2 td=$&tw > /dev/null
        meas tran tlast when v(p2)=$&vh rise=7 td=$&tw > /dev/null
        if tlast gt tend
          let short = 1
        end
        let fl[i] = 5/(tlast - tfirst)
        let i = i + 1
        if i lt nl
          let tw = tend + ramp + settle/fwindow[i]
        end
      end
      destroy all

      * lengthen short windows, refine a coarse step
      let done = 1
      if short gt 0
        let fwindow = fwindow/2
        let done = 0
      else
        if step*points*vecmax(fl) gt 1.001
          let step = 1/(points*vecmax(fl))
          let done = 0
        end
      end
      if done = 0
        echo "band $&cand, vdd $&vx V, $&tx C: again (windows or step)"
        if tries gt 3
          echo "band $&cand, vdd $&vx V, $&tx C: not measured"
          let fl = vector(4)*0 - 1
          let nfail = nfail + 1
          let done = 1
        end
      end
    end

    * file the levels on the 0.05 V grid
    let i = 0
    while i lt nl
      let g = floor((lv[i] - 0.10)/0.05 + 0.5)
      let fgrid[g] = fl[i]
      let i = i + 1
    end
    if pass = 0
      let pass = 1
      let first = 0
      if fl[1] le ftarget
        let first = 5
      end
      if fl[0] gt ftarget
        let vt = -9
        let pass = 2
      end
      if fl[2] le ftarget
        let vt = 9
        let pass = 2
      end
      if fl[0] lt 0
        let pass = 2
      end
    else
      let pass = 2

      * vctl for 6.22 GHz between the grid points around it
      let i = first
      while i lt first + 5
        if fgrid[i] le ftarget
          if fgrid[i+1] gt ftarget
            let vt = grid[i] + (grid[i+1] - grid[i])*(ftarget - fgrid[i])/(fgrid[i+1] - fgrid[i])
          end
        end
        let i = i + 1
      end
    end
  end
  let f = fgrid/1e9
  echo band $&cand at vdd $&vx V, $&tx C: GHz at vctl 0.10..0.60 V (0: not run): $&f
  echo "band $&cand, vdd $&vx V, $&tx C: vctl for 6.22 GHz $&vt"
  * keep the candidate nearest mid-window
  if m lt 1
    let dd = abs(vt - 0.35)
    if dd lt dmin
      let dmin = dd
      let bbest = cand
      let vbest = vt
      let fkept = fgrid[5]
    end
    if m = 0
      echo "band kept: $&bbest (vctl $&vbest at 0.70 V, 25 C)"
      let vmin = vbest
      let vmax = vbest
      if abs(vbest) gt 8
        let nfail = nfail + 1
      end
    end
  else
    if abs(vt) gt 8
      let nfail = nfail + 1
    end
    if vt lt vmin
      let vmin = vt
    end
    if vt gt vmax
      let vmax = vt
    end
  end
  let m = m + 1
end
if nfail gt 0
  echo "conditions that miss 6.22 GHz in 0.10-0.60 V: $&nfail"
end
echo "drift_vctl_min_v = $&vmin"
echo "drift_vctl_max_v = $&vmax"
.endc
.end
