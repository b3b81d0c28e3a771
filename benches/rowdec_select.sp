ashen-duet row decoder, ROW0 selected by EN with address 0, then ROW1 by A0

vdd vdd 0 {vdd}

x1 a0 a1 a2 a3 en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ vdd 0 rowdec

* address 0, EN from a flip-flop output, then A0 rising with EN held
va0 a0_in 0 pwl(0 0 1.2n 0 1.3n {vdd})
va1 a1_in 0 0
va2 a2_in 0 0
va3 a3_in 0 0
ven en_in 0 pwl(0 0 0.3n 0 0.4n {vdd})
ra0 a0_in a0 500
ra1 a1_in a1 500
ra2 a2_in a2 500
ra3 a3_in a3 500
ren en_in en 500

* row line load: two NAND2 inputs in each of two tiles, and the wire
xln0 0 row0 0 0 sg13_lv_nmos w=2.4u l=0.13u
xlp0 vdd row0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cw0 row0 0 12f
xln1 0 row1 0 0 sg13_lv_nmos w=2.4u l=0.13u
xlp1 vdd row1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
cw1 row1 0 12f

.tran 2p 2.5n

.meas tran t_en when v(en)={0.5*vdd} rise=1
.meas tran t_row when v(row0)={0.5*vdd} rise=1
.meas tran select_ns param='(t_row - t_en) * 1e9'
.meas tran t_a0 when v(a0)={0.5*vdd} rise=1
.meas tran t_row1 when v(row1)={0.5*vdd} rise=1
.meas tran t_row0 when v(row0)={0.5*vdd} fall=1
.meas tran address_ns param='(t_row1 - t_a0) * 1e9'
.meas tran deselect_ns param='(t_row0 - t_a0) * 1e9'

.end
