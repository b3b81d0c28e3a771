ashen-duet write-1 margin of one word

vdd vdd 0 {vdd}

x1 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ rrow0 rrow1 wrow0 wrow1 rcol wcol setp vdd 0 wordpair

* bitlines parked high
vbl bl 0 {vdd}
rrbl0 bl rbl0 500
rrbl1 bl rbl1 500
rrbl2 bl rbl2 500
rrbl3 bl rbl3 500
rrbl4 bl rbl4 500
rrbl5 bl rbl5 500
rrbl6 bl rbl6 500
rrbl7 bl rbl7 500
rwbl0 bl wbl0 500
rwbl1 bl wbl1 500
rwbl2 bl wbl2 500
rwbl3 bl wbl3 500
rwbl4 bl wbl4 500
rwbl5 bl wbl5 500
rwbl6 bl wbl6 500
rwbl7 bl wbl7 500

* row and column selects
* WROW0 stays low, because the wordline of word 0 is imposed at the trial level below.
vrrow0 rrow0_in 0 0
vrrow1 rrow1_in 0 0
vwrow0 wrow0_in 0 0
vwrow1 wrow1_in 0 0
vrcol rcol_in 0 0
vwcol wcol_in 0 pwl(0 0 0.2n 0 0.35n {vdd})
vsetp setp_in 0 pwl(0 0 0.1n 0 0.25n {vdd} 2.0n {vdd} 2.15n 0)
rrrow0 rrow0_in rrow0 500
rrrow1 rrow1_in rrow1 500
rwrow0 wrow0_in wrow0 500
rwrow1 wrow1_in wrow1 500
rrcol rcol_in rcol 500
rwcol wcol_in wcol 500
rsetp setp_in setp 500

* trial wordline
* It sits at VDD less the trial margin for 1.5 ns (50% to 50%), the shortest phase A at ss,
* and falls as SETP falls, so WA closes while the wordline drops.
vfull full 0 pwl(0 0 0.5n 0 0.65n {vdd} 2.0n {vdd} 2.15n 0)
vunit unit 0 pwl(0 0 0.5n 0 0.65n 1 2.0n 1 2.15n 0)
ewwl x1.wwl0 drop full 0 1
edrop drop 0 0 unit 0

* WA gate held low, for the DC sweep only
vwaoff waoff 0 0
rwaoff waoff x1.wag0 1e12

* one 0 among seven 1s
.ic v(x1.xbit0_0.q)=0 v(x1.xbit0_0.qb)={vdd} v(x1.xbit0_1.q)={vdd} v(x1.xbit0_1.qb)=0
+ v(x1.xbit0_2.q)={vdd} v(x1.xbit0_2.qb)=0 v(x1.xbit0_3.q)={vdd} v(x1.xbit0_3.qb)=0
+ v(x1.xbit0_4.q)={vdd} v(x1.xbit0_4.qb)=0 v(x1.xbit0_5.q)={vdd} v(x1.xbit0_5.qb)=0
+ v(x1.xbit0_6.q)={vdd} v(x1.xbit0_6.qb)=0 v(x1.xbit0_7.q)={vdd} v(x1.xbit0_7.qb)=0
.nodeset v(x1.xbit0_0.q)=0 v(x1.xbit0_0.qb)={vdd} v(x1.xbit0_1.q)={vdd} v(x1.xbit0_1.qb)=0
+ v(x1.xbit0_2.q)={vdd} v(x1.xbit0_2.qb)=0 v(x1.xbit0_3.q)={vdd} v(x1.xbit0_3.qb)=0
+ v(x1.xbit0_4.q)={vdd} v(x1.xbit0_4.qb)=0 v(x1.xbit0_5.q)={vdd} v(x1.xbit0_5.qb)=0
+ v(x1.xbit0_6.q)={vdd} v(x1.xbit0_6.qb)=0 v(x1.xbit0_7.q)={vdd} v(x1.xbit0_7.qb)=0

.control
save x1.xbit0_0.q x1.xbit0_0.qb x1.xbit0_1.q x1.xbit0_1.qb x1.xbit0_2.q x1.xbit0_2.qb x1.xbit0_3.q x1.xbit0_3.qb
+ x1.xbit0_4.q x1.xbit0_4.qb x1.xbit0_5.q x1.xbit0_5.qb x1.xbit0_6.q x1.xbit0_6.qb x1.xbit0_7.q x1.xbit0_7.qb vdd x1.wwl0

* bisection on the drop, 900 mV in 8 halvings after a first trial at full level
set pass_mv = 0
set fail_mv = 900
set trial_mv = 0
repeat 9
  let gain = $trial_mv / 1000
  alter edrop gain = $&gain
  tran 5p 3.2n
  let last = length(time) - 1
  let written = 1
  if v(x1.xbit0_0.q)[last] lt v(x1.xbit0_0.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_1.q)[last] lt v(x1.xbit0_1.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_2.q)[last] lt v(x1.xbit0_2.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_3.q)[last] lt v(x1.xbit0_3.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_4.q)[last] lt v(x1.xbit0_4.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_5.q)[last] lt v(x1.xbit0_5.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_6.q)[last] lt v(x1.xbit0_6.qb)[last]
    let written = 0
  end
  if v(x1.xbit0_7.q)[last] lt v(x1.xbit0_7.qb)[last]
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

* DC sweep with WA held off
* Bit 0 reads as written at the lowest level where q passes qb. If it never does, we print 0.
alter edrop gain = 0
alter rwaoff resistance = 1e-3
dc vfull 0 1.4 2m
let flipped = v(x1.xbit0_0.q) gt v(x1.xbit0_0.qb)
let lowest = vecmin(v(x1.wwl0) + (1 - flipped) * 10)
let dc_margin = 0
if lowest lt 5
  let dc_margin = (v(vdd)[0] - lowest) * 1000
end
echo "dc_margin_mv = $&dc_margin"
.endc

.end
