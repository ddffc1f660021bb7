* slicer and srlatch timing, kickback and power at 8 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/slicer.sp
.include cells/srlatch.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.param cm={vdd-0.2} step=2m thr=0 loadfins=8

* supplies, one per cell so each power is read alone
Vslicer vdds 0 {vdd}
Vlatch vddl 0 {vdd}
Vload vddx 0 {vdd}

* 8 GHz clock through 50 ohm, 12 ps edges, first rising edge at 56 ps
Vclk clksrc 0 pulse(0 {vdd} 50p 12p 12p 50.5p 125p)
Rclk clksrc clk 50                  $ 50 ohm: clock buffer output
Cwclk clk 0 {wire*wirescale}        $ wire estimate

* input +step for two cycles, then -step for two, changing in the middle of reset
Vipsrc ipsrc 0 pulse({cm+step/2} {cm-step/2} 270p 10p 10p 240p 500p)
Vinsrc insrc 0 pulse({cm-step/2} {cm+step/2} 270p 10p 10p 240p 500p)
Rip ipsrc vip {322*rscale}          $ 322 ohm: CTLE output
Rin insrc vin {322*rscale}          $ 322 ohm: CTLE output
Cwip vip 0 {wire*wirescale}         $ wire estimate
Cwin vin 0 {wire*wirescale}         $ wire estimate

* eight other slicer inputs on each side
Nlp1 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp2 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp3 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp4 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp5 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp6 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp7 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nlp8 0 vip 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln1 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln2 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln3 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln4 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln5 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln6 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln7 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate
Nln8 0 vin 0 0 nmos_slvt l=20n nfin=loadfins    $ one other slicer's input gate

* threshold from a DAC-like source, 0.3 ns pole
Vtpsrc tpsrc 0 {cm+thr/2}
Vtnsrc tnsrc 0 {cm-thr/2}
Rtp tpsrc vthp {1k*rscale}          $ 1k: DAC load resistor
Rtn tnsrc vthn {1k*rscale}          $ 1k: DAC load resistor
Ctp vthp 0 {300f*cscale}            $ 300 fF: 0.3 ns DAC pole
Ctn vthn 0 {300f*cscale}            $ 300 fF: 0.3 ns DAC pole

Xslicer vip vin vthp vthn clk outp outn vdds 0 slicer
Cwoutp outp 0 {wire*wirescale}      $ wire estimate
Cwoutn outn 0 {wire*wirescale}      $ wire estimate
Xlatch outn outp q qb vddl 0 srlatch
Cwq q 0 {wire*wirescale}            $ wire estimate
Cwqb qb 0 {wire*wirescale}          $ wire estimate

* gray decoder load on q: an inverter of 3 fins and an xor input
Nqinvp qd q vddx vddx pmos_lvt l=20n nfin=3     $ decoder inverter
Nqinvn qd q 0 0 nmos_lvt l=20n nfin=3           $ decoder inverter
Nqxorp vddx q vddx vddx pmos_lvt l=20n nfin=4   $ decoder xor input
Nqxorn 0 q 0 0 nmos_lvt l=20n nfin=3            $ decoder xor input
Cwqd qd 0 {wire*wirescale}          $ wire estimate

.tran 1p 1.05n 0 1p
.csparam tran_stop=1.05n

.control
run
* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt tran_stop - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end
let vsup = v(vdds)[0]
let half = 0.5*vsup
let kickp = v(vip) - v(ipsrc)
let kickn = v(vin) - v(insrc)
* cycle 4 decides 1 after a 0, cycle 5 holds it, cycle 6 decides 0, cycle 7 holds it
meas tran tclk4 when v(clk)=$&half rise=5
meas tran tclk5 when v(clk)=$&half rise=6
meas tran tclk6 when v(clk)=$&half rise=7
meas tran tclk7 when v(clk)=$&half rise=8
meas tran toutn4 when v(outn)=$&half fall=3
meas tran toutn5 when v(outn)=$&half fall=4
meas tran toutp6 when v(outp)=$&half fall=3
meas tran toutp7 when v(outp)=$&half fall=4
meas tran tq4 when v(q)=$&half rise=1 td=$&tclk4
meas tran tq6 when v(q)=$&half fall=1 td=$&tclk6
let res4 = toutn4 - tclk4
let res5 = toutn5 - tclk5
let res6 = toutp6 - tclk6
let res7 = toutp7 - tclk7
let ckq4 = tq4 - tclk4
let ckq6 = tq6 - tclk6
print res4 res5 res6 res7 ckq4 ckq6
meas tran dipoutp min v(outp) from=$&tclk4 to=$&tclk6
meas tran dipoutn min v(outn) from=$&tclk6 to=$&tclk7
meas tran qlow5 min v(q) from=$&tclk5 to=$&tclk6
meas tran qhigh7 max v(q) from=$&tclk7 to=1.05n
let tk4 = tclk4 + 62.5p
let tk6 = tclk6 + 62.5p
meas tran kickp4 find kickp at=$&tk4
meas tran kickn4 find kickn at=$&tk4
meas tran kickp6 find kickp at=$&tk6
meas tran kickn6 find kickn at=$&tk6
meas tran kickpeak max kickp from=$&tclk4 to=1.05n
meas tran kickvalley min kickp from=$&tclk4 to=1.05n
let kickdiff = kickp - kickn
let tw1 = tk4 - 10p
let tw2 = tk4 + 15p
meas tran kickdiffmax max kickdiff from=$&tw1 to=$&tw2
meas tran kickdiffmin min kickdiff from=$&tw1 to=$&tw2
let kickd4 = kickp4 - kickn4
let kickd6 = kickp6 - kickn6
print kickd4 kickd6
let tstart = tclk4 - 6p
let tstop = tstart + 500p
meas tran islicer avg i(Vslicer) from=$&tstart to=$&tstop
meas tran ilatch avg i(Vlatch) from=$&tstart to=$&tstop
let pslicer = -islicer*vsup
let platch = -ilatch*vsup
* charge drawn through the clock pin on one rising edge, wire included
let te1 = tclk4 - 20p
let te2 = tclk4 + 30p
meas tran qclk integ i(Vclk) from=$&te1 to=$&te2
let cclk = -qclk/vsup
let pclk = -qclk*vsup*8g
print pslicer platch cclk pclk
echo analysis_done
.endc
.end
