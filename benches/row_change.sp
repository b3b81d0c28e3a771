ashen_duet row change in one word column, read and write ports
.param t0=4n

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {t0} 0.15n 0.15n 10n 20n)
Vhigh high 0 {vdd}
Vlow low 0 0

* row 0 in the first cycle, row 4 in the second: only A2 changes, so the old row falls through
* its high predecode alone, the slower of the two deselect paths
Va2 a2 0 pwl(0 0 {t0+11n} 0 {t0+11.15n} {vdd})

* flops of both ports, timing and both row decoders
xfre high ck req vdd 0 dff
xfra0 low ck raq0 vdd 0 dff
xfra1 low ck raq1 vdd 0 dff
xfra2 low ck raq2 vdd 0 dff
xfra3 a2 ck raq3 vdd 0 dff
xfra4 low ck raq4 vdd 0 dff
xfwe high ck weq vdd 0 dff
xfwa0 low ck waq0 vdd 0 dff
xfwa1 low ck waq1 vdd 0 dff
xfwa2 low ck waq2 vdd 0 dff
xfwa3 a2 ck waq3 vdd 0 dff
xfwa4 low ck waq4 vdd 0 dff
* the eight data flops on CK
xfwd0 low ck wdq0 vdd 0 dff
xfwd1 low ck wdq1 vdd 0 dff
xfwd2 low ck wdq2 vdd 0 dff
xfwd3 low ck wdq3 vdd 0 dff
xfwd4 low ck wdq4 vdd 0 dff
xfwd5 low ck wdq5 vdd 0 dff
xfwd6 low ck wdq6 vdd 0 dff
xfwd7 low ck wdq7 vdd 0 dff
xtiming clk req raq0 weq waq0 ck rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 setp preb strobe vdd vdd 0 timing
xrdec raq1 raq2 raq3 raq4 req rrow0 rrow1 rrow2 rrow3 rrow4 rrow5 rrow6 rrow7 rrow8 rrow9 rrow10 rrow11 rrow12 rrow13 rrow14 rrow15 vdd 0 rowdec
xwdec waq1 waq2 waq3 waq4 weq wrow0 wrow1 wrow2 wrow3 wrow4 wrow5 wrow6 wrow7 wrow8 wrow9 wrow10 wrow11 wrow12 wrow13 wrow14 wrow15 vdd 0 rowdec

* old word (row 0) and new word (row 4), both holding 0xFF, bitlines parked high
xwp0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 rrow0 rrow1 wrow0 wrow1 rcol0 wcol0 setp vdd vdd vssc0 vdd 0 wordpair
xwp2 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 rrow4 rrow5 wrow4 wrow5 rcol0 wcol0 setp vdd vdd vssc2 vdd 0 wordpair
Rrbl0 vdd rbl0 500
Rrbl1 vdd rbl1 500
Rrbl2 vdd rbl2 500
Rrbl3 vdd rbl3 500
Rrbl4 vdd rbl4 500
Rrbl5 vdd rbl5 500
Rrbl6 vdd rbl6 500
Rrbl7 vdd rbl7 500
Rwbl0 vdd wbl0 500
Rwbl1 vdd wbl1 500
Rwbl2 vdd wbl2 500
Rwbl3 vdd wbl3 500
Rwbl4 vdd wbl4 500
Rwbl5 vdd wbl5 500
Rwbl6 vdd wbl6 500
Rwbl7 vdd wbl7 500

* the other six word pairs of column 0 and the 16 word drivers of column 1
xrcolp 0 rcol0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u        $ 12 read NAND2 inputs (XRNP0b, 0.4 um)
xrcoln 0 rcol0 0 0 sg13_lv_nmos w=7.2u l=0.13u            $ 12 x XRNN0b (0.6 um)
xwcolp 0 wcol0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u        $ as xrcolp on WCOL0
xwcoln 0 wcol0 0 0 sg13_lv_nmos w=7.2u l=0.13u            $ as xrcoln
xsetpp 0 setp vdd vdd sg13_lv_pmos w=7.2u l=0.13u         $ 24 WA-gate NAND2 inputs (0.3 um)
xsetpn 0 setp 0 0 sg13_lv_nmos w=14.4u l=0.13u            $ 24 x 0.6 um
xrcol1p 0 rcol1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u       $ 16 read NAND2 inputs
xrcol1n 0 rcol1 0 0 sg13_lv_nmos w=9.6u l=0.13u           $ as xrcol1p
xwcol1p 0 wcol1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u       $ 16 write NAND2 inputs
xwcol1n 0 wcol1 0 0 sg13_lv_nmos w=9.6u l=0.13u           $ as xwcol1p
xrrow0p 0 rrow0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u       $ row 0 in word column 1 (XRNP0a)
xrrow0n 0 rrow0 0 0 sg13_lv_nmos w=0.6u l=0.13u           $ as xrrow0p
xwrow0p 0 wrow0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u       $ as xrrow0p
xwrow0n 0 wrow0 0 0 sg13_lv_nmos w=0.6u l=0.13u           $ as xrrow0n
xrrow4p 0 rrow4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u       $ as xrrow0p
xrrow4n 0 rrow4 0 0 sg13_lv_nmos w=0.6u l=0.13u           $ as xrrow0n
xwrow4p 0 wrow4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u       $ as xrrow0p
xwrow4n 0 wrow4 0 0 sg13_lv_nmos w=0.6u l=0.13u           $ as xrrow0n
xpre vdd preb vdd vdd sg13_lv_pmos w=8.0u l=0.13u         $ 16 bitline precharge devices (XPRE, 0.5 um)

* global wire estimates, as in the macro
Cw_rrow0 rrow0 0 12f
Cw_rrow4 rrow4 0 12f
Cw_wrow0 wrow0 0 12f
Cw_wrow4 wrow4 0 12f
Cw_rcol0 rcol0 0 20f
Cw_rcol1 rcol1 0 20f
Cw_wcol0 wcol0 0 20f
Cw_wcol1 wcol1 0 20f
Cw_setp setp 0 40f
Cw_preb preb 0 20f
Cw_raq1 raq1 0 8f
Cw_raq2 raq2 0 8f
Cw_raq3 raq3 0 8f
Cw_raq4 raq4 0 8f
Cw_waq1 waq1 0 8f
Cw_waq2 waq2 0 8f
Cw_waq3 waq3 0 8f
Cw_waq4 waq4 0 8f
Cw_req req 0 8f
Cw_weq weq 0 8f

* both words hold 0xFF, so the writes of 1s leave them as they are
.ic v(xwp0.xbit0_0_q)={vdd} v(xwp0.xbit0_0_qb)=0 v(xwp0.xbit0_1_q)={vdd} v(xwp0.xbit0_1_qb)=0
.ic v(xwp0.xbit0_2_q)={vdd} v(xwp0.xbit0_2_qb)=0 v(xwp0.xbit0_3_q)={vdd} v(xwp0.xbit0_3_qb)=0
.ic v(xwp0.xbit0_4_q)={vdd} v(xwp0.xbit0_4_qb)=0 v(xwp0.xbit0_5_q)={vdd} v(xwp0.xbit0_5_qb)=0
.ic v(xwp0.xbit0_6_q)={vdd} v(xwp0.xbit0_6_qb)=0 v(xwp0.xbit0_7_q)={vdd} v(xwp0.xbit0_7_qb)=0
.ic v(xwp2.xbit0_0_q)={vdd} v(xwp2.xbit0_0_qb)=0 v(xwp2.xbit0_1_q)={vdd} v(xwp2.xbit0_1_qb)=0
.ic v(xwp2.xbit0_2_q)={vdd} v(xwp2.xbit0_2_qb)=0 v(xwp2.xbit0_3_q)={vdd} v(xwp2.xbit0_3_qb)=0
.ic v(xwp2.xbit0_4_q)={vdd} v(xwp2.xbit0_4_qb)=0 v(xwp2.xbit0_5_q)={vdd} v(xwp2.xbit0_5_qb)=0
.ic v(xwp2.xbit0_6_q)={vdd} v(xwp2.xbit0_6_qb)=0 v(xwp2.xbit0_7_q)={vdd} v(xwp2.xbit0_7_qb)=0

.save v(clk) v(vdd) v(rrow0) v(wrow0) v(rrow4) v(wrow4) v(rcol0) v(wcol0) v(xwp0.wwl0) v(xwp0.rf0) v(xwp2.wwl0) v(xwp2.rf0)
.tran 100p {t0+24n} uic

.control
run
let vsupply = v(vdd)[0]
let threshold = 0.2*vsupply
let half = 0.5*vsupply

* the second edge, where row 0 gives way to row 4
meas tran tclk when v(clk)=half rise=2
meas tran trrow_old when v(rrow0)=threshold fall=1 td=tclk
meas tran trcol when v(rcol0)=threshold rise=1 td=tclk
meas tran twrow_old when v(wrow0)=threshold fall=1 td=tclk
meas tran twcol when v(wcol0)=threshold rise=1 td=tclk
meas tran trrow_new when v(rrow4)=half rise=1 td=tclk
meas tran twrow_new when v(wrow4)=half rise=1 td=tclk
let read_margin_ps = (trcol - trrow_old)*1e12
let write_margin_ps = (twcol - twrow_old)*1e12
let margin_ps = min(read_margin_ps, write_margin_ps)

* old word seen through its drivers while the new one is selected
let tend = tclk + 3.5n
meas tran old_wwl max v(xwp0.wwl0) from=tclk to=tend
meas tran old_rf min v(xwp0.rf0) from=tclk to=tend
meas tran new_wwl max v(xwp2.wwl0) from=tclk to=tend
let old_wwl_mv = old_wwl*1e3
let old_rf_v = old_rf
let new_wwl_v = new_wwl
let rrow_new_ps = (trrow_new - tclk)*1e12
let wrow_new_ps = (twrow_new - tclk)*1e12

echo "margin_ps = $&margin_ps"
echo "read_margin_ps = $&read_margin_ps"
echo "write_margin_ps = $&write_margin_ps"
echo "old_wwl_mv = $&old_wwl_mv"
echo "old_rf_v = $&old_rf_v"
echo "new_wwl_v = $&new_wwl_v"
echo "rrow_new_ps = $&rrow_new_ps"
echo "wrow_new_ps = $&wrow_new_ps"
.endc

.end
