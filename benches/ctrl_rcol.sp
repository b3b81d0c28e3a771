ashen-duet control block, read of address 0: CLK to the column select RCOL0

vdd vdd 0 {vdd}

* read of address 0 and no write: every address and data input low, RE high before the edge
x1 clk vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ raq0 raq1 raq2 raq3 raq4 waq0 waq1 waq2 waq3 waq4 wdq0 wdq1 wdq2 wdq3 wdq4 wdq5 wdq6 wdq7
+ req weq rcol0 rcol1 wcol0 wcol1 wdcol0 wdcol1 setp preb strobe vdd vdd 0 ctrl

* the operating point is the low phase: replica precharged, masters open
vclk clk 0 pwl(0 0 0.2n 0 0.25n {vdd})

* column select load: 16 read NAND2 inputs of the word pairs (0.6 um NMOS, 0.4 um PMOS each) and 20 fF of wire
xln0 0 rcol0 0 0 sg13_lv_nmos w=9.6u l=0.13u
xlp0 vdd rcol0 vdd vdd sg13_lv_pmos w=6.4u l=0.13u
crcol0 rcol0 0 20f
xln1 0 rcol1 0 0 sg13_lv_nmos w=9.6u l=0.13u
xlp1 vdd rcol1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u
crcol1 rcol1 0 20f

* the other outputs with their wire
cwcol0 wcol0 0 20f
cwcol1 wcol1 0 20f
cwdcol0 wdcol0 0 20f
cwdcol1 wdcol1 0 20f
csetp setp 0 40f
cpreb preb 0 20f
cstrobe strobe 0 12f

.tran 10p 6n

.meas tran t_clk when v(clk)={0.5*vdd} rise=1
.meas tran t_rcol when v(rcol0)={0.5*vdd} rise=1 td=0.2n
.meas tran rcol_ns param='(t_rcol - t_clk) * 1e9'

.end
