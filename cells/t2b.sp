* t2b: Gray decode of one phase's thermometer
.subckt t2b tlo tmid thi msb lsb vdd vss

* msb path, two inverters to match the lsb depth
Nmp1 tmidb tmid vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: one inverter load of the srlatch output
Nmn1 tmidb tmid vss vss nmos_lvt l=20n nfin=2   $ 2 fins: matches the pmos for a mid-rail trip
Nmp2 msb tmidb vdd vdd pmos_lvt l=20n nfin=3    $ 3 fins: drives a demux flip-flop input and wire
Nmn2 msb tmidb vss vss nmos_lvt l=20n nfin=3    $ 3 fins: symmetric edges with the pmos

* input complements for the xor
Nlp lob tlo vdd vdd pmos_lvt l=20n nfin=2       $ 2 fins: feeds two gates of the aoi
Nln lob tlo vss vss nmos_lvt l=20n nfin=2       $ 2 fins: as above
Nhp hib thi vdd vdd pmos_lvt l=20n nfin=2       $ 2 fins: feeds two gates of the aoi
Nhn hib thi vss vss nmos_lvt l=20n nfin=2       $ 2 fins: as above

* lsb = not(tlo.thi + lob.hib)
Nxp1 xa tlo vdd vdd pmos_lvt l=20n nfin=4       $ 4 fins: two in series in each pull-up path
Nxp2 xa thi vdd vdd pmos_lvt l=20n nfin=4       $ 4 fins: as above
Nxp3 lsb lob xa vdd pmos_lvt l=20n nfin=4       $ 4 fins: as above
Nxp4 lsb hib xa vdd pmos_lvt l=20n nfin=4       $ 4 fins: as above
Nxn1 lsb tlo xb vss nmos_lvt l=20n nfin=3       $ 3 fins: two in series, nmos is stronger than pmos
Nxn2 xb thi vss vss nmos_lvt l=20n nfin=3       $ 3 fins: as above
Nxn3 lsb lob xc vss nmos_lvt l=20n nfin=3       $ 3 fins: as above
Nxn4 xc hib vss vss nmos_lvt l=20n nfin=3       $ 3 fins: as above

* wire on local nets
Cw1 tmidb vss {wire*wirescale}
Cw2 lob vss {wire*wirescale}
Cw3 hib vss {wire*wirescale}
Cw4 xa vss {wire*wirescale}
Cw5 xb vss {wire*wirescale}
Cw6 xc vss {wire*wirescale}
.ends t2b
