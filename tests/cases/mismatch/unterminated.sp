.subckt broken a b
R1 a b 1k
