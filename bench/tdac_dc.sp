* tdac code sweep: transfer, steps, common mode and power
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.include cells/tdac.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* vbn from the bias bank: 4 x 2 fins carrying 25 uA
Ibias 0 vbn 25u
Nbank1 vbn vbn vss vss nmos_lvt l=20n nfin=2
Nbank2 vbn vbn vss vss nmos_lvt l=20n nfin=2
Nbank3 vbn vbn vss vss nmos_lvt l=20n nfin=2
Nbank4 vbn vbn vss vss nmos_lvt l=20n nfin=2

* bits through 1k
Vbit7 d7 0 0
Vbit6 d6 0 0
Vbit5 d5 0 0
Vbit4 d4 0 0
Vbit3 d3 0 0
Vbit2 d2 0 0
Vbit1 d1 0 0
Vbit0 d0 0 0
Rb7 d7 b7 1k
Rb6 d6 b6 1k
Rb5 d5 b5 1k
Rb4 d4 b4 1k
Rb3 d3 b3 1k
Rb2 d2 b2 1k
Rb1 d1 b1 1k
Rb0 d0 b0 1k

Xdac b7 b6 b5 b4 b3 b2 b1 b0 vbn vthp vthn vdd vss tdac

* slicer threshold pair, 4 x 4 fins a side
* Sources sit at 0.25 V and drains 50 mV above. With no drain-source voltage the
* idle devices leave a singular matrix, and an op can then pin vthp or vthn off
* its value.
Vdrain sd 0 0.3
Vsource ss 0 0.25
Nloadp1 sd vthp ss vss nmos_lvt l=20n nfin=4
Nloadp2 sd vthp ss vss nmos_lvt l=20n nfin=4
Nloadp3 sd vthp ss vss nmos_lvt l=20n nfin=4
Nloadp4 sd vthp ss vss nmos_lvt l=20n nfin=4
Nloadn1 sd vthn ss vss nmos_lvt l=20n nfin=4
Nloadn2 sd vthn ss vss nmos_lvt l=20n nfin=4
Nloadn3 sd vthn ss vss nmos_lvt l=20n nfin=4
Nloadn4 sd vthn ss vss nmos_lvt l=20n nfin=4

Cwp vthp vss {wire*wirescale}
Cwn vthn vss {wire*wirescale}
Cwb vbn vss {wire*wirescale}
Cw7 b7 vss {wire*wirescale}
Cw6 b6 vss {wire*wirescale}
Cw5 b5 vss {wire*wirescale}
Cw4 b4 vss {wire*wirescale}
Cw3 b3 vss {wire*wirescale}
Cw2 b2 vss {wire*wirescale}
Cw1 b1 vss {wire*wirescale}
Cw0 b0 vss {wire*wirescale}

.control
op
let supply_v = v(vdd)
set opname = $curplot
setplot const
let supply_v = {$opname}.supply_v
destroy $opname
let diff = vector(256)
let cm = vector(256)
let supply = vector(256)
let code = 0
while code < 256
  * An op that starts from the last code's solution now and then settles a few
  * LSB off, so every code starts afresh. reset also drops the bit settings.
  reset
  let rest = code
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    let level = 0
    if rest ge weight
      let level = supply_v
      let rest = rest - weight
    end
    alter Vbit$bit dc = $&level
    let weight = weight/2
  end
  op
  set opname = $curplot
  setplot const
  let diff[code] = {$opname}.v(vthp) - {$opname}.v(vthn)
  let cm[code] = ({$opname}.v(vthp) + {$opname}.v(vthn))/2
  let supply[code] = -{$opname}.i(vdd)
  destroy $opname
  let code = code + 1
end

let step = diff[1,255] - diff[0,254]
let reversals = mean(step lt 0)*length(step)
let lsb_mv = 1000*(diff[255] - diff[0])/255
let step_max_mv = 1000*vecmax(step)
let step_min_mv = 1000*vecmin(step)
let cm_min = vecmin(cm)
let cm_max = vecmax(cm)
let power_uw = 1e6*supply_v*mean(supply)
echo "code diff_mv"
foreach k 0 1 64 127 128 129 192 254 255
  let value = 1000*diff[$k]
  echo "$k $&value"
end
echo "reversals $&reversals"
echo "lsb_mv $&lsb_mv"
echo "step_max_mv $&step_max_mv"
echo "step_min_mv $&step_min_mv"
echo "cm_min_v $&cm_min"
echo "cm_max_v $&cm_max"
echo "power_uw $&power_uw"
let supply_spread_pct = 100*(vecmax(supply) - vecmin(supply))/mean(supply)
echo "supply_spread_pct $&supply_spread_pct"
.endc
.end
