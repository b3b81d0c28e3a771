* ashen-duet write bitline driver: high when idle and in phase A, WD in phase B

.subckt wbl_driver WD SETP WCOL WBL VDD VSS

* low only for a 0 with phase A over
XNP1 n1 SETP VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ two in series, wdlow rises only to start a 0 in phase B
XNP2 wdlow WD n1 VDD sg13_lv_pmos w=0.6u l=0.13u      $ as XNP1
XNN1 wdlow SETP VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum, wdlow falls at the clock rise and has until WCOL rises
XNN2 wdlow WD VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ as XNN1

* bitline driver
XDP1 WBL WCOL VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ 76 uA at ss (drive.txt), parks 8.8 fF of WBL wire and 16 pass-gate drains
XDP2 WBL wdlow VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ as XDP1
XDN1 WBL WCOL dn VSS sg13_lv_nmos w=1.2u l=0.13u      $ two in series at 1.2 um, about 140 uA at ss (drive.txt), holds WBL low against PU2 of the bit written
XDN2 dn wdlow VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as XDN1

.ends wbl_driver
