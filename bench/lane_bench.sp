* bench around the slice: supply, transmitter, channel, clocks and controls

* supply through the package
Vsup vsup 0 {vdd}
Lpkg vsup vpkg 0.4n
Rpkg vpkg vdd_die 0.1

* transmitter, AC coupling and channel
.include "tx.sp"
Rtxp txp txop 50
Rtxn txn txon 50
Ctxpadp txop 0 150f
Ctxpadn txon 0 150f
Cacp txop chp 100n
Cacn txon chn 100n
.include "channel.sp"
Xchannel chp chn padp padn channel
Cpadp padp 0 {150f*cscale}
Cpadn padn 0 {150f*cscale}

* clock phases, 400 mVpp through 50 ohm, 15 ps edges
Vckp ckpsrc 0 PULSE(-0.2 0.2 {clock_delay} 15p 15p 47.5p 125p)
Vckn cknsrc 0 PULSE(-0.2 0.2 {clock_delay+62.5p} 15p 15p 47.5p 125p)
Rckp ckpsrc ckpad 50
Rckn cknsrc cknpad 50
Cckp ckpad 0 {150f*cscale}
Cckn cknpad 0 {150f*cscale}

* reference current
Iref 0 irefpad 50u
Rref irefpad 0 100k

* controls from the logic
Vrst rstsrc 0 PWL(0 {vdd} {rst_release} {vdd} {rst_release+15p} 0)
Rrst rstsrc rst 100
Vcal calsrc 0 0
Rcal calsrc cal_short 100
