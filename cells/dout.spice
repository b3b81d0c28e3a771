* ashen-duet data out: word column select, flop loaded by the strobe, output driver

.subckt dout SO0 SO1 SEL STROBE DOUT VDD VSS

* select and strobe complements
XSIP selb SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSIN selb SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCIP stn STROBE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCIN stn STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* master input: clocked AOI22 select, open while STROBE is low
XMCP mp STROBE VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMAP1 ma SO0 mp VDD sg13_lv_pmos w=0.8u l=0.13u
XMAP2 ma selb mp VDD sg13_lv_pmos w=0.8u l=0.13u
XMBP1 m SO1 ma VDD sg13_lv_pmos w=0.8u l=0.13u
XMBP2 m SEL ma VDD sg13_lv_pmos w=0.8u l=0.13u
XMAN1 m SO0 man VSS sg13_lv_nmos w=0.6u l=0.13u
XMAN2 man selb mn VSS sg13_lv_nmos w=0.6u l=0.13u
XMBN1 m SO1 mbn VSS sg13_lv_nmos w=0.6u l=0.13u
XMBN2 mbn SEL mn VSS sg13_lv_nmos w=0.6u l=0.13u
XMCN mn stn VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* master hold
XMIP mb m VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMIN mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMFP1 mf1 mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMFP2 m stn mf1 VDD sg13_lv_pmos w=0.15u l=0.13u
XMFN2 m STROBE mf2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMFN1 mf2 mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* slave, open while STROBE is high
XSCP1 sp1 mb VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XSCP2 s stn sp1 VDD sg13_lv_pmos w=0.4u l=0.13u
XSCN2 s STROBE sn1 VSS sg13_lv_nmos w=0.4u l=0.13u
XSCN1 sn1 mb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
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
