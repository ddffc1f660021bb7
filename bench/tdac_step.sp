* tdac code steps: output time constant and glitch
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.include cells/tdac.sp
.include cells/tdac_ref.sp
.include cells/bias.sp
.include cells/slicer.sp

* A 1 Gohm shunt lets the operating point solve at ss_cold (see the dac bench).
.options method=trap reltol=1e-4 klu rshunt=1e9

Vdd vdd 0 {vdd}
Vss vss 0 0

Iref 0 iref 50u
Rref iref 0 100k
Xbias iref vbn_ctle vbn_dac vdd vss bias
Xref vbn_dac vcs vdd vss tdac_ref

* code 127, 128 at 1 ns, 0 at 5 ns, 255 at 9 ns, 15 ps edges through 1k
* Each source is named by its level at the four codes and drives its lines.
V1110 w1110 0 pwl(0n {vdd} 9n {vdd} 9.015n 0)
V1101 w1101 0 pwl(0n {vdd} 5n {vdd} 5.015n 0 9n 0 9.015n {vdd})
V1010 w1010 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 5n 0 5.015n {vdd} 9n {vdd} 9.015n 0)
V1001 w1001 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
V0110 w0110 0 pwl(0n 0 1n 0 1.015n {vdd} 9n {vdd} 9.015n 0)
V0101 w0101 0 pwl(0n 0 1n 0 1.015n {vdd} 5n {vdd} 5.015n 0 9n 0 9.015n {vdd})
V0010 w0010 0 pwl(0n 0 5n 0 5.015n {vdd} 9n {vdd} 9.015n 0)
V0001 w0001 0 pwl(0n 0 9n 0 9.015n {vdd})
Rrow7 w0001 row7 1k
Rrow6 w0001 row6 1k
Rrow5 w0001 row5 1k
Rrow4 w0101 row4 1k
Rrow3 w1101 row3 1k
Rrow2 w1101 row2 1k
Rrow1 w1101 row1 1k
Rrow7b w1110 row7b 1k
Rrow6b w1110 row6b 1k
Rrow5b w1110 row5b 1k
Rrow4b w1010 row4b 1k
Rrow3b w0010 row3b 1k
Rrow2b w0010 row2b 1k
Rrow1b w0010 row1b 1k
Rcol6 w1001 col6 1k
Rcol5 w1001 col5 1k
Rcol4 w1001 col4 1k
Rcol3 w1001 col3 1k
Rcol2 w1001 col2 1k
Rcol1 w1001 col1 1k
Rcol0 w1001 col0 1k
Rcol6b w0110 col6b 1k
Rcol5b w0110 col5b 1k
Rcol4b w0110 col4b 1k
Rcol3b w0110 col3b 1k
Rcol2b w0110 col2b 1k
Rcol1b w0110 col1b 1k
Rcol0b w0110 col0b 1k
Rb1 w1001 b1 1k
Rb0 w1001 b0 1k

Xdac row7 row6 row5 row4 row3 row2 row1 row7b row6b row5b row4b row3b row2b row1b col6 col5 col4 col3 col2 col1 col0 col6b col5b col4b col3b col2b col1b col0b b1 b0
+ vcs vthp vthn vdd vss tdac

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
tran 1p 13n 0 2p
* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt 13n - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end
let diff = v(vthp) - v(vthn)
meas tran v127 find diff at=0.99n
meas tran v128 find diff at=4.99n
meas tran v0 find diff at=8.99n
meas tran v255 find diff at=12.99n
let small = v127 + 0.632*(v128 - v127)
let large = v0 + 0.632*(v255 - v0)
meas tran t_small when diff=$&small cross=last from=1n to=5n
meas tran t_large when diff=$&large cross=last from=9n to=13n
meas tran small_max max diff from=1n to=5n
meas tran small_min min diff from=1n to=5n
let tau_small_ns = 1e9*(t_small - 1.0075e-9)
let tau_large_ns = 1e9*(t_large - 9.0075e-9)
let settle_level = v128 - 0.5*(v255 - v0)/255
meas tran t_settle when diff=$&settle_level cross=last from=1n to=5n
let settle_small_ns = 1e9*(t_settle - 1.0075e-9)
let glitch_mv = 1000*max(abs(small_max - v128), abs(small_min - v128))
echo "tau_small_ns $&tau_small_ns"
echo "tau_large_ns $&tau_large_ns"
echo "glitch_127_128_mv $&glitch_mv"
echo "settle_127_128_half_lsb_ns $&settle_small_ns"
echo analysis_done
.endc
.end
