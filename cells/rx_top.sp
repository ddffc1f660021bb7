* rx_top: one collevel-rx slice
.subckt rx_top inp inn ckp ckn iref rst cal_short boost1 boost0
+ dac7_row7 dac7_row6 dac7_row5 dac7_row4 dac7_row3 dac7_row2 dac7_row1 dac7_row7b dac7_row6b dac7_row5b dac7_row4b dac7_row3b dac7_row2b dac7_row1b dac7_col6 dac7_col5 dac7_col4 dac7_col3 dac7_col2 dac7_col1 dac7_col0 dac7_col6b dac7_col5b dac7_col4b dac7_col3b dac7_col2b dac7_col1b dac7_col0b dac7_b1 dac7_b0
+ dac6_row7 dac6_row6 dac6_row5 dac6_row4 dac6_row3 dac6_row2 dac6_row1 dac6_row7b dac6_row6b dac6_row5b dac6_row4b dac6_row3b dac6_row2b dac6_row1b dac6_col6 dac6_col5 dac6_col4 dac6_col3 dac6_col2 dac6_col1 dac6_col0 dac6_col6b dac6_col5b dac6_col4b dac6_col3b dac6_col2b dac6_col1b dac6_col0b dac6_b1 dac6_b0
+ dac5_row7 dac5_row6 dac5_row5 dac5_row4 dac5_row3 dac5_row2 dac5_row1 dac5_row7b dac5_row6b dac5_row5b dac5_row4b dac5_row3b dac5_row2b dac5_row1b dac5_col6 dac5_col5 dac5_col4 dac5_col3 dac5_col2 dac5_col1 dac5_col0 dac5_col6b dac5_col5b dac5_col4b dac5_col3b dac5_col2b dac5_col1b dac5_col0b dac5_b1 dac5_b0
+ dac4_row7 dac4_row6 dac4_row5 dac4_row4 dac4_row3 dac4_row2 dac4_row1 dac4_row7b dac4_row6b dac4_row5b dac4_row4b dac4_row3b dac4_row2b dac4_row1b dac4_col6 dac4_col5 dac4_col4 dac4_col3 dac4_col2 dac4_col1 dac4_col0 dac4_col6b dac4_col5b dac4_col4b dac4_col3b dac4_col2b dac4_col1b dac4_col0b dac4_b1 dac4_b0
+ dac3_row7 dac3_row6 dac3_row5 dac3_row4 dac3_row3 dac3_row2 dac3_row1 dac3_row7b dac3_row6b dac3_row5b dac3_row4b dac3_row3b dac3_row2b dac3_row1b dac3_col6 dac3_col5 dac3_col4 dac3_col3 dac3_col2 dac3_col1 dac3_col0 dac3_col6b dac3_col5b dac3_col4b dac3_col3b dac3_col2b dac3_col1b dac3_col0b dac3_b1 dac3_b0
+ dac2_row7 dac2_row6 dac2_row5 dac2_row4 dac2_row3 dac2_row2 dac2_row1 dac2_row7b dac2_row6b dac2_row5b dac2_row4b dac2_row3b dac2_row2b dac2_row1b dac2_col6 dac2_col5 dac2_col4 dac2_col3 dac2_col2 dac2_col1 dac2_col0 dac2_col6b dac2_col5b dac2_col4b dac2_col3b dac2_col2b dac2_col1b dac2_col0b dac2_b1 dac2_b0
+ dac1_row7 dac1_row6 dac1_row5 dac1_row4 dac1_row3 dac1_row2 dac1_row1 dac1_row7b dac1_row6b dac1_row5b dac1_row4b dac1_row3b dac1_row2b dac1_row1b dac1_col6 dac1_col5 dac1_col4 dac1_col3 dac1_col2 dac1_col1 dac1_col0 dac1_col6b dac1_col5b dac1_col4b dac1_col3b dac1_col2b dac1_col1b dac1_col0b dac1_b1 dac1_b0
+ dac0_row7 dac0_row6 dac0_row5 dac0_row4 dac0_row3 dac0_row2 dac0_row1 dac0_row7b dac0_row6b dac0_row5b dac0_row4b dac0_row3b dac0_row2b dac0_row1b dac0_col6 dac0_col5 dac0_col4 dac0_col3 dac0_col2 dac0_col1 dac0_col0 dac0_col6b dac0_col5b dac0_col4b dac0_col3b dac0_col2b dac0_col1b dac0_col0b dac0_b1 dac0_b0
+ dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk2g clk1g vdd vss

* front end
Xterm inp inn vip vin vcm cal_short vdd vss rx_term
Xbias iref vbn_ctle vbn_dac vdd vss bias
Xctle vip vin vop von vcm boost1 boost0 vbn_ctle vdd vss ctle
Xref vbn_dac vcs_dac vdd vss tdac_ref

* clocks, one buffer a phase
Xck0 ckp ck0 vdd vss ckbuf
Xck1 ckn ck1 vdd vss ckbuf

* phase 1 clock dummy
* ck0 also clocks the demux, so ck1 carries a copy of the demux's clock load and both
* phases sample with the same buffer delay.
Npck1d ck1d ck1 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: copy of the demux's ck0b inverter
Nnck1d ck1d ck1 vss vss nmos_lvt l=20n nfin=4   $ 4 fins: as above
Npck1f vdd ck1 vdd vdd pmos_lvt l=20n nfin=22   $ 22 fins: loads like the nine ck0 flip-flops' 27 pmos clock fins, whose sources and drains sit off the rail
Nnck1f vss ck1 vss vss nmos_lvt l=20n nfin=22   $ 22 fins: the same for their 27 nmos clock fins

* phase 0 slicers, thresholds and latches
Xdac0 dac0_row7 dac0_row6 dac0_row5 dac0_row4 dac0_row3 dac0_row2 dac0_row1 dac0_row7b dac0_row6b dac0_row5b dac0_row4b dac0_row3b dac0_row2b dac0_row1b dac0_col6 dac0_col5 dac0_col4 dac0_col3 dac0_col2 dac0_col1 dac0_col0 dac0_col6b dac0_col5b dac0_col4b dac0_col3b dac0_col2b dac0_col1b dac0_col0b dac0_b1 dac0_b0
+ vcs_dac vthp0 vthn0 vdd vss tdac
Xsl0 vop von vthp0 vthn0 ck0 sp0 sn0 vdd vss slicer
Xsr0 sn0 sp0 t0 tb0 vdd vss srlatch
Xdac1 dac1_row7 dac1_row6 dac1_row5 dac1_row4 dac1_row3 dac1_row2 dac1_row1 dac1_row7b dac1_row6b dac1_row5b dac1_row4b dac1_row3b dac1_row2b dac1_row1b dac1_col6 dac1_col5 dac1_col4 dac1_col3 dac1_col2 dac1_col1 dac1_col0 dac1_col6b dac1_col5b dac1_col4b dac1_col3b dac1_col2b dac1_col1b dac1_col0b dac1_b1 dac1_b0
+ vcs_dac vthp1 vthn1 vdd vss tdac
Xsl1 vop von vthp1 vthn1 ck0 sp1 sn1 vdd vss slicer
Xsr1 sn1 sp1 t1 tb1 vdd vss srlatch
Xdac2 dac2_row7 dac2_row6 dac2_row5 dac2_row4 dac2_row3 dac2_row2 dac2_row1 dac2_row7b dac2_row6b dac2_row5b dac2_row4b dac2_row3b dac2_row2b dac2_row1b dac2_col6 dac2_col5 dac2_col4 dac2_col3 dac2_col2 dac2_col1 dac2_col0 dac2_col6b dac2_col5b dac2_col4b dac2_col3b dac2_col2b dac2_col1b dac2_col0b dac2_b1 dac2_b0
+ vcs_dac vthp2 vthn2 vdd vss tdac
Xsl2 vop von vthp2 vthn2 ck0 sp2 sn2 vdd vss slicer
Xsr2 sn2 sp2 t2 tb2 vdd vss srlatch
Xdac3 dac3_row7 dac3_row6 dac3_row5 dac3_row4 dac3_row3 dac3_row2 dac3_row1 dac3_row7b dac3_row6b dac3_row5b dac3_row4b dac3_row3b dac3_row2b dac3_row1b dac3_col6 dac3_col5 dac3_col4 dac3_col3 dac3_col2 dac3_col1 dac3_col0 dac3_col6b dac3_col5b dac3_col4b dac3_col3b dac3_col2b dac3_col1b dac3_col0b dac3_b1 dac3_b0
+ vcs_dac vthp3 vthn3 vdd vss tdac
Xsl3 vop von vthp3 vthn3 ck0 sp3 sn3 vdd vss slicer
Xsr3 sn3 sp3 t3 tb3 vdd vss srlatch

* phase 1 slicers, thresholds and latches
Xdac4 dac4_row7 dac4_row6 dac4_row5 dac4_row4 dac4_row3 dac4_row2 dac4_row1 dac4_row7b dac4_row6b dac4_row5b dac4_row4b dac4_row3b dac4_row2b dac4_row1b dac4_col6 dac4_col5 dac4_col4 dac4_col3 dac4_col2 dac4_col1 dac4_col0 dac4_col6b dac4_col5b dac4_col4b dac4_col3b dac4_col2b dac4_col1b dac4_col0b dac4_b1 dac4_b0
+ vcs_dac vthp4 vthn4 vdd vss tdac
Xsl4 vop von vthp4 vthn4 ck1 sp4 sn4 vdd vss slicer
Xsr4 sn4 sp4 t4 tb4 vdd vss srlatch
Xdac5 dac5_row7 dac5_row6 dac5_row5 dac5_row4 dac5_row3 dac5_row2 dac5_row1 dac5_row7b dac5_row6b dac5_row5b dac5_row4b dac5_row3b dac5_row2b dac5_row1b dac5_col6 dac5_col5 dac5_col4 dac5_col3 dac5_col2 dac5_col1 dac5_col0 dac5_col6b dac5_col5b dac5_col4b dac5_col3b dac5_col2b dac5_col1b dac5_col0b dac5_b1 dac5_b0
+ vcs_dac vthp5 vthn5 vdd vss tdac
Xsl5 vop von vthp5 vthn5 ck1 sp5 sn5 vdd vss slicer
Xsr5 sn5 sp5 t5 tb5 vdd vss srlatch
Xdac6 dac6_row7 dac6_row6 dac6_row5 dac6_row4 dac6_row3 dac6_row2 dac6_row1 dac6_row7b dac6_row6b dac6_row5b dac6_row4b dac6_row3b dac6_row2b dac6_row1b dac6_col6 dac6_col5 dac6_col4 dac6_col3 dac6_col2 dac6_col1 dac6_col0 dac6_col6b dac6_col5b dac6_col4b dac6_col3b dac6_col2b dac6_col1b dac6_col0b dac6_b1 dac6_b0
+ vcs_dac vthp6 vthn6 vdd vss tdac
Xsl6 vop von vthp6 vthn6 ck1 sp6 sn6 vdd vss slicer
Xsr6 sn6 sp6 t6 tb6 vdd vss srlatch
Xdac7 dac7_row7 dac7_row6 dac7_row5 dac7_row4 dac7_row3 dac7_row2 dac7_row1 dac7_row7b dac7_row6b dac7_row5b dac7_row4b dac7_row3b dac7_row2b dac7_row1b dac7_col6 dac7_col5 dac7_col4 dac7_col3 dac7_col2 dac7_col1 dac7_col0 dac7_col6b dac7_col5b dac7_col4b dac7_col3b dac7_col2b dac7_col1b dac7_col0b dac7_b1 dac7_b0
+ vcs_dac vthp7 vthn7 vdd vss tdac
Xsl7 vop von vthp7 vthn7 ck1 sp7 sn7 vdd vss slicer
Xsr7 sn7 sp7 t7 tb7 vdd vss srlatch

* gray decode
Xt2b0 t0 t1 t2 msb0 lsb0 vdd vss t2b
Xt2b1 t4 t5 t6 msb1 lsb1 vdd vss t2b

* demux to 2 GHz, symbol bits ordered err msb lsb
Xdmx t3 msb0 lsb0 t7 msb1 lsb1 ck0 rst
+ dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk2g clk1g vdd vss demux14

* supply decoupling
Xdecap vdd vss decap

* wire on every net made here
Cw0 vip vss {wire*wirescale}
Cw1 vin vss {wire*wirescale}
Cw2 vop vss {wire*wirescale}
Cw3 von vss {wire*wirescale}
Cw4 vbn_ctle vss {wire*wirescale}
Cw5 vbn_dac vss {wire*wirescale}
Cw62 vcs_dac vss {wire*wirescale}
Cw64 vcm vss {wire*wirescale}
Cw6 ck0 vss {wire*wirescale}
Cw8 ck1 vss {wire*wirescale}
Cw63 ck1d vss {wire*wirescale}
Cw10 msb0 vss {wire*wirescale}
Cw11 lsb0 vss {wire*wirescale}
Cw12 msb1 vss {wire*wirescale}
Cw13 lsb1 vss {wire*wirescale}
Cw14 vthp0 vss {wire*wirescale}
Cw15 vthn0 vss {wire*wirescale}
Cw16 sp0 vss {wire*wirescale}
Cw17 sn0 vss {wire*wirescale}
Cw18 t0 vss {wire*wirescale}
Cw19 tb0 vss {wire*wirescale}
Cw20 vthp1 vss {wire*wirescale}
Cw21 vthn1 vss {wire*wirescale}
Cw22 sp1 vss {wire*wirescale}
Cw23 sn1 vss {wire*wirescale}
Cw24 t1 vss {wire*wirescale}
Cw25 tb1 vss {wire*wirescale}
Cw26 vthp2 vss {wire*wirescale}
Cw27 vthn2 vss {wire*wirescale}
Cw28 sp2 vss {wire*wirescale}
Cw29 sn2 vss {wire*wirescale}
Cw30 t2 vss {wire*wirescale}
Cw31 tb2 vss {wire*wirescale}
Cw32 vthp3 vss {wire*wirescale}
Cw33 vthn3 vss {wire*wirescale}
Cw34 sp3 vss {wire*wirescale}
Cw35 sn3 vss {wire*wirescale}
Cw36 t3 vss {wire*wirescale}
Cw37 tb3 vss {wire*wirescale}
Cw38 vthp4 vss {wire*wirescale}
Cw39 vthn4 vss {wire*wirescale}
Cw40 sp4 vss {wire*wirescale}
Cw41 sn4 vss {wire*wirescale}
Cw42 t4 vss {wire*wirescale}
Cw43 tb4 vss {wire*wirescale}
Cw44 vthp5 vss {wire*wirescale}
Cw45 vthn5 vss {wire*wirescale}
Cw46 sp5 vss {wire*wirescale}
Cw47 sn5 vss {wire*wirescale}
Cw48 t5 vss {wire*wirescale}
Cw49 tb5 vss {wire*wirescale}
Cw50 vthp6 vss {wire*wirescale}
Cw51 vthn6 vss {wire*wirescale}
Cw52 sp6 vss {wire*wirescale}
Cw53 sn6 vss {wire*wirescale}
Cw54 t6 vss {wire*wirescale}
Cw55 tb6 vss {wire*wirescale}
Cw56 vthp7 vss {wire*wirescale}
Cw57 vthn7 vss {wire*wirescale}
Cw58 sp7 vss {wire*wirescale}
Cw59 sn7 vss {wire*wirescale}
Cw60 t7 vss {wire*wirescale}
Cw61 tb7 vss {wire*wirescale}
.ends rx_top
