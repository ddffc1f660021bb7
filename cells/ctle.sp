* ctle: source-degenerated NMOS stage with resistive loads and resistive tails
.subckt ctle vip vin vop von vbn vdd vss

* loads
Rloadp vdd von {342*rscale}   $ output at 0.50 V, near the DAC common mode, so the threshold gain stays near 1
Rloadn vdd vop {342*rscale}   $ matches Rloadp

* input pair
* The input common mode is 0.35 V from rx_term. Each side is split into sixteen instances
* because mismatch is drawn per instance, and the pair is the only offset source left.
Ninp1 von vip sourcep vss nmos_slvt l=20n nfin=10   $ 16 x 10 fins: 3.6 uA per fin keeps gm/Id near 16
Ninp2 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp3 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp4 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp5 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp6 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp7 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp8 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp9 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp10 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp11 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp12 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp13 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp14 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp15 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninp16 von vip sourcep vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn1 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ matches Ninp1
Ninn2 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn3 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn4 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn5 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn6 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn7 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn8 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn9 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn10 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn11 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn12 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn13 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn14 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn15 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1
Ninn16 vop vin sourcen vss nmos_slvt l=20n nfin=10   $ as Ninp1

* degeneration
* The degeneration capacitor is a PMOS in inversion to the supply on each side, not a metal
* capacitor. Its gate capacitance moves with the process as the input pair's does (15 % down
* at ss, 25 % up at ff), against the resistors' 15 % up and down, so the zero moves by
* only -2 to +6 % over the corners where a metal capacitor's moved by -28 to +32 %.
Rdegen sourcep sourcen {350*rscale}   $ sets L with Rload, 156 to 188 mV at the eye centre over the corners, RLM 0.98 at ss
Ncdegp vdd sourcep vdd vdd pmos_lvt l=20n nfin=3400   $ 220 fF a side at tt, 110 fF across, zero near 4 GHz; an array, one instance
Ncdegn vdd sourcen vdd vdd pmos_lvt l=20n nfin=3400   $ matches Ncdegp
Cwsourcep sourcep vss {wire*wirescale}   $ wire estimate
Cwsourcen sourcen vss {wire*wirescale}   $ wire estimate

* tails
* The tails are resistors rather than mirrors of vbn. Their current follows the centre tap
* and 1/rscale, which narrows the spread of L over the corners to about 1.4 where a fixed
* tail current spread it by 1.66, and resistors add no mismatch. vbn is left unconnected so
* that the port list and rx_top stay as they are.
Rtailp sourcep vss {170*rscale}   $ 0.58 mA a side at tt from the 0.1 V source node
Rtailn sourcen vss {170*rscale}   $ matches Rtailp

.ends ctle
