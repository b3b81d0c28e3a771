* ashen-duet write bitline driver: high when idle and in phase A, WD in phase B

.subckt wbl_driver WD SETP WCOL WBL VDD VSS

* low only for a 0 with phase A over
XNP1 n1 SETP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNP2 wdlow WD n1 VDD sg13_lv_pmos w=0.6u l=0.13u
XNN1 wdlow SETP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNN2 wdlow WD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* bitline driver
XDP1 WBL WCOL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDP2 WBL wdlow VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDN1 WBL WCOL dn VSS sg13_lv_nmos w=1.2u l=0.13u
XDN2 dn wdlow VSS VSS sg13_lv_nmos w=1.2u l=0.13u

.ends wbl_driver
