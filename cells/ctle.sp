* ctle: source-degenerated NMOS stage with resistive loads and resistive tails
.subckt ctle vip vin vop von vbn vdd vss

* loads
Rloadp vdd von {310*rscale}   $ L near 185 mV at tt with the 25 fF shelf
Rloadn vdd vop {310*rscale}   $ matches Rloadp

* input pair
* The input common mode is 0.43 V from rx_term. Each side is split into eight instances
* because mismatch is drawn per instance, and the pair is the only offset source left.
Ninp1 von vip sourcep vss nmos_slvt l=20n nfin=20   $ 8 x 20 fins: 3 uA per fin keeps gm/Id near 16, eight instances for offset
Ninp2 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninp3 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninp4 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninp5 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninp6 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninp7 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninp8 von vip sourcep vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn1 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ matches Ninp1
Ninn2 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn3 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn4 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn5 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn6 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn7 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1
Ninn8 vop vin sourcen vss nmos_slvt l=20n nfin=20   $ as Ninp1

* degeneration
Rdegen sourcep sourcen {270*rscale}   $ loop gain near 1, keeps RLM above 0.95 at ss
Cdegen sourcep sourcen {120f*cscale}  $ zero near 4.9 GHz, 7 dB of peaking at ss_hot
Cwsourcep sourcep vss {wire*wirescale}   $ wire estimate
Cwsourcen sourcen vss {wire*wirescale}   $ wire estimate

* tails
* The tails are resistors, not mirrors of vbn. A mirrored tail holds the current while
* Rload moves with rscale, which spread L by 1.66 over the corners, and its mismatch
* was most of the old 22 mV offset. vbn stays a port so that rx_top is unchanged.
Rtailp sourcep vss {380*rscale}   $ 0.49 mA at tt from the 0.19 V source node
Rtailn sourcen vss {380*rscale}   $ matches Rtailp

.ends ctle
