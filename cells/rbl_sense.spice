* ashen-duet read bitline sense: precharge, keeper and high-trip inverter

.subckt rbl_sense RBL PREB SO VDD VSS

XPRE RBL PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XKEEP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=1.0u

* skewed inverter, trip well above the idle-cell clamp
XSP SO RBL VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XSN1 SO RBL sn1 VSS sg13_lv_nmos w=0.15u l=0.13u
XSN2 sn1 RBL sn2 VSS sg13_lv_nmos w=0.15u l=0.13u
XSN3 sn2 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends rbl_sense
