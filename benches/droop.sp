ashen_duet read-1 bitline droop on the keeper alone, one word column

.param t_preb=2n t_read=3n t_write=7n t_stop=13.6n

vdd vdd 0 {vdd}

* word column 0: eight word pairs, word 2r in row r
* Word 6 (tile 1, row 1) is read and word 4 (tile 1, row 0) is written. The other row lines are held low.
xwp0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc0 vdd 0 wordpair
xwp1 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 rrow3 wrow2 0 rcol wcol setp vdd vdd vssc1 vdd 0 wordpair
xwp2 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc2 vdd 0 wordpair
xwp3 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc3 vdd 0 wordpair
xwp4 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc4 vdd 0 wordpair
xwp5 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc5 vdd 0 wordpair
xwp6 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc6 vdd 0 wordpair
xwp7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 0 0 rcol wcol setp vdd vdd vssc7 vdd 0 wordpair

* sense, keeper gated by SO
xsense0 rbl0 preb so0 vdd 0 rbl_sense
xsense1 rbl1 preb so1 vdd 0 rbl_sense
xsense2 rbl2 preb so2 vdd 0 rbl_sense
xsense3 rbl3 preb so3 vdd 0 rbl_sense
xsense4 rbl4 preb so4 vdd 0 rbl_sense
xsense5 rbl5 preb so5 vdd 0 rbl_sense
xsense6 rbl6 preb so6 vdd 0 rbl_sense
xsense7 rbl7 preb so7 vdd 0 rbl_sense

* data out as the SO load, word column 0 selected, strobe low
xdout0 so0 0 0 0 dout0 vdd 0 dout
xdout1 so1 0 0 0 dout1 vdd 0 dout
xdout2 so2 0 0 0 dout2 vdd 0 dout
xdout3 so3 0 0 0 dout3 vdd 0 dout
xdout4 so4 0 0 0 dout4 vdd 0 dout
xdout5 so5 0 0 0 dout5 vdd 0 dout
xdout6 so6 0 0 0 dout6 vdd 0 dout
xdout7 so7 0 0 0 dout7 vdd 0 dout
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f

* write bitline drivers
xwbl0 wdq0 setp wdcol wbl0 vdd 0 wbl_driver
xwbl1 wdq1 setp wdcol wbl1 vdd 0 wbl_driver
xwbl2 wdq2 setp wdcol wbl2 vdd 0 wbl_driver
xwbl3 wdq3 setp wdcol wbl3 vdd 0 wbl_driver
xwbl4 wdq4 setp wdcol wbl4 vdd 0 wbl_driver
xwbl5 wdq5 setp wdcol wbl5 vdd 0 wbl_driver
xwbl6 wdq6 setp wdcol wbl6 vdd 0 wbl_driver
xwbl7 wdq7 setp wdcol wbl7 vdd 0 wbl_driver

* precharge off for the whole window
vpreb preb_src 0 pwl(0 0 {t_preb} 0 {t_preb+0.15n} {vdd})
rpreb preb_src preb 500

* read of word 6, RWL held up to the end of the run
vrrow3 rrow3_src 0 pwl(0 0 1n 0 {1n+0.15n} {vdd})
rrrow3 rrow3_src rrow3 500
vrcol rcol_src 0 pwl(0 0 {t_read} 0 {t_read+0.15n} {vdd})
rrcol rcol_src rcol 500

* write of 0x00 to word 4, phase A then phase B
* Every WBL of the column falls when SETP ends phase A, in the middle of the read window.
vwrow2 wrow2_src 0 pwl(0 0 {t_write-1n} 0 {t_write-1n+0.15n} {vdd})
rwrow2 wrow2_src wrow2 500
vsetp setp_src 0 pwl(0 0 {t_write-0.5n} 0 {t_write-0.5n+0.15n} {vdd} {t_write+1.5n} {vdd} {t_write+1.5n+0.15n} 0)
rsetp setp_src setp 500
vwcol wcol_src 0 pwl(0 0 {t_write} 0 {t_write+0.15n} {vdd})
rwcol wcol_src wcol 500
vwdcol wdcol_src 0 pwl(0 0 {t_write+1n} 0 {t_write+1n+0.15n} {vdd})
rwdcol wdcol_src wdcol 500
vwd wd_src 0 0
rwd0 wd_src wdq0 500
rwd1 wd_src wdq1 500
rwd2 wd_src wdq2 500
rwd3 wd_src wdq3 500
rwd4 wd_src wdq4 500
rwd5 wd_src wdq5 500
rwd6 wd_src wdq6 500
rwd7 wd_src wdq7 500

* global wire estimates, as in the macro
cw_rrow3 rrow3 0 12f
cw_wrow2 wrow2 0 12f
cw_rcol rcol 0 20f
cw_wcol wcol 0 20f
cw_wdcol wdcol 0 20f
cw_setp setp 0 40f
cw_preb preb 0 20f
cw_wdq0 wdq0 0 16f
cw_wdq1 wdq1 0 16f
cw_wdq2 wdq2 0 16f
cw_wdq3 wdq3 0 16f
cw_wdq4 wdq4 0 16f
cw_wdq5 wdq5 0 16f
cw_wdq6 wdq6 0 16f
cw_wdq7 wdq7 0 16f

* bitlines high, word drivers idle
.ic v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd}
.ic v(wbl0)={vdd} v(wbl1)={vdd} v(wbl2)={vdd} v(wbl3)={vdd} v(wbl4)={vdd} v(wbl5)={vdd} v(wbl6)={vdd} v(wbl7)={vdd}
.ic v(xwp0.rsel0)={vdd} v(xwp0.rsel1)={vdd} v(xwp0.wsel0)={vdd} v(xwp0.wsel1)={vdd}
.ic v(xwp1.rsel0)={vdd} v(xwp1.rsel1)={vdd} v(xwp1.wsel0)={vdd} v(xwp1.wsel1)={vdd}
.ic v(xwp2.rsel0)={vdd} v(xwp2.rsel1)={vdd} v(xwp2.wsel0)={vdd} v(xwp2.wsel1)={vdd}
.ic v(xwp3.rsel0)={vdd} v(xwp3.rsel1)={vdd} v(xwp3.wsel0)={vdd} v(xwp3.wsel1)={vdd}
.ic v(xwp4.rsel0)={vdd} v(xwp4.rsel1)={vdd} v(xwp4.wsel0)={vdd} v(xwp4.wsel1)={vdd}
.ic v(xwp5.rsel0)={vdd} v(xwp5.rsel1)={vdd} v(xwp5.wsel0)={vdd} v(xwp5.wsel1)={vdd}
.ic v(xwp6.rsel0)={vdd} v(xwp6.rsel1)={vdd} v(xwp6.wsel0)={vdd} v(xwp6.wsel1)={vdd}
.ic v(xwp7.rsel0)={vdd} v(xwp7.rsel1)={vdd} v(xwp7.wsel0)={vdd} v(xwp7.wsel1)={vdd}

* cell states: word 6 reads 0x02, word 0 holds 0x00 and every other word 0xFF
* An idle foot is held at VDD only through RP. Word 0's zeros join RBL1 to the seven discharged
* bitlines through its foot, and with no other idle zero to share their current that foot sags
* furthest. Idle ones leave their read devices off, so they neither leak nor share the current.
.ic v(xwp0.xbit0_0_q)=0 v(xwp0.xbit0_0_qb)={vdd} v(xwp0.xbit0_1_q)=0 v(xwp0.xbit0_1_qb)={vdd} v(xwp0.xbit0_2_q)=0 v(xwp0.xbit0_2_qb)={vdd} v(xwp0.xbit0_3_q)=0 v(xwp0.xbit0_3_qb)={vdd}
+ v(xwp0.xbit0_4_q)=0 v(xwp0.xbit0_4_qb)={vdd} v(xwp0.xbit0_5_q)=0 v(xwp0.xbit0_5_qb)={vdd} v(xwp0.xbit0_6_q)=0 v(xwp0.xbit0_6_qb)={vdd} v(xwp0.xbit0_7_q)=0 v(xwp0.xbit0_7_qb)={vdd}
.ic v(xwp0.xbit1_0_q)={vdd} v(xwp0.xbit1_0_qb)=0 v(xwp0.xbit1_1_q)={vdd} v(xwp0.xbit1_1_qb)=0 v(xwp0.xbit1_2_q)={vdd} v(xwp0.xbit1_2_qb)=0 v(xwp0.xbit1_3_q)={vdd} v(xwp0.xbit1_3_qb)=0
+ v(xwp0.xbit1_4_q)={vdd} v(xwp0.xbit1_4_qb)=0 v(xwp0.xbit1_5_q)={vdd} v(xwp0.xbit1_5_qb)=0 v(xwp0.xbit1_6_q)={vdd} v(xwp0.xbit1_6_qb)=0 v(xwp0.xbit1_7_q)={vdd} v(xwp0.xbit1_7_qb)=0
.ic v(xwp1.xbit0_0_q)={vdd} v(xwp1.xbit0_0_qb)=0 v(xwp1.xbit0_1_q)={vdd} v(xwp1.xbit0_1_qb)=0 v(xwp1.xbit0_2_q)={vdd} v(xwp1.xbit0_2_qb)=0 v(xwp1.xbit0_3_q)={vdd} v(xwp1.xbit0_3_qb)=0
+ v(xwp1.xbit0_4_q)={vdd} v(xwp1.xbit0_4_qb)=0 v(xwp1.xbit0_5_q)={vdd} v(xwp1.xbit0_5_qb)=0 v(xwp1.xbit0_6_q)={vdd} v(xwp1.xbit0_6_qb)=0 v(xwp1.xbit0_7_q)={vdd} v(xwp1.xbit0_7_qb)=0
.ic v(xwp1.xbit1_0_q)=0 v(xwp1.xbit1_0_qb)={vdd} v(xwp1.xbit1_1_q)={vdd} v(xwp1.xbit1_1_qb)=0 v(xwp1.xbit1_2_q)=0 v(xwp1.xbit1_2_qb)={vdd} v(xwp1.xbit1_3_q)=0 v(xwp1.xbit1_3_qb)={vdd}
+ v(xwp1.xbit1_4_q)=0 v(xwp1.xbit1_4_qb)={vdd} v(xwp1.xbit1_5_q)=0 v(xwp1.xbit1_5_qb)={vdd} v(xwp1.xbit1_6_q)=0 v(xwp1.xbit1_6_qb)={vdd} v(xwp1.xbit1_7_q)=0 v(xwp1.xbit1_7_qb)={vdd}
.ic v(xwp2.xbit0_0_q)={vdd} v(xwp2.xbit0_0_qb)=0 v(xwp2.xbit0_1_q)={vdd} v(xwp2.xbit0_1_qb)=0 v(xwp2.xbit0_2_q)={vdd} v(xwp2.xbit0_2_qb)=0 v(xwp2.xbit0_3_q)={vdd} v(xwp2.xbit0_3_qb)=0
+ v(xwp2.xbit0_4_q)={vdd} v(xwp2.xbit0_4_qb)=0 v(xwp2.xbit0_5_q)={vdd} v(xwp2.xbit0_5_qb)=0 v(xwp2.xbit0_6_q)={vdd} v(xwp2.xbit0_6_qb)=0 v(xwp2.xbit0_7_q)={vdd} v(xwp2.xbit0_7_qb)=0
.ic v(xwp2.xbit1_0_q)={vdd} v(xwp2.xbit1_0_qb)=0 v(xwp2.xbit1_1_q)={vdd} v(xwp2.xbit1_1_qb)=0 v(xwp2.xbit1_2_q)={vdd} v(xwp2.xbit1_2_qb)=0 v(xwp2.xbit1_3_q)={vdd} v(xwp2.xbit1_3_qb)=0
+ v(xwp2.xbit1_4_q)={vdd} v(xwp2.xbit1_4_qb)=0 v(xwp2.xbit1_5_q)={vdd} v(xwp2.xbit1_5_qb)=0 v(xwp2.xbit1_6_q)={vdd} v(xwp2.xbit1_6_qb)=0 v(xwp2.xbit1_7_q)={vdd} v(xwp2.xbit1_7_qb)=0
.ic v(xwp3.xbit0_0_q)={vdd} v(xwp3.xbit0_0_qb)=0 v(xwp3.xbit0_1_q)={vdd} v(xwp3.xbit0_1_qb)=0 v(xwp3.xbit0_2_q)={vdd} v(xwp3.xbit0_2_qb)=0 v(xwp3.xbit0_3_q)={vdd} v(xwp3.xbit0_3_qb)=0
+ v(xwp3.xbit0_4_q)={vdd} v(xwp3.xbit0_4_qb)=0 v(xwp3.xbit0_5_q)={vdd} v(xwp3.xbit0_5_qb)=0 v(xwp3.xbit0_6_q)={vdd} v(xwp3.xbit0_6_qb)=0 v(xwp3.xbit0_7_q)={vdd} v(xwp3.xbit0_7_qb)=0
.ic v(xwp3.xbit1_0_q)={vdd} v(xwp3.xbit1_0_qb)=0 v(xwp3.xbit1_1_q)={vdd} v(xwp3.xbit1_1_qb)=0 v(xwp3.xbit1_2_q)={vdd} v(xwp3.xbit1_2_qb)=0 v(xwp3.xbit1_3_q)={vdd} v(xwp3.xbit1_3_qb)=0
+ v(xwp3.xbit1_4_q)={vdd} v(xwp3.xbit1_4_qb)=0 v(xwp3.xbit1_5_q)={vdd} v(xwp3.xbit1_5_qb)=0 v(xwp3.xbit1_6_q)={vdd} v(xwp3.xbit1_6_qb)=0 v(xwp3.xbit1_7_q)={vdd} v(xwp3.xbit1_7_qb)=0
.ic v(xwp4.xbit0_0_q)={vdd} v(xwp4.xbit0_0_qb)=0 v(xwp4.xbit0_1_q)={vdd} v(xwp4.xbit0_1_qb)=0 v(xwp4.xbit0_2_q)={vdd} v(xwp4.xbit0_2_qb)=0 v(xwp4.xbit0_3_q)={vdd} v(xwp4.xbit0_3_qb)=0
+ v(xwp4.xbit0_4_q)={vdd} v(xwp4.xbit0_4_qb)=0 v(xwp4.xbit0_5_q)={vdd} v(xwp4.xbit0_5_qb)=0 v(xwp4.xbit0_6_q)={vdd} v(xwp4.xbit0_6_qb)=0 v(xwp4.xbit0_7_q)={vdd} v(xwp4.xbit0_7_qb)=0
.ic v(xwp4.xbit1_0_q)={vdd} v(xwp4.xbit1_0_qb)=0 v(xwp4.xbit1_1_q)={vdd} v(xwp4.xbit1_1_qb)=0 v(xwp4.xbit1_2_q)={vdd} v(xwp4.xbit1_2_qb)=0 v(xwp4.xbit1_3_q)={vdd} v(xwp4.xbit1_3_qb)=0
+ v(xwp4.xbit1_4_q)={vdd} v(xwp4.xbit1_4_qb)=0 v(xwp4.xbit1_5_q)={vdd} v(xwp4.xbit1_5_qb)=0 v(xwp4.xbit1_6_q)={vdd} v(xwp4.xbit1_6_qb)=0 v(xwp4.xbit1_7_q)={vdd} v(xwp4.xbit1_7_qb)=0
.ic v(xwp5.xbit0_0_q)={vdd} v(xwp5.xbit0_0_qb)=0 v(xwp5.xbit0_1_q)={vdd} v(xwp5.xbit0_1_qb)=0 v(xwp5.xbit0_2_q)={vdd} v(xwp5.xbit0_2_qb)=0 v(xwp5.xbit0_3_q)={vdd} v(xwp5.xbit0_3_qb)=0
+ v(xwp5.xbit0_4_q)={vdd} v(xwp5.xbit0_4_qb)=0 v(xwp5.xbit0_5_q)={vdd} v(xwp5.xbit0_5_qb)=0 v(xwp5.xbit0_6_q)={vdd} v(xwp5.xbit0_6_qb)=0 v(xwp5.xbit0_7_q)={vdd} v(xwp5.xbit0_7_qb)=0
.ic v(xwp5.xbit1_0_q)={vdd} v(xwp5.xbit1_0_qb)=0 v(xwp5.xbit1_1_q)={vdd} v(xwp5.xbit1_1_qb)=0 v(xwp5.xbit1_2_q)={vdd} v(xwp5.xbit1_2_qb)=0 v(xwp5.xbit1_3_q)={vdd} v(xwp5.xbit1_3_qb)=0
+ v(xwp5.xbit1_4_q)={vdd} v(xwp5.xbit1_4_qb)=0 v(xwp5.xbit1_5_q)={vdd} v(xwp5.xbit1_5_qb)=0 v(xwp5.xbit1_6_q)={vdd} v(xwp5.xbit1_6_qb)=0 v(xwp5.xbit1_7_q)={vdd} v(xwp5.xbit1_7_qb)=0
.ic v(xwp6.xbit0_0_q)={vdd} v(xwp6.xbit0_0_qb)=0 v(xwp6.xbit0_1_q)={vdd} v(xwp6.xbit0_1_qb)=0 v(xwp6.xbit0_2_q)={vdd} v(xwp6.xbit0_2_qb)=0 v(xwp6.xbit0_3_q)={vdd} v(xwp6.xbit0_3_qb)=0
+ v(xwp6.xbit0_4_q)={vdd} v(xwp6.xbit0_4_qb)=0 v(xwp6.xbit0_5_q)={vdd} v(xwp6.xbit0_5_qb)=0 v(xwp6.xbit0_6_q)={vdd} v(xwp6.xbit0_6_qb)=0 v(xwp6.xbit0_7_q)={vdd} v(xwp6.xbit0_7_qb)=0
.ic v(xwp6.xbit1_0_q)={vdd} v(xwp6.xbit1_0_qb)=0 v(xwp6.xbit1_1_q)={vdd} v(xwp6.xbit1_1_qb)=0 v(xwp6.xbit1_2_q)={vdd} v(xwp6.xbit1_2_qb)=0 v(xwp6.xbit1_3_q)={vdd} v(xwp6.xbit1_3_qb)=0
+ v(xwp6.xbit1_4_q)={vdd} v(xwp6.xbit1_4_qb)=0 v(xwp6.xbit1_5_q)={vdd} v(xwp6.xbit1_5_qb)=0 v(xwp6.xbit1_6_q)={vdd} v(xwp6.xbit1_6_qb)=0 v(xwp6.xbit1_7_q)={vdd} v(xwp6.xbit1_7_qb)=0
.ic v(xwp7.xbit0_0_q)={vdd} v(xwp7.xbit0_0_qb)=0 v(xwp7.xbit0_1_q)={vdd} v(xwp7.xbit0_1_qb)=0 v(xwp7.xbit0_2_q)={vdd} v(xwp7.xbit0_2_qb)=0 v(xwp7.xbit0_3_q)={vdd} v(xwp7.xbit0_3_qb)=0
+ v(xwp7.xbit0_4_q)={vdd} v(xwp7.xbit0_4_qb)=0 v(xwp7.xbit0_5_q)={vdd} v(xwp7.xbit0_5_qb)=0 v(xwp7.xbit0_6_q)={vdd} v(xwp7.xbit0_6_qb)=0 v(xwp7.xbit0_7_q)={vdd} v(xwp7.xbit0_7_qb)=0
.ic v(xwp7.xbit1_0_q)={vdd} v(xwp7.xbit1_0_qb)=0 v(xwp7.xbit1_1_q)={vdd} v(xwp7.xbit1_1_qb)=0 v(xwp7.xbit1_2_q)={vdd} v(xwp7.xbit1_2_qb)=0 v(xwp7.xbit1_3_q)={vdd} v(xwp7.xbit1_3_qb)=0
+ v(xwp7.xbit1_4_q)={vdd} v(xwp7.xbit1_4_qb)=0 v(xwp7.xbit1_5_q)={vdd} v(xwp7.xbit1_5_qb)=0 v(xwp7.xbit1_6_q)={vdd} v(xwp7.xbit1_6_qb)=0 v(xwp7.xbit1_7_q)={vdd} v(xwp7.xbit1_7_qb)=0

.save v(vdd) v(preb) v(rbl1) v(so1) v(wbl1) v(xwp1.rwl1)
.tran 20p {t_stop} 0 50p uic

.control
run
let vsupply = v(vdd)[0]
let half = 0.5*vsupply
let level90 = 0.9*vsupply

* window from the selected RWL at 50%
meas tran trwl when v(xwp1.rwl1)=half rise=1
let tend = trwl + 10e-9
meas tran rbl_low min v(rbl1) from=$&trwl to=$&tend
meas tran rbl_end find v(rbl1) at=$&tend
meas tran so_peak max v(so1) from=$&trwl to=$&tend

* falling WBL of the same bit
meas tran twbl when v(wbl1)=half fall=1
meas tran twbl_start when v(wbl1)=level90 fall=1
let tstep_end = twbl_start + 1e-9
meas tran rbl_wbl find v(rbl1) at=$&twbl_start
meas tran rbl_step min v(rbl1) from=$&twbl_start to=$&tstep_end

* span with precharge off and RWL up
let inside = (time ge trwl) * (time le tend)
let lost = inside * (((v(xwp1.rwl1) lt half) + (v(preb) lt level90)) gt 0)
let tlost = vecmin(time * lost + (1 - lost))
let window_ns = (((tlost + tend) - abs(tlost - tend))/2 - trwl) * 1e9

* SO through half, or the window end if it never gets there
let up = inside * (v(so1) gt half)
let t_above = vecmin(time * up + (1 - up))
let t_below = vecmax(time * (time lt t_above))
let so_above = vecmax(v(so1) * (time eq t_above) - 10 * (time ne t_above))
let so_below = vecmax(v(so1) * (time eq t_below) - 10 * (time ne t_below))
let t_flip = t_below + (t_above - t_below) * (half - so_below) / (so_above - so_below)
let so_flip_ns = ((t_above lt 1) * t_flip + (t_above ge 1) * tend - trwl) * 1e9

let droop_mv = (vsupply - rbl_low) * 1e3
let droop_end_mv = (vsupply - rbl_end) * 1e3
let droop_at_wbl_mv = (vsupply - rbl_wbl) * 1e3
let wbl_step_mv = (rbl_wbl - rbl_step) * 1e3
let wbl_fall_ns = (twbl - trwl) * 1e9
let so_peak_mv = so_peak * 1e3
let read_one_lost = so_peak gt half
echo "droop_mv = $&droop_mv"
echo "droop_end_mv = $&droop_end_mv"
echo "droop_at_wbl_mv = $&droop_at_wbl_mv"
echo "wbl_step_mv = $&wbl_step_mv"
echo "wbl_fall_ns = $&wbl_fall_ns"
echo "so_peak_mv = $&so_peak_mv"
echo "read_one_lost = $&read_one_lost"
echo "so_flip_ns = $&so_flip_ns"
echo "window_ns = $&window_ns"
.endc

.end
