* ashen-duet read bitline sense: precharge, keeper and high-trip inverter

.subckt rbl_sense RBL PREB SO VDD VSS

XPRE RBL PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ 63 uA at ss (drive.txt), restores 20 fF of RBL from 0 V in about 0.35 ns
XKEEP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=1.0u   $ 0.15/1.0, 3.3 uA at ss and 4.8 uA at ff (gmid_pmos_l1000.txt), a tenth of the 35 uA read current

* skewed inverter, trip well above the idle-cell clamp
* Trip 0.61, 0.67, 0.89, 0.82 and 0.74 V at ss, sf, ff, fs and tt (DC sweep, schematic), 0.12 to 0.25 V above
* the read-0 floor of a cleared column in the strobe bench (0.40, 0.42, 0.72, 0.70 and 0.55 V).
XSP SO RBL VDD VDD sg13_lv_pmos w=2.0u l=0.13u     $ 2.0 um against three stacked minimum NMOS puts the trip above the RD clamp (vth_nmos.txt)
XSN1 SO RBL sn1 VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum, three in series to raise the trip
XSN2 sn1 RBL sn2 VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XSN1
XSN3 sn2 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XSN1

.ends rbl_sense
