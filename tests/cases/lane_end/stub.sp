* stand-in for the lane's pieces, carrying every vector that the lane deck writes
.param stop=2n

.subckt stub_rx inp inn
R1 inp vop 1k
R2 vop ck0 1k
C1 ck0 0 1p
R3 inn von 1k
R4 von ck1 1k
C2 ck1 0 1p
.ends

xrx inp inn stub_rx
Vinp inp 0 sin(0 0.2 1g)
Vinn inn 0 0
Vsup vdd_die 0 0.7
Rload vdd_die 0 1k
Vss vss_die 0 0
Vckp ckpsrc 0 pulse(0 0.7 0 15p 15p 47.5p 125p)
Vckn cknsrc 0 pulse(0.7 0 0 15p 15p 47.5p 125p)
Vclk2g clk2g 0 pulse(0 0.7 0 15p 15p 235p 500p)
Vclk1g clk1g 0 pulse(0 0.7 0 15p 15p 485p 1n)
Vd0 dout0 0 0
Vd1 dout1 0 0.7
Vd2 dout2 0 0
Vd3 dout3 0 0.7
Vd4 dout4 0 0
Vd5 dout5 0 0.7
Vd6 dout6 0 0
Vd7 dout7 0 0.7
Vd8 dout8 0 0
Vd9 dout9 0 0.7
Vd10 dout10 0 0
Vd11 dout11 0 0.7
Vd12 dout12 0 0
Vd13 dout13 0 0.7
Vd14 dout14 0 0
Vd15 dout15 0 0.7
Vd16 dout16 0 0
Vd17 dout17 0 0.7
Vd18 dout18 0 0
Vd19 dout19 0 0.7
Vd20 dout20 0 0
Vd21 dout21 0 0.7
Vd22 dout22 0 0
Vd23 dout23 0 0.7
