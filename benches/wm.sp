ashen-duet write-1 margin of one word

.param period_ns=20

vdd vdd 0 {vdd}

* write wordline supply, VDD less the trial margin
vwl vwl 0 {vdd}

* clock, one rising edge at 1 ns
vclk clk_src 0 pulse(0 {vdd} 4n 0.15n 0.15n {0.5*period_ns*1n-0.15n} {period_ns*1n})
rclk clk_src clk 500

* control writing 0xFF to word 0, read port idle
* The real ctrl sets WCOL0, SETP and WDCOL0, so phase A and the wordline pulse are as long as at
* this corner and sample. The rest of the macro on those nets stands in as wire and gate capacitance.
xctrl clk 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ raq0 raq1 raq2 raq3 raq4 waq0 waq1 waq2 waq3 waq4 wdq0 wdq1 wdq2 wdq3 wdq4 wdq5 wdq6 wdq7
+ req weq rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 setp preb strobe vdd 0 ctrl

* word pair under test, row 0 decoded
* WROW0 is held high, since the replica delay in ctrl enables WCOL0 only after the row decoder settles.
vrbl rbl 0 {vdd}
x1 rbl rbl rbl rbl rbl rbl rbl rbl wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 vdd 0 rcol0 wcol0 setp vwl vdd 0 wordpair

* write bitline drivers of word column 0
xwbl0 wdq0 setp wdcol0 wbl0 vdd 0 wbl_driver
xwbl1 wdq1 setp wdcol0 wbl1 vdd 0 wbl_driver
xwbl2 wdq2 setp wdcol0 wbl2 vdd 0 wbl_driver
xwbl3 wdq3 setp wdcol0 wbl3 vdd 0 wbl_driver
xwbl4 wdq4 setp wdcol0 wbl4 vdd 0 wbl_driver
xwbl5 wdq5 setp wdcol0 wbl5 vdd 0 wbl_driver
xwbl6 wdq6 setp wdcol0 wbl6 vdd 0 wbl_driver
xwbl7 wdq7 setp wdcol0 wbl7 vdd 0 wbl_driver

* WBL wire of the other seven word pairs
cwbl0 wbl0 0 7.7f
cwbl1 wbl1 0 7.7f
cwbl2 wbl2 0 7.7f
cwbl3 wbl3 0 7.7f
cwbl4 wbl4 0 7.7f
cwbl5 wbl5 0 7.7f
cwbl6 wbl6 0 7.7f
cwbl7 wbl7 0 7.7f

* global wires, as in the macro
cwsetp setp 0 40f
cwpreb preb 0 20f
cwstrobe strobe 0 12f
cwrcol0 rcol0 0 20f
cwrcol1 rcol1 0 20f
cwwcol0 wcol0 0 20f
cwwcol1 wcol1 0 20f
cwwdcol0 wdcol0 0 20f
cwwdcol1 wdcol1 0 20f
cwreq req 0 8f
cwweq weq 0 8f
cwraq0 raq0 0 8f
cwraq1 raq1 0 8f
cwraq2 raq2 0 8f
cwraq3 raq3 0 8f
cwraq4 raq4 0 8f
cwwaq0 waq0 0 8f
cwwaq1 waq1 0 8f
cwwaq2 waq2 0 8f
cwwaq3 waq3 0 8f
cwwaq4 waq4 0 8f
cwwdq0 wdq0 0 16f
cwwdq1 wdq1 0 16f
cwwdq2 wdq2 0 16f
cwwdq3 wdq3 0 16f
cwwdq4 wdq4 0 16f
cwwdq5 wdq5 0 16f
cwwdq6 wdq6 0 16f
cwwdq7 wdq7 0 16f

* gates of the rest of the macro on the nets that switch
xgsetpn 0 setp 0 0 sg13_lv_nmos w=19.2u l=0.13u  $ 30 WA-gate inputs (XANN0b, 0.6 um) and 8 WBL drivers of column 1 (XNN1, 0.15 um)
xgsetpp vdd setp vdd vdd sg13_lv_pmos w=13.8u l=0.13u  $ 30 x XANP0b (0.3 um) and 8 x XNP1 (0.6 um)
xgwcoln 0 wcol0 0 0 sg13_lv_nmos w=8.4u l=0.13u  $ 14 word write NAND2 inputs (XWNN0b, 0.6 um)
xgwcolp vdd wcol0 vdd vdd sg13_lv_pmos w=5.6u l=0.13u  $ 14 x XWNP0b (0.4 um)
xgprep vdd preb vdd vdd sg13_lv_pmos w=8.0u l=0.13u  $ 16 bitline precharge devices (XPRE, 0.5 um)

* one 0 among seven 1s, word 1 at 0x00
.ic v(x1.xbit0_0_q)=0 v(x1.xbit0_0_qb)={vdd} v(x1.xbit0_1_q)={vdd} v(x1.xbit0_1_qb)=0
+ v(x1.xbit0_2_q)={vdd} v(x1.xbit0_2_qb)=0 v(x1.xbit0_3_q)={vdd} v(x1.xbit0_3_qb)=0
+ v(x1.xbit0_4_q)={vdd} v(x1.xbit0_4_qb)=0 v(x1.xbit0_5_q)={vdd} v(x1.xbit0_5_qb)=0
+ v(x1.xbit0_6_q)={vdd} v(x1.xbit0_6_qb)=0 v(x1.xbit0_7_q)={vdd} v(x1.xbit0_7_qb)=0
.ic v(x1.xbit1_0_q)=0 v(x1.xbit1_0_qb)={vdd} v(x1.xbit1_1_q)=0 v(x1.xbit1_1_qb)={vdd}
+ v(x1.xbit1_2_q)=0 v(x1.xbit1_2_qb)={vdd} v(x1.xbit1_3_q)=0 v(x1.xbit1_3_qb)={vdd}
+ v(x1.xbit1_4_q)=0 v(x1.xbit1_4_qb)={vdd} v(x1.xbit1_5_q)=0 v(x1.xbit1_5_qb)={vdd}
+ v(x1.xbit1_6_q)=0 v(x1.xbit1_6_qb)={vdd} v(x1.xbit1_7_q)=0 v(x1.xbit1_7_qb)={vdd}

.control
save x1.xbit0_0_q x1.xbit0_0_qb x1.xbit0_1_q x1.xbit0_1_qb x1.xbit0_2_q x1.xbit0_2_qb x1.xbit0_3_q x1.xbit0_3_qb
+ x1.xbit0_4_q x1.xbit0_4_qb x1.xbit0_5_q x1.xbit0_5_qb x1.xbit0_6_q x1.xbit0_6_qb x1.xbit0_7_q x1.xbit0_7_qb
+ vdd x1.wwl0 setp

let top = @vdd[dc]

* bisection on the drop, 512 mV in 8 halvings
set pass_mv = 0
set fail_mv = 512
set trial_mv = 256
set first = 1
repeat 8
  let level = top - $trial_mv / 1000
  alter vwl dc = $&level

  * The clock rises at 4 ns and falls at 14 ns, which ends WWL. uic skips an operating point of
  * ctrl, and at 105 C its phase-A chain took longer than 1 ns to settle from zero, so SETP never rose.
  tran 20p 15.5n 0 100p uic
  let last = length(time) - 1

  * phase A from WWL up to SETP down, in the first trial
  if $first eq 1
    let wwl_half = level / 2
    let supply_half = top / 2
    meas tran wwl_up when v(x1.wwl0)=$&wwl_half rise=1
    meas tran setp_down when v(setp)=$&supply_half fall=1
    let phase_a = (setp_down - wwl_up) * 1e9
    echo "phase_a_ns = $&phase_a"
    set first = 0
  end
  let written = 1
  if v(x1.xbit0_0_q)[last] lt v(x1.xbit0_0_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_1_q)[last] lt v(x1.xbit0_1_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_2_q)[last] lt v(x1.xbit0_2_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_3_q)[last] lt v(x1.xbit0_3_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_4_q)[last] lt v(x1.xbit0_4_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_5_q)[last] lt v(x1.xbit0_5_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_6_q)[last] lt v(x1.xbit0_6_qb)[last]
    let written = 0
  end
  if v(x1.xbit0_7_q)[last] lt v(x1.xbit0_7_qb)[last]
    let written = 0
  end
  if written eq 1
    set pass_mv = $trial_mv
  else
    set fail_mv = $trial_mv
  end
  let next = ($pass_mv + $fail_mv) / 2
  set trial_mv = $&next
  destroy all
end
let margin = $pass_mv
echo "write_margin_mv = $&margin"
.endc

.end
