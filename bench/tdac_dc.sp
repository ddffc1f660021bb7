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
* Row k rises once, at code 32k. Column k rises at code 4(k + 1) within every row and
* falls where the next row starts.
Vrow7 srow7 0 PWL(0 0 {224*hold} 0 {224*hold+edge} {vdd})
Vrow6 srow6 0 PWL(0 0 {192*hold} 0 {192*hold+edge} {vdd})
Vrow5 srow5 0 PWL(0 0 {160*hold} 0 {160*hold+edge} {vdd})
Vrow4 srow4 0 PWL(0 0 {128*hold} 0 {128*hold+edge} {vdd})
Vrow3 srow3 0 PWL(0 0 {96*hold} 0 {96*hold+edge} {vdd})
Vrow2 srow2 0 PWL(0 0 {64*hold} 0 {64*hold+edge} {vdd})
Vrow1 srow1 0 PWL(0 0 {32*hold} 0 {32*hold+edge} {vdd})
Vrow7b srow7b 0 PWL(0 {vdd} {224*hold} {vdd} {224*hold+edge} 0)
Vrow6b srow6b 0 PWL(0 {vdd} {192*hold} {vdd} {192*hold+edge} 0)
Vrow5b srow5b 0 PWL(0 {vdd} {160*hold} {vdd} {160*hold+edge} 0)
Vrow4b srow4b 0 PWL(0 {vdd} {128*hold} {vdd} {128*hold+edge} 0)
Vrow3b srow3b 0 PWL(0 {vdd} {96*hold} {vdd} {96*hold+edge} 0)
Vrow2b srow2b 0 PWL(0 {vdd} {64*hold} {vdd} {64*hold+edge} 0)
Vrow1b srow1b 0 PWL(0 {vdd} {32*hold} {vdd} {32*hold+edge} 0)
Vcol6 scol6 0 PULSE(0 {vdd} {28*hold} {edge} {edge} {4*hold-edge} {32*hold})
Vcol5 scol5 0 PULSE(0 {vdd} {24*hold} {edge} {edge} {8*hold-edge} {32*hold})
Vcol4 scol4 0 PULSE(0 {vdd} {20*hold} {edge} {edge} {12*hold-edge} {32*hold})
Vcol3 scol3 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
Vcol2 scol2 0 PULSE(0 {vdd} {12*hold} {edge} {edge} {20*hold-edge} {32*hold})
Vcol1 scol1 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {24*hold-edge} {32*hold})
Vcol0 scol0 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {28*hold-edge} {32*hold})
Vcol6b scol6b 0 PULSE({vdd} 0 {28*hold} {edge} {edge} {4*hold-edge} {32*hold})
Vcol5b scol5b 0 PULSE({vdd} 0 {24*hold} {edge} {edge} {8*hold-edge} {32*hold})
Vcol4b scol4b 0 PULSE({vdd} 0 {20*hold} {edge} {edge} {12*hold-edge} {32*hold})
Vcol3b scol3b 0 PULSE({vdd} 0 {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
Vcol2b scol2b 0 PULSE({vdd} 0 {12*hold} {edge} {edge} {20*hold-edge} {32*hold})
Vcol1b scol1b 0 PULSE({vdd} 0 {8*hold} {edge} {edge} {24*hold-edge} {32*hold})
Vcol0b scol0b 0 PULSE({vdd} 0 {4*hold} {edge} {edge} {28*hold-edge} {32*hold})
Vb1 sb1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vb0 sb0 0 PULSE(0 {vdd} {hold} {edge} {edge} {hold-edge} {2*hold})
Rrow7 srow7 row7 100
Rrow6 srow6 row6 100
Rrow5 srow5 row5 100
Rrow4 srow4 row4 100
Rrow3 srow3 row3 100
Rrow2 srow2 row2 100
Rrow1 srow1 row1 100
Rrow7b srow7b row7b 100
Rrow6b srow6b row6b 100
Rrow5b srow5b row5b 100
Rrow4b srow4b row4b 100
Rrow3b srow3b row3b 100
Rrow2b srow2b row2b 100
Rrow1b srow1b row1b 100
Rcol6 scol6 col6 100
Rcol5 scol5 col5 100
Rcol4 scol4 col4 100
Rcol3 scol3 col3 100
Rcol2 scol2 col2 100
Rcol1 scol1 col1 100
Rcol0 scol0 col0 100
Rcol6b scol6b col6b 100
Rcol5b scol5b col5b 100
Rcol4b scol4b col4b 100
Rcol3b scol3b col3b 100
Rcol2b scol2b col2b 100
Rcol1b scol1b col1b 100
Rcol0b scol0b col0b 100
Rb1 sb1 b1 100
Rb0 sb0 b0 100

Xdac row7 row6 row5 row4 row3 row2 row1 row7b row6b row5b row4b row3b row2b row1b col6 col5 col4 col3 col2 col1 col0 col6b col5b col4b col3b col2b col1b col0b b1 b0
+ vcs vthp vthn vdddac vss tdac

* the slicer in reset as the load
Vinput input 0 {0.5*vdd/0.7}
Xslicer input input vthp vthn vss outp outn vdd vss slicer

Cwp vthp vss {wire*wirescale}
Cwn vthn vss {wire*wirescale}
Cwb vbn_dac vss {wire*wirescale}
Cwc vcs vss {wire*wirescale}
Cwrow7 row7 vss {wire*wirescale}
Cwrow6 row6 vss {wire*wirescale}
Cwrow5 row5 vss {wire*wirescale}
Cwrow4 row4 vss {wire*wirescale}
Cwrow3 row3 vss {wire*wirescale}
Cwrow2 row2 vss {wire*wirescale}
Cwrow1 row1 vss {wire*wirescale}
Cwrow7b row7b vss {wire*wirescale}
Cwrow6b row6b vss {wire*wirescale}
Cwrow5b row5b vss {wire*wirescale}
Cwrow4b row4b vss {wire*wirescale}
Cwrow3b row3b vss {wire*wirescale}
Cwrow2b row2b vss {wire*wirescale}
Cwrow1b row1b vss {wire*wirescale}
Cwcol6 col6 vss {wire*wirescale}
Cwcol5 col5 vss {wire*wirescale}
Cwcol4 col4 vss {wire*wirescale}
Cwcol3 col3 vss {wire*wirescale}
Cwcol2 col2 vss {wire*wirescale}
Cwcol1 col1 vss {wire*wirescale}
Cwcol0 col0 vss {wire*wirescale}
Cwcol6b col6b vss {wire*wirescale}
Cwcol5b col5b vss {wire*wirescale}
Cwcol4b col4b vss {wire*wirescale}
Cwcol3b col3b vss {wire*wirescale}
Cwcol2b col2b vss {wire*wirescale}
Cwcol1b col1b vss {wire*wirescale}
Cwcol0b col0b vss {wire*wirescale}
Cwb1 b1 vss {wire*wirescale}
Cwb0 b0 vss {wire*wirescale}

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
