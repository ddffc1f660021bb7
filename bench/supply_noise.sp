* on-die supply noise: the pulse deck's clocked load plus a demux allowance
.include cells/rx_term.sp
.include cells/bias.sp
.include cells/ctle.sp
.include cells/slicer.sp
.include cells/srlatch.sp
.include cells/ckbuf.sp
.include cells/decap.sp
.include bench/channel.sp

* default corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1

* supply through the package
Vsup vsup 0 {vdd}
Lpkg vsup vpkg 0.4n
Rpkg vpkg vdd_die 0.1

* transmitter, 800 mV open-circuit outer swing, a +3 at 500 ps and a -3 at 2000 ps
* The two pulses are 12 clock periods apart, so kickback and common mode cancel in the
* difference, exactly as in the lane's own pulse measurement.
Vtxp txp 0 pwl(0 0 500p 0 515p 0.4 562.5p 0.4 577.5p 0 2000p 0 2015p -0.4 2062.5p -0.4 2077.5p 0)
Vtxn txn 0 pwl(0 0 500p 0 515p -0.4 562.5p -0.4 577.5p 0 2000p 0 2015p 0.4 2062.5p 0.4 2077.5p 0)
Rtxp txp txop 50
Rtxn txn txon 50
Ctxpadp txop 0 150f
Ctxpadn txon 0 150f
Cacp txop chp 100n
Cacn txon chn 100n
Xchannel chp chn padp padn channel
Cpadp padp 0 {150f*cscale}
Cpadn padn 0 {150f*cscale}

* clocks, 400 mVpp through 50 ohm, 15 ps edges
Vckp ckpsrc 0 pulse(-0.2 0.2 20p 15p 15p 47.5p 125p)
Vckn cknsrc 0 pulse(-0.2 0.2 82.5p 15p 15p 47.5p 125p)
Rckp ckpsrc ckpad 50
Rckn cknsrc cknpad 50
Cckp ckpad 0 {150f*cscale}
Cckn cknpad 0 {150f*cscale}

* reference current and calibration control
Iref 0 irefpad 50u
Rref irefpad 0 100k
Vcal calsrc 0 0
Rcal calsrc cal_short 100

* boost at the product setting, 1
Vboost1 boostsrc1 0 0
Rboost1 boostsrc1 boost1 100
Vboost0 boostsrc0 0 {vdd}
Rboost0 boostsrc0 boost0 100

* front end
Xterm padp padn vip vin vcm cal_short vdd_die 0 rx_term
Xbias irefpad vbn_ctle vbn_dac vdd_die 0 bias
Xctle vip vin vop von vcm boost1 boost0 vbn_ctle vdd_die 0 ctle
* The operating point with the clock buffers at their trip points needs the bias core
* started near its working point.
.nodeset v(xbias.a)=0.2 v(xbias.p)=0.32
Cwvcm vcm 0 {wire*wirescale}
Xdecap vdd_die 0 decap
Cwvip vip 0 {wire*wirescale}
Cwvin vin 0 {wire*wirescale}
Cwvop vop 0 {wire*wirescale}
Cwvon von 0 {wire*wirescale}
Cwvbn vbn_ctle 0 {wire*wirescale}
Cwvbndac vbn_dac 0 {wire*wirescale}

* clock buffers
Xck0 ckpad ck0 vdd_die 0 ckbuf
Xck1 cknpad ck1 vdd_die 0 ckbuf
Cwck0 ck0 0 {wire*wirescale}
Cwck1 ck1 0 {wire*wirescale}

* slicers at the DAC's midscale common mode
* The threshold pair is 1 mV apart so that the operating point does not leave every
* slicer and latch balanced, which made the tt transient start with 35 fs steps.
* The +3 and -3 pulses cancel the offset it adds.
Vthp vthp 0 0.5005
Vthn vthn 0 0.4995
Xsl0 vop von vthp vthn ck0 sp0 sn0 vdd_die 0 slicer
Xsl1 vop von vthp vthn ck0 sp1 sn1 vdd_die 0 slicer
Xsl2 vop von vthp vthn ck0 sp2 sn2 vdd_die 0 slicer
Xsl3 vop von vthp vthn ck0 sp3 sn3 vdd_die 0 slicer
Xsl4 vop von vthp vthn ck1 sp4 sn4 vdd_die 0 slicer
Xsl5 vop von vthp vthn ck1 sp5 sn5 vdd_die 0 slicer
Xsl6 vop von vthp vthn ck1 sp6 sn6 vdd_die 0 slicer
Xsl7 vop von vthp vthn ck1 sp7 sn7 vdd_die 0 slicer
Xsr0 sn0 sp0 t0 tb0 vdd_die 0 srlatch
Xsr1 sn1 sp1 t1 tb1 vdd_die 0 srlatch
Xsr2 sn2 sp2 t2 tb2 vdd_die 0 srlatch
Xsr3 sn3 sp3 t3 tb3 vdd_die 0 srlatch
Xsr4 sn4 sp4 t4 tb4 vdd_die 0 srlatch
Xsr5 sn5 sp5 t5 tb5 vdd_die 0 srlatch
Xsr6 sn6 sp6 t6 tb6 vdd_die 0 srlatch
Xsr7 sn7 sp7 t7 tb7 vdd_die 0 srlatch

* demux allowance
* The demux, divider, decoders and DACs are not in this deck. We stand in for them with
* the rest of the first lane's 1.34 mW at tt (about 0.4 mW, static DAC current included)
* drawn as current spikes: 0.3 mW as 20 ps triangles on every phase-0 clock edge and
* 0.1 mW as 40 ps triangles at the 1 GHz word rate, where the divider chain switches.
Idemux8 vdd_die 0 pulse(0 5.6m 47.5p 10p 10p 0.1p 125p)
Idemux1 vdd_die 0 pulse(0 7.1m 47.5p 20p 20p 0.1p 1n)

.tran 1p 3.5n 0 2p
.csparam tran_stop=3.5n

.control
set num_threads=1
run
* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt tran_stop - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end

* supply after start-up, with the clocks running
meas tran vdd_max max v(vdd_die) from=1n to=3.5n
meas tran vdd_min min v(vdd_die) from=1n to=3.5n
meas tran supply_current avg i(vsup) from=1n to=3.5n
let supply_mvpp = 1000*(vdd_max - vdd_min)
let supply_power_uw = -1e6*v(vsup)[0]*supply_current
print supply_mvpp supply_power_uw
echo analysis_done
.endc
.end
