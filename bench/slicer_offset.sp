* slicer input-referred offset over 20 fixed-seed mismatch draws
.include cells/slicer.sp
.include cells/srlatch.sp

* default corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.param cm=0.565 thcm=0.517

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

* known answers first, then the draws
* With nominal devices the trip point must follow vthp - vthn with a gain near one, so
* a 20 mV threshold must move it up by 20 mV. Shifting every vip instance by +12 mV must
* move it by 12 mV, which also shows that alter reached the instances. The move is down,
* the same sign as the single-instance case of the slicer threshold bench. Each draw then
* gives every slicer transistor instance its own 12 mV sigma shift from a fixed seed.
let draws = 20
let offset = vector(draws + 2)
let draw = -2
setseed 1
while draw < draws
  let vp = thcm
  let vn = thcm
  if draw = -2
    let vp = thcm + 0.01
    let vn = thcm - 0.01
  end
  if draw = -1
    foreach device nvip1 nvip2 nvip3 nvip4
      alter n.xslicer.$device delvtrand = 12m
    end
  end
  if draw > -1
    foreach device ntail nvip1 nvip2 nvip3 nvip4 nvin1 nvin2 nvin3 nvin4 nvthp1 nvthp2 nvthp3 nvthp4 nvthp5 nvthn1 nvthn2 nvthn3 nvthn4 nvthn5 nnoutn1 nnoutn2 nnoutn3 nnoutn4 nnoutn5 nnoutn6 nnoutn7 nnoutn8 nnoutp1 nnoutp2 nnoutp3 nnoutp4 nnoutp5 nnoutp6 nnoutp7 nnoutp8 npoutn1 npoutn2 npoutn3 npoutn4 npoutp1 npoutp2 npoutp3 npoutp4 nrstoutn nrstoutp nrstxn nrstxp 
      let shift = 12m*sgauss(0)
      alter n.xslicer.$device delvtrand = $&shift
    end
  end
  alter vthp dc = $&vp
  alter vthn dc = $&vn

  * input difference at which the decision flips, by bisection over +-150 mV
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
  let offset[draw + 2] = (lo + hi)/2
  let draw = draw + 1
end

let check_gain = offset[0]/0.02
let check_shift = -offset[1]/0.012
print check_gain check_shift
if abs(check_gain - 1) > 0.25 or abs(check_shift - 1) > 0.25
  echo "known-answer check failed"
  quit 1
end

let drawn = vector(draws)
let index = 0
while index < draws
  let drawn[index] = offset[index + 2]
  let index = index + 1
end
let slicer_offset_mean_mv = 1000*mean(drawn)
let slicer_offset_sigma_mv = 1000*sqrt(mean(drawn*drawn))
print drawn
print slicer_offset_mean_mv slicer_offset_sigma_mv
echo analysis_done
.endc
.end
