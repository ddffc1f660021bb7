* a row of three pairs on their own select lines, for the merge tests
.subckt row s0 s1 s2 in out vdd vss
Xp0 s0 in out vdd vss pair
Xp1 s1 in out vdd vss pair
Xp2 s2 in out vdd vss pair
Rrow out vdd {10k*rscale}
Crow out vss {2f*cscale}
.ends row
