* ctle: source-degenerated NMOS stage with resistive loads
.subckt ctle vip vin vop von vbn vdd vss

* loads
Rloadp vdd von {390*rscale}   $ 0.49 mA drops 0.19 V for a 0.51 V output
Rloadn vdd vop {390*rscale}   $ 0.49 mA drops 0.19 V for a 0.51 V output

* input pair
* The input common mode is 0.43 V from rx_term. Raising it costs the pair its Vds at
* the outer levels, and lowering it starves the tails.
Ninp1 von vip sourcep vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninp2 von vip sourcep vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninp3 von vip sourcep vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninp4 von vip sourcep vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninn1 vop vin sourcen vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninn2 vop vin sourcen vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninn3 vop vin sourcen vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16
Ninn4 vop vin sourcen vss nmos_slvt l=20n nfin=40   $ 3 uA per fin for gm/Id near 16

* degeneration
Rdegen sourcep sourcen {270*rscale}   $ loop gain near 1 for linearity, DC gain about 1.4
Cdegen sourcep sourcen {200f*cscale}  $ zero near 2.9 GHz
Cwsourcep sourcep vss {wire*wirescale}   $ wire estimate
Cwsourcen sourcen vss {wire*wirescale}   $ wire estimate

* split tails
Ntailp1 sourcep vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailp2 sourcep vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailp3 sourcep vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailp4 sourcep vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailn1 sourcen vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailn2 sourcen vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailn3 sourcen vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low
Ntailn4 sourcen vbn vss vss nmos_lvt l=20n nfin=36   $ 11x the reference fins, 3.4 uA per fin keeps Vdsat low

.ends ctle
