ashen_duet leakage of each device of one bit, clock stopped

* both bits idle: WWL low, WBL parked high, RBL precharged, RF parked, WA on
Vdd vdd 0 {vdd}
Vwbl wbl 0 {vdd}
Vrbl rbl 0 {vdd}
Vrf rf 0 {vdd}
Vwwl wwl 0 0
Vvssw vssw 0 0
xzero wbl wwl rbl rf vssw vdd 0 bitcell
xone wbl wwl rbl rf vssw vdd 0 bitcell

.nodeset v(xzero.q)=0 v(xzero.qb)={vdd} v(xone.q)={vdd} v(xone.qb)=0

.control
op
let zero_q_mv = v(xzero.q)*1e3
let one_qb_mv = v(xone.qb)*1e3
echo "zero_q_mv = $&zero_q_mv"
echo "one_qb_mv = $&one_qb_mv"

* drain current of each device in nA, stored 0 then stored 1
let pg_zero_na = abs(@n.xzero.xpg.nsg13_lv_nmos[ids])*1e9
echo "pg_zero_na = $&pg_zero_na"
let pd1_zero_na = abs(@n.xzero.xpd1.nsg13_lv_nmos[ids])*1e9
echo "pd1_zero_na = $&pd1_zero_na"
let pd2_zero_na = abs(@n.xzero.xpd2.nsg13_lv_nmos[ids])*1e9
echo "pd2_zero_na = $&pd2_zero_na"
let pu1_zero_na = abs(@n.xzero.xpu1.nsg13_lv_pmos[ids])*1e9
echo "pu1_zero_na = $&pu1_zero_na"
let pu2_zero_na = abs(@n.xzero.xpu2.nsg13_lv_pmos[ids])*1e9
echo "pu2_zero_na = $&pu2_zero_na"
let rd_zero_na = abs(@n.xzero.xrd.nsg13_lv_nmos[ids])*1e9
echo "rd_zero_na = $&rd_zero_na"
let pg_one_na = abs(@n.xone.xpg.nsg13_lv_nmos[ids])*1e9
echo "pg_one_na = $&pg_one_na"
let pd1_one_na = abs(@n.xone.xpd1.nsg13_lv_nmos[ids])*1e9
echo "pd1_one_na = $&pd1_one_na"
let pd2_one_na = abs(@n.xone.xpd2.nsg13_lv_nmos[ids])*1e9
echo "pd2_one_na = $&pd2_one_na"
let pu1_one_na = abs(@n.xone.xpu1.nsg13_lv_pmos[ids])*1e9
echo "pu1_one_na = $&pu1_one_na"
let pu2_one_na = abs(@n.xone.xpu2.nsg13_lv_pmos[ids])*1e9
echo "pu2_one_na = $&pu2_one_na"
let rd_one_na = abs(@n.xone.xrd.nsg13_lv_nmos[ids])*1e9
echo "rd_one_na = $&rd_one_na"

* mean supply current of the two bits, from VDD and the parked WBL
let bit_mean_pa = -(i(vdd) + i(vwbl) + i(vrbl) + i(vrf))/2*1e12
echo "bit_mean_pa = $&bit_mean_pa"
.endc
.end
