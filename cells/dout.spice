* ashen-duet data out: word column select, flop loaded by the strobe, output driver

.subckt dout SO0 SO1 SEL STROBE DOUT VDD VSS

* word column select
XSIP selb SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSIN selb SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM0N so selb SO0 VSS sg13_lv_nmos w=0.3u l=0.13u
XM0P so SEL SO0 VDD sg13_lv_pmos w=0.3u l=0.13u
XM1N so SEL SO1 VSS sg13_lv_nmos w=0.3u l=0.13u
XM1P so selb SO1 VDD sg13_lv_pmos w=0.3u l=0.13u

* local strobe complement
XCIP stn STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCIN stn STROBE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* master, open while STROBE is low
XMTN m stn so VSS sg13_lv_nmos w=0.3u l=0.13u
XMTP m STROBE so VDD sg13_lv_pmos w=0.3u l=0.13u
XMIP mb m VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMIN mb m VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMFP1 mf1 mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMFP2 m stn mf1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMFN2 m STROBE mf2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMFN1 mf2 mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* slave, open while STROBE is high
XSTN s STROBE mb VSS sg13_lv_nmos w=0.3u l=0.13u
XSTP s stn mb VDD sg13_lv_pmos w=0.3u l=0.13u
XSIP2 sb s VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSIN2 sb s VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSFP1 sf1 sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XSFP2 s STROBE sf1 VDD sg13_lv_pmos w=0.15u l=0.13u
XSFN2 s stn sf2 VSS sg13_lv_nmos w=0.15u l=0.13u
XSFN1 sf2 sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output driver
XOP DOUT sb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XON DOUT sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends dout
