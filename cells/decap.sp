* decap: damped on-die supply decoupling
.subckt decap vdd vss
* Q of the package resonance is sqrt(L/C)/(R + 0.1) with L = 0.4 nH: 1.6 at tt and 1.9 at ff (C and R at 0.85)
Cdecap vdd mid {1n*cscale}    $ 1 nF: keeps the 8 GHz clock current spikes to a few mV
Rdamp mid vss {0.3*rscale}    $ 0.3 ohm: damps the 250 MHz package resonance to Q below 2
Cw1 mid vss {wire*wirescale}
.ends decap
