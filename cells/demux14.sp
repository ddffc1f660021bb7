* demux14: 1:4 TSPC demultiplexer of both phases to a 2 GHz word
.subckt demux14
+ d0_2 d0_1 d0_0 d1_2 d1_1 d1_0 ck0 rst dout23 dout22 dout21 dout20 dout19
+ dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk2g clk1g vdd vss

* falling-edge clock for phase 1
Npck0b ck0b ck0 vdd vdd pmos_lvt l=20n nfin=4  $ 4 fins: fans out to seven flip-flops and the first divider
Nnck0b ck0b ck0 vss vss nmos_lvt l=20n nfin=4  $ 4 fins: balanced with the pull-up

* divider chain, held by rst
Xdiv4g ck0b rst clk4g clk4g_n vdd vss div2
Xdiv2g clk4g rst clk2g_raw clk2g_raw_n vdd vss div2
Xdiv1g load_odd rst clk1g_raw clk1g_raw_n vdd vss div2

* load clocks
* load_even takes the divider output a full ck0 cycle after it moves, so the
* ripple delay of the chain never reaches the word registers. load_odd follows
* half a cycle later, in the middle of the phase 1 shift window.
Xload_even clk2g_raw ck0b load_even vdd vss tspc_dff
Xload_odd load_even ck0 load_odd vdd vss tspc_dff
Npeven_a load_even_a load_even vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins: clocks six flip-flops with a short edge
Nneven_a load_even_a load_even vss vss nmos_lvt l=20n nfin=3  $ 3 fins: balanced with the pull-up
Npodd_a load_odd_a load_odd vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins: clocks six flip-flops with a short edge
Nnodd_a load_odd_a load_odd vss vss nmos_lvt l=20n nfin=3  $ 3 fins: balanced with the pull-up

* word clocks
* Both come from identical flip-flops on the same ck0 edge, so their rising
* edges coincide. clk2g rises one ck0 cycle after the last word register loads.
Xclk2g load_odd ck0 clk2g vdd vss tspc_dff
Xclk1g clk1g_raw ck0 clk1g vdd vss tspc_dff

* phase 0 shift registers
Xeven_lsb_1 d0_0 ck0 even_lsb_1 vdd vss tspc_dff
Xeven_lsb_2 even_lsb_1 ck0 even_lsb_2 vdd vss tspc_dff
Xeven_msb_1 d0_1 ck0 even_msb_1 vdd vss tspc_dff
Xeven_msb_2 even_msb_1 ck0 even_msb_2 vdd vss tspc_dff
Xeven_err_1 d0_2 ck0 even_err_1 vdd vss tspc_dff
Xeven_err_2 even_err_1 ck0 even_err_2 vdd vss tspc_dff

* phase 0 word registers
* The two older symbols of a phase load when its load clock falls and the two
* newer ones when it rises 250 ps later, which saves two shift stages a lane.
Xsym0_lsb even_lsb_2 load_even_a dout0 vdd vss tspc_dff
Xsym2_lsb even_lsb_1 load_even_a dout6 vdd vss tspc_dff
Xsym0_msb even_msb_2 load_even_a dout1 vdd vss tspc_dff
Xsym2_msb even_msb_1 load_even_a dout7 vdd vss tspc_dff
Xsym0_err even_err_2 load_even_a dout2 vdd vss tspc_dff
Xsym2_err even_err_1 load_even_a dout8 vdd vss tspc_dff
Xsym4_lsb even_lsb_2 load_even dout12 vdd vss tspc_dff
Xsym6_lsb even_lsb_1 load_even dout18 vdd vss tspc_dff
Xsym4_msb even_msb_2 load_even dout13 vdd vss tspc_dff
Xsym6_msb even_msb_1 load_even dout19 vdd vss tspc_dff
Xsym4_err even_err_2 load_even dout14 vdd vss tspc_dff
Xsym6_err even_err_1 load_even dout20 vdd vss tspc_dff

* phase 1 shift registers
Xodd_lsb_1 d1_0 ck0b odd_lsb_1 vdd vss tspc_dff
Xodd_lsb_2 odd_lsb_1 ck0b odd_lsb_2 vdd vss tspc_dff
Xodd_msb_1 d1_1 ck0b odd_msb_1 vdd vss tspc_dff
Xodd_msb_2 odd_msb_1 ck0b odd_msb_2 vdd vss tspc_dff
Xodd_err_1 d1_2 ck0b odd_err_1 vdd vss tspc_dff
Xodd_err_2 odd_err_1 ck0b odd_err_2 vdd vss tspc_dff

* phase 1 word registers
Xsym1_lsb odd_lsb_2 load_odd_a dout3 vdd vss tspc_dff
Xsym3_lsb odd_lsb_1 load_odd_a dout9 vdd vss tspc_dff
Xsym1_msb odd_msb_2 load_odd_a dout4 vdd vss tspc_dff
Xsym3_msb odd_msb_1 load_odd_a dout10 vdd vss tspc_dff
Xsym1_err odd_err_2 load_odd_a dout5 vdd vss tspc_dff
Xsym3_err odd_err_1 load_odd_a dout11 vdd vss tspc_dff
Xsym5_lsb odd_lsb_2 load_odd dout15 vdd vss tspc_dff
Xsym7_lsb odd_lsb_1 load_odd dout21 vdd vss tspc_dff
Xsym5_msb odd_msb_2 load_odd dout16 vdd vss tspc_dff
Xsym7_msb odd_msb_1 load_odd dout22 vdd vss tspc_dff
Xsym5_err odd_err_2 load_odd dout17 vdd vss tspc_dff
Xsym7_err odd_err_1 load_odd dout23 vdd vss tspc_dff

* wire
Cck0b ck0b vss {wire*wirescale}
Cclk4g clk4g vss {wire*wirescale}
Cclk4g_n clk4g_n vss {wire*wirescale}
Cclk2g_raw clk2g_raw vss {wire*wirescale}
Cclk2g_raw_n clk2g_raw_n vss {wire*wirescale}
Cclk1g_raw clk1g_raw vss {wire*wirescale}
Cclk1g_raw_n clk1g_raw_n vss {wire*wirescale}
Cload_even load_even vss {wire*wirescale}
Cload_even_a load_even_a vss {wire*wirescale}
Cload_odd load_odd vss {wire*wirescale}
Cload_odd_a load_odd_a vss {wire*wirescale}
Ceven_lsb_1 even_lsb_1 vss {wire*wirescale}
Ceven_lsb_2 even_lsb_2 vss {wire*wirescale}
Ceven_msb_1 even_msb_1 vss {wire*wirescale}
Ceven_msb_2 even_msb_2 vss {wire*wirescale}
Ceven_err_1 even_err_1 vss {wire*wirescale}
Ceven_err_2 even_err_2 vss {wire*wirescale}
Codd_lsb_1 odd_lsb_1 vss {wire*wirescale}
Codd_lsb_2 odd_lsb_2 vss {wire*wirescale}
Codd_msb_1 odd_msb_1 vss {wire*wirescale}
Codd_msb_2 odd_msb_2 vss {wire*wirescale}
Codd_err_1 odd_err_1 vss {wire*wirescale}
Codd_err_2 odd_err_2 vss {wire*wirescale}
.ends demux14
