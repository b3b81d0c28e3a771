ashen-duet write bitline driver, write of a 0 in phase B

vdd vdd 0 {vdd}

x1 wd setp wcol wbl vdd 0 wbl_driver

* WBL of a column: 8.8 fF of wire and 16 pass-gate drains (PG 1.0/0.5, off)
cwbl wbl 0 8.8f
xpg wbl 0 0 0 sg13_lv_nmos w=1.0u l=0.5u m=16

* data 0, phase A ends as SETP falls, then the data column select rises
vwd wd 0 0
vsetp setp 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vwcol wcol 0 pwl(0 0 1.0n 0 1.05n {vdd})

.tran 2p 3n

.meas tran t_wcol when v(wcol)={0.5*vdd} rise=1
.meas tran t_wbl when v(wbl)={0.1*vdd} fall=1
.meas tran wbl_fall_ns param='(t_wbl - t_wcol) * 1e9'

.end
