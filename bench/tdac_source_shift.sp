* tdac source instance: current moved by a 12 mV threshold shift
.include cells/bias.sp
.include cells/tdac_ref.sp

* default corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1

Vdd vdd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 100k
Xbias iref vbn_ctle vbn_dac vdd 0 bias
Xref vbn_dac vcs vdd 0 tdac_ref

* two source instances on the reference's gate line, as a unit builds them
* The drains sit at 0.45 V, between the output common mode and the 0.31 V floor of ss.
Vdrain drain 0 0.45
Vnominal drain dnominal 0
Vshifted drain dshifted 0
Nnominal dnominal vcs snominal 0 nmos_lvt l=20n nfin=1
Rnominal snominal 0 {3meg*rscale}
Nshifted dshifted vcs sshifted 0 nmos_lvt l=20n nfin=1 delvtrand=12m
Rshifted sshifted 0 {3meg*rscale}

.control
set num_threads=1
op
let nominal_na = 1e9*i(vnominal)
let shifted_na = 1e9*i(vshifted)
let source_change_pct = 100*(shifted_na - nominal_na)/nominal_na
let resistor_v = v(snominal)
print nominal_na shifted_na source_change_pct resistor_v
echo analysis_done
.endc
.end
