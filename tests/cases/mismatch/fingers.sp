* a cell of parallel fingers for the merge tests
.subckt fingers in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2   $ four fingers of one device
N2 out in vss vss nmos_lvt l=20n nfin=2
N3 out in vss vss nmos_lvt l=20n nfin=2
N4 out in vss vss nmos_lvt l=20n nfin=2
N5 out in vss vss nmos_lvt l=20n nfin=4
Np out in vdd vdd pmos_lvt l=20n nfin=2 m=2
R1 out vdd {10k*rscale}
C1 out vss {1f*cscale}
.ends fingers
