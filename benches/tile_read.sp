ashen-duet word-pair tile, read of a 0x00 word

vdd vdd 0 {vdd}

x1 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ rrow0 rrow1 wrow0 wrow1 rcol wcol setp vdd vdd vssc vdd 0 wordpair

* read bitlines precharged, each with the rest of its column
crbl0 rbl0 0 20f
crbl1 rbl1 0 20f
crbl2 rbl2 0 20f
crbl3 rbl3 0 20f
crbl4 rbl4 0 20f
crbl5 rbl5 0 20f
crbl6 rbl6 0 20f
crbl7 rbl7 0 20f

* write bitlines parked high
rwbl0 vdd wbl0 500
rwbl1 vdd wbl1 500
rwbl2 vdd wbl2 500
rwbl3 vdd wbl3 500
rwbl4 vdd wbl4 500
rwbl5 vdd wbl5 500
rwbl6 vdd wbl6 500
rwbl7 vdd wbl7 500

* word 0 selected by its row, the column select opens the read
vrrow0 rrow0_in 0 {vdd}
vrrow1 rrow1_in 0 0
vwrow0 wrow0_in 0 0
vwrow1 wrow1_in 0 0
vrcol rcol_in 0 pwl(0 0 0.5n 0 0.65n {vdd})
vwcol wcol_in 0 0
vsetp setp_in 0 0
rrrow0 rrow0_in rrow0 500
rrrow1 rrow1_in rrow1 500
rwrow0 wrow0_in wrow0 500
rwrow1 wrow1_in wrow1 500
rrcol rcol_in rcol 500
rwcol wcol_in wcol 500
rsetp setp_in setp 500

* word 0 holds 0x00, word 1 holds 0xFF so that its idle read devices clamp nothing
.ic v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd}
+ v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd}
+ v(x1.xbit0_0.q)=0 v(x1.xbit0_0.qb)={vdd} v(x1.xbit0_1.q)=0 v(x1.xbit0_1.qb)={vdd}
+ v(x1.xbit0_2.q)=0 v(x1.xbit0_2.qb)={vdd} v(x1.xbit0_3.q)=0 v(x1.xbit0_3.qb)={vdd}
+ v(x1.xbit0_4.q)=0 v(x1.xbit0_4.qb)={vdd} v(x1.xbit0_5.q)=0 v(x1.xbit0_5.qb)={vdd}
+ v(x1.xbit0_6.q)=0 v(x1.xbit0_6.qb)={vdd} v(x1.xbit0_7.q)=0 v(x1.xbit0_7.qb)={vdd}
+ v(x1.xbit1_0.q)={vdd} v(x1.xbit1_0.qb)=0 v(x1.xbit1_1.q)={vdd} v(x1.xbit1_1.qb)=0
+ v(x1.xbit1_2.q)={vdd} v(x1.xbit1_2.qb)=0 v(x1.xbit1_3.q)={vdd} v(x1.xbit1_3.qb)=0
+ v(x1.xbit1_4.q)={vdd} v(x1.xbit1_4.qb)=0 v(x1.xbit1_5.q)={vdd} v(x1.xbit1_5.qb)=0
+ v(x1.xbit1_6.q)={vdd} v(x1.xbit1_6.qb)=0 v(x1.xbit1_7.q)={vdd} v(x1.xbit1_7.qb)=0

.tran 2p 3n uic

.meas tran t_col when v(rcol)={0.5*vdd} rise=1
.meas tran t_rbl0 when v(rbl0)={0.5*vdd} fall=1
.meas tran t_rbl3 when v(rbl3)={0.5*vdd} fall=1
.meas tran t_rbl7 when v(rbl7)={0.5*vdd} fall=1
.meas tran rbl_fall_ns param='(max(t_rbl0, max(t_rbl3, t_rbl7)) - t_col) * 1e9'

.end
