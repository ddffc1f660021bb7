* tdac: 8-bit segmented current-steering threshold DAC, 6 unary and 2 binary bits
* lines: row7 to row1, row7b to row1b, col6 to col0, col6b to col0b, b1, b0
.subckt tdac row7 row6 row5 row4 row3 row2 row1 row7b row6b row5b row4b row3b row2b row1b
+ col6 col5 col4 col3 col2 col1 col0 col6b col5b col4b col3b col2b col1b col0b b1 b0
+ vcs vthp vthn vdd vss

* rx_logic drives every line from a flop of its own. Row k is high when code[7:5] is
* at least k and column k when code[4:2] is above k. A name ending in b is the
* complement, and b1 and b0 are the code's two low bits.

* Every source instance carries one LSB of current (71 nA at tt) and has its own
* degeneration, so a 12 mV threshold shift moves it by 4 to 6 %. A unary unit is
* four instances, and the binary bits are one and two instances.

* unary unit, steered to busa when sel is high and to busb when selb is high
.subckt unit sel selb busa busb vcs vss
Nsource1 drain vcs source1 vss nmos_lvt l=20n nfin=1 $ 1 fin at 71 nA keeps Vgs low for 0.21 V across the resistor
Nsource2 drain vcs source2 vss nmos_lvt l=20n nfin=1 $ same as Nsource1
Nsource3 drain vcs source3 vss nmos_lvt l=20n nfin=1 $ same as Nsource1
Nsource4 drain vcs source4 vss nmos_lvt l=20n nfin=1 $ same as Nsource1
Rsource1 source1 vss {3meg*rscale} $ 0.21 V at 71 nA, leaving about 100 mV of drain headroom at the 0.33 V output floor of ss
Rsource2 source2 vss {3meg*rscale} $ same as Rsource1
Rsource3 source3 vss {3meg*rscale} $ same as Rsource1
Rsource4 source4 vss {3meg*rscale} $ same as Rsource1
Nsteera busa sel drain vss nmos_lvt l=20n nfin=1 $ NMOS on both sides, because an off PMOS leaks into the unit at ff_hot
Nsteerb busb selb drain vss nmos_lvt l=20n nfin=1 $ same as Nsteera
Cwire1 drain vss {wire*wirescale}
Cwire2 source1 vss {wire*wirescale}
Cwire3 source2 vss {wire*wirescale}
Cwire4 source3 vss {wire*wirescale}
Cwire5 source4 vss {wire*wirescale}
.ends unit

* column 7 unit, tied to the bus of the row above
.subckt source drain vcs vss
Nsource1 drain vcs source1 vss nmos_lvt l=20n nfin=1 $ same as a unit source
Nsource2 drain vcs source2 vss nmos_lvt l=20n nfin=1 $ same as a unit source
Nsource3 drain vcs source3 vss nmos_lvt l=20n nfin=1 $ same as a unit source
Nsource4 drain vcs source4 vss nmos_lvt l=20n nfin=1 $ same as a unit source
Rsource1 source1 vss {3meg*rscale} $ same as a unit source
Rsource2 source2 vss {3meg*rscale} $ same as a unit source
Rsource3 source3 vss {3meg*rscale} $ same as a unit source
Rsource4 source4 vss {3meg*rscale} $ same as a unit source
Cwire1 source1 vss {wire*wirescale}
Cwire2 source2 vss {wire*wirescale}
Cwire3 source3 vss {wire*wirescale}
Cwire4 source4 vss {wire*wirescale}
.ends source

* load pair and output pole
* Current that is on flows into vthn, so a higher code raises vthp - vthn. The loads hang
* straight from vdd, which puts the common mode as high as the full scale allows, still 48 to
* 61 mV under the CTLE's outputs at tt and the cold corners.
Rloadp vdd vthp {20k*rscale} $ 20k at 71 nA per LSB gives a 2.83 mV differential step at tt
Rloadn vdd vthn {20k*rscale} $ same as Rloadp
Cpolep vthp vss {32f*cscale} $ 20k x 32 fF with the slicer gates is about 0.65 ns, 0.45 to 0.85 ns over corners
Cpolen vthn vss {32f*cscale} $ same as Cpolep
Cvcs vcs vss {100f*cscale} $ local decoupling against drain kicks when many units switch

* row buses
* Row r steers its units between bus r (columns below the count) and bus r+1.
* Bus k goes to vthn once at least k rows are full, so bus 0 is always on and
* bus 8 always off. Their fixed switches give every path the same drop.
Nbus0 vthn vdd bus0 vss nmos_lvt l=20n nfin=4 $ 4 fins: 2.2 uA of eight units with a few mV drop
Nbus1n vthn row1 bus1 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus1p vthp row1b bus1 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus2n vthn row2 bus2 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus2p vthp row2b bus2 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus3n vthn row3 bus3 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus3p vthp row3b bus3 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus4n vthn row4 bus4 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus4p vthp row4b bus4 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus5n vthn row5 bus5 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus5p vthp row5b bus5 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus6n vthn row6 bus6 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus6p vthp row6b bus6 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus7n vthn row7 bus7 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus7p vthp row7b bus7 vss nmos_lvt l=20n nfin=4 $ same as Nbus0
Nbus8 vthp vdd bus8 vss nmos_lvt l=20n nfin=4 $ same as Nbus0

* unary array, 8 rows by 8 columns less the last unit
* row 0
Xunit00 col0 col0b bus0 bus1 vcs vss unit
Xunit01 col1 col1b bus0 bus1 vcs vss unit
Xunit02 col2 col2b bus0 bus1 vcs vss unit
Xunit03 col3 col3b bus0 bus1 vcs vss unit
Xunit04 col4 col4b bus0 bus1 vcs vss unit
Xunit05 col5 col5b bus0 bus1 vcs vss unit
Xunit06 col6 col6b bus0 bus1 vcs vss unit
Xunit07 bus1 vcs vss source

* row 1
Xunit10 col0 col0b bus1 bus2 vcs vss unit
Xunit11 col1 col1b bus1 bus2 vcs vss unit
Xunit12 col2 col2b bus1 bus2 vcs vss unit
Xunit13 col3 col3b bus1 bus2 vcs vss unit
Xunit14 col4 col4b bus1 bus2 vcs vss unit
Xunit15 col5 col5b bus1 bus2 vcs vss unit
Xunit16 col6 col6b bus1 bus2 vcs vss unit
Xunit17 bus2 vcs vss source

* row 2
Xunit20 col0 col0b bus2 bus3 vcs vss unit
Xunit21 col1 col1b bus2 bus3 vcs vss unit
Xunit22 col2 col2b bus2 bus3 vcs vss unit
Xunit23 col3 col3b bus2 bus3 vcs vss unit
Xunit24 col4 col4b bus2 bus3 vcs vss unit
Xunit25 col5 col5b bus2 bus3 vcs vss unit
Xunit26 col6 col6b bus2 bus3 vcs vss unit
Xunit27 bus3 vcs vss source

* row 3
Xunit30 col0 col0b bus3 bus4 vcs vss unit
Xunit31 col1 col1b bus3 bus4 vcs vss unit
Xunit32 col2 col2b bus3 bus4 vcs vss unit
Xunit33 col3 col3b bus3 bus4 vcs vss unit
Xunit34 col4 col4b bus3 bus4 vcs vss unit
Xunit35 col5 col5b bus3 bus4 vcs vss unit
Xunit36 col6 col6b bus3 bus4 vcs vss unit
Xunit37 bus4 vcs vss source

* row 4
Xunit40 col0 col0b bus4 bus5 vcs vss unit
Xunit41 col1 col1b bus4 bus5 vcs vss unit
Xunit42 col2 col2b bus4 bus5 vcs vss unit
Xunit43 col3 col3b bus4 bus5 vcs vss unit
Xunit44 col4 col4b bus4 bus5 vcs vss unit
Xunit45 col5 col5b bus4 bus5 vcs vss unit
Xunit46 col6 col6b bus4 bus5 vcs vss unit
Xunit47 bus5 vcs vss source

* row 5
Xunit50 col0 col0b bus5 bus6 vcs vss unit
Xunit51 col1 col1b bus5 bus6 vcs vss unit
Xunit52 col2 col2b bus5 bus6 vcs vss unit
Xunit53 col3 col3b bus5 bus6 vcs vss unit
Xunit54 col4 col4b bus5 bus6 vcs vss unit
Xunit55 col5 col5b bus5 bus6 vcs vss unit
Xunit56 col6 col6b bus5 bus6 vcs vss unit
Xunit57 bus6 vcs vss source

* row 6
Xunit60 col0 col0b bus6 bus7 vcs vss unit
Xunit61 col1 col1b bus6 bus7 vcs vss unit
Xunit62 col2 col2b bus6 bus7 vcs vss unit
Xunit63 col3 col3b bus6 bus7 vcs vss unit
Xunit64 col4 col4b bus6 bus7 vcs vss unit
Xunit65 col5 col5b bus6 bus7 vcs vss unit
Xunit66 col6 col6b bus6 bus7 vcs vss unit
Xunit67 bus7 vcs vss source

* row 7
Xunit70 col0 col0b bus7 bus8 vcs vss unit
Xunit71 col1 col1b bus7 bus8 vcs vss unit
Xunit72 col2 col2b bus7 bus8 vcs vss unit
Xunit73 col3 col3b bus7 bus8 vcs vss unit
Xunit74 col4 col4b bus7 bus8 vcs vss unit
Xunit75 col5 col5b bus7 bus8 vcs vss unit
Xunit76 col6 col6b bus7 bus8 vcs vss unit

* binary bits from instances equal to the unit's
* Equal instances keep the same headroom as the units, so the bits and the unit
* they hand over to lose the same current near the top of the range.
Nbit1a bit1 vcs sbit1a vss nmos_lvt l=20n nfin=1 $ same as a unit source
Nbit1b bit1 vcs sbit1b vss nmos_lvt l=20n nfin=1 $ same as a unit source
Rbit1a sbit1a vss {3meg*rscale} $ same as a unit source
Rbit1b sbit1b vss {3meg*rscale} $ same as a unit source
Nbit0 bit0 vcs sbit0 vss nmos_lvt l=20n nfin=1 $ same as a unit source
Rbit0 sbit0 vss {3meg*rscale} $ same as a unit source
Nbit1n bus0 b1 bit1 vss nmos_lvt l=20n nfin=1 $ minimum size at 142 nA
Nbit1p bus8 b1b bit1 vss nmos_lvt l=20n nfin=1 $ minimum size
Nbit0n bus0 b0 bit0 vss nmos_lvt l=20n nfin=1 $ minimum size at 71 nA
Nbit0p bus8 b0b bit0 vss nmos_lvt l=20n nfin=1 $ minimum size
Npbit1 b1b b1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nnbit1 b1b b1 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Npbit0 b0b b0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nnbit0 b0b b0 vss vss nmos_lvt l=20n nfin=1 $ minimum size

* wire load
Cwire2 bus0 vss {wire*wirescale}
Cwire3 bus1 vss {wire*wirescale}
Cwire4 bus2 vss {wire*wirescale}
Cwire5 bus3 vss {wire*wirescale}
Cwire6 bus4 vss {wire*wirescale}
Cwire7 bus5 vss {wire*wirescale}
Cwire8 bus6 vss {wire*wirescale}
Cwire9 bus7 vss {wire*wirescale}
Cwire10 bus8 vss {wire*wirescale}
Cwire11 bit1 vss {wire*wirescale}
Cwire12 bit0 vss {wire*wirescale}
Cwire13 b1b vss {wire*wirescale}
Cwire14 b0b vss {wire*wirescale}
Cwire15 sbit1a vss {wire*wirescale}
Cwire16 sbit1b vss {wire*wirescale}
Cwire17 sbit0 vss {wire*wirescale}
.ends tdac
