* div2: resettable TSPC divide-by-2
.subckt div2 clk rst q qb vdd vss

* input stage, a clocked NOR of the fed-back state and rst
Npz1   mid1a z   vdd   vdd pmos_lvt l=20n nfin=3  $ 3 fins: three PMOS in series must charge x in half a cycle
Nprst1 mid1  rst mid1a vdd pmos_lvt l=20n nfin=3  $ 3 fins: matches its series partners
Npclk1 x     clk mid1  vdd pmos_lvt l=20n nfin=3  $ 3 fins: matches its series partners
Nnz1   x     z   vss   vss nmos_lvt l=20n nfin=1  $ 1 fin: single device against the series pull-up
Nnrst1 x     rst vss   vss nmos_lvt l=20n nfin=1  $ 1 fin: only has to hold x low during reset

* precharged middle stage
Npclk2 y     clk vdd   vdd pmos_lvt l=20n nfin=1  $ 1 fin: precharge has the whole low phase
Nnx2   y     x   mid2  vss nmos_lvt l=20n nfin=2  $ 2 fins: fast discharge keeps the z glitch short
Nnclk2 mid2  clk vss   vss nmos_lvt l=20n nfin=2  $ 2 fins: matches its series partner

* state stage
Nprst3 mid3a rst vdd   vdd pmos_lvt l=20n nfin=3  $ 3 fins: keeps the series pull-up of z as fast as a single 2-fin device
Npy3   z     y   mid3a vdd pmos_lvt l=20n nfin=3  $ 3 fins: same
Nnclk3 z     clk mid3  vss nmos_lvt l=20n nfin=1  $ 1 fin: kept weak so z barely dips while y discharges
Nny3   mid3  y   vss   vss nmos_lvt l=20n nfin=1  $ 1 fin: same reason

* The clock of a later divider stops low during reset, which leaves z floating,
* so rst pulls z low directly. The series PMOS above avoids a fight with a y
* that starts low while clk is stuck high, which also stalls the operating point.
Nnrst3 z     rst vss   vss nmos_lvt l=20n nfin=1  $ 1 fin: the pull-up is cut, so no contention

* outputs
Npqb   qb    z   vdd   vdd pmos_lvt l=20n nfin=1  $ 1 fin: only drives the q inverter
Nnqb   qb    z   vss   vss nmos_lvt l=20n nfin=1  $ 1 fin: same
Npq    q     qb  vdd   vdd pmos_lvt l=20n nfin=2  $ 2 fins: q clocks the next divider
Nnq    q     qb  vss   vss nmos_lvt l=20n nfin=2  $ 2 fins: balanced with the pull-up

* wire
Cx     x     vss {wire*wirescale}
Cy     y     vss {wire*wirescale}
Cz     z     vss {wire*wirescale}
Cmid1a mid1a vss {wire*wirescale}
Cmid1  mid1  vss {wire*wirescale}
Cmid3a mid3a vss {wire*wirescale}
Cmid2  mid2  vss {wire*wirescale}
Cmid3  mid3  vss {wire*wirescale}
.ends div2
