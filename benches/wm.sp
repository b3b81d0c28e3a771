ashen-duet write-1 margin of one word

.param period_ns=20
* 0.1 fF from every node to ground: one sample at sf stopped with "timestep too small" 4.6 ns in on the
* extracted blocks without it (doc/failures.md)
.options cshunt=1e-16

vdd vdd 0 {vdd}

* write wordline supply, VDD less the trial margin
vwl vwl 0 {vdd}

* clock, rising at 0.3 ns from the operating point of the low phase
vclk clk_src 0 pulse(0 {vdd} 0.3n 0.15n 0.15n {0.5*period_ns*1n-0.15n} {period_ns*1n})
rclk clk_src clk 500

* flop outputs for a write of 0xFF to word 0 after a write, read port idle
* WE was high in the cycle before as well, so no flop output moves through the edge and the
* outputs come from sources. SETP then rises on CK instead of on WEQ, and phase A is 30 ps
* shorter (ss) than in a write after an idle cycle.
vweq weq_src 0 {vdd}
rweq weq_src weq 500
vreq req_src 0 0
rreq req_src req 500
vraq0 raq0_src 0 0
rraq0 raq0_src raq0 500
vwaq0 waq0_src 0 0
rwaq0 waq0_src waq0 500
vwd wd_src 0 {vdd}
rwd wd_src wd 500

* control timing of the macro
* Phase A and the wordline pulse are as long as the real timing block makes them at this corner and sample.
xtiming clk req raq0 weq waq0 ck rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 setp preb strobe vdd vdd 0 timing

* the 20 input flops on CK, as one flop 11 times as wide holding 0 (REQ, RA, WA) and one 9 times
* as wide holding 1 (WE, WD). Gates tied to the rails in their place miss the Miller charge of the clock
* inverter and the partly-off series devices, and moved CK by 5 ps in the strobe bench.
vhigh high 0 {vdd}
xf11 0 ck q11 vdd 0 dff m=11     $ REQ, RA and WA clock pins
xf9 high ck q9 vdd 0 dff m=9     $ WE and WD clock pins

* word pair under test, row 0 decoded
* WROW0 is held high, since the replica delay in timing enables WCOL0 only after the row decoder settles.
vrbl rbl 0 {vdd}
x1 rbl rbl rbl rbl rbl rbl rbl rbl wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ 0 0 vdd 0 rcol0 wcol0 setp vwl vdd vssc vdd 0 wordpair

* write bitline drivers of word column 0
xwbl0 wd setp wdcol0 wbl0 vdd 0 wbl_driver
xwbl1 wd setp wdcol0 wbl1 vdd 0 wbl_driver
xwbl2 wd setp wdcol0 wbl2 vdd 0 wbl_driver
xwbl3 wd setp wdcol0 wbl3 vdd 0 wbl_driver
xwbl4 wd setp wdcol0 wbl4 vdd 0 wbl_driver
xwbl5 wd setp wdcol0 wbl5 vdd 0 wbl_driver
xwbl6 wd setp wdcol0 wbl6 vdd 0 wbl_driver
xwbl7 wd setp wdcol0 wbl7 vdd 0 wbl_driver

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
cwwaq0 waq0 0 8f
cwwd wd 0 16f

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

* low-phase state as operating point hints
* Without them Newton fails from the zero guess at -40 C, and gmin stepping then takes about
* 300 iterations a trial, as long as the trial itself.
.nodeset v(ck)=0 v(clk)=0 v(setp)=0 v(preb)=0 v(strobe)=0 v(rcol0)=0 v(rcol1)=0
+ v(wcol0)=0 v(wcol1)=0 v(wdcol0)=0 v(wdcol1)=0 v(weq)={vdd} v(wd)={vdd}
+ v(wbl0)={vdd} v(wbl1)={vdd} v(wbl2)={vdd} v(wbl3)={vdd} v(wbl4)={vdd} v(wbl5)={vdd} v(wbl6)={vdd} v(wbl7)={vdd}
.nodeset v(xtiming.ckb)={vdd} v(xtiming.d1)={vdd} v(xtiming.d2)=0 v(xtiming.db)={vdd} v(xtiming.d)=0
+ v(xtiming.a1)={vdd} v(xtiming.a2)=0 v(xtiming.dab)={vdd} v(xtiming.dabb)=0 v(xtiming.dabd)={vdd}
+ v(xtiming.enb)={vdd} v(xtiming.en)=0 v(xtiming.raq0b)={vdd} v(xtiming.waq0b)={vdd}
+ v(xtiming.rcol0b)={vdd} v(xtiming.rcol1b)={vdd} v(xtiming.rc0n2)=0 v(xtiming.rc0n3)=0 v(xtiming.rc1n2)=0 v(xtiming.rc1n3)=0
+ v(xtiming.rwlrb)={vdd} v(xtiming.rw2)=0 v(xtiming.rw3)={vdd} v(xtiming.rwlr)=0 v(xtiming.rblr)={vdd}
+ v(xtiming.sor)=0 v(xtiming.stb)={vdd} v(xtiming.stn1)=0 v(xtiming.stn2)=0 v(xtiming.xsr.sn1)=0 v(xtiming.xsr.sn2)=0
+ v(xtiming.wcol0b)={vdd} v(xtiming.wcol1b)={vdd} v(xtiming.wc0n1)=0 v(xtiming.wc0n2)=0
+ v(xtiming.dweb)={vdd} v(xtiming.wdn)=0 v(xtiming.wb0)={vdd} v(xtiming.setpb)={vdd} v(xtiming.san1)=0 v(xtiming.san2)=0
+ v(xtiming.done)=0 v(xtiming.prebr)=0 v(xtiming.prrn)=0 v(xtiming.prp)={vdd} v(xtiming.prn)=0
.nodeset v(xf11.ckn)={vdd} v(xf11.m)={vdd} v(xf11.mb)=0 v(xf11.s)={vdd} v(q11)=0
.nodeset v(xf9.ckn)={vdd} v(xf9.m)=0 v(xf9.mb)={vdd} v(xf9.s)=0 v(q9)={vdd}
.nodeset v(x1.wsel0)={vdd} v(x1.wsel1)={vdd} v(x1.wwl0)=0 v(x1.wwl1)=0 v(x1.wag0)={vdd} v(x1.wag1)={vdd}
+ v(x1.vssw0)=0 v(x1.vssw1)=0 v(x1.rsel0)={vdd} v(x1.rsel1)={vdd} v(x1.rwl0)=0 v(x1.rwl1)=0 v(x1.rf0)={vdd} v(x1.rf1)={vdd}
.nodeset v(xwbl0.n1)={vdd} v(xwbl1.n1)={vdd} v(xwbl2.n1)={vdd} v(xwbl3.n1)={vdd}
+ v(xwbl4.n1)={vdd} v(xwbl5.n1)={vdd} v(xwbl6.n1)={vdd} v(xwbl7.n1)={vdd}
+ v(xwbl0.wdlow)=0 v(xwbl1.wdlow)=0 v(xwbl2.wdlow)=0 v(xwbl3.wdlow)=0
+ v(xwbl4.wdlow)=0 v(xwbl5.wdlow)=0 v(xwbl6.wdlow)=0 v(xwbl7.wdlow)=0

.control
save x1.xbit0_0_q x1.xbit0_0_qb x1.xbit0_1_q x1.xbit0_1_qb x1.xbit0_2_q x1.xbit0_2_qb x1.xbit0_3_q x1.xbit0_3_qb
+ x1.xbit0_4_q x1.xbit0_4_qb x1.xbit0_5_q x1.xbit0_5_qb x1.xbit0_6_q x1.xbit0_6_qb x1.xbit0_7_q x1.xbit0_7_qb
+ vdd x1.wwl0 x1.vssw0 setp

let top = @vdd[dc]
let top_mv = floor(top * 1000)
let rail_high = 0.9 * top
let rail_low = 0.1 * top
let held_low = 0.3 * top
let pulse_end = 11.8e-9
let first_look = 2e-9

* bisection on the drop to 2 mV
* The first bracket, 198 to 262 mV, holds the ss and sf margins to 3.5 sigma (about 230 mV, sigma
* 9 mV) and takes five trials. Its ends are only assumed, so a search that ends at one of them goes
* on towards 0 or VDD.
set pass_mv = 198
set fail_mv = 262
set pass_seen = 0
set fail_seen = 0
set first = 1
let width = $fail_mv - $pass_mv
while width gt 2
  let trial = floor(($pass_mv + $fail_mv) / 2)
  set trial_mv = "$&trial"
  let level = top - $trial_mv / 1000
  alter vwl dc = $&level

  * The run pauses every 0.25 ns once phase A should be over, and ends as soon as the word has
  * settled. With SETP down and VSSW back at ground, WWL and the WBLs hold still until the clock
  * falls, so a bit at its rails stays there. A word not settled runs on to 1.5 ns after the
  * clock fall, which ends WWL, and each bit is then read by the larger of its two nodes.
  let look = first_look
  set look = "$&look"
  stop when time > $look
  tran 20p 11.8n 0 100p
  let decided = 0
  let looks = 0
  while decided eq 0
    * A run that stopped short never reaches the next look, so the count of looks is capped, and the
    * deck quits without a margin for sign-off to find missing.
    let looks = looks + 1
    if looks gt 60
      echo "wm: the run stopped short of 11.8 ns, no margin"
      quit
    end
    let last = length(time) - 1
    let at_end = time[last] ge pulse_end - 1e-12
    let written = 1
    let lost = 0
    foreach bit 0 1 2 3 4 5 6 7
      let q = v(x1.xbit0_{$bit}_q)[last]
      let qb = v(x1.xbit0_{$bit}_qb)[last]
      if at_end
        if q lt qb
          let written = 0
        end
      else
        if q lt rail_high or qb gt rail_low
          let written = 0
        end
        if q lt held_low and qb gt rail_high
          let lost = 1
        end
      end
    end
    let phase_a_over = vecmax(v(setp)) gt rail_high and v(setp)[last] lt rail_low and v(x1.vssw0)[last] lt rail_low
    if at_end or (phase_a_over and (written or lost))
      let decided = 1
    else
      delete all
      let look = look + 0.25e-9
      set look = "$&look"
      stop when time > $look
      resume
    end
  end
  delete all

  * phase A from WWL up to SETP down, in the first trial
  if $first eq 1
    let wwl_half = level / 2
    let supply_half = top / 2
    meas tran wwl_up when v(x1.wwl0)=$&wwl_half rise=1
    meas tran setp_down when v(setp)=$&supply_half fall=1
    let phase_a = (setp_down - wwl_up) * 1e9
    echo "phase_a_ns = $&phase_a"
    let first_look = setp_down + 0.25e-9
    set first = 0
  end

  if written
    set pass_mv = $trial_mv
    set pass_seen = 1
  else
    set fail_mv = $trial_mv
    set fail_seen = 1
  end
  destroy all

  * end of an assumed bracket
  let width = $fail_mv - $pass_mv
  if width le 2 and $pass_seen eq 0 and $pass_mv gt 0
    echo "wm: margin below the first bracket, searching on to 0"
    set pass_mv = 0
  end
  if width le 2 and $fail_seen eq 0 and $fail_mv lt top_mv
    echo "wm: margin above the first bracket, searching on to VDD"
    let fail = top_mv
    set fail_mv = "$&fail"
  end
  let width = $fail_mv - $pass_mv
end

* a margin never bracketed by a written and an unwritten trial gives no figure
if $pass_seen eq 1 and $fail_seen eq 1
  echo "write_margin_mv = $pass_mv"
else
  echo "wm: no written trial below an unwritten one, so no margin"
end
.endc

.end
