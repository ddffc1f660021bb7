* slicer: StrongARM decision slicer with a parallel threshold pair
.subckt slicer vip vin vthp vthn clk outp outn vdd vss

* clocked tail
Ntail tail clk vss vss nmos_slvt l=20n nfin=16     $ 16 fins: holds the tail near ground so both pairs stay linear over +-125 mV

* signal pair
Nvip1 xn vip sip vss nmos_slvt l=20n nfin=2        $ 2 fins: 2 mV resolves in about 20 ps at ss, with little kick and CTLE load
Nvip2 xn vip sip vss nmos_slvt l=20n nfin=2        $ 2 fins: as above
Nvip3 xn vip sip vss nmos_slvt l=20n nfin=2        $ 2 fins: as above
Nvip4 xn vip sip vss nmos_slvt l=20n nfin=2        $ 2 fins: as above
Nvin1 xp vin sin vss nmos_slvt l=20n nfin=2        $ 2 fins: matches vip
Nvin2 xp vin sin vss nmos_slvt l=20n nfin=2        $ 2 fins: as above
Nvin3 xp vin sin vss nmos_slvt l=20n nfin=2        $ 2 fins: as above
Nvin4 xp vin sin vss nmos_slvt l=20n nfin=2        $ 2 fins: as above

* threshold pair
* It sits at the DAC's common mode, up to 61 mV below the signal pair at the cold corners, so
* it takes a fifth instance a side to match the signal pair's gm there.
Nvthp1 xp vthp stp vss nmos_slvt l=20n nfin=2      $ 2 fins: same device as the signal pair
Nvthp2 xp vthp stp vss nmos_slvt l=20n nfin=2      $ 2 fins: as above
Nvthp3 xp vthp stp vss nmos_slvt l=20n nfin=2      $ 2 fins: as above
Nvthp4 xp vthp stp vss nmos_slvt l=20n nfin=2      $ 2 fins: as above
Nvthp5 xp vthp stp vss nmos_slvt l=20n nfin=2      $ 2 fins: the fifth, for the lower common mode
Nvthn1 xn vthn stn vss nmos_slvt l=20n nfin=2      $ 2 fins: same device as the signal pair
Nvthn2 xn vthn stn vss nmos_slvt l=20n nfin=2      $ 2 fins: as above
Nvthn3 xn vthn stn vss nmos_slvt l=20n nfin=2      $ 2 fins: as above
Nvthn4 xn vthn stn vss nmos_slvt l=20n nfin=2      $ 2 fins: as above
Nvthn5 xn vthn stn vss nmos_slvt l=20n nfin=2      $ 2 fins: as Nvthp5

* source degeneration
* Both pairs take the same resistor. A larger one would flatten the threshold gain over the
* corners, but it refers more of the latch's offset to the input.
Rsip sip tail {2.2k*rscale}                        $ 2.2k: with 1.5k the branch gain ratio fell to 0.79 at ss_hot
Rsin sin tail {2.2k*rscale}                        $ 2.2k: matches Rsip
Rstp stp tail {2.2k*rscale}                        $ 2.2k: matches Rsip
Rstn stn tail {2.2k*rscale}                        $ 2.2k: as above

* nmos cross pair
* Eight 1-fin instances a side rather than four of 2 fins, because this pair sets half
* of the offset variance and mismatch is drawn per instance.
Nnoutn1 outn outp xn vss nmos_slvt l=20n nfin=1    $ 1 fin each, 8 fins a side: regeneration fast enough for 40 ps at ss
Nnoutn2 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutn3 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutn4 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutn5 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutn6 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutn7 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutn8 outn outp xn vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp1 outp outn xp vss nmos_slvt l=20n nfin=1    $ matches the outn side
Nnoutp2 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp3 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp4 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp5 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp6 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp7 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above
Nnoutp8 outp outn xp vss nmos_slvt l=20n nfin=1    $ as above

* pmos cross pair
Npoutn1 outn outp vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: holds the losing output up against the srlatch input
Npoutn2 outn outp vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: as above
Npoutn3 outn outp vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: as above
Npoutn4 outn outp vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: as above
Npoutp1 outp outn vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: matches the outn side
Npoutp2 outp outn vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: as above
Npoutp3 outp outn vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: as above
Npoutp4 outp outn vdd vdd pmos_slvt l=20n nfin=2   $ 2 fins: as above

* reset
Nrstoutn outn clk vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: outputs back at vdd well inside the 62 ps reset at ss
Nrstoutp outp clk vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: as above
Nrstxn xn clk vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: small node, and a slow edge keeps the reset kick low
Nrstxp xp clk vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: as above

* wire
Cw1 tail vss {wire*wirescale}                      $ wire estimate
Cw2 xn vss {wire*wirescale}                        $ wire estimate
Cw3 xp vss {wire*wirescale}                        $ wire estimate
Cw4 sip vss {wire*wirescale}                       $ wire estimate
Cw5 sin vss {wire*wirescale}                       $ wire estimate
Cw6 stp vss {wire*wirescale}                       $ wire estimate
Cw7 stn vss {wire*wirescale}                       $ wire estimate
.ends slicer
