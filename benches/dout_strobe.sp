ashen-duet data out, strobe to DOUT

vdd vdd 0 {vdd}

x1 so0 so1 sel strobe dout vdd 0 dout

* output wire and the next stage
cdout dout 0 20f

* word column 0 selected: SO0 reads a 1, then a 0, then a 1, SO1 the opposite
vsel sel 0 0
vso0 so0 0 pwl(0 0 1.8n 0 1.85n {vdd} 3.8n {vdd} 3.85n 0)
vso1 so1 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0 3.8n 0 3.85n {vdd})
vstrobe strobe 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2.5n 0 2.55n {vdd}
+ 3.5n {vdd} 3.55n 0 4.5n 0 4.55n {vdd})

.tran 2p 6n

.meas tran t_load0 when v(strobe)={0.5*vdd} rise=2
.meas tran t_fall when v(dout)={0.5*vdd} fall=1 td=2n
.meas tran t_load1 when v(strobe)={0.5*vdd} rise=3
.meas tran t_rise when v(dout)={0.5*vdd} rise=1 td=4n
.meas tran dout_ns param='max(t_fall - t_load0, t_rise - t_load1) * 1e9'

.end
