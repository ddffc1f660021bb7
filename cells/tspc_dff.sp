* tspc_dff: rising-edge TSPC flip-flop with a static output
.subckt tspc_dff d clk q vdd vss

* input stage, transparent while clk is low
Npd1   mid1 d   vdd  vdd pmos_lvt l=20n nfin=2  $ 2 fins: series pair must charge x within half an 8 GHz cycle
Npclk1 x    clk mid1 vdd pmos_lvt l=20n nfin=2  $ 2 fins: matches its series partner
Nnd1   x    d   vss  vss nmos_lvt l=20n nfin=1  $ 1 fin: single device, beats the series pull-up

* precharged middle stage
Npclk2 y    clk vdd  vdd pmos_lvt l=20n nfin=1  $ 1 fin: precharge has the whole low phase
Nnx2   y    x   mid2 vss nmos_lvt l=20n nfin=2  $ 2 fins: y must fall before z dips far, to limit the glitch
Nnclk2 mid2 clk vss  vss nmos_lvt l=20n nfin=2  $ 2 fins: matches its series partner

* output stage, holds while clk is low
Npy3   z    y   vdd  vdd pmos_lvt l=20n nfin=2  $ 2 fins: sets the rising clk-to-q delay
Nnclk3 z    clk mid3 vss nmos_lvt l=20n nfin=1  $ 1 fin: kept weak so z barely dips while y discharges
Nny3   mid3 y   vss  vss nmos_lvt l=20n nfin=1  $ 1 fin: same reason

* static output
Npq    q    z   vdd  vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives a fanout of a few flip-flop inputs
Nnq    q    z   vss  vss nmos_lvt l=20n nfin=2  $ 2 fins: balanced with the pull-up

* wire
Cx    x    vss {wire*wirescale}
Cy    y    vss {wire*wirescale}
Cz    z    vss {wire*wirescale}
Cmid1 mid1 vss {wire*wirescale}
Cmid2 mid2 vss {wire*wirescale}
Cmid3 mid3 vss {wire*wirescale}
.ends tspc_dff
