ashen_duet strobe margin
.param t0=3n
.options reltol=1e-4

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {t0} 0.15n 0.15n 10n 20n)
Vre re 0 {vdd}

* control and read row decoder, word 0 read
xctrl clk re 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ raq0 raq1 raq2 raq3 raq4 waq0 waq1 waq2 waq3 waq4 wdq0 wdq1 wdq2 wdq3 wdq4 wdq5 wdq6 wdq7
+ req weq rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 setp preb strobe vdd 0 ctrl
xrdec raq1 raq2 raq3 raq4 req rrow0 rrow1 rrow2 rrow3 rrow4 rrow5 rrow6 rrow7 rrow8 rrow9 rrow10 rrow11 rrow12 rrow13 rrow14 rrow15 vdd 0 rowdec

* selected word pair
xwp rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd vdd vdd vdd vdd vdd vdd vdd rrow0 rrow1 0 0 rcol0 wcol0 setp vdd vdd 0 wordpair

* bit 0 of the other 14 words, each with its parked foot
* Each idle foot feeds one bit here instead of eight, so it sags less and clamps RBL0 harder than in the macro.
xidle2 vdd 0 rbl0 rfidle2 0 vdd 0 bitcell
xidle3 vdd 0 rbl0 rfidle3 0 vdd 0 bitcell
xidle4 vdd 0 rbl0 rfidle4 0 vdd 0 bitcell
xidle5 vdd 0 rbl0 rfidle5 0 vdd 0 bitcell
xidle6 vdd 0 rbl0 rfidle6 0 vdd 0 bitcell
xidle7 vdd 0 rbl0 rfidle7 0 vdd 0 bitcell
xidle8 vdd 0 rbl0 rfidle8 0 vdd 0 bitcell
xidle9 vdd 0 rbl0 rfidle9 0 vdd 0 bitcell
xidle10 vdd 0 rbl0 rfidle10 0 vdd 0 bitcell
xidle11 vdd 0 rbl0 rfidle11 0 vdd 0 bitcell
xidle12 vdd 0 rbl0 rfidle12 0 vdd 0 bitcell
xidle13 vdd 0 rbl0 rfidle13 0 vdd 0 bitcell
xidle14 vdd 0 rbl0 rfidle14 0 vdd 0 bitcell
xidle15 vdd 0 rbl0 rfidle15 0 vdd 0 bitcell
xrp2 rfidle2 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp3 rfidle3 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp4 rfidle4 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp5 rfidle5 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp6 rfidle6 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp7 rfidle7 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp8 rfidle8 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp9 rfidle9 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp10 rfidle10 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp11 rfidle11 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp12 rfidle12 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp13 rfidle13 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp14 rfidle14 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp15 rfidle15 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* bits 1 to 7, 14 idle read devices as one clamp
xclamp1 rbl1 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u
xclamp2 rbl2 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u
xclamp3 rbl3 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u
xclamp4 rbl4 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u
xclamp5 rbl5 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u
xclamp6 rbl6 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u
xclamp7 rbl7 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u

* bitline wire of the other seven word pairs, 3.29 fF each as extracted
Crbl0 rbl0 0 23f
Crbl1 rbl1 0 23f
Crbl2 rbl2 0 23f
Crbl3 rbl3 0 23f
Crbl4 rbl4 0 23f
Crbl5 rbl5 0 23f
Crbl6 rbl6 0 23f
Crbl7 rbl7 0 23f

* sense and data out
xsense0 rbl0 preb so0 vdd 0 rbl_sense
xsense1 rbl1 preb so1 vdd 0 rbl_sense
xsense2 rbl2 preb so2 vdd 0 rbl_sense
xsense3 rbl3 preb so3 vdd 0 rbl_sense
xsense4 rbl4 preb so4 vdd 0 rbl_sense
xsense5 rbl5 preb so5 vdd 0 rbl_sense
xsense6 rbl6 preb so6 vdd 0 rbl_sense
xsense7 rbl7 preb so7 vdd 0 rbl_sense
xdout0 so0 0 raq0 strobe dout0 vdd 0 dout
xdout1 so1 0 raq0 strobe dout1 vdd 0 dout
xdout2 so2 0 raq0 strobe dout2 vdd 0 dout
xdout3 so3 0 raq0 strobe dout3 vdd 0 dout
xdout4 so4 0 raq0 strobe dout4 vdd 0 dout
xdout5 so5 0 raq0 strobe dout5 vdd 0 dout
xdout6 so6 0 raq0 strobe dout6 vdd 0 dout
xdout7 so7 0 raq0 strobe dout7 vdd 0 dout
Cload0 dout0 0 20f
Cload1 dout1 0 20f
Cload2 dout2 0 20f
Cload3 dout3 0 20f
Cload4 dout4 0 20f
Cload5 dout5 0 20f
Cload6 dout6 0 20f
Cload7 dout7 0 20f

* loads of word column 1 and of the other word pairs
xpre0 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre1 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre2 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre3 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre4 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre5 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre6 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre7 vdd preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrcolp0 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln0 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp1 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln1 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp2 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln2 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp3 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln3 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp4 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln4 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp5 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln5 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp6 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln6 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp7 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln7 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp8 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln8 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp9 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln9 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp10 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln10 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp11 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln11 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp12 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln12 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xrcolp13 0 rcol0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrcoln13 0 rcol0 0 0 sg13_lv_nmos w=0.6u l=0.13u

* global wire estimates, as in the macro
Cw_rcol0 rcol0 0 20f
Cw_rcol1 rcol1 0 20f
Cw_preb preb 0 20f
Cw_strobe strobe 0 12f
Cw_raq0 raq0 0 8f
Cw_req req 0 8f

* control in the state that a low phase leaves, so the run starts near the clock edge
.ic v(xctrl.a1)={vdd} v(xctrl.a2)=0 v(xctrl.dab)={vdd} v(xctrl.dabb)=0 v(xctrl.dabd)={vdd}
.ic v(xctrl.rblr)={vdd} v(xctrl.sor)=0 v(xctrl.stb)={vdd} v(xctrl.done)=0 v(strobe)=0

* cleared column, DOUT at 1 before the read
.ic v(xwp.xbit0_0_q)=0 v(xwp.xbit0_0_qb)={vdd}
.ic v(xwp.xbit0_1_q)=0 v(xwp.xbit0_1_qb)={vdd}
.ic v(xwp.xbit0_2_q)=0 v(xwp.xbit0_2_qb)={vdd}
.ic v(xwp.xbit0_3_q)=0 v(xwp.xbit0_3_qb)={vdd}
.ic v(xwp.xbit0_4_q)=0 v(xwp.xbit0_4_qb)={vdd}
.ic v(xwp.xbit0_5_q)=0 v(xwp.xbit0_5_qb)={vdd}
.ic v(xwp.xbit0_6_q)=0 v(xwp.xbit0_6_qb)={vdd}
.ic v(xwp.xbit0_7_q)=0 v(xwp.xbit0_7_qb)={vdd}
.ic v(xwp.xbit1_0_q)=0 v(xwp.xbit1_0_qb)={vdd}
.ic v(xwp.xbit1_1_q)=0 v(xwp.xbit1_1_qb)={vdd}
.ic v(xwp.xbit1_2_q)=0 v(xwp.xbit1_2_qb)={vdd}
.ic v(xwp.xbit1_3_q)=0 v(xwp.xbit1_3_qb)={vdd}
.ic v(xwp.xbit1_4_q)=0 v(xwp.xbit1_4_qb)={vdd}
.ic v(xwp.xbit1_5_q)=0 v(xwp.xbit1_5_qb)={vdd}
.ic v(xwp.xbit1_6_q)=0 v(xwp.xbit1_6_qb)={vdd}
.ic v(xwp.xbit1_7_q)=0 v(xwp.xbit1_7_qb)={vdd}
.ic v(xidle2.q)=0 v(xidle2.qb)={vdd}
.ic v(xidle3.q)=0 v(xidle3.qb)={vdd}
.ic v(xidle4.q)=0 v(xidle4.qb)={vdd}
.ic v(xidle5.q)=0 v(xidle5.qb)={vdd}
.ic v(xidle6.q)=0 v(xidle6.qb)={vdd}
.ic v(xidle7.q)=0 v(xidle7.qb)={vdd}
.ic v(xidle8.q)=0 v(xidle8.qb)={vdd}
.ic v(xidle9.q)=0 v(xidle9.qb)={vdd}
.ic v(xidle10.q)=0 v(xidle10.qb)={vdd}
.ic v(xidle11.q)=0 v(xidle11.qb)={vdd}
.ic v(xidle12.q)=0 v(xidle12.qb)={vdd}
.ic v(xidle13.q)=0 v(xidle13.qb)={vdd}
.ic v(xidle14.q)=0 v(xidle14.qb)={vdd}
.ic v(xidle15.q)=0 v(xidle15.qb)={vdd}
.ic v(xdout0.s)={vdd} v(xdout0.sb)=0
.ic v(xdout1.s)={vdd} v(xdout1.sb)=0
.ic v(xdout2.s)={vdd} v(xdout2.sb)=0
.ic v(xdout3.s)={vdd} v(xdout3.sb)=0
.ic v(xdout4.s)={vdd} v(xdout4.sb)=0
.ic v(xdout5.s)={vdd} v(xdout5.sb)=0
.ic v(xdout6.s)={vdd} v(xdout6.sb)=0
.ic v(xdout7.s)={vdd} v(xdout7.sb)=0

.save v(clk) v(vdd) v(strobe) v(preb) v(rbl0) v(xdout0.m) v(xwp.rwl0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.tran 100p {t0+5n} uic

.control
run
let vsupply = v(vdd)[0]
let half = 0.5*vsupply
let low = 0.1*vsupply
let last = length(time) - 1
let start = 3e-9

* master node of bit 0 against the strobe
meas tran tclk when v(clk)=half rise=1
meas tran tmaster when v(xdout0.m)=half fall=1 td=start
meas tran tstrobe when v(strobe)=half rise=1 td=start
let margin_ps = (tstrobe - tmaster)*1e12
let strobe_ns = (tstrobe - tclk)*1e9

* precharge off before RWL rises, back on after RWL falls
meas tran tpreb_off when v(preb)=half rise=1 td=start
meas tran trwl_on when v(xwp.rwl0)=half rise=1 td=start
meas tran trwl_off when v(xwp.rwl0)=half fall=1 td=start
meas tran tpreb_on when v(preb)=half fall=1 td=start
let precharge_off_ps = (trwl_on - tpreb_off)*1e12
let precharge_on_ps = (tpreb_on - trwl_off)*1e12

* read-0 bitline floor and the data read
meas tran rbl_floor min v(rbl0) from=tclk to=trwl_off
let rbl_floor_mv = rbl_floor*1e3
let errors = 0
let errors = errors + (v(dout0)[last] gt low)
let errors = errors + (v(dout1)[last] gt low)
let errors = errors + (v(dout2)[last] gt low)
let errors = errors + (v(dout3)[last] gt low)
let errors = errors + (v(dout4)[last] gt low)
let errors = errors + (v(dout5)[last] gt low)
let errors = errors + (v(dout6)[last] gt low)
let errors = errors + (v(dout7)[last] gt low)

echo "margin_ps = $&margin_ps"
echo "strobe_ns = $&strobe_ns"
echo "precharge_off_ps = $&precharge_off_ps"
echo "precharge_on_ps = $&precharge_on_ps"
echo "rbl_floor_mv = $&rbl_floor_mv"
echo "bit_errors = $&errors"
.endc
.end
