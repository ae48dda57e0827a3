* pump: charge pump current a code, signed, and UP/DN mismatch at codes 8 and 24 over vctl 0.2-0.5 V
* The pump's bias comes from the real vbias cell and its UP and DN inputs from inverters of the
* kit's INVx2 size (3 + 3 fins). Positive icp_per_code_ua means that UP sources current into the
* filter and DN sinks it, so a pump with UP and DN swapped prints a negative figure.
Vdd vdd 0 {vdd}
Vo vo 0 0.35

* bias from the real cell, with the wire of its lines
Xbias vdd nbias pbias vdd 0 vbias
Cwn nbias 0 {cwire}
Cwp pbias 0 {cwire}

* control levels through kit-sized inverters: hi drives a high output, lo a low one
Nhp hi 0 vdd vdd pmos_rvt nfin=3 l=20n
Nhn hi 0 0 0 nmos_rvt nfin=3 l=20n
Nlp lo vdd vdd vdd pmos_rvt nfin=3 l=20n
Nln lo vdd 0 0 nmos_rvt nfin=3 l=20n

* pumps: code 8 = i3, code 24 = i4 i3
*    en  up  upb dn  dnb nbias  i0..i5            out
Xu8  vdd hi  lo  lo  hi  nbias  0 0 0 vdd 0 0     ou8  vdd 0 cp
Xd8  vdd lo  hi  hi  lo  nbias  0 0 0 vdd 0 0     od8  vdd 0 cp
Xu24 vdd hi  lo  lo  hi  nbias  0 0 0 vdd vdd 0   ou24 vdd 0 cp
Xd24 vdd lo  hi  hi  lo  nbias  0 0 0 vdd vdd 0   od24 vdd 0 cp
Vmu8 vo ou8 0
Vmd8 od8 vo 0
Vmu24 vo ou24 0
Vmd24 od24 vo 0

* disabled with UP and DN both asserted, which must give no current
Xoff 0 hi lo hi lo nbias 0 0 0 vdd vdd 0 ooff vdd 0 cp
Vmoff vo ooff 0

.options method=trap rshunt=1e12
* rshunt: nodes of the disabled or unselected paths float on leakage alone (ff, -20 C)
* Start the pumps' loops near their working point because they also have railed states (needed at ff).
.nodeset v(xu8.ng)=0.33 v(xu8.nc)=0.33 v(xu8.pc)=0.4 v(xu8.pbias)=0.45 v(xu8.r)=0.35 v(xd8.ng)=0.33 v(xd8.nc)=0.33 v(xd8.pc)=0.4 v(xd8.pbias)=0.45 v(xd8.r)=0.35 v(xu24.ng)=0.33 v(xu24.nc)=0.33 v(xu24.pc)=0.4 v(xu24.pbias)=0.45 v(xu24.r)=0.35 v(xd24.ng)=0.33 v(xd24.nc)=0.33 v(xd24.pc)=0.4 v(xd24.pbias)=0.45 v(xd24.r)=0.35

.control
set noaskquit

* Check the disabled pump
op
let i_off_na = abs(i(Vmoff))*1e9
echo "cp_off_na = $&i_off_na"

* Sweep the filter node over the vctl window
dc Vo 0.2 0.5 0.05
let iup8 = -i(Vmu8)*1e6
let idn8 = -i(Vmd8)*1e6
let iup24 = -i(Vmu24)*1e6
let idn24 = -i(Vmd24)*1e6
let k = 0
while k < length(iup8)
  let v = v(vo)[k]
  let u = iup8[k]
  let d = idn8[k]
  let g = (u + d)/16
  let mm = 200*(u - d)/(u + d)
  echo "code 8 at $&v V: up_ua = $&u  dn_ua = $&d"
  echo "icp_per_code_ua = $&g"
  echo "cp_mismatch_pct = $&mm"
  let u = iup24[k]
  let d = idn24[k]
  let g = (u + d)/48
  let mm = 200*(u - d)/(u + d)
  echo "code 24 at $&v V: up_ua = $&u  dn_ua = $&d"
  echo "icp_per_code_ua = $&g"
  echo "cp_mismatch_pct = $&mm"
  let k = k + 1
end

.endc
.end
