* demux14 testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wire=0.15f wirescale=1
.include cells/tspc_dff.sp
.include cells/div2.sp
.include cells/demux14.sp

* Each decision changes tlaunch after its own ck0 edge at the demux pins. The
* sources are delayed by tskew, the delay of the clock taper less that of the
* data driver.
.param tlaunch=50p tskew=8p
.param tlaunch0={tlaunch+tskew} tlaunch1={tlaunch+tskew+62.5p}
.param trelease=515p tstop=6n

.subckt sink in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cin in vss {wire*wirescale}
.ends sink

.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends driver

* supplies
* Both supplies ramp up from zero. A start at full supply leaves the dynamic
* nodes without a DC path, and the operating point then fails at ss.
Vdut vdd 0 pwl(0 0 150p {vdd})
Vbench vbench 0 pwl(0 0 150p {vdd})

* ck0 through a two-stage taper
Vck ck0_src 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Nck1p ck0_mid ck0_src vbench vbench pmos_lvt l=20n nfin=4
Nck1n ck0_mid ck0_src 0 0 nmos_lvt l=20n nfin=4
Nck2p ck0 ck0_mid vbench vbench pmos_lvt l=20n nfin=5
Nck2n ck0 ck0_mid 0 0 nmos_lvt l=20n nfin=5
Cck0 ck0 0 {wire*wirescale}

* reset, released once the clocks run
Vrst rst_src 0 pwl(0 0 {trelease-25p} 0 {trelease+25p} {vdd})
Xrst rst_src rst vbench 0 driver

* decisions, repeating every 7 to 15 symbols so no lane repeats with the word
Vd0_0 d0_0_src 0 pwl(0 0 375p 0 390p {vdd} 500p {vdd} 515p 0 625p 0 640p {vdd} 875p {vdd}
+ 890p 0 1250p 0 1265p {vdd} 1375p {vdd} 1390p 0 1500p 0 1515p {vdd} 1750p {vdd} 1765p 0
+ 2125p 0 2140p {vdd} 2250p {vdd} 2265p 0 2375p 0 2390p {vdd} 2625p {vdd} 2640p 0 3000p 0
+ 3015p {vdd} 3125p {vdd} 3140p 0 3250p 0 3265p {vdd} 3500p {vdd} 3515p 0 3875p 0
+ 3890p {vdd} 4000p {vdd} 4015p 0 4125p 0 4140p {vdd} 4375p {vdd} 4390p 0 4750p 0
+ 4765p {vdd} 4875p {vdd} 4890p 0 5000p 0 5015p {vdd} 5250p {vdd} 5265p 0 5625p 0
+ 5640p {vdd} 5750p {vdd} 5765p 0 5875p 0 5890p {vdd} 6125p {vdd} 6140p 0) td={tlaunch0}
Vd0_1 d0_1_src 0 pwl(0 0 500p 0 515p {vdd} 875p {vdd} 890p 0 1000p 0 1015p {vdd}
+ 1250p {vdd} 1265p 0 1500p 0 1515p {vdd} 1625p {vdd} 1640p 0 1750p 0 1765p {vdd}
+ 1875p {vdd} 1890p 0 2375p 0 2390p {vdd} 2750p {vdd} 2765p 0 2875p 0 2890p {vdd}
+ 3125p {vdd} 3140p 0 3375p 0 3390p {vdd} 3500p {vdd} 3515p 0 3625p 0 3640p {vdd}
+ 3750p {vdd} 3765p 0 4250p 0 4265p {vdd} 4625p {vdd} 4640p 0 4750p 0 4765p {vdd}
+ 5000p {vdd} 5015p 0 5250p 0 5265p {vdd} 5375p {vdd} 5390p 0 5500p 0 5515p {vdd}
+ 5625p {vdd} 5640p 0 6125p 0 6140p {vdd}) td={tlaunch0}
Vd0_2 d0_2_src 0 pwl(0 0 250p 0 265p {vdd} 375p {vdd} 390p 0 500p 0 515p {vdd} 750p {vdd}
+ 765p 0 875p 0 890p {vdd} 1125p {vdd} 1140p 0 1375p 0 1390p {vdd} 1500p {vdd} 1515p 0
+ 1625p 0 1640p {vdd} 1875p {vdd} 1890p 0 2000p 0 2015p {vdd} 2250p {vdd} 2265p 0 2500p 0
+ 2515p {vdd} 2625p {vdd} 2640p 0 2750p 0 2765p {vdd} 3000p {vdd} 3015p 0 3125p 0
+ 3140p {vdd} 3375p {vdd} 3390p 0 3625p 0 3640p {vdd} 3750p {vdd} 3765p 0 3875p 0
+ 3890p {vdd} 4125p {vdd} 4140p 0 4250p 0 4265p {vdd} 4500p {vdd} 4515p 0 4750p 0
+ 4765p {vdd} 4875p {vdd} 4890p 0 5000p 0 5015p {vdd} 5250p {vdd} 5265p 0 5375p 0
+ 5390p {vdd} 5625p {vdd} 5640p 0 5875p 0 5890p {vdd} 6000p {vdd} 6015p 0 6125p 0
+ 6140p {vdd} 6375p {vdd} 6390p 0) td={tlaunch0}
Vd1_0 d1_0_src 0 pwl(0 0 125p 0 140p {vdd} 375p {vdd} 390p 0 500p 0 515p {vdd} 625p {vdd}
+ 640p 0 1000p 0 1015p {vdd} 1250p {vdd} 1265p 0 1375p 0 1390p {vdd} 1500p {vdd} 1515p 0
+ 1875p 0 1890p {vdd} 2125p {vdd} 2140p 0 2250p 0 2265p {vdd} 2375p {vdd} 2390p 0 2750p 0
+ 2765p {vdd} 3000p {vdd} 3015p 0 3125p 0 3140p {vdd} 3250p {vdd} 3265p 0 3625p 0
+ 3640p {vdd} 3875p {vdd} 3890p 0 4000p 0 4015p {vdd} 4125p {vdd} 4140p 0 4500p 0
+ 4515p {vdd} 4750p {vdd} 4765p 0 4875p 0 4890p {vdd} 5000p {vdd} 5015p 0 5375p 0
+ 5390p {vdd} 5625p {vdd} 5640p 0 5750p 0 5765p {vdd} 5875p {vdd} 5890p 0 6250p 0
+ 6265p {vdd}) td={tlaunch1}
Vd1_1 d1_1_src 0 pwl(0 0 375p 0 390p {vdd} 750p {vdd} 765p 0 875p 0 890p {vdd}
+ 1125p {vdd} 1140p 0 1250p 0 1265p {vdd} 1375p {vdd} 1390p 0 1750p 0 1765p {vdd}
+ 2125p {vdd} 2140p 0 2250p 0 2265p {vdd} 2500p {vdd} 2515p 0 2625p 0 2640p {vdd}
+ 2750p {vdd} 2765p 0 3125p 0 3140p {vdd} 3500p {vdd} 3515p 0 3625p 0 3640p {vdd}
+ 3875p {vdd} 3890p 0 4000p 0 4015p {vdd} 4125p {vdd} 4140p 0 4500p 0 4515p {vdd}
+ 4875p {vdd} 4890p 0 5000p 0 5015p {vdd} 5250p {vdd} 5265p 0 5375p 0 5390p {vdd}
+ 5500p {vdd} 5515p 0 5875p 0 5890p {vdd} 6250p {vdd} 6265p 0 6375p 0 6390p {vdd}) td={tlaunch1}
Vd1_2 d1_2_src 0 pwl(0 0 625p 0 640p {vdd} 875p {vdd} 890p 0 1125p 0 1140p {vdd}
+ 1250p {vdd} 1265p 0 1375p 0 1390p {vdd} 1500p {vdd} 1515p 0 2250p 0 2265p {vdd}
+ 2500p {vdd} 2515p 0 2750p 0 2765p {vdd} 2875p {vdd} 2890p 0 3000p 0 3015p {vdd}
+ 3125p {vdd} 3140p 0 3875p 0 3890p {vdd} 4125p {vdd} 4140p 0 4375p 0 4390p {vdd}
+ 4500p {vdd} 4515p 0 4625p 0 4640p {vdd} 4750p {vdd} 4765p 0 5500p 0 5515p {vdd}
+ 5750p {vdd} 5765p 0 6000p 0 6015p {vdd} 6125p {vdd} 6140p 0 6250p 0 6265p {vdd}
+ 6375p {vdd} 6390p 0) td={tlaunch1}
Xd0_0 d0_0_src d0_0 vbench 0 driver
Xd0_1 d0_1_src d0_1 vbench 0 driver
Xd0_2 d0_2_src d0_2 vbench 0 driver
Xd1_0 d1_0_src d1_0 vbench 0 driver
Xd1_1 d1_1_src d1_1 vbench 0 driver
Xd1_2 d1_2_src d1_2 vbench 0 driver

Xdut d0_2 d0_1 d0_0 d1_2 d1_1 d1_0 ck0 rst
+ dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk2g clk1g vdd 0 demux14

* one gate load on every output
Xload23 dout23 vbench 0 sink
Xload22 dout22 vbench 0 sink
Xload21 dout21 vbench 0 sink
Xload20 dout20 vbench 0 sink
Xload19 dout19 vbench 0 sink
Xload18 dout18 vbench 0 sink
Xload17 dout17 vbench 0 sink
Xload16 dout16 vbench 0 sink
Xload15 dout15 vbench 0 sink
Xload14 dout14 vbench 0 sink
Xload13 dout13 vbench 0 sink
Xload12 dout12 vbench 0 sink
Xload11 dout11 vbench 0 sink
Xload10 dout10 vbench 0 sink
Xload9 dout9 vbench 0 sink
Xload8 dout8 vbench 0 sink
Xload7 dout7 vbench 0 sink
Xload6 dout6 vbench 0 sink
Xload5 dout5 vbench 0 sink
Xload4 dout4 vbench 0 sink
Xload3 dout3 vbench 0 sink
Xload2 dout2 vbench 0 sink
Xload1 dout1 vbench 0 sink
Xload0 dout0 vbench 0 sink
Xload_clk2g clk2g vbench 0 sink
Xload_clk1g clk1g vbench 0 sink

.save v(vdd) v(ck0) v(rst) v(d0_0) v(d0_1) v(d0_2) v(d1_0) v(d1_1) v(d1_2) v(clk2g) v(clk1g) i(vdut)
.save v(dout23) v(dout22) v(dout21) v(dout20) v(dout19) v(dout18) v(dout17) v(dout16) v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 1p {tstop} 0 1p
.csparam tran_stop={tstop}

.control
run
* end-of-run check: a transient that stops early can still exit 0
let tran_end = time[length(time) - 1]
if tran_end lt tran_stop - 1e-15
  echo transient ended at $&tran_end s before its stop time
  quit 1
end
let tstop_value = time[length(time)-1]
let vfinal = v(vdd)[length(time)-1]
meas tran supply_current avg i(vdut) from=2n to=$&tstop_value
let power_mw = -supply_current*vfinal*1e3
print power_mw
wrdata demux14_wave.txt v(ck0) v(rst) v(clk2g) v(clk1g) v(d0_0) v(d0_1) v(d0_2) v(d1_0) v(d1_1) v(d1_2) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23)
echo analysis_done
.endc
.end
