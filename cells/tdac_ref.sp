* tdac_ref: full-scale reference shared by the eight threshold DACs
.subckt tdac_ref vbn vcs vdd vss

* The loop holds 3/7 of vdd across Rreplica, which carries the current of 64 DAC
* source instances. Each instance then carries vdd x 3 / (7 x 64 Rreplica), so
* the DAC step is a fraction of vdd set by Rload / Rreplica and rscale drops out.

* divider
Rtop vdd tap {300k*rscale} $ 3/7 of vdd, 2.3 uA of divider current
Rbottom tap vss {400k*rscale} $ tap at 0.40 V at tt

* replica of 64 source instances
Rreplica vdd replica {65.96k*rscale} $ 0.3 V at 4.55 uA gives 71 nA an instance and a 2.83 mV step at tt
Nreplica1 replica vcs sreplica1 vss nmos_lvt l=20n nfin=1 $ same as a DAC source instance
Nreplica2 replica vcs sreplica2 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica3 replica vcs sreplica3 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica4 replica vcs sreplica4 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica5 replica vcs sreplica5 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica6 replica vcs sreplica6 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica7 replica vcs sreplica7 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica8 replica vcs sreplica8 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica9 replica vcs sreplica9 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica10 replica vcs sreplica10 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica11 replica vcs sreplica11 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica12 replica vcs sreplica12 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica13 replica vcs sreplica13 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica14 replica vcs sreplica14 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica15 replica vcs sreplica15 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica16 replica vcs sreplica16 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica17 replica vcs sreplica17 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica18 replica vcs sreplica18 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica19 replica vcs sreplica19 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica20 replica vcs sreplica20 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica21 replica vcs sreplica21 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica22 replica vcs sreplica22 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica23 replica vcs sreplica23 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica24 replica vcs sreplica24 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica25 replica vcs sreplica25 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica26 replica vcs sreplica26 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica27 replica vcs sreplica27 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica28 replica vcs sreplica28 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica29 replica vcs sreplica29 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica30 replica vcs sreplica30 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica31 replica vcs sreplica31 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica32 replica vcs sreplica32 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica33 replica vcs sreplica33 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica34 replica vcs sreplica34 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica35 replica vcs sreplica35 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica36 replica vcs sreplica36 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica37 replica vcs sreplica37 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica38 replica vcs sreplica38 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica39 replica vcs sreplica39 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica40 replica vcs sreplica40 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica41 replica vcs sreplica41 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica42 replica vcs sreplica42 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica43 replica vcs sreplica43 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica44 replica vcs sreplica44 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica45 replica vcs sreplica45 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica46 replica vcs sreplica46 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica47 replica vcs sreplica47 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica48 replica vcs sreplica48 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica49 replica vcs sreplica49 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica50 replica vcs sreplica50 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica51 replica vcs sreplica51 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica52 replica vcs sreplica52 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica53 replica vcs sreplica53 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica54 replica vcs sreplica54 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica55 replica vcs sreplica55 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica56 replica vcs sreplica56 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica57 replica vcs sreplica57 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica58 replica vcs sreplica58 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica59 replica vcs sreplica59 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica60 replica vcs sreplica60 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica61 replica vcs sreplica61 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica62 replica vcs sreplica62 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica63 replica vcs sreplica63 vss nmos_lvt l=20n nfin=1 $ as above
Nreplica64 replica vcs sreplica64 vss nmos_lvt l=20n nfin=1 $ as above
Rreplica1 sreplica1 vss {3meg*rscale} $ same as a DAC source resistor
Rreplica2 sreplica2 vss {3meg*rscale} $ as above
Rreplica3 sreplica3 vss {3meg*rscale} $ as above
Rreplica4 sreplica4 vss {3meg*rscale} $ as above
Rreplica5 sreplica5 vss {3meg*rscale} $ as above
Rreplica6 sreplica6 vss {3meg*rscale} $ as above
Rreplica7 sreplica7 vss {3meg*rscale} $ as above
Rreplica8 sreplica8 vss {3meg*rscale} $ as above
Rreplica9 sreplica9 vss {3meg*rscale} $ as above
Rreplica10 sreplica10 vss {3meg*rscale} $ as above
Rreplica11 sreplica11 vss {3meg*rscale} $ as above
Rreplica12 sreplica12 vss {3meg*rscale} $ as above
Rreplica13 sreplica13 vss {3meg*rscale} $ as above
Rreplica14 sreplica14 vss {3meg*rscale} $ as above
Rreplica15 sreplica15 vss {3meg*rscale} $ as above
Rreplica16 sreplica16 vss {3meg*rscale} $ as above
Rreplica17 sreplica17 vss {3meg*rscale} $ as above
Rreplica18 sreplica18 vss {3meg*rscale} $ as above
Rreplica19 sreplica19 vss {3meg*rscale} $ as above
Rreplica20 sreplica20 vss {3meg*rscale} $ as above
Rreplica21 sreplica21 vss {3meg*rscale} $ as above
Rreplica22 sreplica22 vss {3meg*rscale} $ as above
Rreplica23 sreplica23 vss {3meg*rscale} $ as above
Rreplica24 sreplica24 vss {3meg*rscale} $ as above
Rreplica25 sreplica25 vss {3meg*rscale} $ as above
Rreplica26 sreplica26 vss {3meg*rscale} $ as above
Rreplica27 sreplica27 vss {3meg*rscale} $ as above
Rreplica28 sreplica28 vss {3meg*rscale} $ as above
Rreplica29 sreplica29 vss {3meg*rscale} $ as above
Rreplica30 sreplica30 vss {3meg*rscale} $ as above
Rreplica31 sreplica31 vss {3meg*rscale} $ as above
Rreplica32 sreplica32 vss {3meg*rscale} $ as above
Rreplica33 sreplica33 vss {3meg*rscale} $ as above
Rreplica34 sreplica34 vss {3meg*rscale} $ as above
Rreplica35 sreplica35 vss {3meg*rscale} $ as above
Rreplica36 sreplica36 vss {3meg*rscale} $ as above
Rreplica37 sreplica37 vss {3meg*rscale} $ as above
Rreplica38 sreplica38 vss {3meg*rscale} $ as above
Rreplica39 sreplica39 vss {3meg*rscale} $ as above
Rreplica40 sreplica40 vss {3meg*rscale} $ as above
Rreplica41 sreplica41 vss {3meg*rscale} $ as above
Rreplica42 sreplica42 vss {3meg*rscale} $ as above
Rreplica43 sreplica43 vss {3meg*rscale} $ as above
Rreplica44 sreplica44 vss {3meg*rscale} $ as above
Rreplica45 sreplica45 vss {3meg*rscale} $ as above
Rreplica46 sreplica46 vss {3meg*rscale} $ as above
Rreplica47 sreplica47 vss {3meg*rscale} $ as above
Rreplica48 sreplica48 vss {3meg*rscale} $ as above
Rreplica49 sreplica49 vss {3meg*rscale} $ as above
Rreplica50 sreplica50 vss {3meg*rscale} $ as above
Rreplica51 sreplica51 vss {3meg*rscale} $ as above
Rreplica52 sreplica52 vss {3meg*rscale} $ as above
Rreplica53 sreplica53 vss {3meg*rscale} $ as above
Rreplica54 sreplica54 vss {3meg*rscale} $ as above
Rreplica55 sreplica55 vss {3meg*rscale} $ as above
Rreplica56 sreplica56 vss {3meg*rscale} $ as above
Rreplica57 sreplica57 vss {3meg*rscale} $ as above
Rreplica58 sreplica58 vss {3meg*rscale} $ as above
Rreplica59 sreplica59 vss {3meg*rscale} $ as above
Rreplica60 sreplica60 vss {3meg*rscale} $ as above
Rreplica61 sreplica61 vss {3meg*rscale} $ as above
Rreplica62 sreplica62 vss {3meg*rscale} $ as above
Rreplica63 sreplica63 vss {3meg*rscale} $ as above
Rreplica64 sreplica64 vss {3meg*rscale} $ as above

* loop amplifier
* With 48 instances a side the pair's offset is about 2.5 mV σ against 0.3 V.
* The loads are eight degenerated instances a side, so their own offset adds
* about 2 mV at the input.
Ntail tail vbn vss vss nmos_lvt l=20n nfin=2 $ 2 fins of the vbn bank: 6.2 uA
Nref1 mirror tap tail vss nmos_lvt l=20n nfin=1 $ one of 48 instances a side
Nref2 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref3 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref4 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref5 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref6 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref7 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref8 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref9 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref10 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref11 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref12 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref13 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref14 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref15 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref16 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref17 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref18 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref19 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref20 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref21 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref22 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref23 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref24 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref25 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref26 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref27 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref28 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref29 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref30 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref31 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref32 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref33 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref34 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref35 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref36 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref37 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref38 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref39 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref40 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref41 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref42 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref43 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref44 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref45 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref46 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref47 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nref48 mirror tap tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense1 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ same as Nref1
Nsense2 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense3 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense4 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense5 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense6 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense7 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense8 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense9 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense10 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense11 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense12 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense13 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense14 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense15 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense16 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense17 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense18 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense19 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense20 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense21 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense22 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense23 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense24 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense25 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense26 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense27 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense28 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense29 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense30 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense31 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense32 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense33 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense34 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense35 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense36 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense37 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense38 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense39 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense40 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense41 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense42 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense43 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense44 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense45 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense46 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense47 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Nsense48 stage1 replica tail vss nmos_lvt l=20n nfin=1 $ as above
Npmirror1 mirror mirror smirror1 vdd pmos_lvt l=20n nfin=1 $ eight instances at 0.39 uA
Rmirror1 vdd smirror1 {200k*rscale} $ 78 mV, about twice 1/gm
Npmirror2 mirror mirror smirror2 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror2 vdd smirror2 {200k*rscale} $ as above
Npmirror3 mirror mirror smirror3 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror3 vdd smirror3 {200k*rscale} $ as above
Npmirror4 mirror mirror smirror4 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror4 vdd smirror4 {200k*rscale} $ as above
Npmirror5 mirror mirror smirror5 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror5 vdd smirror5 {200k*rscale} $ as above
Npmirror6 mirror mirror smirror6 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror6 vdd smirror6 {200k*rscale} $ as above
Npmirror7 mirror mirror smirror7 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror7 vdd smirror7 {200k*rscale} $ as above
Npmirror8 mirror mirror smirror8 vdd pmos_lvt l=20n nfin=1 $ as above
Rmirror8 vdd smirror8 {200k*rscale} $ as above
Npload1 stage1 mirror sload1 vdd pmos_lvt l=20n nfin=1 $ same as Npmirror1
Rload1 vdd sload1 {200k*rscale} $ same as Rmirror1
Npload2 stage1 mirror sload2 vdd pmos_lvt l=20n nfin=1 $ as above
Rload2 vdd sload2 {200k*rscale} $ same as Rmirror1
Npload3 stage1 mirror sload3 vdd pmos_lvt l=20n nfin=1 $ as above
Rload3 vdd sload3 {200k*rscale} $ same as Rmirror1
Npload4 stage1 mirror sload4 vdd pmos_lvt l=20n nfin=1 $ as above
Rload4 vdd sload4 {200k*rscale} $ same as Rmirror1
Npload5 stage1 mirror sload5 vdd pmos_lvt l=20n nfin=1 $ as above
Rload5 vdd sload5 {200k*rscale} $ same as Rmirror1
Npload6 stage1 mirror sload6 vdd pmos_lvt l=20n nfin=1 $ as above
Rload6 vdd sload6 {200k*rscale} $ same as Rmirror1
Npload7 stage1 mirror sload7 vdd pmos_lvt l=20n nfin=1 $ as above
Rload7 vdd sload7 {200k*rscale} $ same as Rmirror1
Npload8 stage1 mirror sload8 vdd pmos_lvt l=20n nfin=1 $ as above
Rload8 vdd sload8 {200k*rscale} $ same as Rmirror1
Npdrive1 vcs stage1 sdrive1 vdd pmos_lvt l=20n nfin=1 $ sixteen instances, twice the load, so the first stage sits balanced
Rdrive1 vdd sdrive1 {200k*rscale} $ same as Rmirror1
Npdrive2 vcs stage1 sdrive2 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive2 vdd sdrive2 {200k*rscale} $ same as Rmirror1
Npdrive3 vcs stage1 sdrive3 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive3 vdd sdrive3 {200k*rscale} $ same as Rmirror1
Npdrive4 vcs stage1 sdrive4 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive4 vdd sdrive4 {200k*rscale} $ same as Rmirror1
Npdrive5 vcs stage1 sdrive5 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive5 vdd sdrive5 {200k*rscale} $ same as Rmirror1
Npdrive6 vcs stage1 sdrive6 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive6 vdd sdrive6 {200k*rscale} $ same as Rmirror1
Npdrive7 vcs stage1 sdrive7 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive7 vdd sdrive7 {200k*rscale} $ same as Rmirror1
Npdrive8 vcs stage1 sdrive8 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive8 vdd sdrive8 {200k*rscale} $ same as Rmirror1
Npdrive9 vcs stage1 sdrive9 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive9 vdd sdrive9 {200k*rscale} $ same as Rmirror1
Npdrive10 vcs stage1 sdrive10 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive10 vdd sdrive10 {200k*rscale} $ same as Rmirror1
Npdrive11 vcs stage1 sdrive11 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive11 vdd sdrive11 {200k*rscale} $ same as Rmirror1
Npdrive12 vcs stage1 sdrive12 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive12 vdd sdrive12 {200k*rscale} $ same as Rmirror1
Npdrive13 vcs stage1 sdrive13 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive13 vdd sdrive13 {200k*rscale} $ same as Rmirror1
Npdrive14 vcs stage1 sdrive14 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive14 vdd sdrive14 {200k*rscale} $ same as Rmirror1
Npdrive15 vcs stage1 sdrive15 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive15 vdd sdrive15 {200k*rscale} $ same as Rmirror1
Npdrive16 vcs stage1 sdrive16 vdd pmos_lvt l=20n nfin=1 $ as above
Rdrive16 vdd sdrive16 {200k*rscale} $ same as Rmirror1
Nsink vcs vbn vss vss nmos_lvt l=20n nfin=2 $ matches the tail, so the drive carries twice the load current at balance

* compensation
Rzero stage1 zero {20k*rscale} $ moves the Miller zero into the left half plane
Cmiller zero vcs {500f*cscale} $ splits the stage1 and vcs poles
Cvcs vcs vss {2p*cscale} $ the vcs line to eight DACs and the gates of 2,040 instances on it

* wire load
Cwire1 tap vss {wire*wirescale}
Cwire2 replica vss {wire*wirescale}
Cwire3 tail vss {wire*wirescale}
Cwire4 mirror vss {wire*wirescale}
Cwire5 stage1 vss {wire*wirescale}
Cwire6 zero vss {wire*wirescale}
Cwire7 vcs vss {wire*wirescale}
Cwire8 sreplica1 vss {wire*wirescale}
Cwire9 sreplica2 vss {wire*wirescale}
Cwire10 sreplica3 vss {wire*wirescale}
Cwire11 sreplica4 vss {wire*wirescale}
Cwire12 sreplica5 vss {wire*wirescale}
Cwire13 sreplica6 vss {wire*wirescale}
Cwire14 sreplica7 vss {wire*wirescale}
Cwire15 sreplica8 vss {wire*wirescale}
Cwire16 sreplica9 vss {wire*wirescale}
Cwire17 sreplica10 vss {wire*wirescale}
Cwire18 sreplica11 vss {wire*wirescale}
Cwire19 sreplica12 vss {wire*wirescale}
Cwire20 sreplica13 vss {wire*wirescale}
Cwire21 sreplica14 vss {wire*wirescale}
Cwire22 sreplica15 vss {wire*wirescale}
Cwire23 sreplica16 vss {wire*wirescale}
Cwire24 sreplica17 vss {wire*wirescale}
Cwire25 sreplica18 vss {wire*wirescale}
Cwire26 sreplica19 vss {wire*wirescale}
Cwire27 sreplica20 vss {wire*wirescale}
Cwire28 sreplica21 vss {wire*wirescale}
Cwire29 sreplica22 vss {wire*wirescale}
Cwire30 sreplica23 vss {wire*wirescale}
Cwire31 sreplica24 vss {wire*wirescale}
Cwire32 sreplica25 vss {wire*wirescale}
Cwire33 sreplica26 vss {wire*wirescale}
Cwire34 sreplica27 vss {wire*wirescale}
Cwire35 sreplica28 vss {wire*wirescale}
Cwire36 sreplica29 vss {wire*wirescale}
Cwire37 sreplica30 vss {wire*wirescale}
Cwire38 sreplica31 vss {wire*wirescale}
Cwire39 sreplica32 vss {wire*wirescale}
Cwire40 sreplica33 vss {wire*wirescale}
Cwire41 sreplica34 vss {wire*wirescale}
Cwire42 sreplica35 vss {wire*wirescale}
Cwire43 sreplica36 vss {wire*wirescale}
Cwire44 sreplica37 vss {wire*wirescale}
Cwire45 sreplica38 vss {wire*wirescale}
Cwire46 sreplica39 vss {wire*wirescale}
Cwire47 sreplica40 vss {wire*wirescale}
Cwire48 sreplica41 vss {wire*wirescale}
Cwire49 sreplica42 vss {wire*wirescale}
Cwire50 sreplica43 vss {wire*wirescale}
Cwire51 sreplica44 vss {wire*wirescale}
Cwire52 sreplica45 vss {wire*wirescale}
Cwire53 sreplica46 vss {wire*wirescale}
Cwire54 sreplica47 vss {wire*wirescale}
Cwire55 sreplica48 vss {wire*wirescale}
Cwire56 sreplica49 vss {wire*wirescale}
Cwire57 sreplica50 vss {wire*wirescale}
Cwire58 sreplica51 vss {wire*wirescale}
Cwire59 sreplica52 vss {wire*wirescale}
Cwire60 sreplica53 vss {wire*wirescale}
Cwire61 sreplica54 vss {wire*wirescale}
Cwire62 sreplica55 vss {wire*wirescale}
Cwire63 sreplica56 vss {wire*wirescale}
Cwire64 sreplica57 vss {wire*wirescale}
Cwire65 sreplica58 vss {wire*wirescale}
Cwire66 sreplica59 vss {wire*wirescale}
Cwire67 sreplica60 vss {wire*wirescale}
Cwire68 sreplica61 vss {wire*wirescale}
Cwire69 sreplica62 vss {wire*wirescale}
Cwire70 sreplica63 vss {wire*wirescale}
Cwire71 sreplica64 vss {wire*wirescale}
Cwire72 smirror1 vss {wire*wirescale}
Cwire73 smirror2 vss {wire*wirescale}
Cwire74 smirror3 vss {wire*wirescale}
Cwire75 smirror4 vss {wire*wirescale}
Cwire76 smirror5 vss {wire*wirescale}
Cwire77 smirror6 vss {wire*wirescale}
Cwire78 smirror7 vss {wire*wirescale}
Cwire79 smirror8 vss {wire*wirescale}
Cwire80 sload1 vss {wire*wirescale}
Cwire81 sload2 vss {wire*wirescale}
Cwire82 sload3 vss {wire*wirescale}
Cwire83 sload4 vss {wire*wirescale}
Cwire84 sload5 vss {wire*wirescale}
Cwire85 sload6 vss {wire*wirescale}
Cwire86 sload7 vss {wire*wirescale}
Cwire87 sload8 vss {wire*wirescale}
Cwire88 sdrive1 vss {wire*wirescale}
Cwire89 sdrive2 vss {wire*wirescale}
Cwire90 sdrive3 vss {wire*wirescale}
Cwire91 sdrive4 vss {wire*wirescale}
Cwire92 sdrive5 vss {wire*wirescale}
Cwire93 sdrive6 vss {wire*wirescale}
Cwire94 sdrive7 vss {wire*wirescale}
Cwire95 sdrive8 vss {wire*wirescale}
Cwire96 sdrive9 vss {wire*wirescale}
Cwire97 sdrive10 vss {wire*wirescale}
Cwire98 sdrive11 vss {wire*wirescale}
Cwire99 sdrive12 vss {wire*wirescale}
Cwire100 sdrive13 vss {wire*wirescale}
Cwire101 sdrive14 vss {wire*wirescale}
Cwire102 sdrive15 vss {wire*wirescale}
Cwire103 sdrive16 vss {wire*wirescale}
.ends tdac_ref
