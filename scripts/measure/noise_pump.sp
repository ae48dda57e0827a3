papyx pump noise and mismatch at the locked code
.include @HEADER@
.include @NETLIST@
* UP and DN both on, as during the PFD's reset pulse, the output into 1 ohm that adds no noise,
* so the output current noise is the node's noise voltage; two more pumps give UP and DN apart.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en nbias pbias vdd 0 vbias
@ICP@
Xon en vdd 0 vdd 0 nbias i0 i1 i2 i3 i4 i5 onn vdd 0 cp
Ron onn on 1 noisy=0
Von on 0 @VCTL@ ac 1
Xup en vdd 0 0 vdd nbias i0 i1 i2 i3 i4 i5 oup vdd 0 cp
Xdn en 0 vdd vdd 0 nbias i0 i1 i2 i3 i4 i5 odn vdd 0 cp
Vo vo 0 @VCTL@
Vmu vo oup 0
Vmd odn vo 0
.options rshunt=1e12
.nodeset v(nbias)=0.33 v(xon.ng)=0.33 v(xon.nc)=0.33 v(xon.pc)=0.4 v(xon.pbias)=0.45 v(xon.r)=0.35 v(xup.ng)=0.33 v(xup.nc)=0.33 v(xup.pc)=0.4 v(xup.pbias)=0.45 v(xup.r)=0.35 v(xdn.ng)=0.33 v(xdn.nc)=0.33 v(xdn.pc)=0.4 v(xdn.pbias)=0.45 v(xdn.r)=0.35
.control
set noaskquit
let j = 0
let a = 0
let b = 0
let vv = 0
noise v(onn) von dec 5 1e3 1e9
setplot noise1
let j = 0
while j < length(frequency)
  let vv = frequency[j]
  let a = onoise_spectrum[j]
  echo "CPNOISE $&vv $&a"
  let j = j + 1
end
destroy all
dc vo 0.2 0.5 0.05
let j = 0
while j < 7
  let vv = v(vo)[j]
  let a = -i(vmu)[j]
  let b = -i(vmd)[j]
  echo "PUMP $&vv $&a $&b"
  let j = j + 1
end
.endc
.end
