* the slice with the logic's input load, flattened on the draw by the lane bench

Xrx padp padn ckpad cknpad irefpad rst cal_short boost1 boost0
+ dac7_row7 dac7_row6 dac7_row5 dac7_row4 dac7_row3 dac7_row2 dac7_row1 dac7_row7b dac7_row6b dac7_row5b dac7_row4b dac7_row3b dac7_row2b dac7_row1b dac7_col6 dac7_col5 dac7_col4 dac7_col3 dac7_col2 dac7_col1 dac7_col0 dac7_col6b dac7_col5b dac7_col4b dac7_col3b dac7_col2b dac7_col1b dac7_col0b dac7_b1 dac7_b0
+ dac6_row7 dac6_row6 dac6_row5 dac6_row4 dac6_row3 dac6_row2 dac6_row1 dac6_row7b dac6_row6b dac6_row5b dac6_row4b dac6_row3b dac6_row2b dac6_row1b dac6_col6 dac6_col5 dac6_col4 dac6_col3 dac6_col2 dac6_col1 dac6_col0 dac6_col6b dac6_col5b dac6_col4b dac6_col3b dac6_col2b dac6_col1b dac6_col0b dac6_b1 dac6_b0
+ dac5_row7 dac5_row6 dac5_row5 dac5_row4 dac5_row3 dac5_row2 dac5_row1 dac5_row7b dac5_row6b dac5_row5b dac5_row4b dac5_row3b dac5_row2b dac5_row1b dac5_col6 dac5_col5 dac5_col4 dac5_col3 dac5_col2 dac5_col1 dac5_col0 dac5_col6b dac5_col5b dac5_col4b dac5_col3b dac5_col2b dac5_col1b dac5_col0b dac5_b1 dac5_b0
+ dac4_row7 dac4_row6 dac4_row5 dac4_row4 dac4_row3 dac4_row2 dac4_row1 dac4_row7b dac4_row6b dac4_row5b dac4_row4b dac4_row3b dac4_row2b dac4_row1b dac4_col6 dac4_col5 dac4_col4 dac4_col3 dac4_col2 dac4_col1 dac4_col0 dac4_col6b dac4_col5b dac4_col4b dac4_col3b dac4_col2b dac4_col1b dac4_col0b dac4_b1 dac4_b0
+ dac3_row7 dac3_row6 dac3_row5 dac3_row4 dac3_row3 dac3_row2 dac3_row1 dac3_row7b dac3_row6b dac3_row5b dac3_row4b dac3_row3b dac3_row2b dac3_row1b dac3_col6 dac3_col5 dac3_col4 dac3_col3 dac3_col2 dac3_col1 dac3_col0 dac3_col6b dac3_col5b dac3_col4b dac3_col3b dac3_col2b dac3_col1b dac3_col0b dac3_b1 dac3_b0
+ dac2_row7 dac2_row6 dac2_row5 dac2_row4 dac2_row3 dac2_row2 dac2_row1 dac2_row7b dac2_row6b dac2_row5b dac2_row4b dac2_row3b dac2_row2b dac2_row1b dac2_col6 dac2_col5 dac2_col4 dac2_col3 dac2_col2 dac2_col1 dac2_col0 dac2_col6b dac2_col5b dac2_col4b dac2_col3b dac2_col2b dac2_col1b dac2_col0b dac2_b1 dac2_b0
+ dac1_row7 dac1_row6 dac1_row5 dac1_row4 dac1_row3 dac1_row2 dac1_row1 dac1_row7b dac1_row6b dac1_row5b dac1_row4b dac1_row3b dac1_row2b dac1_row1b dac1_col6 dac1_col5 dac1_col4 dac1_col3 dac1_col2 dac1_col1 dac1_col0 dac1_col6b dac1_col5b dac1_col4b dac1_col3b dac1_col2b dac1_col1b dac1_col0b dac1_b1 dac1_b0
+ dac0_row7 dac0_row6 dac0_row5 dac0_row4 dac0_row3 dac0_row2 dac0_row1 dac0_row7b dac0_row6b dac0_row5b dac0_row4b dac0_row3b dac0_row2b dac0_row1b dac0_col6 dac0_col5 dac0_col4 dac0_col3 dac0_col2 dac0_col1 dac0_col0 dac0_col6b dac0_col5b dac0_col4b dac0_col3b dac0_col2b dac0_col1b dac0_col0b dac0_b1 dac0_b0
+ dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk2g clk1g vdd_die vss_die rx_top

* logic inputs, 0.5 fF a data pin and 2 fF a clock pin
Cdout0 dout0 0 0.5f
Cdout1 dout1 0 0.5f
Cdout2 dout2 0 0.5f
Cdout3 dout3 0 0.5f
Cdout4 dout4 0 0.5f
Cdout5 dout5 0 0.5f
Cdout6 dout6 0 0.5f
Cdout7 dout7 0 0.5f
Cdout8 dout8 0 0.5f
Cdout9 dout9 0 0.5f
Cdout10 dout10 0 0.5f
Cdout11 dout11 0 0.5f
Cdout12 dout12 0 0.5f
Cdout13 dout13 0 0.5f
Cdout14 dout14 0 0.5f
Cdout15 dout15 0 0.5f
Cdout16 dout16 0 0.5f
Cdout17 dout17 0 0.5f
Cdout18 dout18 0 0.5f
Cdout19 dout19 0 0.5f
Cdout20 dout20 0 0.5f
Cdout21 dout21 0 0.5f
Cdout22 dout22 0 0.5f
Cdout23 dout23 0 0.5f
Cclk2g clk2g 0 2f
Cclk1g clk1g 0 2f
