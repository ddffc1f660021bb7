* collevel-rx slicer resolution band: inputs the demux captures otherwise than the slicer decides given time
*
* The model and lane benches run this deck in their sensitivity folder with corner.sp and
* read band.txt. It fails unless every transient reached its stop time.

.include "corner.sp"
.param cm={vdd-0.2}

* The shunts give the flip-flops' and the slicer's floating nodes a DC path. Without them
* the operating point before each transient took up to 2,000 iterations, two thirds of the
* run's CPU time, and landed on slightly different solutions from run to run.
.options rshunt=1e9

* supply
Vdd vdd 0 {vdd}

* 8 GHz clock through 50 ohm, rising at 50 ps, 175 ps and 300 ps
* Edge 1 sets the latch with the prior input, edge 2 decides the test input, and edge 3
* clocks the demux flip-flops, as ck0 clocks phase 0's first shift stage. The held runs
* keep edge 2 high to the stop time, so the slicer can resolve at leisure. Both kinds of
* run keep the same breakpoints and a 1 ps step, because near the trip a different time
* step alone turned about 60 uV of decisions the other way.
Vclk clksrc 0 pwl(0 0 44p 0 56p {vdd} 106.5p {vdd} 118.5p 0 169p 0 181p {vdd} 231.5p {vdd}
+ 243.5p 0 294p 0 306p {vdd} 356.5p {vdd} 368.5p 0)
Rclk clksrc clk 50                  $ 50 ohm: clock buffer output
Cwclk clk 0 {wire*wirescale}        $ wire estimate

* input: a prior of +10 mV (a 1) until 130 ps, in reset, then the test difference
* Each side is the common mode, half the prior and half the test difference in series.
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
let stop = 345e-12

* The test input is bisected over +-3 mV with edge 2 held high, for the input at which the
* slicer decides the other way given time (trip). The demux then captures at 8 GHz at both
* ends of the trip's last bracket. When both captures match the held decisions there, the
* band lies within one step. Otherwise a second bisection finds the input at which the
* demux captures the other way (capture), and the band is its distance from the trip.
* ngspice's devices are silent, so the band is deterministic: inputs that the slicer does
* not resolve before the demux samples.
let lo = -span
let hi = span
let trip = 0
let capture = 0
let bracket = vector(2)
let captured = vector(2)
let bisected = 0
let stage = 0
let k = 0
let runs = 0
let complete = 0
alter @vclk[pwl] = [ 0 0 44p 0 56p $vddval 106.5p $vddval 118.5p 0 169p 0 181p $vddval 231.5p $vddval 243.5p $vddval 294p $vddval 306p $vddval 356.5p $vddval 368.5p $vddval ]

while stage < 3
  * input of this run
  if stage = 1
    let input = bracket[k]
  else
    let input = (lo + hi) / 2
  end
  alter vtestp dc = input / 2
  alter vtestn dc = -input / 2

  tran 1p $&stop 0 1p
  let n = length(time)
  let reached = time[n - 1]
  let decided = v(t)[n - 1]
  let split = abs(v(outp)[n - 1] - v(outn)[n - 1])
  let decided_msb = v(msbq)[n - 1]
  let decided_lsb = v(lsbq)[n - 1]
  set tranname = $curplot
  setplot const
  let reached = {$tranname}.reached
  let decided = {$tranname}.decided
  let split = {$tranname}.split
  let decided_msb = {$tranname}.decided_msb
  let decided_lsb = {$tranname}.decided_lsb
  destroy $tranname
  let runs = runs + 1
  if reached > stop - 0.5e-12
    let complete = complete + 1
  end

  * decision of this run
  let high = 0
  if stage = 0
    if split < 0.8 * $vddval
      echo the slicer did not resolve in a held run
      quit 1
    end
    if decided > half
      let high = 1
    end
  else
    if decided_msb > half
      let high = 1
    end
    let other = 0
    if decided_lsb > half
      let other = 1
    end
    if high <> other
      echo msb and lsb captured different values
      quit 1
    end
  end

  * next run
  if stage = 1
    let captured[k] = high
    let k = k + 1
    if k = 2
      if captured[0] = 0 & captured[1] = 1
        let capture = trip
        let stage = 3
      else
        let lo = -span
        let hi = span
        let bisected = 1
        let k = 0
        let stage = 2
      end
    end
  else
    if high = 1
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
    let k = k + 1
    if k = steps
      if abs((lo + hi) / 2) > span - 4 * (hi - lo)
        echo the decision did not change within the window
        quit 1
      end
      if stage = 0
        let trip = (lo + hi) / 2
        let bracket[0] = lo
        let bracket[1] = hi
        let k = 0
        let stage = 1
        alter @vclk[pwl] = [ 0 0 44p 0 56p $vddval 106.5p $vddval 118.5p 0 169p 0 181p $vddval 231.5p $vddval 243.5p 0 294p 0 306p $vddval 356.5p $vddval 368.5p 0 ]
      else
        let capture = (lo + hi) / 2
        let stage = 3
      end
    end
  end
end

* end of run
if complete <> runs
  echo only $&complete of $&runs transients reached their stop time
  quit 1
end
let trip_uv = trip * 1e6
let capture_uv = capture * 1e6
let band_uv = abs(capture - trip) * 1e6
let step_uv = 2 * span / 2 ^ steps * 1e6
print trip_uv capture_uv band_uv step_uv bisected runs
echo "trip_uv = $&trip_uv" > band.txt
echo "capture_uv = $&capture_uv" >> band.txt
echo "band_uv = $&band_uv" >> band.txt
echo "step_uv = $&step_uv" >> band.txt
echo "capture_bisected = $&bisected" >> band.txt
echo "transients = $&runs" >> band.txt
echo analysis_done
.endc
.end
