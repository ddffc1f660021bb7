* bias: reference mirror for the CTLE tails and the threshold DAC reference
.subckt bias iref vbn_ctle vbn_dac vdd vss

* reference diode
Nref1 iref iref vss vss nmos_lvt l=20n nfin=6   $ 13 fins at the CTLE tail density
Nref2 iref iref vss vss nmos_lvt l=20n nfin=7   $ 13 fins at the CTLE tail density

* CTLE tail gate, filtered
Rctle iref vbn_ctle {20k*rscale}   $ with Cctle, a 7 MHz corner keeps tail kick off the reference
Cctle vbn_ctle vss {1p*cscale}     $ with Rctle, a 7 MHz corner keeps tail kick off the reference

* DAC reference branch
Nmirror pdiode iref vss vss nmos_lvt l=20n nfin=7   $ 7/13 of the reference gives 25 uA
Npdiode pdiode pdiode vdd vdd pmos_lvt l=20n nfin=4   $ 6 uA per fin, same Vds as Npmirror
Npmirror vbn_dac pdiode vdd vdd pmos_lvt l=20n nfin=4   $ 1:1 copy into the DAC bank
Cwpdiode pdiode vss {wire*wirescale}   $ wire estimate

* DAC bank, the shared reference's tail and sink mirror from it
Ndac1 vbn_dac vbn_dac vss vss nmos_lvt l=20n nfin=2   $ fixed bank geometry the reference copies
Ndac2 vbn_dac vbn_dac vss vss nmos_lvt l=20n nfin=2   $ fixed bank geometry the reference copies
Ndac3 vbn_dac vbn_dac vss vss nmos_lvt l=20n nfin=2   $ fixed bank geometry the reference copies
Ndac4 vbn_dac vbn_dac vss vss nmos_lvt l=20n nfin=2   $ fixed bank geometry the reference copies

.ends bias
