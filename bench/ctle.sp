* ctle bench: rx_term, bias and ctle loaded by eight slicers as in the lane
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
Vslicer vddslicer 0 {vdd}

* reference current, ideal source with 100k in parallel
Iref 0 iref 50u
Rref iref 0 100k   $ output resistance of the reference

* logic drivers: calibration control and the boost setting
* The product setting is boost 1 (boost1 low, boost0 high), the reset value of CTLE_BOOST.
Vcal caldrive 0 0
Rcal caldrive cal_short 1k
Vboost1 boostdrive1 0 0
Rboost1 boostdrive1 boost1 1k
Vboost0 boostdrive0 0 {vdd}
Rboost0 boostdrive0 boost0 1k

* transmitter: 50 ohm per side through AC caps, 15 ps edges
* Each side carries half of the AC drive. For the large-signal run the PWL starts at
* midscale and holds each of the four levels for 3 ns, which the low-frequency shelf
* (about 0.5 ns) needs to settle.
Vtxp txp 0 pwl(0 0 200p 0 215p -0.4 3000p -0.4 3015p -0.1333 6000p -0.1333 6015p 0.1333 9000p 0.1333 9015p 0.4 12000p 0.4) ac 0.5
Vtxn txn 0 pwl(0 0 200p 0 215p 0.4 3000p 0.4 3015p 0.1333 6000p 0.1333 6015p -0.1333 9000p -0.1333 9015p -0.4 12000p -0.4) ac 0.5 180
Rtxp txp txcp 50   $ transmitter, 50 ohm per side
Rtxn txn txcn 50   $ transmitter, 50 ohm per side
Cacp txcp inp 100n   $ 10 us with the source, no droop over the run
Cacn txcn inn 100n   $ 10 us with the source, no droop over the run

* pads and ESD
Cpadp inp 0 {150f*cscale}   $ pad and ESD
Cpadn inn 0 {150f*cscale}   $ pad and ESD

* front end
Xterm inp inn vip vin vcm cal_short vddterm 0 rx_term
Xbias iref vbn_ctle vbn_dac vddbias 0 bias
Xctle vip vin vop von vcm boost1 boost0 vbn_ctle vddctle 0 ctle
* start the bias core near its working point, as in the clocked decks
.nodeset v(xbias.a)=0.2 v(xbias.p)=0.32
Cwvip vip 0 {wire*wirescale}   $ wire estimate
Cwvin vin 0 {wire*wirescale}   $ wire estimate
Cwvcm vcm 0 {wire*wirescale}   $ wire estimate
Cwvbn vbn_ctle 0 {wire*wirescale}   $ wire estimate
Cwvbndac vbn_dac 0 {wire*wirescale}   $ wire estimate
Cwvop vop 0 {wire*wirescale}   $ wire estimate
Cwvon von 0 {wire*wirescale}   $ wire estimate

* eight slicers on the outputs, as the lane loads them at any instant
* At every instant of the lane one phase evaluates and the other resets, so phase 0's four
* slicers are held with the clock high, where their input pairs conduct as they do while
* evaluating, and phase 1's four are held in reset. Their thresholds sit 0.3 V apart, half
* of each sign. Note that the operating point leaves the evaluating latches near balance
* rather than decided, which changes their input pairs' gate load little.
Vclkhigh clkhigh 0 {vdd}
Vclklow clklow 0 0
Vthh vthh 0 {vdd*0.5/0.7+0.15}
Vthl vthl 0 {vdd*0.5/0.7-0.15}
Xslicer0 vop von vthh vthl clkhigh outp0 outn0 vddslicer 0 slicer
Xslicer1 vop von vthh vthl clkhigh outp1 outn1 vddslicer 0 slicer
Xslicer2 vop von vthl vthh clkhigh outp2 outn2 vddslicer 0 slicer
Xslicer3 vop von vthl vthh clkhigh outp3 outn3 vddslicer 0 slicer
Xslicer4 vop von vthh vthl clklow outp4 outn4 vddslicer 0 slicer
Xslicer5 vop von vthh vthl clklow outp5 outn5 vddslicer 0 slicer
Xslicer6 vop von vthl vthh clklow outp6 outn6 vddslicer 0 slicer
Xslicer7 vop von vthl vthh clklow outp7 outn7 vddslicer 0 slicer

.control
set num_threads=1

* operating point
op
let vdd_v = v(vddctle)
let vocm = (v(vop) + v(von))/2
let vicm = (v(vip) + v(vin))/2
let vcm_v = v(vcm)
let vbn_ctle_v = v(vbn_ctle)
let vbn_dac_v = v(vbn_dac)
let ctle_source_v = v(xctle.sourcep)
let evaluating_tail_v = v(xslicer0.tail)
let resetting_tail_v = v(xslicer4.tail)
set vddval = "$&vdd_v"
let term_power_uw = -1e6*vdd_v*i(vterm)
let bias_power_uw = -1e6*vdd_v*i(vbias)
let ctle_power_uw = -1e6*vdd_v*i(vctle)
print vocm vicm vcm_v ctle_source_v evaluating_tail_v resetting_tail_v
print term_power_uw bias_power_uw ctle_power_uw
print vbn_ctle_v vbn_dac_v

* response at every boost setting
setplot const
let setting = 0
let peaking = vector(4)
let front_end_peaking = vector(4)
while setting < 4
  if setting = 0 or setting = 1
    alter vboost1 dc = 0
  else
    alter vboost1 dc = $vddval
  end
  if setting = 0 or setting = 2
    alter vboost0 dc = 0
  else
    alter vboost0 dc = $vddval
  end
  ac dec 50 1e6 40e9
  set acname = $curplot
  let stage = db((v(vop) - v(von))/(v(vip) - v(vin)))
  let pad = db((v(vop) - v(von))/(v(inp) - v(inn)))
  meas ac stage_low find stage at=1e6
  meas ac stage_8g find stage at=8e9
  meas ac pad_low find pad at=1e6
  meas ac pad_8g find pad at=8e9
  setplot const
  let peaking[setting] = {$acname}.stage_8g - {$acname}.stage_low
  let front_end_peaking[setting] = {$acname}.pad_8g - {$acname}.pad_low
  destroy $acname
  let setting = setting + 1
end
let peaking_db_boost0 = peaking[0]
let peaking_db_boost1 = peaking[1]
let peaking_db_boost2 = peaking[2]
let peaking_db_boost3 = peaking[3]
let front_end_peaking_db_boost0 = front_end_peaking[0]
let front_end_peaking_db_boost1 = front_end_peaking[1]
let front_end_peaking_db_boost2 = front_end_peaking[2]
let front_end_peaking_db_boost3 = front_end_peaking[3]
print peaking_db_boost0 peaking_db_boost1 peaking_db_boost2 peaking_db_boost3
print front_end_peaking_db_boost0 front_end_peaking_db_boost1 front_end_peaking_db_boost2 front_end_peaking_db_boost3

* the product setting
alter vboost1 dc = 0
alter vboost0 dc = $vddval
ac dec 50 1e6 40e9
let stage = db((v(vop) - v(von))/(v(vip) - v(vin)))
let pad = db((v(vop) - v(von))/(v(inp) - v(inn)))
meas ac stage_low find stage at=1e6
meas ac stage_8g find stage at=8e9
meas ac pad_low find pad at=1e6
meas ac pad_8g find pad at=8e9
let dc_gain_db = stage_low
let front_end_dc_gain_db = pad_low
let peaking_db = stage_8g - stage_low
let front_end_peaking_db = pad_8g - pad_low
let best = 0
let index = 0
while index < length(stage)
  if stage[index] > stage[best]
    let best = index
  end
  let index = index + 1
end
let f_peak_ghz = real(frequency[best])/1e9
let switch = db((v(vip) - v(vin))/(v(xterm.tapp) - v(xterm.tapn)))
meas ac switch_8g find switch at=8e9
let switch_loss_8g_db = -switch_8g
print dc_gain_db peaking_db front_end_dc_gain_db front_end_peaking_db f_peak_ghz switch_loss_8g_db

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

* level compression with the pattern's low-frequency swing
* Every slicer in reset here: the held-high latches of phase 0 would regenerate at the
* first edge, and the gate load does not matter at these frequencies.
alter vclkhigh dc = 0
tran 10p 12n 0 20p
* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt 12n - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end
let vd = v(vop) - v(von)
meas tran level0 avg vd from=2800p to=3000p
meas tran level1 avg vd from=5800p to=6000p
meas tran level2 avg vd from=8800p to=9000p
meas tran level3 avg vd from=11800p to=12000p
let step01 = level1 - level0
let step12 = level2 - level1
let step23 = level3 - level2
let rlm = 3*min(min(step01, step12), step23)/(level3 - level0)
print rlm
echo analysis_done
.endc
.end
