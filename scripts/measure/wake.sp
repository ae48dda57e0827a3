papyx wake: bias start-up and the filter's preset from the DAC
.include @HEADER@
.include @NETLIST@
* The bias cell starts at 10 ns into the pump at the locked code, with a unit mirror (2 fins,
* 40 nm, at 0.35 V) that reads its current. The DAC starts at the same time at the preset word
* and charges the filter through the real preset switches from the far end of the window.
Vdd vdd 0 {vdd}
Von on 0 pwl(0 0 10n 0 10.02n {vdd})
Xbias on nbias pbias vdd 0 vbias
@ICP@
Xcp on 0 vdd 0 vdd nbias i0 i1 i2 i3 i4 i5 vctl vdd 0 cp
Cnb nbias 0 {cwire}
Nunit du nbias 0 0 nmos_rvt nfin=2 l=40n
Vunit du 0 0.35
@DAC@
Xdac on d0 d1 d2 d3 d4 d5 d6 d7 dacout vdd 0 dac
Xcmp 0 vctl dacout q vdd 0 cmp
Xlf vctl on dacout vdd 0 lf
Cw1 vctl 0 {cwire}
Cw2 dacout 0 {cwire}
.ic v(vctl)=@VSTART@ v(xlf.mid)=@VSTART@
* reltol 1e-4: the bias edge (20 ps) otherwise stops some corners with "timestep too small"
* at nbias
.options method=trap rshunt=1e12 reltol=1e-4
* the run ends at 250 ns: the preset settles in about 100 ns and the bias in tens of ns
.control
set noaskquit
tran 20p 250n 0 50p uic
meas tran ifin avg i(vunit) from=230n to=250n
let err = abs(i(vunit)/ifin - 1)
meas tran t_bias when err=0.01 cross=last
let bias_s = t_bias - 10.01e-9
echo "FIG bias_startup_s = $&bias_s"
meas tran vfin avg v(vctl) from=230n to=250n
let e1 = abs(v(vctl) - vfin)
let e2 = abs(v(xlf.mid) - vfin)
meas tran t_vctl when e1=@LSB@ cross=last
meas tran t_mid when e2=@LSB@ cross=last
let dac_s = t_vctl - 10.01e-9
if t_mid > t_vctl
  let dac_s = t_mid - 10.01e-9
end
echo "FIG dac_settle_s = $&dac_s"
echo "FIG dac_final_v = $&vfin"
.endc
.end
