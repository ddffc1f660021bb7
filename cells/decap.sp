* decap: damped on-die supply decoupling
.subckt decap vdd vss
* Q of the package resonance is sqrt(L/C)/(R + 0.1) with L = 0.4 nH: 1.2 at ss, 1.4 at tt, 1.8 at ff
Cdecap vdd mid {100p*cscale}   $ 100 pF: 15 mVpp at ss_cold with the demux allowance, against 20
Rdamp mid vss {1.3*rscale}     $ 1.3 ohm: Q below 2 at ff, where C and R are both 15 % low
Cw1 mid vss {wire*wirescale}
.ends decap
