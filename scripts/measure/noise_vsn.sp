papyx ring shared node noise with vsn held
.include @HEADER@
.include @NETLIST@
.include vco_nodes.spice
* The ring cell with n0, n1, n2 held at a point of its cycle and vsn held at its running mean
* through 1 ohm that adds no noise. In the running ring vsn carries the three stages' average,
* so the current that the footers and the track DAC put into a held vsn is what moves the ring.
* An AC run gives the current that vctl, through its footer, puts into vsn; the noise run gives
* every device's share of the noise current there (the 1 at its end) and its flicker part. The
* lines go to a file because ngspice's warnings break lines of its log.
Vdd vdd 0 {vdd}
@BAND@
Vctl vctl 0 @VCTL@ ac 0
@TRACK@
Xr vdd vctl track b0 b1 b2 b3 b4 rp0 rp1 rp2 vdd 0 rn0 rn1 rn2 rsn vco_nodes
Vn0 rn0 0 @VN0@
Vn1 rn1 0 @VN1@
Vn2 rn2 0 @VN2@
Rsn rsn rfs 1 noisy=0
Vsn rfs 0 @VSN@ ac 0
.options rshunt=1e9
.control
set noaskquit
let j = 0
let g = 0
let vv = 0
let a = 0
let b = 0
op
alter vctl acmag = 1
ac lin 1 1e5 1e5
let g = real(i(vsn))
echo "PULL $&g" >> noise_vsn.txt
destroy all
alter vctl acmag = 0
alter vsn acmag = 1
noise v(rsn) vsn dec 4 1e3 1e10 1
setplot noise1
let part = sqrt(@SHARED@)
let flicker = sqrt(@FLICKER@)
let j = 0
while j < length(frequency)
  let vv = frequency[j]
  let a = part[j]
  let b = flicker[j]
  echo "VSN $&vv $&a $&b" >> noise_vsn.txt
  let j = j + 1
end
.endc
.end
