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
Vbit7 d7 0 pwl(0n 0 1n 0 1.015n {vdd} 5n {vdd} 5.015n 0 9n 0 9.015n {vdd})
Vbit6 d6 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Vbit5 d5 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Vbit4 d4 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Vbit3 d3 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Vbit2 d2 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Vbit1 d1 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Vbit0 d0 0 pwl(0n {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd})
Rb7 d7 b7 1k
Rb6 d6 b6 1k
Rb5 d5 b5 1k
Rb4 d4 b4 1k
Rb3 d3 b3 1k
Rb2 d2 b2 1k
Rb1 d1 b1 1k
Rb0 d0 b0 1k

Xdac b7 b6 b5 b4 b3 b2 b1 b0 vcs vthp vthn vdd vss tdac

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
tran 1p 13n 0 2p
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
.endc
.end
