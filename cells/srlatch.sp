* srlatch: set-reset latch holding each slicer decision for a cycle
.subckt srlatch s r q qb vdd vss

* input inverters
* Their outputs are both low during reset whatever the held state, so s and r see the same load
* at every decision. A high-threshold pmos keeps the losing slicer output's dip from firing them.
Nsetp set s vdd vdd pmos_rvt l=20n nfin=1          $ 1 fin rvt: trips below the losing output's dip
Nsetn set s vss vss nmos_lvt l=20n nfin=1          $ 1 fin: drives one 2-fin gate
Nresetp reset r vdd vdd pmos_rvt l=20n nfin=1      $ 1 fin rvt: as Nsetp
Nresetn reset r vss vss nmos_lvt l=20n nfin=1      $ 1 fin: as Nsetn

* output drivers
Nqup q s vdd vdd pmos_lvt l=20n nfin=2             $ 2 fins: q rises one stage after s, into the decoder load
Nqdown q reset vss vss nmos_lvt l=20n nfin=2       $ 2 fins: overpowers the 1-fin keeper
Nqbup qb r vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: mirrors Nqup
Nqbdown qb set vss vss nmos_lvt l=20n nfin=2       $ 2 fins: mirrors Nqdown

* keeper
Nkeepqp q qb vdd vdd pmos_lvt l=20n nfin=1         $ 1 fin: weak, holds q while both inputs are high
Nkeepqn q qb vss vss nmos_lvt l=20n nfin=1         $ 1 fin: as above
Nkeepqbp qb q vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: as above
Nkeepqbn qb q vss vss nmos_lvt l=20n nfin=1        $ 1 fin: as above

* wire
Cw1 set vss {wire*wirescale}                       $ wire estimate
Cw2 reset vss {wire*wirescale}                     $ wire estimate
.ends srlatch
