* Channel SDD21 and pulse response between 100 ohm differential ports
.include ../bench/channel.sp

* tx.sp is written into the run folder by test_channel
.include tx.sp

Vacp srcp txp dc 0 ac 0.5
Vacn srcn txn dc 0 ac 0.5 180
Rsp srcp inp 50
Rsn srcn inn 50

Xchannel inp inn outp outn channel

Rlp outp 0 50
Rln outn 0 50

.control
ac lin 4000 10meg 40g
wrdata ac.dat v(outp)-v(outn)
tran 1p 3n 0 1p
wrdata tran.dat v(outp)-v(outn)
.endc

.end
