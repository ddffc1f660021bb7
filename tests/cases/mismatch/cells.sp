* two-level cells for the flattener tests
.subckt pair a b out vdd vss
N1 out a tail vss nmos_lvt l=20n nfin=2   $ first device
N2 vdd b tail vss nmos_lvt l=20n nfin=2
R1 tail vss {1k*rscale}
.ends pair

.subckt block in1 in2 y vdd vss
* nested definition, seen only inside block
.subckt leaf p q
C1 p q {1f*cscale}
.ends leaf
Xp in1 in2 mid vdd vss pair
Xl mid y leaf
Rload vdd
+ y 2k
.ends block
