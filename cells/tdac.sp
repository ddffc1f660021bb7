* tdac: 8-bit segmented current-steering threshold DAC
.subckt tdac b7 b6 b5 b4 b3 b2 b1 b0 vbn vthp vthn vdd vss

* Unary unit, steered to busa when sel is high and to busb when sel is low.
* Each source instance has its own degeneration, so a 12 mV threshold offset
* moves its current by about 6 %.
.subckt unit sel busa busb vcs vdd vss
Nsource1 drain vcs source1 vss nmos_lvt l=20n nfin=4 $ 4 fins: 69 nA per fin keeps Vgs near 0.19 V
Nsource2 drain vcs source2 vss nmos_lvt l=20n nfin=4 $ second instance, so the unit averages two offsets
Rsource1 source1 vss {590k*rscale} $ 0.16 V at 275 nA, leaving 0.1 V of drain headroom at the 0.3 V output floor at 125 C
Rsource2 source2 vss {590k*rscale} $ same as Rsource1
Nsteer busa sel drain vss nmos_lvt l=20n nfin=2 $ 2 fins: a few mV drop at 0.55 uA with 0.4 V of gate drive
Npsteer busb sel drain vdd pmos_lvt l=20n nfin=2 $ 2 fins: 10 mV drop at a 0.3 V output, 7 nA leakage at ff_hot
Cwire1 drain vss {wire*wirescale}
Cwire2 source1 vss {wire*wirescale}
Cwire3 source2 vss {wire*wirescale}
.ends unit

* column 7 unit, tied to its row bus
.subckt source drain vcs vss
Nsource1 drain vcs source1 vss nmos_lvt l=20n nfin=4 $ same as a unit source
Nsource2 drain vcs source2 vss nmos_lvt l=20n nfin=4 $ same as a unit source
Rsource1 source1 vss {590k*rscale} $ same as a unit source
Rsource2 source2 vss {590k*rscale} $ same as a unit source
Cwire1 source1 vss {wire*wirescale}
Cwire2 source2 vss {wire*wirescale}
.ends source

* load pair and output pole
Rcommon vdd top {1.41k*rscale} $ drops 25 mV more at 17.5 uA to put the common mode at 0.50 V
Rloadp top vthp {20k*rscale} $ 20k at 68.75 nA per LSB gives a 2.75 mV differential step
Rloadn top vthn {20k*rscale} $ same as Rloadp
Cpolep vthp vss {32f*cscale} $ 20k x 32 fF with the slicer gates is about 0.65 ns, 0.45 to 0.85 ns over corners
Cpolen vthn vss {32f*cscale} $ same as Cpolep

* row thermometer
Nprow0a row0x b7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size, the code changes at most once a nanosecond
Nprow0b row0b b6 row0x vdd pmos_lvt l=20n nfin=1 $ minimum size
Nrow0a row0b b7 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Nrow0b row0b b6 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Nprow0 row0 row0b vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nrow0 row0 row0b vss vss nmos_lvt l=20n nfin=1 $ minimum size
Nprow1 row1b b7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nrow1 row1b b7 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Nprow2a row2b b7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nprow2b row2b b6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nrow2a row2b b7 row2x vss nmos_lvt l=20n nfin=1 $ minimum size
Nrow2b row2x b6 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Nprow2 row2 row2b vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Nrow2 row2 row2b vss vss nmos_lvt l=20n nfin=1 $ minimum size

* column thermometer, active low except column 3 (b5)
Npcol0a col0x b5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol0b col0y b4 col0x vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol0c col0b b3 col0y vdd pmos_lvt l=20n nfin=1 $ minimum size
Ncol0a col0b b5 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol0b col0b b4 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol0c col0b b3 vss vss nmos_lvt l=20n nfin=1 $ minimum size

Npcol1a col1x b5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol1b col1b b4 col1x vdd pmos_lvt l=20n nfin=1 $ minimum size
Ncol1a col1b b5 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol1b col1b b4 vss vss nmos_lvt l=20n nfin=1 $ minimum size

Npcol2a col2x b4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol2b col2x b3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol2c col2b b5 col2x vdd pmos_lvt l=20n nfin=1 $ minimum size
Ncol2a col2b b5 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol2b col2b b4 col2y vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol2c col2y b3 vss vss nmos_lvt l=20n nfin=1 $ minimum size

Npcol4a col4b b5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol4b col4x b4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol4c col4b b3 col4x vdd pmos_lvt l=20n nfin=1 $ minimum size
Ncol4a col4b b5 col4y vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol4b col4y b4 vss vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol4c col4y b3 vss vss nmos_lvt l=20n nfin=1 $ minimum size

Npcol5a col5b b5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol5b col5b b4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Ncol5a col5b b5 col5y vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol5b col5y b4 vss vss nmos_lvt l=20n nfin=1 $ minimum size

Npcol6a col6b b5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol6b col6b b4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Npcol6c col6b b3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum size
Ncol6a col6b b5 col6y vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol6b col6y b4 col6z vss nmos_lvt l=20n nfin=1 $ minimum size
Ncol6c col6z b3 vss vss nmos_lvt l=20n nfin=1 $ minimum size

* row buses
* Bus r carries the low side of row r and the high side of row r+1, so one
* switch pair per bus sends it to vthn once row r is full.
Nbus0n vthn row0 bus0 vss nmos_lvt l=20n nfin=4 $ 4 fins: 4.4 uA of eight units with a few mV drop
Nbus0p vthp row0b bus0 vss nmos_lvt l=20n nfin=4 $ same as Nbus0n
Nbus1n vthn b7 bus1 vss nmos_lvt l=20n nfin=4 $ same as Nbus0n
Nbus1p vthp row1b bus1 vss nmos_lvt l=20n nfin=4 $ same as Nbus0n
Nbus2n vthn row2 bus2 vss nmos_lvt l=20n nfin=4 $ same as Nbus0n
Nbus2p vthp row2b bus2 vss nmos_lvt l=20n nfin=4 $ same as Nbus0n
Nbusn vthn vdd busn vss nmos_lvt l=20n nfin=4 $ always on, clamps like a row switch so every path gives the same unit drain voltage
Nbusp vthp vdd busp vss nmos_lvt l=20n nfin=4 $ same as Nbusn

* unary array, 4 rows by 8 columns
* row 0
Xunit00 col0b bus0 busn vcs vdd vss unit
Xunit01 col1b bus0 busn vcs vdd vss unit
Xunit02 col2b bus0 busn vcs vdd vss unit
Xunit03 b5 busn bus0 vcs vdd vss unit
Xunit04 col4b bus0 busn vcs vdd vss unit
Xunit05 col5b bus0 busn vcs vdd vss unit
Xunit06 col6b bus0 busn vcs vdd vss unit
Xunit07 bus0 vcs vss source

* row 1
Xunit10 col0b bus1 bus0 vcs vdd vss unit
Xunit11 col1b bus1 bus0 vcs vdd vss unit
Xunit12 col2b bus1 bus0 vcs vdd vss unit
Xunit13 b5 bus0 bus1 vcs vdd vss unit
Xunit14 col4b bus1 bus0 vcs vdd vss unit
Xunit15 col5b bus1 bus0 vcs vdd vss unit
Xunit16 col6b bus1 bus0 vcs vdd vss unit
Xunit17 bus1 vcs vss source

* row 2
Xunit20 col0b bus2 bus1 vcs vdd vss unit
Xunit21 col1b bus2 bus1 vcs vdd vss unit
Xunit22 col2b bus2 bus1 vcs vdd vss unit
Xunit23 b5 bus1 bus2 vcs vdd vss unit
Xunit24 col4b bus2 bus1 vcs vdd vss unit
Xunit25 col5b bus2 bus1 vcs vdd vss unit
Xunit26 col6b bus2 bus1 vcs vdd vss unit
Xunit27 bus2 vcs vss source

* row 3
Xunit30 col0b busp bus2 vcs vdd vss unit
Xunit31 col1b busp bus2 vcs vdd vss unit
Xunit32 col2b busp bus2 vcs vdd vss unit
Xunit33 b5 bus2 busp vcs vdd vss unit
Xunit34 col4b busp bus2 vcs vdd vss unit
Xunit35 col5b busp bus2 vcs vdd vss unit
Xunit36 col6b busp bus2 vcs vdd vss unit

* binary cells at the unit current density
Nbit2a bit2 vcs sbit2a vss nmos_lvt l=20n nfin=2 $ half a unit: half the fins at twice the degeneration
Nbit2b bit2 vcs sbit2b vss nmos_lvt l=20n nfin=2 $ second instance, as in the units
Rbit2a sbit2a vss {1.18meg*rscale} $ twice a unit resistor, same 0.16 V drop
Rbit2b sbit2b vss {1.18meg*rscale} $ same as Rbit2a
Nbit2n busn b2 bit2 vss nmos_lvt l=20n nfin=1 $ 1 fin at 275 nA, the unit switch current density
Npbit2p busp b2 bit2 vdd pmos_lvt l=20n nfin=1 $ same density as the unit switch
Nbit1 bit1 vcs sbit1 vss nmos_lvt l=20n nfin=2 $ a quarter unit at the unit density
Rbit1 sbit1 vss {1.18meg*rscale} $ same 0.16 V drop
Nbit1n busn b1 bit1 vss nmos_lvt l=20n nfin=1 $ minimum size at 137 nA
Npbit1p busp b1 bit1 vdd pmos_lvt l=20n nfin=1 $ minimum size at 137 nA
Nbit0 bit0 vcs sbit0 vss nmos_lvt l=20n nfin=1 $ an eighth of a unit at the unit density
Rbit0 sbit0 vss {2.36meg*rscale} $ same 0.16 V drop
Nbit0n busn b0 bit0 vss nmos_lvt l=20n nfin=1 $ minimum size at 69 nA
Npbit0p busp b0 bit0 vdd pmos_lvt l=20n nfin=1 $ minimum size at 69 nA

* replica of the load
* The loop holds 2/7 of vdd across Rreplica. The replica carries two units, so
* the step is vdd x Rload / (28 Rreplica) and rscale drops out.
Rtop vdd tap {200k*rscale} $ 2/7 of vdd, 1 uA of divider current
Rbottom tap vss {500k*rscale} $ tap at 0.50 V, the output common mode
Rreplica vdd replica {177.8k*rscale} $ 0.2 V at 1.1 uA, trimmed to center the step in 2.6 to 2.9 mV over corners
Nreplica1 replica vcs sreplica1 vss nmos_lvt l=20n nfin=4 $ same as a unit source
Nreplica2 replica vcs sreplica2 vss nmos_lvt l=20n nfin=4 $ same as a unit source
Nreplica3 replica vcs sreplica3 vss nmos_lvt l=20n nfin=4 $ same as a unit source
Nreplica4 replica vcs sreplica4 vss nmos_lvt l=20n nfin=4 $ same as a unit source
Rreplica1 sreplica1 vss {590k*rscale} $ same as a unit source
Rreplica2 sreplica2 vss {590k*rscale} $ same as a unit source
Rreplica3 sreplica3 vss {590k*rscale} $ same as a unit source
Rreplica4 sreplica4 vss {590k*rscale} $ same as a unit source

* loop amplifier
* Npdrive runs at twice the mirror density and Nsink matches Ntail, so the
* first stage sits balanced and the loop has no systematic offset.
Ntail tail vbn vss vss nmos_lvt l=20n nfin=1 $ 1 fin of the vbn bank: 3.1 uA
Nref1 mirror tap tail vss nmos_lvt l=20n nfin=1 $ four 1-fin instances a side: the pair offset scales the full scale directly
Nref2 mirror tap tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nref3 mirror tap tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nref4 mirror tap tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nsense1 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nsense2 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nsense3 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nsense4 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Npmirror mirror mirror vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin at 1.6 uA
Npload stage1 mirror vdd vdd pmos_lvt l=20n nfin=1 $ same as Npmirror
Npdrive vcs stage1 vdd vdd pmos_lvt l=20n nfin=2 $ twice Npload for 3.1 uA at the balanced gate voltage
Nsink vcs vbn vss vss nmos_lvt l=20n nfin=1 $ 1 fin of the vbn bank: 3.1 uA
Rzero stage1 zero {20k*rscale} $ above 1/gm of Npdrive, moves the zero into the left half plane
Cmiller zero vcs {200f*cscale} $ first-stage pole well below the vcs pole
Cvcs vcs vss {100f*cscale} $ holds vcs against drain kicks when many units switch

* wire load
Cwire1 top vss {wire*wirescale}
Cwire2 row0x vss {wire*wirescale}
Cwire3 row0b vss {wire*wirescale}
Cwire4 row0 vss {wire*wirescale}
Cwire5 row1b vss {wire*wirescale}
Cwire6 row2b vss {wire*wirescale}
Cwire7 row2x vss {wire*wirescale}
Cwire8 row2 vss {wire*wirescale}
Cwire9 col0x vss {wire*wirescale}
Cwire10 col0y vss {wire*wirescale}
Cwire11 col0b vss {wire*wirescale}
Cwire12 col1x vss {wire*wirescale}
Cwire13 col1b vss {wire*wirescale}
Cwire14 col2x vss {wire*wirescale}
Cwire15 col2y vss {wire*wirescale}
Cwire16 col2b vss {wire*wirescale}
Cwire17 col4x vss {wire*wirescale}
Cwire18 col4y vss {wire*wirescale}
Cwire19 col4b vss {wire*wirescale}
Cwire20 col5y vss {wire*wirescale}
Cwire21 col5b vss {wire*wirescale}
Cwire22 col6y vss {wire*wirescale}
Cwire23 col6z vss {wire*wirescale}
Cwire24 col6b vss {wire*wirescale}
Cwire25 bus0 vss {wire*wirescale}
Cwire26 bus1 vss {wire*wirescale}
Cwire27 bus2 vss {wire*wirescale}
Cwire28 bit2 vss {wire*wirescale}
Cwire29 sbit2a vss {wire*wirescale}
Cwire30 sbit2b vss {wire*wirescale}
Cwire31 bit1 vss {wire*wirescale}
Cwire32 sbit1 vss {wire*wirescale}
Cwire33 bit0 vss {wire*wirescale}
Cwire34 sbit0 vss {wire*wirescale}
Cwire35 tap vss {wire*wirescale}
Cwire36 replica vss {wire*wirescale}
Cwire37 sreplica1 vss {wire*wirescale}
Cwire38 sreplica2 vss {wire*wirescale}
Cwire39 sreplica3 vss {wire*wirescale}
Cwire40 sreplica4 vss {wire*wirescale}
Cwire41 tail vss {wire*wirescale}
Cwire42 mirror vss {wire*wirescale}
Cwire43 stage1 vss {wire*wirescale}
Cwire44 vcs vss {wire*wirescale}
Cwire45 zero vss {wire*wirescale}
Cwire46 busn vss {wire*wirescale}
Cwire47 busp vss {wire*wirescale}
.ends tdac
