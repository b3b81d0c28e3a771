* ashen-duet bitcell: 6T, separate write and read ports

.subckt bitcell WBL WWL RBL RF VSSW VDD VSS

* INV1, q to qb
XPU1 qb q VDD VDD sg13_lv_pmos w=0.22u l=0.13u  $ 28 uA at ss, raises qb well inside 1 ns in a write of 0
XPD1 qb q VSS VSS sg13_lv_nmos w=0.6u l=0.3u    $ long for the lower threshold, VM1 0.446 V at ss and 0.48 to 0.52 V hot

* INV2, qb to q, foot on the word write rail
XPU2 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.3u   $ 13 uA at ss, 16 uA at sf, a sixth of PG for the write of 0
XPD2 q qb VSSW VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum, keeps the VSSW load small for phase A

* write pass gate
XPG WBL WWL q VSS sg13_lv_nmos w=0.5u l=0.4u    $ long for the reverse short-channel threshold, 93 uA at ss

* read device
XRD RBL qb RF VSS sg13_lv_nmos w=0.3u l=0.13u   $ 65 uA at ss fully on, short for low leakage on idle bitlines

.ends bitcell
