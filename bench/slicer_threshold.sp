* slicer threshold against vthp - vthn, branch gains and offset sensitivities
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells/slicer.sp
.include cells/srlatch.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
* signal pair at the CTLE's output common mode and threshold pair at the DAC's, as at tt
.param cm=0.565 thcm=0.517 loadfins=8

Vslicer vdds 0 {vdd}
Vlatch vddl 0 {vdd}

* 8 GHz clock through 50 ohm, rising at 56 and 181 ps
Vclk clksrc 0 pulse(0 {vdd} 50p 12p 12p 50.5p 125p)
Rclk clksrc clk 50                  $ 50 ohm: clock buffer output
Cwclk clk 0 {wire*wirescale}        $ wire estimate

* first cycle forces a decision of sign v(hist), the second is the one under test
Vcm cmn 0 {cm}
Vtest test 0 0
Vhist hist 0 0
Vpre pre 0 pulse(1 0 118p 5p 5p 1n 2n)
Bip ipsrc 0 v = v(cmn) + v(test)/2 + v(hist)*v(pre)*25m
Bin insrc 0 v = v(cmn) - v(test)/2 - v(hist)*v(pre)*25m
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

* threshold
Vtpsrc vthp 0 {thcm}
Vtnsrc vthn 0 {thcm}

Xslicer vip vin vthp vthn clk outp outn vdds 0 slicer
Cwoutp outp 0 {wire*wirescale}      $ wire estimate
Cwoutn outn 0 {wire*wirescale}      $ wire estimate
Xlatch outn outp q qb vddl 0 srlatch
Cwq q 0 {wire*wirescale}            $ wire estimate
Cwqb qb 0 {wire*wirescale}          $ wire estimate

.tran 1p 236p 0 1p

.control
op
let vcmop = v(vthp)
setplot const
let vcm = op1.vcmop

* cases 0-13: table points after a forced 1 and after a forced 0
* cases 14-23: vthp or vthn moved alone by +-5 mV at 0 and +-125 mV
* cases 24-31: one instance of each matched group shifted by 12 mV, at zero threshold
compose thrs values (-360m) (-360m) (-240m) (-240m) (-125m) (-125m) 0 0 125m 125m 240m 240m 360m 360m 0 0 125m 125m 125m 125m (-125m) (-125m) (-125m) (-125m) 0 0 0 0 0 0 0 0
compose hists values 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose dps values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 5m (-5m) 5m (-5m) 0 0 5m (-5m) 0 0 0 0 0 0 0 0 0 0
compose dns values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 5m (-5m) 0 0 5m (-5m) 0 0 0 0 0 0 0 0
let ncases = length(thrs)
let result = vector(ncases)
let k = 0
while k < ncases
  if k = 24
    alter @n.xslicer.nvip1[delvtrand] = 12m
  end
  if k = 25
    alter @n.xslicer.nvip1[delvtrand] = 0
    alter @n.xslicer.nvin1[delvtrand] = 12m
  end
  if k = 26
    alter @n.xslicer.nvin1[delvtrand] = 0
    alter @n.xslicer.nvthp1[delvtrand] = 12m
  end
  if k = 27
    alter @n.xslicer.nvthp1[delvtrand] = 0
    alter @n.xslicer.nvthn1[delvtrand] = 12m
  end
  if k = 28
    alter @n.xslicer.nvthn1[delvtrand] = 0
    alter @n.xslicer.nnoutn1[delvtrand] = 12m
  end
  if k = 29
    alter @n.xslicer.nnoutn1[delvtrand] = 0
    alter @n.xslicer.nnoutp1[delvtrand] = 12m
  end
  if k = 30
    alter @n.xslicer.nnoutp1[delvtrand] = 0
    alter @n.xslicer.npoutn1[delvtrand] = 12m
  end
  if k = 31
    alter @n.xslicer.npoutn1[delvtrand] = 0
    alter @n.xslicer.npoutp1[delvtrand] = 12m
  end
  let h = hists[$&k]
  let tv = thrs[$&k]
  let vp = vcm + tv/2 + dps[$&k]
  let vn = vcm - tv/2 + dns[$&k]
  alter Vtpsrc dc = $&vp
  alter Vtnsrc dc = $&vn
  alter Vhist dc = $&h

  * bisection on the second decision, read at 236 ps
  let lo = tv - 0.1
  let hi = tv + 0.1
  let j = 0
  while j < 14
    let mid = (lo + hi)/2
    alter Vtest dc = $&mid
    tran 1p 236p 0 1p
    let tran_end = time[length(time) - 1]
    if tran_end lt 236p - 1e-15
      echo transient ended at $&tran_end s before its stop time
      quit 1
    end
    let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    set decision = $&dec
    destroy
    setplot const
    if $decision > 0
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let result[$&k] = (lo + hi)/2
  let k = k + 1
end

* threshold table, mV, mean of the two histories
let i = 0
while i < 7
  let tv = thrs[2*$&i]*1000
  let after1 = result[2*$&i]*1000
  let after0 = result[2*$&i+1]*1000
  let mean = (after1 + after0)/2
  let memory = after1 - after0
  echo "threshold_mv $&tv input_mv $&mean after_1 $&after1 after_0 $&after0 memory $&memory"
  let i = i + 1
end
let gain = (result[8] + result[9] - result[4] - result[5])/0.5
echo "gain_125 $&gain"

* branch gains, relative to zero threshold
let gp0 = (result[14] - result[15])/0.01
let gpplus = (result[16] - result[17])/0.01
let gnplus = (result[19] - result[18])/0.01
let gpminus = (result[20] - result[21])/0.01
let gnminus = (result[23] - result[22])/0.01
let rpplus = gpplus/gp0
let rnplus = gnplus/gp0
let rpminus = gpminus/gp0
let rnminus = gnminus/gp0
echo "branch_gain_zero $&gp0"
echo "branch_ratio at +125: vthp $&rpplus vthn $&rnplus  at -125: vthp $&rpminus vthn $&rnminus"

* input-referred shift for 12 mV on one instance, and the sigma over the instances of each group
* (four a side for the signal pair, five for the threshold pair, eight for the nmos cross pair)
let base = result[6]
let shift = (result[24] - base)*1000
let sigma2 = 4*shift*shift
echo "shift_mv vip $&shift"
let shift = (result[25] - base)*1000
let sigma2 = sigma2 + 4*shift*shift
echo "shift_mv vin $&shift"
let shift = (result[26] - base)*1000
let sigma2 = sigma2 + 5*shift*shift
echo "shift_mv vthp $&shift"
let shift = (result[27] - base)*1000
let sigma2 = sigma2 + 5*shift*shift
echo "shift_mv vthn $&shift"
let shift = (result[28] - base)*1000
let sigma2 = sigma2 + 8*shift*shift
echo "shift_mv noutn $&shift"
let shift = (result[29] - base)*1000
let sigma2 = sigma2 + 8*shift*shift
echo "shift_mv noutp $&shift"
let shift = (result[30] - base)*1000
let sigma2 = sigma2 + 4*shift*shift
echo "shift_mv poutn $&shift"
let shift = (result[31] - base)*1000
let sigma2 = sigma2 + 4*shift*shift
echo "shift_mv poutp $&shift"
let sigma = sqrt(sigma2)
echo "offset_sigma_mv $&sigma"
echo analysis_done
.endc
.end
