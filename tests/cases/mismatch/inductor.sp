.subckt odd a b
L1 a b 1n
.ends odd
