ashen_duet retention static noise margin of one bitcell at the standby cell ground

* Two words in standby, all 0 and all 1, each of eight cells on its own cell ground with one footer,
* off, and one clamp, as one word row of the tile. WA is on in standby, so VSSW sits on VSSC. The
* higher of the two levels is the ground of the cell under test.
Vdd vdd 0 {vdd}

* word of zeros
xzero0 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero1 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero2 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero3 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero4 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero5 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero6 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xzero7 vdd 0 vdd vdd vssc_zero vssc_zero vdd 0 bitcell
xfoot_zero vssc_zero 0 0 0 sg13_lv_nmos w=1.0u l=0.13u  $ as XSF0 of the word pair, off
xclamp_zero vssc_zero vssc_zero 0 0 sg13_lv_nmos w=0.15u l=0.13u  $ as XSC0
.nodeset v(xzero0.q)=0 v(xzero0.qb)={vdd}
.nodeset v(xzero1.q)=0 v(xzero1.qb)={vdd}
.nodeset v(xzero2.q)=0 v(xzero2.qb)={vdd}
.nodeset v(xzero3.q)=0 v(xzero3.qb)={vdd}
.nodeset v(xzero4.q)=0 v(xzero4.qb)={vdd}
.nodeset v(xzero5.q)=0 v(xzero5.qb)={vdd}
.nodeset v(xzero6.q)=0 v(xzero6.qb)={vdd}
.nodeset v(xzero7.q)=0 v(xzero7.qb)={vdd}

* word of ones
xone0 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone1 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone2 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone3 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone4 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone5 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone6 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xone7 vdd 0 vdd vdd vssc_one vssc_one vdd 0 bitcell
xfoot_one vssc_one 0 0 0 sg13_lv_nmos w=1.0u l=0.13u  $ as XSF0 of the word pair, off
xclamp_one vssc_one vssc_one 0 0 sg13_lv_nmos w=0.15u l=0.13u  $ as XSC0
.nodeset v(xone0.q)={vdd} v(xone0.qb)=0
.nodeset v(xone1.q)={vdd} v(xone1.qb)=0
.nodeset v(xone2.q)={vdd} v(xone2.qb)=0
.nodeset v(xone3.q)={vdd} v(xone3.qb)=0
.nodeset v(xone4.q)={vdd} v(xone4.qb)=0
.nodeset v(xone5.q)={vdd} v(xone5.qb)=0
.nodeset v(xone6.q)={vdd} v(xone6.qb)=0
.nodeset v(xone7.q)={vdd} v(xone7.qb)=0
* cell under test, both pull-downs on the retention level
Vret ret 0 0
x1 vdd 0 vdd vdd ret ret vdd 0 bitcell

* Both transfer curves come from this one instance, as in the hold bench.
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rq force x1.q 1
Rqb force x1.qb 1e12

.control
save v(x1.q) v(x1.qb) v(vssc_zero) v(vssc_one)

* retention level from the two words
op
let zero_mv = v(vssc_zero)*1e3
let one_mv = v(vssc_one)*1e3
let vssc_mv = zero_mv
if one_mv gt vssc_mv
  let vssc_mv = one_mv
end
echo "vssc_zero_mv = $&zero_mv"
echo "vssc_one_mv = $&one_mv"
echo "vssc_mv = $&vssc_mv"
let level = vssc_mv/1e3
alter vret dc = level

* qb against q
dc vsweep 0 1 0.002

* q against qb
alter rq 1e12
alter rqb 1
dc vsweep 0 1 0.002

* curves for tools/measure.py snm, in its column order
wrdata retention_vtc.txt dc1.v(x1.q) dc1.v(x1.qb) dc2.v(x1.qb) dc2.v(x1.q)
.endc
.end
