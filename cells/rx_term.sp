* rx_term: on-die termination, input shelf and calibration isolation
.subckt rx_term inp inn vip vin cal_short vdd vss

* termination to the centre tap
Rtermp inp vcm {50*rscale}   $ 50 ohm per side, matches the channel
Rtermn inn vcm {50*rscale}   $ 50 ohm per side, matches the channel

* centre tap at half of vdd
* The CTLE tails are resistors, so this tap also sets the CTLE current. A tap that follows
* vdd gives the ff corners more current and the ss corners less, which narrows the spread
* of L that the rscale of the CTLE loads and the termination would cause.
Rtop vdd vcm {3.5k*rscale}     $ 0.35 V at tt for 0.07 mW
Rbottom vcm vss {3.5k*rscale}  $ equal to Rtop
Cvcm vcm vss {2p*cscale}       $ decouples the 1.75k tap above 50 MHz
Cwvcm vcm vss {wire*wirescale}   $ wire estimate

* input shelf
* The tap passes a third of the low-frequency swing so that the CTLE pair stays linear on
* long outer-level runs. The shelf capacitor restores the gain above about 3 GHz. Half of it
* is a metal capacitor and half the gate-to-contact capacitance of an off rvt device, whose
* value hardly moves over the corners (6 % down at ss, 6 % up at ff). A metal capacitor
* alone gave ss 1.36 times the outer level of ff_hot, because the tap's load is the CTLE's
* gate capacitance, which falls at ss as the metal rises.
Rshelfp inp tapp {2.4k*rscale}  $ third tap with Rtapp, 3.6k barely loads the 50 ohm
Cshelfp inp tapp {11f*cscale}   $ with Nshelfp 22 fF, zero near 3 GHz, 6.3 dB of peaking at ss with the degeneration
Nshelfp tapp inp tapp vss nmos_rvt l=20n nfin=490   $ 11 fF at tt, off at the 0.35 V common mode over the whole swing
Rtapp tapp vcm {1.2k*rscale}    $ third tap with Rshelfp
Rshelfn inn tapn {2.4k*rscale}  $ as Rshelfp
Cshelfn inn tapn {11f*cscale}   $ as Cshelfp
Nshelfn tapn inn tapn vss nmos_rvt l=20n nfin=490   $ as Nshelfp
Rtapn tapn vcm {1.2k*rscale}    $ as Rtapp
Cwtapp tapp vss {wire*wirescale}   $ wire estimate
Cwtapn tapn vss {wire*wirescale}   $ wire estimate

* calibration control
Ninvp calb cal_short vdd vdd pmos_lvt l=20n nfin=2   $ drives four small switch gates only
Ninvn calb cal_short vss vss nmos_lvt l=20n nfin=2   $ drives four small switch gates only
Cwcalb calb vss {wire*wirescale}   $ wire estimate

* isolation, open while cal_short is high
* The gates are driven through a transmission gate because at a 0.35 V common mode
* neither device alone conducts over the whole swing.
Nserpp tapp cal_short vip vdd pmos_lvt l=20n nfin=12   $ 12 fins keep the loss at 8 GHz under 1 dB at ss
Nserpn tapp calb vip vss nmos_lvt l=20n nfin=8         $ carries the bottom, where the PMOS runs out of drive
Nsernp tapn cal_short vin vdd pmos_lvt l=20n nfin=12   $ 12 fins keep the loss at 8 GHz under 1 dB at ss
Nsernn tapn calb vin vss nmos_lvt l=20n nfin=8         $ carries the bottom, where the PMOS runs out of drive

* gates to the common mode during calibration
Nshortp vip calb vcm vdd pmos_lvt l=20n nfin=8   $ a few kohm to the decoupled tap is ample, the off switch couples almost nothing
Nshortn vin calb vcm vdd pmos_lvt l=20n nfin=8   $ a few kohm to the decoupled tap is ample, the off switch couples almost nothing

.ends rx_term
