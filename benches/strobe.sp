ashen_duet strobe margin
.param t0=3n
* At the default reltol the margin comes out 6 ps larger at sf and 16 ps at ss, while its mean minus 4 sigma
* at ss clears the goal by only about 30 ps, so this deck keeps the tighter tolerance.
.options reltol=1e-4

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {t0} 0.15n 0.15n 10n 20n)
Vre re 0 {vdd}
Vlow low 0 0

* read enable flop, timing block and read row decoder, word 0 read
* REQ comes from a real flop that held 0 in the idle cycle before, because it rises after the
* clock edge and starts the row decode. The other inputs stay at 0 through the read.
xfre re ck req vdd 0 dff
xtiming clk req raq0 weq waq0 ck rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 setp preb strobe vdd vdd 0 timing
xrdec raq1 raq2 raq3 raq4 req rrow0 rrow1 rrow2 rrow3 rrow4 rrow5 rrow6 rrow7 rrow8 rrow9 rrow10 rrow11 rrow12 rrow13 rrow14 rrow15 vdd 0 rowdec

* flops holding 0
Rraq0 low raq0 1.5k       $ on-resistance of a flop's 0.6 um output NMOS, 1.3 to 1.6 kOhm over the corners
Rraq1 low raq1 1.5k       $ as Rraq0
Rraq2 low raq2 1.5k       $ as Rraq0
Rraq3 low raq3 1.5k       $ as Rraq0
Rraq4 low raq4 1.5k       $ as Rraq0
Rweq low weq 1.5k         $ as Rraq0
Rwaq0 low waq0 1.5k       $ as Rraq0

* the other 19 flops, holding 0, as one flop 19 times as wide
* Gates tied to the rails in their place load CK with neither the Miller charge of the clock inverter
* nor the partly-off series devices, and moved CK by 5 ps at sf.
xf19 low ck q19 vdd 0 dff m=19     $ 19 clock pins

* selected word pair
xwp rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd vdd vdd vdd vdd vdd vdd vdd rrow0 rrow1 0 0 rcol0 wcol0 setp vdd vdd vssc vdd 0 wordpair

* bit 0 of the other 14 words, each with its parked foot
* Each idle foot feeds one bit here instead of eight, so it sags less and clamps RBL0 harder than in the macro.
xrd2 rbl0 vdd rfidle2 0 sg13_lv_nmos w=0.3u l=0.13u     $ RD of the bitcell, gate at QB = VDD for a stored 0
xrd3 rbl0 vdd rfidle3 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd4 rbl0 vdd rfidle4 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd5 rbl0 vdd rfidle5 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd6 rbl0 vdd rfidle6 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd7 rbl0 vdd rfidle7 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd8 rbl0 vdd rfidle8 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd9 rbl0 vdd rfidle9 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd10 rbl0 vdd rfidle10 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd11 rbl0 vdd rfidle11 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd12 rbl0 vdd rfidle12 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd13 rbl0 vdd rfidle13 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd14 rbl0 vdd rfidle14 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrd15 rbl0 vdd rfidle15 0 sg13_lv_nmos w=0.3u l=0.13u     $ as xrd2
xrp2 rfidle2 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ RP of its word, RF parked at VDD
xrp3 rfidle3 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp4 rfidle4 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp5 rfidle5 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp6 rfidle6 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp7 rfidle7 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp8 rfidle8 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp9 rfidle9 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp10 rfidle10 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp11 rfidle11 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp12 rfidle12 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp13 rfidle13 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp14 rfidle14 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2
xrp15 rfidle15 0 vdd vdd sg13_lv_pmos w=4.0u l=0.13u      $ as xrp2

* bits 1 to 7, 14 idle read devices as one clamp
xclamp1 rbl1 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ 14 x RD (0.3 um), stored 0, foot parked at VDD
xclamp2 rbl2 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ as xclamp1
xclamp3 rbl3 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ as xclamp1
xclamp4 rbl4 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ as xclamp1
xclamp5 rbl5 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ as xclamp1
xclamp6 rbl6 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ as xclamp1
xclamp7 rbl7 vdd vdd 0 sg13_lv_nmos w=4.2u l=0.13u      $ as xclamp1

* bitline wire of the other seven word pairs, 3.29 fF each as extracted
Crbl0 rbl0 0 23f
Crbl1 rbl1 0 23f
Crbl2 rbl2 0 23f
Crbl3 rbl3 0 23f
Crbl4 rbl4 0 23f
Crbl5 rbl5 0 23f
Crbl6 rbl6 0 23f
Crbl7 rbl7 0 23f

* sense of every bit, data out of bit 0
xsense0 rbl0 preb so0 vdd 0 rbl_sense
xsense1 rbl1 preb so1 vdd 0 rbl_sense
xsense2 rbl2 preb so2 vdd 0 rbl_sense
xsense3 rbl3 preb so3 vdd 0 rbl_sense
xsense4 rbl4 preb so4 vdd 0 rbl_sense
xsense5 rbl5 preb so5 vdd 0 rbl_sense
xsense6 rbl6 preb so6 vdd 0 rbl_sense
xsense7 rbl7 preb so7 vdd 0 rbl_sense
xdout0 so0 0 raq0 strobe dout0 vdd 0 dout
Cload0 dout0 0 20f

* data out of bits 1 to 7
* One block 7 times as wide loads STROBE and SEL as the seven blocks do; it hangs on SO1, which
* is not measured. Bits 2 to 7 load their sense outputs with the gates that SO meets in a block.
xdout7x so1 0 raq0 strobe dout7x vdd 0 dout m=7     $ bits 1 to 7 on STROBE and SEL
Cload7x dout7x 0 140f   $ 7 x Cload0
xgsop2 vdd so2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ XMAP1
xgson2 0 so2 0 0 sg13_lv_nmos w=0.6u l=0.13u        $ XMAN1
xgsop3 vdd so3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ as xgsop2
xgson3 0 so3 0 0 sg13_lv_nmos w=0.6u l=0.13u        $ as xgson2
xgsop4 vdd so4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ as xgsop2
xgson4 0 so4 0 0 sg13_lv_nmos w=0.6u l=0.13u        $ as xgson2
xgsop5 vdd so5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ as xgsop2
xgson5 0 so5 0 0 sg13_lv_nmos w=0.6u l=0.13u        $ as xgson2
xgsop6 vdd so6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ as xgsop2
xgson6 0 so6 0 0 sg13_lv_nmos w=0.6u l=0.13u        $ as xgson2
xgsop7 vdd so7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u    $ as xgsop2
xgson7 0 so7 0 0 sg13_lv_nmos w=0.6u l=0.13u        $ as xgson2

* loads of word column 1 and of the other word pairs
xpre vdd preb vdd vdd sg13_lv_pmos w=4.0u l=0.13u          $ 8 bitline precharge devices (XPRE, 0.5 um)
xrcolp 0 rcol0 vdd vdd sg13_lv_pmos w=5.6u l=0.13u         $ 14 read NAND2 inputs (XRNP0b, 0.4 um)
xrcoln 0 rcol0 0 0 sg13_lv_nmos w=8.4u l=0.13u             $ 14 x XRNN0b (0.6 um)

* global wire estimates, as in the macro
Cw_rcol0 rcol0 0 20f
Cw_rcol1 rcol1 0 20f
Cw_preb preb 0 20f
Cw_strobe strobe 0 12f
Cw_raq0 raq0 0 8f
Cw_req req 0 8f

* state that an idle low phase leaves
* uic leaves the devices' inner gate nodes at 0, so a1 sags at the start and takes about 3 ns to recover through
* its weak pull-up. A start 1 ns before the edge saved 4% of the iterations but moved precharge_on_ps by 13 ps at fs.
.ic v(xtiming.ckb)={vdd} v(xtiming.d1)={vdd} v(xtiming.db)={vdd} v(xtiming.enb)={vdd} v(xtiming.raq0b)={vdd} v(xtiming.waq0b)={vdd}
.ic v(xtiming.a1)={vdd} v(xtiming.a2)=0 v(xtiming.dab)={vdd} v(xtiming.dabb)=0 v(xtiming.dabd)={vdd}
.ic v(xtiming.rcol0b)={vdd} v(xtiming.rcol1b)={vdd} v(xtiming.wcol0b)={vdd} v(xtiming.wcol1b)={vdd} v(xtiming.dweb)={vdd} v(xtiming.wb0)={vdd}
.ic v(xtiming.rwlrb)={vdd} v(xtiming.rw3)={vdd} v(xtiming.rblr)={vdd} v(xtiming.sor)=0 v(xtiming.stb)={vdd} v(xtiming.done)=0
.ic v(xtiming.setpb)={vdd} v(xtiming.prp)={vdd} v(strobe)=0
.ic v(xfre.ckn)={vdd} v(xfre.m)=0 v(xfre.mb)={vdd} v(xfre.s)={vdd} v(xfre.sf1)={vdd} v(req)=0
.ic v(xrdec.a0b)={vdd} v(xrdec.a1b)={vdd} v(xrdec.a2b)={vdd} v(xrdec.a3b)={vdd}
.ic v(xrdec.lo1b)={vdd} v(xrdec.lo2b)={vdd} v(xrdec.lo3b)={vdd}
.ic v(xrdec.hi0b)={vdd} v(xrdec.hi1b)={vdd} v(xrdec.hi2b)={vdd} v(xrdec.hi3b)={vdd}
.ic v(xwp.rsel0)={vdd} v(xwp.rsel1)={vdd} v(xwp.rf0)={vdd} v(xwp.rf1)={vdd}
.ic v(xwp.wsel0)={vdd} v(xwp.wsel1)={vdd} v(xwp.wag0)={vdd} v(xwp.wag1)={vdd}
.ic v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd} v(rbl7)={vdd}
.ic v(rfidle2)={vdd} v(rfidle3)={vdd} v(rfidle4)={vdd} v(rfidle5)={vdd} v(rfidle6)={vdd} v(rfidle7)={vdd} v(rfidle8)={vdd}
.ic v(rfidle9)={vdd} v(rfidle10)={vdd} v(rfidle11)={vdd} v(rfidle12)={vdd} v(rfidle13)={vdd} v(rfidle14)={vdd} v(rfidle15)={vdd}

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
.ic v(xdout0.selb)={vdd} v(xdout0.stn)={vdd} v(xdout0.mp)={vdd} v(xdout0.ma)={vdd} v(xdout0.m)={vdd} v(xdout0.mb)=0
.ic v(xdout0.s)={vdd} v(xdout0.sb)=0 v(xdout0.sp1)={vdd} v(xdout0.sf1)={vdd} v(xdout0.mf1)={vdd} v(dout0)={vdd}
.ic v(xdout7x.selb)={vdd} v(xdout7x.stn)={vdd} v(xdout7x.mp)={vdd} v(xdout7x.ma)={vdd} v(xdout7x.m)={vdd} v(xdout7x.mb)=0
.ic v(xdout7x.s)={vdd} v(xdout7x.sb)=0 v(xdout7x.sp1)={vdd} v(xdout7x.sf1)={vdd} v(xdout7x.mf1)={vdd} v(dout7x)={vdd}
.ic v(xf19.ckn)={vdd} v(xf19.m)={vdd} v(xf19.mb)=0 v(xf19.s)={vdd} v(xf19.sf1)={vdd} v(q19)=0

.save v(clk) v(vdd) v(strobe) v(preb) v(rbl0) v(xdout0.m) v(xwp.rwl0) v(dout0)
* The run ends about 0.6 ns after the array precharge is back on at ss.
.tran 100p {t0+5.5n} uic

.control
run
let vsupply = v(vdd)[0]
let half = 0.5*vsupply
let low = 0.1*vsupply
let last = length(time) - 1

* master node of bit 0 against the strobe
meas tran tclk when v(clk)=half rise=1
meas tran tmaster when v(xdout0.m)=half fall=1 td=tclk
meas tran tstrobe when v(strobe)=half rise=1 td=tclk
let margin_ps = (tstrobe - tmaster)*1e12
let strobe_ns = (tstrobe - tclk)*1e9

* precharge off before RWL rises, back on after RWL falls
meas tran tpreb_off when v(preb)=half rise=1 td=tclk
meas tran trwl_on when v(xwp.rwl0)=half rise=1 td=tclk
meas tran trwl_off when v(xwp.rwl0)=half fall=1 td=tclk
meas tran tpreb_on when v(preb)=half fall=1 td=tclk
let precharge_off_ps = (trwl_on - tpreb_off)*1e12
let precharge_on_ps = (tpreb_on - trwl_off)*1e12

* read-0 bitline floor and the data read
meas tran rbl_floor min v(rbl0) from=tclk to=trwl_off
let rbl_floor_mv = rbl_floor*1e3
let errors = v(dout0)[last] gt low

echo "margin_ps = $&margin_ps"
echo "strobe_ns = $&strobe_ns"
echo "precharge_off_ps = $&precharge_off_ps"
echo "precharge_on_ps = $&precharge_on_ps"
echo "rbl_floor_mv = $&rbl_floor_mv"
echo "bit_errors = $&errors"
.endc
.end
