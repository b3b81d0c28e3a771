ashen_duet hold static noise margin of one bitcell

* cell in hold
Vdd vdd 0 {vdd}
x1 vdd 0 vdd vdd 0 0 vdd 0 bitcell

* Both transfer curves are taken from this one instance, because mismatch is drawn
* per instance and a second copy would be a different cell.
* The sweep runs from 0 to 1 and Eforce scales it to the supply, since .control
* cannot read {vdd}.
Vsweep sweep 0 0
Eforce force 0 sweep 0 {vdd}
Rq force x1.q 1
Rqb force x1.qb 1e12

.control
save v(x1.q) v(x1.qb)

* qb against q
dc vsweep 0 1 0.002

* q against qb
alter rq 1e12
alter rqb 1
dc vsweep 0 1 0.002

* curves for tools/measure.py snm, in its column order
wrdata hold_vtc.txt dc1.v(x1.q) dc1.v(x1.qb) dc2.v(x1.qb) dc2.v(x1.q)
.endc
.end
