ashen-duet standby control, wake-up from standby

vdd vdd 0 {vdd}

x1 sleep vddp sleepb rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 strobe setp vdd 0 sleep

* SLEEP high from the start, so the operating point is the standby state
vsleep sleep_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
rsleep sleep_in sleep 500

* the gated periphery, ctrl and both row decoders, as its capacitance alone
cvddp vddp 0 2p

* footer gates of 16 tiles at 2.0 um and the vertical wires
xfoot 0 sleepb 0 0 sg13_lv_nmos w=32u l=0.13u
csleepb sleepb 0 80f

* the clamped lines, held low by their drivers
rrcol0 rcol0 0 10k
rrcol1 rcol1 0 10k
rwcol0 wcol0 0 10k
rwcol1 wcol1 0 10k
rwdcol0 wdcol0 0 10k
rwdcol1 wdcol1 0 10k
rstrobe strobe 0 10k
rsetp setp 0 10k

.tran 5p 30n

.meas tran t_sleep when v(sleep)={0.5*vdd} fall=1
.meas tran t_vddp when v(vddp)={0.9*vdd} rise=1
.meas tran t_hold when v(x1.hold)={0.5*vdd} fall=1
.meas tran wake_ns param='(max(t_vddp, t_hold) - t_sleep) * 1e9'

.end
