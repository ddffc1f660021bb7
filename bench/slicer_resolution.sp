* slicer resolution band: inputs the demux captures otherwise than the slicer decides given time
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/slicer.sp
.include cells/srlatch.sp
.include cells/t2b.sp
.include cells/tspc_dff.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.param cm={vdd-0.2}

* supply
Vdd vdd 0 {vdd}

* 8 GHz clock through 50 ohm, rising at 50 ps, 175 ps and 300 ps
* Edge 1 sets the latch with the prior input, edge 2 decides the test input, and edge 3
* clocks the demux flip-flops, as ck0 clocks phase 0's first shift stage. The control
* section also holds edge 2 high until 0.6 ns, so the slicer can resolve at leisure. Both
* runs keep the same breakpoints and a 1 ps step, because near the trip a different time step
* alone turned about 60 uV of decisions the other way.
Vclk clksrc 0 pwl(0 0 44p 0 56p {vdd} 106.5p {vdd} 118.5p 0 169p 0 181p {vdd} 231.5p {vdd}
+ 243.5p 0 294p 0 306p {vdd} 356.5p {vdd} 368.5p 0)
Rclk clksrc clk 50                  $ 50 ohm: clock buffer output
Cwclk clk 0 {wire*wirescale}        $ wire estimate

* input: the prior difference until 130 ps, in reset, then the test difference
* Each side is the common mode, half the prior step and half the test difference in series.
Vcm cmsrc 0 {cm}
Vpriorp pp cmsrc pwl(0 5m 130p 5m 140p 0)
Vpriorn pn cmsrc pwl(0 -5m 130p -5m 140p 0)
Vtestp ipsrc pp 0
Vtestn insrc pn 0
Rip ipsrc vip {322*rscale}          $ 322 ohm: CTLE output
Rin insrc vin {322*rscale}          $ 322 ohm: CTLE output
Cwip vip 0 {wire*wirescale}         $ wire estimate
Cwin vin 0 {wire*wirescale}         $ wire estimate

* threshold pins at the signal's common mode, a zero threshold
Vth vth 0 {cm}

* slicer, latch, decoder and two demux flip-flops, wired as phase 0 in rx_top
* The decoder takes the decision on its lo and mid inputs with hi low, so both msb and lsb
* carry it, lsb through the slower xor.
Xslicer vip vin vth vth clk outp outn vdd 0 slicer
Xlatch outn outp t tb vdd 0 srlatch
Xdecode t t 0 msb lsb vdd 0 t2b
Xmsb msb clk msbq vdd 0 tspc_dff
Xlsb lsb clk lsbq vdd 0 tspc_dff
Cwoutp outp 0 {wire*wirescale}      $ wire estimate
Cwoutn outn 0 {wire*wirescale}      $ wire estimate
Cwt t 0 {wire*wirescale}            $ wire estimate
Cwtb tb 0 {wire*wirescale}          $ wire estimate
Cwmsb msb 0 {wire*wirescale}        $ wire estimate
Cwlsb lsb 0 {wire*wirescale}        $ wire estimate
Cmsbq msbq 0 0.5f                   $ next shift stage
Clsbq lsbq 0 0.5f                   $ next shift stage

.control
set num_threads=1
op
let vdd_v = v(vdd)
set vddval = "$&vdd_v"
setplot const
let half = $vddval / 2
let span = 3e-3
let steps = 14
let hi_decides = 1

* For each prior (+10 mV, a 1, then -10 mV, a 0) the test input is bisected twice over
* +-3 mV: once with edge 2 held high, for the input at which the slicer decides the other
* way given time (trip), and once at 8 GHz, for the input at which the demux flip-flops
* capture the other way (capture). The band is the distance between the two, and the
* memory is half the trip's move between the priors. ngspice's devices are silent, so the
* band is deterministic: inputs that the slicer does not resolve before the demux samples.
let trip = vector(2)
let capture = vector(2)
let prior = 0
while prior < 2
  if prior = 0
    alter @vpriorp[pwl] = [ 0 5m 130p 5m 140p 0 ]
    alter @vpriorn[pwl] = [ 0 -5m 130p -5m 140p 0 ]
  else
    alter @vpriorp[pwl] = [ 0 -5m 130p -5m 140p 0 ]
    alter @vpriorn[pwl] = [ 0 5m 130p 5m 140p 0 ]
  end
  let mode = 0
  while mode < 2
    if mode = 0
      alter @vclk[pwl] = [ 0 0 44p 0 56p $vddval 106.5p $vddval 118.5p 0 169p 0 181p $vddval 231.5p $vddval 243.5p $vddval 294p $vddval 306p $vddval 356.5p $vddval 368.5p $vddval 0.6n $vddval ]
    else
      alter @vclk[pwl] = [ 0 0 44p 0 56p $vddval 106.5p $vddval 118.5p 0 169p 0 181p $vddval 231.5p $vddval 243.5p 0 294p 0 306p $vddval 356.5p $vddval 368.5p 0 ]
    end
    let lo = -span
    let hi = span
    let k = 0
    while k < steps
      let mid = (lo + hi) / 2
      alter vtestp dc = mid / 2
      alter vtestn dc = -mid / 2
      if mode = 0
        tran 1p 0.6n 0 1p
        meas tran decided find v(t) at=0.59n
      else
        tran 1p 345p 0 1p
        meas tran decided find v(msbq) at=340p
        meas tran decided_lsb find v(lsbq) at=340p
      end
      set tranname = $curplot
      setplot const
      let decided = {$tranname}.decided
      let high = 0
      if decided > half
        let high = 1
      end
      if mode = 1
        let decided_lsb = {$tranname}.decided_lsb
        let other = 0
        if decided_lsb > half
          let other = 1
        end
        if high <> other
          echo msb and lsb captured different values
          quit 1
        end
      end
      destroy $tranname
      if high = hi_decides
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    if abs((lo + hi) / 2) > span - 4 * (hi - lo)
      echo the decision did not change within the window
      quit 1
    end
    if mode = 0
      let trip[prior] = (lo + hi) / 2
    else
      let capture[prior] = (lo + hi) / 2
    end
    let mode = mode + 1
  end
  let prior = prior + 1
end

let trip_after_1_uv = trip[0] * 1e6
let trip_after_0_uv = trip[1] * 1e6
let capture_after_1_uv = capture[0] * 1e6
let capture_after_0_uv = capture[1] * 1e6
let band_after_1_uv = abs(capture[0] - trip[0]) * 1e6
let band_after_0_uv = abs(capture[1] - trip[1]) * 1e6
let resolution_band_uv = band_after_1_uv + band_after_0_uv
let memory_uv = (trip[0] - trip[1]) / 2 * 1e6
let step_uv = 2 * span / 2 ^ steps * 1e6
print trip_after_1_uv trip_after_0_uv capture_after_1_uv capture_after_0_uv
print band_after_1_uv band_after_0_uv resolution_band_uv memory_uv step_uv
echo analysis_done
.endc
.end
