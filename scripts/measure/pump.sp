papyx pump, filter and DAC at their operating points
.include @HEADER@
.include @NETLIST@
* The pump takes nbias from the bias cell. One pump drives only UP, the other only DN, each into
* a source at vo; the code bits are swept by the control block. The filter is driven by a test
* current at vctl with its preset switches open and the DAC on its port; 1 Gohm to 0.35 V gives
* vctl its DC level (under 0.1 % of the filter's impedance at 10 kHz).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en nbias pbias vdd 0 vbias
Cnb nbias 0 {cwire}
@CODE@
Vo vo 0 0.35
Xup en vdd 0 0 vdd nbias i0 i1 i2 i3 i4 i5 oup vdd 0 cp
Xdn en 0 vdd vdd 0 nbias i0 i1 i2 i3 i4 i5 odn vdd 0 cp
Vmu vo oup 0
Vmd odn vo 0
@DAC@
Xdac en d0 d1 d2 d3 d4 d5 d6 d7 dacout vdd 0 dac
Xcmp 0 vctl dacout q vdd 0 cmp
Xlf vctl 0 dacout vdd 0 lf
Rdc vctl vfix 1g
Vfix vfix 0 0.35
Iac 0 vctl dc 0 ac 1
.options method=trap rshunt=1e12
.nodeset v(nbias)=0.33 v(xup.ng)=0.33 v(xup.nc)=0.33 v(xup.pc)=0.4 v(xup.pbias)=0.45 v(xup.r)=0.35 v(xdn.ng)=0.33 v(xdn.nc)=0.33 v(xdn.pc)=0.4 v(xdn.pbias)=0.45 v(xdn.r)=0.35
.control
set noaskquit
let rest = 0
let bit = 0
let level = 0
let j = 0
let vv = 0
let a = 0
let b = 0
* filter impedance at 1 kHz, @FMID@ Hz and 2 GHz
ac lin 1 1e3 1e3
let zr = real(v(vctl))
let zi = imag(v(vctl))
echo "FIG z_low_re = $&zr"
echo "FIG z_low_im = $&zi"
ac lin 1 @FMID@ @FMID@
let zr = real(v(vctl))
let zi = imag(v(vctl))
echo "FIG z_mid_re = $&zr"
echo "FIG z_mid_im = $&zi"
ac lin 1 2e9 2e9
let zr = real(v(vctl))
let zi = imag(v(vctl))
echo "FIG z_high_re = $&zr"
echo "FIG z_high_im = $&zi"
* DAC ends
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = 0
alter vd7 dc = 0
op
let v0 = v(dacout)
echo "FIG dac_code0_v = $&v0"
let vh = @VDD@
alter vd0 dc = $&vh
alter vd1 dc = $&vh
alter vd2 dc = $&vh
alter vd3 dc = $&vh
alter vd4 dc = $&vh
alter vd5 dc = $&vh
alter vd6 dc = $&vh
alter vd7 dc = $&vh
op
let v1 = v(dacout)
echo "FIG dac_code255_v = $&v1"
* pump current of codes 4, 8, 16 and 32 over 0.2-0.5 V
foreach code @CODES@
  let rest = $code
  let bit = 0
  while bit < 6
    let level = @VDD@*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    if bit = 0
      alter vi0 dc = $&level
    end
    if bit = 1
      alter vi1 dc = $&level
    end
    if bit = 2
      alter vi2 dc = $&level
    end
    if bit = 3
      alter vi3 dc = $&level
    end
    if bit = 4
      alter vi4 dc = $&level
    end
    if bit = 5
      alter vi5 dc = $&level
    end
    let bit = bit + 1
  end
  dc vo 0.2 0.5 0.05
  let j = 0
  while j < 7
    let vv = v(vo)[j]
    let a = -i(vmu)[j]
    let b = -i(vmd)[j]
    echo "PUMP $code $&vv $&a $&b"
    let j = j + 1
  end
  destroy all
end
.endc
.end
