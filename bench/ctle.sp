* ctle bench: rx_term, bias and ctle with eight slicer loads per output
.include cells/rx_term.sp
.include cells/bias.sp
.include cells/ctle.sp

* default corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1

* supplies, one source per cell to split the power
Vterm vddterm 0 {vdd}
Vbias vddbias 0 {vdd}
Vctle vddctle 0 {vdd}
Vslicer vslicer 0 0.25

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

* slicer inputs on vop, eight slicers of four instances
Nlp1 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp2 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp3 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp4 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp5 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp6 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp7 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp8 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp9 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp10 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp11 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp12 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp13 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp14 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp15 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp16 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp17 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp18 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp19 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp20 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp21 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp22 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp23 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp24 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp25 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp26 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp27 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp28 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp29 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp30 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp31 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nlp32 vslicer vop vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Cwslicerp1 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp2 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp3 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp4 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp5 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp6 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp7 vop 0 {wire*wirescale}   $ wire estimate
Cwslicerp8 vop 0 {wire*wirescale}   $ wire estimate

* slicer inputs on von
Nln1 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln2 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln3 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln4 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln5 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln6 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln7 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln8 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln9 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln10 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln11 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln12 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln13 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln14 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln15 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln16 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln17 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln18 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln19 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln20 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln21 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln22 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln23 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln24 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln25 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln26 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln27 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln28 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln29 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln30 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln31 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Nln32 vslicer von vslicer 0 nmos_lvt l=20n nfin=4   $ slicer input instance
Cwslicern1 von 0 {wire*wirescale}   $ wire estimate
Cwslicern2 von 0 {wire*wirescale}   $ wire estimate
Cwslicern3 von 0 {wire*wirescale}   $ wire estimate
Cwslicern4 von 0 {wire*wirescale}   $ wire estimate
Cwslicern5 von 0 {wire*wirescale}   $ wire estimate
Cwslicern6 von 0 {wire*wirescale}   $ wire estimate
Cwslicern7 von 0 {wire*wirescale}   $ wire estimate
Cwslicern8 von 0 {wire*wirescale}   $ wire estimate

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
