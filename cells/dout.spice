* ashen-duet data out: word column select, flop loaded by the strobe, output driver

.subckt dout SO0 SO1 SEL STROBE DOUT VDD VSS

* select and strobe complements
XSIP selb SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ small, RAQ0 feeds eight of these and selb settles long before the strobe
XSIN selb SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XSIP
XCIP stn STROBE VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ stn into 1.3 um of clocked gates, about FO2
XCIN stn STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ 0.3 um so stn follows the rising STROBE closely at capture

* master input: clocked AOI22 select, open while STROBE is low
XMCP mp STROBE VDD VDD sg13_lv_pmos w=0.8u l=0.13u   $ three in series at 0.8 um, m rises only after precharge and has the low phase to do it
XMAP1 ma SO0 mp VDD sg13_lv_pmos w=0.8u l=0.13u      $ as XMCP
XMAP2 ma selb mp VDD sg13_lv_pmos w=0.8u l=0.13u     $ as XMCP
XMBP1 m SO1 ma VDD sg13_lv_pmos w=0.8u l=0.13u       $ as XMCP
XMBP2 m SEL ma VDD sg13_lv_pmos w=0.8u l=0.13u       $ as XMCP
XMAN1 m SO0 man VSS sg13_lv_nmos w=0.6u l=0.13u      $ three in series at 0.6 um, about 46 uA at ss (drive.txt), m falls inside the 0.3 ns from SO to the strobe
XMAN2 man selb mn VSS sg13_lv_nmos w=0.6u l=0.13u    $ as XMAN1
XMBN1 m SO1 mbn VSS sg13_lv_nmos w=0.6u l=0.13u      $ as XMAN1
XMBN2 mbn SEL mn VSS sg13_lv_nmos w=0.6u l=0.13u     $ as XMAN1
XMCN mn stn VSS VSS sg13_lv_nmos w=0.6u l=0.13u      $ as XMAN1, shared by both branches

* master hold
XMIP mb m VDD VDD sg13_lv_pmos w=0.4u l=0.13u        $ mb into the slave and the feedback (1.1 um), about FO2
XMIN mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u        $ as XMIP
XMFP1 mf1 mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u    $ minimum, the clocked feedback only holds m while STROBE is high
XMFP2 m stn mf1 VDD sg13_lv_pmos w=0.15u l=0.13u     $ as XMFP1
XMFN2 m STROBE mf2 VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XMFP1
XMFN1 mf2 mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ as XMFP1

* slave, open while STROBE is high
XSCP1 sp1 mb VDD VDD sg13_lv_pmos w=0.4u l=0.13u     $ two in series at 0.4 um into the 0.45 um sb inverter, about FO2
XSCP2 s stn sp1 VDD sg13_lv_pmos w=0.4u l=0.13u      $ as XSCP1
XSCN2 s STROBE sn1 VSS sg13_lv_nmos w=0.4u l=0.13u   $ as XSCP1
XSCN1 sn1 mb VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ as XSCP1
XSIP2 sb s VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ sb into the output driver and feedback (2.1 um), near FO4, 125 ps at ss (delay.txt)
XSIN2 sb s VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ as XSIP2
XSFP1 sf1 sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u    $ minimum, the clocked feedback only holds s while STROBE is low
XSFP2 s STROBE sf1 VDD sg13_lv_pmos w=0.15u l=0.13u  $ as XSFP1
XSFN2 s stn sf2 VSS sg13_lv_nmos w=0.15u l=0.13u     $ as XSFP1
XSFN1 sf2 sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ as XSFP1

* output driver
XOP DOUT sb VDD VDD sg13_lv_pmos w=1.2u l=0.13u      $ 151 uA at ss (drive.txt) into 20 fF and a flip-flop input
XON DOUT sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u      $ 139 uA at ss (drive.txt), matches XOP

.ends dout
