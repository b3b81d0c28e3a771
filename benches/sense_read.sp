ashen-duet read bitline sense, read of a 0

vdd vdd 0 {vdd}

x1 rbl preb so vdd 0 rbl_sense

* bitline wire and the other cells of the column
crbl rbl 0 20f

* RD of the bitcell read, gate at QB = VDD for a stored 0, foot pulled down by RS
xrd rbl vdd rf 0 sg13_lv_nmos w=0.3u l=0.13u
vrf rf 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* SO into the data out master, XMAP1 and XMAN1
xgsop vdd so vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xgson 0 so 0 0 sg13_lv_nmos w=0.6u l=0.13u

* precharge ends before the read
vpreb preb 0 pwl(0 0 0.2n 0 0.25n {vdd})

.tran 2p 2n

.meas tran t_foot when v(rf)={0.5*vdd} fall=1
.meas tran t_so when v(so)={0.5*vdd} rise=1
.meas tran sense_ns param='(t_so - t_foot) * 1e9'

.end
