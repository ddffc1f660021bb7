* ctle bench: rx_term, bias and ctle loaded by eight slicers
.include cells/rx_term.sp
.include cells/bias.sp
.include cells/ctle.sp
.include cells/slicer.sp

* default corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1

* supplies, one source per cell to split the power
Vterm vddterm 0 {vdd}
Vbias vddbias 0 {vdd}
Vctle vddctle 0 {vdd}

* reference current, ideal source with 100k in parallel
Iref 0 iref 50u
Rref iref 0 100k   $ output resistance of the reference

* calibration control, from a logic driver
Vcal caldrive 0 0
Rcal caldrive cal_short 1k   $ logic driver

* transmitter: 50 ohm per side through AC caps, 15 ps edges
* Each side carries half of the AC drive. For the large-signal run the PWL starts at
* midscale and holds each of the four levels for 500 ps.
Vtxp txp 0 pwl(0 0 200p 0 215p -0.4 700p -0.4 715p -0.1333 1200p -0.1333 1215p 0.1333 1700p 0.1333 1715p 0.4 2200p 0.4) ac 0.5
Vtxn txn 0 pwl(0 0 200p 0 215p 0.4 700p 0.4 715p 0.1333 1200p 0.1333 1215p -0.1333 1700p -0.1333 1715p -0.4 2200p -0.4) ac 0.5 180
Rtxp txp txcp 50   $ transmitter, 50 ohm per side
Rtxn txn txcn 50   $ transmitter, 50 ohm per side
Cacp txcp inp 100n   $ 10 us with the source, no droop over the run
Cacn txcn inn 100n   $ 10 us with the source, no droop over the run

* pads and ESD
Cpadp inp 0 {150f*cscale}   $ pad and ESD
Cpadn inn 0 {150f*cscale}   $ pad and ESD

* front end
Xterm inp inn vip vin cal_short vddterm 0 rx_term
Xbias iref vbn_ctle vbn_dac vddbias 0 bias
Xctle vip vin vop von vbn_ctle vddctle 0 ctle
Cwvip vip 0 {wire*wirescale}   $ wire estimate
Cwvin vin 0 {wire*wirescale}   $ wire estimate
Cwvbn vbn_ctle 0 {wire*wirescale}   $ wire estimate
Cwvbndac vbn_dac 0 {wire*wirescale}   $ wire estimate
Cwvop vop 0 {wire*wirescale}   $ wire estimate
Cwvon von 0 {wire*wirescale}   $ wire estimate

* eight slicers on the outputs, held in reset, as the load
Vclkoff clkoff 0 0
Vth vth 0 {vdd-0.2}
Xslicer0 vop von vth vth clkoff outp0 outn0 vddctle 0 slicer
Xslicer1 vop von vth vth clkoff outp1 outn1 vddctle 0 slicer
Xslicer2 vop von vth vth clkoff outp2 outn2 vddctle 0 slicer
Xslicer3 vop von vth vth clkoff outp3 outn3 vddctle 0 slicer
Xslicer4 vop von vth vth clkoff outp4 outn4 vddctle 0 slicer
Xslicer5 vop von vth vth clkoff outp5 outn5 vddctle 0 slicer
Xslicer6 vop von vth vth clkoff outp6 outn6 vddctle 0 slicer
Xslicer7 vop von vth vth clkoff outp7 outn7 vddctle 0 slicer


.control
* operating point
op
let vdd_v = v(vddctle)
let vocm = (v(vop) + v(von))/2
let vicm = (v(vip) + v(vin))/2
let vbn_ctle_v = v(vbn_ctle)
let vbn_dac_v = v(vbn_dac)
let ctle_source_v = v(xctle.sourcep)
set vddval = "$&vdd_v"
let term_power_uw = -1e6*vdd_v*i(vterm)
let bias_power_uw = -1e6*vdd_v*i(vbias)
let ctle_power_uw = -1e6*vdd_v*i(vctle)
print vocm vicm ctle_source_v
print term_power_uw bias_power_uw ctle_power_uw
print vbn_ctle_v vbn_dac_v

* response, normal operation
ac dec 50 1e6 40e9
let h = (v(vop) - v(von))/(v(inp) - v(inn))
let hdb = db(h)
meas ac gain_low find hdb at=1e6
meas ac gain_8g find hdb at=8e9
let dc_gain_db = gain_low
let peaking_db = gain_8g - gain_low
let best = 0
let index = 0
while index < length(hdb)
  if hdb[index] > hdb[best]
    let best = index
  end
  let index = index + 1
end
let f_peak_ghz = real(frequency[best])/1e9
let switch = db((v(vip) - v(vin))/(v(xterm.tapp) - v(xterm.tapn)))
meas ac switch_8g find switch at=8e9
let switch_loss_8g_db = -switch_8g
print dc_gain_db peaking_db f_peak_ghz switch_loss_8g_db

* feedthrough with cal_short high
alter vcal dc = $vddval
ac dec 10 1e6 4e9
let feed = db((v(vip) - v(vin))/(v(inp) - v(inn)))
meas ac feed_low find feed at=1e6
meas ac feed_4g find feed at=4e9
let feed_dc_db = feed_low
let feed_4g_db = feed_4g
print feed_dc_db feed_4g_db
alter vcal dc = 0

* level compression at low frequency
tran 1p 2200p 0 2p
let vd = v(vop) - v(von)
meas tran level0 avg vd from=600p to=700p
meas tran level1 avg vd from=1100p to=1200p
meas tran level2 avg vd from=1600p to=1700p
meas tran level3 avg vd from=2100p to=2200p
let step01 = level1 - level0
let step12 = level2 - level1
let step23 = level3 - level2
let rlm = 3*min(min(step01, step12), step23)/(level3 - level0)
print rlm
.endc
.end
