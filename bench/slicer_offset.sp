* slicer input-referred offset over 20 fixed-seed mismatch draws
.include cells/slicer.sp
.include cells/srlatch.sp

* default corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.param cm=0.51 thcm=0.5

Vslicer vdds 0 {vdd}
Vlatch vddl 0 {vdd}

* 8 GHz clock through 50 ohm, the second evaluation is read at 200 ps
Vclk clksrc 0 pulse(0 {vdd} 25p 15p 15p 47.5p 125p)
Rclk clksrc clk 50
Cwclk clk 0 {wire*wirescale}

* input from the CTLE's output common mode and resistance
Vip vipsrc 0 {cm}
Vin vinsrc 0 {cm}
Rip vipsrc vip {322*rscale}
Rin vinsrc vin {322*rscale}
Cwip vip 0 {wire*wirescale}
Cwin vin 0 {wire*wirescale}

* threshold at the DAC's midscale common mode
Vthp vthp 0 {thcm}
Vthn vthn 0 {thcm}

Xslicer vip vin vthp vthn clk outp outn vdds 0 slicer
Cwoutp outp 0 {wire*wirescale}
Cwoutn outn 0 {wire*wirescale}
Xlatch outn outp q qb vddl 0 srlatch
Cwq q 0 {wire*wirescale}
Cwqb qb 0 {wire*wirescale}

.control
set num_threads=1
op
set opname = $curplot
setplot const
let vcm = {$opname}.v(vip)
let thcm = {$opname}.v(vthp)
destroy $opname

* input difference at which the decision flips, by bisection over +-150 mV

* known answer first, then the draws
* With nominal devices the trip point must follow vthp - vthn with a gain near one,
* and a 20 mV threshold must move it up, not down.
let draws = 20
let offset = vector(draws + 1)
let draw = -1
setseed 1
while draw < draws
  if draw = -1
    let vp = thcm + 0.01
    let vn = thcm - 0.01
  else
    let vp = thcm
    let vn = thcm
    foreach device ntail nvip1 nvip2 nvip3 nvip4 nvin1 nvin2 nvin3 nvin4 nvthp1 nvthp2 nvthp3 nvthp4 nvthn1 nvthn2 nvthn3 nvthn4 nnoutn1 nnoutn2 nnoutn3 nnoutn4 nnoutn5 nnoutn6 nnoutn7 nnoutn8 nnoutp1 nnoutp2 nnoutp3 nnoutp4 nnoutp5 nnoutp6 nnoutp7 nnoutp8 npoutn1 npoutn2 npoutn3 npoutn4 npoutp1 npoutp2 npoutp3 npoutp4 nrstoutn nrstoutp nrstxn nrstxp 
      let shift = 12m*sgauss(0)
      alter n.xslicer.$device delvtrand = $&shift
    end
  end
  alter vthp dc = $&vp
  alter vthn dc = $&vn
  let lo = -0.15
  let hi = 0.15
  let step = 0
  while step < 12
    let mid = (lo + hi)/2
    let vp = vcm + mid/2
    let vn = vcm - mid/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 1p 205p 0 2p
    set tranname = $curplot
    let decision = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    setplot const
    let decision = {$tranname}.decision
    destroy $tranname
    if decision > 0
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let offset[draw + 1] = (lo + hi)/2
  let draw = draw + 1
end

let check_gain = offset[0]/0.02
print check_gain
if abs(check_gain - 1) > 0.25
  echo "known-answer check failed"
  quit 1
end

let drawn = vector(draws)
let index = 0
while index < draws
  let drawn[index] = offset[index + 1]
  let index = index + 1
end
let slicer_offset_mean_mv = 1000*mean(drawn)
let slicer_offset_sigma_mv = 1000*sqrt(mean(drawn*drawn))
print drawn
print slicer_offset_mean_mv slicer_offset_sigma_mv
echo analysis_done
.endc
.end
