* tdac code count: transfer, steps, common mode and power
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.param hold=4.5n edge=20p
.include cells/tdac.sp
.include cells/tdac_ref.sp
.include cells/bias.sp
.include cells/slicer.sp

* A 1 Gohm shunt lets the operating point solve at ss_cold (see the dac bench).
* This count still stops on a NaN near code 31 at tt, with trapezoidal and with gear
* steps, while the dac bench's count with PWL bits runs through. Judge by the dac bench.
.options method=trap reltol=1e-4 klu rshunt=1e9

Vdd vdd 0 {vdd}
Vdddac vdddac 0 {vdd}
Iref 0 iref 50u
Rref iref 0 100k
Xbias iref vbn_ctle vbn_dac vdd vss bias
Xref vbn_dac vcs vdd vss tdac_ref
Vss vss 0 0

* a counter, code c held from c x hold, through 100 ohm
Vbit0 d0 0 PULSE(0 {vdd} {hold} {edge} {edge} {hold-edge} {2*hold})
Vbit1 d1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vbit2 d2 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vbit3 d3 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vbit4 d4 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
Vbit5 d5 0 PULSE(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})
Vbit6 d6 0 PULSE(0 {vdd} {64*hold} {edge} {edge} {64*hold-edge} {128*hold})
Vbit7 d7 0 PULSE(0 {vdd} {128*hold} {edge} {edge} {128*hold-edge} {256*hold})
Rb7 d7 b7 100
Rb6 d6 b6 100
Rb5 d5 b5 100
Rb4 d4 b4 100
Rb3 d3 b3 100
Rb2 d2 b2 100
Rb1 d1 b1 100
Rb0 d0 b0 100

Xdac b7 b6 b5 b4 b3 b2 b1 b0 vcs vthp vthn vdddac vss tdac

* the slicer in reset as the load
Vinput input 0 {0.5*vdd/0.7}
Xslicer input input vthp vthn vss outp outn vdd vss slicer

Cwp vthp vss {wire*wirescale}
Cwn vthn vss {wire*wirescale}
Cwb vbn_dac vss {wire*wirescale}
Cwc vcs vss {wire*wirescale}
Cw7 b7 vss {wire*wirescale}
Cw6 b6 vss {wire*wirescale}
Cw5 b5 vss {wire*wirescale}
Cw4 b4 vss {wire*wirescale}
Cw3 b3 vss {wire*wirescale}
Cw2 b2 vss {wire*wirescale}
Cw1 b1 vss {wire*wirescale}
Cw0 b0 vss {wire*wirescale}

.control
tran 0.5n 1152.01n 0 1n
let hold_s = 4.5e-9
let diff_v = v(vthp) - v(vthn)
let cm_v = (v(vthp) + v(vthn))/2
let dac_a = -i(vdddac)
let diff = vector(256)
let cm = vector(256)
let supply = vector(256)
let code = 0
while code < 256
  let at = (code + 1)*hold_s - 10e-12
  meas tran dvalue find diff_v at=$&at
  meas tran cvalue find cm_v at=$&at
  meas tran ivalue find dac_a at=$&at
  let diff[code] = dvalue
  let cm[code] = cvalue
  let supply[code] = ivalue
  let code = code + 1
end

let step = diff[1,255] - diff[0,254]
let reversals = mean(step lt 0)*length(step)
let lsb_mv = 1000*(diff[255] - diff[0])/255
let step_max_mv = 1000*vecmax(step)
let step_min_mv = 1000*vecmin(step)
let cm_min = vecmin(cm)
let cm_max = vecmax(cm)
let power_uw = 1e6*v(vdd)[0]*mean(supply)
echo "code diff_mv"
foreach k 0 1 64 127 128 129 192 254 255
  let value = 1000*diff[$k]
  echo "$k $&value"
end
echo "reversals $&reversals"
echo "lsb_mv $&lsb_mv"
echo "step_max_mv $&step_max_mv"
echo "step_min_mv $&step_min_mv"
echo "cm_min_v $&cm_min"
echo "cm_max_v $&cm_max"
echo "power_uw $&power_uw"
.endc
.end
