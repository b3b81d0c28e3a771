ashen_duet leakage of each device of one bit, clock stopped

* both bits idle: WWL low, WBL parked high, RBL precharged, RF parked, WA on
Vdd vdd 0 {vdd}
Vwbl wbl 0 {vdd}
Vrbl rbl 0 {vdd}
Vrf rf 0 {vdd}
Vwwl wwl 0 0
Vvssw vssw 0 0
xzero wbl wwl rbl rf vssw 0 vdd 0 bitcell
xone wbl wwl rbl rf vssw 0 vdd 0 bitcell

.nodeset v(xzero.q)=0 v(xzero.qb)={vdd} v(xone.q)={vdd} v(xone.qb)=0

* standby: a word of 0s and a word of 1s on their own supply, each with its footer off and its clamp,
* as one word row of the tile, then one cell of each at the higher of the two levels
Vstandby vdds 0 {vdd}
xwzero0 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero1 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero2 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero3 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero4 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero5 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero6 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xwzero7 vdds 0 vdds vdds vssc_zero vssc_zero vdds 0 bitcell
xfoot_zero vssc_zero 0 0 0 sg13_lv_nmos w=1.0u l=0.13u  $ as XSF0 of the word pair, off
xclamp_zero vssc_zero vssc_zero 0 0 sg13_lv_nmos w=0.15u l=0.13u  $ as XSC0
.nodeset v(xwzero0.q)=0 v(xwzero0.qb)={vdd} v(xwzero1.q)=0 v(xwzero1.qb)={vdd} v(xwzero2.q)=0 v(xwzero2.qb)={vdd} v(xwzero3.q)=0 v(xwzero3.qb)={vdd} v(xwzero4.q)=0 v(xwzero4.qb)={vdd} v(xwzero5.q)=0 v(xwzero5.qb)={vdd} v(xwzero6.q)=0 v(xwzero6.qb)={vdd} v(xwzero7.q)=0 v(xwzero7.qb)={vdd}
xwone0 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone1 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone2 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone3 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone4 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone5 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone6 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xwone7 vdds 0 vdds vdds vssc_one vssc_one vdds 0 bitcell
xfoot_one vssc_one 0 0 0 sg13_lv_nmos w=1.0u l=0.13u  $ as XSF0 of the word pair, off
xclamp_one vssc_one vssc_one 0 0 sg13_lv_nmos w=0.15u l=0.13u  $ as XSC0
.nodeset v(xwone0.q)={vdd} v(xwone0.qb)=0 v(xwone1.q)={vdd} v(xwone1.qb)=0 v(xwone2.q)={vdd} v(xwone2.qb)=0 v(xwone3.q)={vdd} v(xwone3.qb)=0 v(xwone4.q)={vdd} v(xwone4.qb)=0 v(xwone5.q)={vdd} v(xwone5.qb)=0 v(xwone6.q)={vdd} v(xwone6.qb)=0 v(xwone7.q)={vdd} v(xwone7.qb)=0
Vret ret 0 0
Vtest vddt 0 {vdd}
xszero vddt 0 vddt vddt ret ret vddt 0 bitcell
xsone vddt 0 vddt vddt ret ret vddt 0 bitcell
.nodeset v(xszero.q)=0 v(xszero.qb)={vdd} v(xsone.q)={vdd} v(xsone.qb)=0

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

* standby level and the mean current of a standby bit, both words together
let zero_mv = v(vssc_zero)*1e3
let one_mv = v(vssc_one)*1e3
echo "vssc_zero_mv = $&zero_mv"
echo "vssc_one_mv = $&one_mv"
let standby_bit_mean_pa = -i(vstandby)/16*1e12
echo "standby_bit_mean_pa = $&standby_bit_mean_pa"
let level = zero_mv/1e3
if one_mv gt zero_mv
  let level = one_mv/1e3
end
alter vret dc = level
op

* drain current of each device in standby, in nA
let pg_zero_standby_na = abs(@n.xszero.xpg.nsg13_lv_nmos[ids])*1e9
echo "pg_zero_standby_na = $&pg_zero_standby_na"
let pd1_zero_standby_na = abs(@n.xszero.xpd1.nsg13_lv_nmos[ids])*1e9
echo "pd1_zero_standby_na = $&pd1_zero_standby_na"
let pu2_zero_standby_na = abs(@n.xszero.xpu2.nsg13_lv_pmos[ids])*1e9
echo "pu2_zero_standby_na = $&pu2_zero_standby_na"
let pu1_one_standby_na = abs(@n.xsone.xpu1.nsg13_lv_pmos[ids])*1e9
echo "pu1_one_standby_na = $&pu1_one_standby_na"
let pd2_one_standby_na = abs(@n.xsone.xpd2.nsg13_lv_nmos[ids])*1e9
echo "pd2_one_standby_na = $&pd2_one_standby_na"
let rd_zero_standby_na = abs(@n.xszero.xrd.nsg13_lv_nmos[ids])*1e9
echo "rd_zero_standby_na = $&rd_zero_standby_na"
.endc
.end
