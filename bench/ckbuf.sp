ckbuf testbench, both clock phases with four slicers and the demux's clock load each
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/ckbuf.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.param per=125p edge=15p start=100p

* supplies, one ammeter a buffer
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsup0 vdd vdd0 0
Vsup1 vdd vdd1 0

* bench clock phases, 400 mVpp around 0 V from 50 ohm into the pads
Vp srcp 0 PULSE(-0.2 0.2 {start} {edge} {edge} {per/2-edge} {per})
Vn srcn 0 PULSE(0.2 -0.2 {start} {edge} {edge} {per/2-edge} {per})
Rp srcp ckp 50                                 $ source impedance
Rn srcn ckn 50                                 $ source impedance
Cpadp ckp vss {150f*cscale}                    $ pad capacitance
Cpadn ckn vss {150f*cscale}                    $ pad capacitance

X0 ckp ck0 vdd0 vss ckbuf
X1 ckn ck1 vdd1 vss ckbuf

* phase 0 loads, four slicers and the demux
Nt00 vss ck0 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nt01 vss ck0 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nt02 vss ck0 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nt03 vss ck0 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nr00 vdd ck0 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Nr01 vdd ck0 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Nr02 vdd ck0 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Nr03 vdd ck0 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Ndp0 ckd0 ck0 vdd vdd pmos_lvt l=20n nfin=4    $ demux ck0b inverter
Ndn0 ckd0 ck0 vss vss nmos_lvt l=20n nfin=4    $ demux ck0b inverter
Nfp0 vdd ck0 vdd vdd pmos_lvt l=20n nfin=22    $ demux flip-flops, drawn as in the ck1 dummy
Nfn0 vss ck0 vss vss nmos_lvt l=20n nfin=22    $ demux flip-flops, drawn as in the ck1 dummy
Cwd0 ckd0 vss {wire*wirescale}                 $ inverter output wire
Cw0 ck0 vss {2f*wirescale}                     $ clock wire

* phase 1 loads, four slicers and the ck1 dummy
Nt10 vss ck1 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nt11 vss ck1 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nt12 vss ck1 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nt13 vss ck1 vss vss nmos_lvt l=20n nfin=16    $ slicer tail
Nr10 vdd ck1 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Nr11 vdd ck1 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Nr12 vdd ck1 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Nr13 vdd ck1 vdd vdd pmos_lvt l=20n nfin=16    $ slicer reset devices
Ndp1 ckd1 ck1 vdd vdd pmos_lvt l=20n nfin=4    $ dummy inverter
Ndn1 ckd1 ck1 vss vss nmos_lvt l=20n nfin=4    $ dummy inverter
Nfp1 vdd ck1 vdd vdd pmos_lvt l=20n nfin=22    $ dummy flip-flop load
Nfn1 vss ck1 vss vss nmos_lvt l=20n nfin=22    $ dummy flip-flop load
Cwd1 ckd1 vss {wire*wirescale}                 $ inverter output wire
Cw1 ck1 vss {2f*wirescale}                     $ clock wire

.tran 1p 3n 0 2p
.csparam tran_stop=3n

* Steady-state figures come from the cycle whose phase 0 source edge starts at 2.6 ns. Each
* window opens 10 ps ahead of its source edge, and phase 1 rises half a period later.
.meas tran rise0 TRIG v(ck0) VAL={0.2*vdd} RISE=1 TD=2.59n TARG v(ck0) VAL={0.8*vdd} RISE=1 TD=2.59n
.meas tran fall0 TRIG v(ck0) VAL={0.8*vdd} FALL=1 TD=2.59n TARG v(ck0) VAL={0.2*vdd} FALL=1 TD=2.59n
.meas tran rise1 TRIG v(ck1) VAL={0.2*vdd} RISE=1 TD=2.6525n TARG v(ck1) VAL={0.8*vdd} RISE=1 TD=2.6525n
.meas tran fall1 TRIG v(ck1) VAL={0.8*vdd} FALL=1 TD=2.6525n TARG v(ck1) VAL={0.2*vdd} FALL=1 TD=2.6525n

* duty cycle
.meas tran high0 TRIG v(ck0) VAL={vdd/2} RISE=1 TD=2.59n TARG v(ck0) VAL={vdd/2} FALL=1 TD=2.59n
.meas tran high1 TRIG v(ck1) VAL={vdd/2} RISE=1 TD=2.6525n TARG v(ck1) VAL={vdd/2} FALL=1 TD=2.6525n
.meas tran duty0 PARAM='100*high0/per'
.meas tran duty1 PARAM='100*high1/per'

* settling, the first ck0 pulse after 1 ns against the steady state
.meas tran early0 TRIG v(ck0) VAL={vdd/2} RISE=1 TD=0.965n TARG v(ck0) VAL={vdd/2} FALL=1 TD=0.965n
.meas tran duty0_1ns PARAM='100*early0/per'

* delay from the source's 0 V crossing to vdd/2 at the output
.meas tran delay0 TRIG v(srcp) VAL=0 RISE=1 TD=2.59n TARG v(ck0) VAL={vdd/2} RISE=1 TD=2.59n
.meas tran delay0f TRIG v(srcp) VAL=0 FALL=1 TD=2.59n TARG v(ck0) VAL={vdd/2} FALL=1 TD=2.59n
.meas tran delay1 TRIG v(srcn) VAL=0 RISE=1 TD=2.6525n TARG v(ck1) VAL={vdd/2} RISE=1 TD=2.6525n
.meas tran delay_difference PARAM='delay1-delay0'

* power of each buffer over eight periods, load charging included
.meas tran isup0 AVG i(Vsup0) FROM=1.6n TO=2.6n
.meas tran isup1 AVG i(Vsup1) FROM=1.6n TO=2.6n
.meas tran power0 PARAM='isup0*vdd'
.meas tran power1 PARAM='isup1*vdd'

.control
set num_threads=1
run

* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt tran_stop - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end
echo analysis_done

* Batch ngspice runs the analysis a second time after a control block in a deck with
* .meas cards, and the second pass fails the PARAM measurements, so stop here.
quit 0
.endc

.end
