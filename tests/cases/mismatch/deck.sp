* flattener test deck
Vdd vdd 0 0.7
XTOP a b out vdd 0 block
Xalone a b y2 vdd 0 pair
.end
