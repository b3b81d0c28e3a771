* ashen-duet bitcell: 6T, separate write and read ports

.subckt bitcell WBL WWL RBL RF VSSW VSSC VDD VSS

* INV1, q to qb, foot on the tile's cell ground
XPU1 qb q VDD VDD sg13_lv_pmos w=0.2u l=0.13u   $ with PD1, VM1 0.420/0.456/0.510/0.451/0.468 V at ss/tt/ff/sf/fs (tables/vm1.txt)
XPD1 qb q VSSC VSS sg13_lv_nmos w=0.8u l=0.5u   $ long for the lower threshold, 0.368 V at ss (tables/vth_nmos.txt), to bring VM1 down to 0.42 V

* INV2, qb to q, foot on the word write rail
XPU2 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ 40 uA at sf against 198 uA in PG, so a 0 is written in 0.3 ns
XPD2 q qb VSSW VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, keeps the VSSW load small for the phase-A write of 1

* write pass gate
XPG WBL WWL q VSS sg13_lv_nmos w=1.0u l=0.5u    $ 0.428 V threshold at 0.5 V source bias, ss (tables/vth_nmos.txt), wide for 211 mV of write margin at ss

* read device
XRD RBL qb RF VSS sg13_lv_nmos w=0.3u l=0.13u   $ 69 uA at ss (tables/drive.txt), 35 uA a bit through the footer for a 0x00 word

.ends bitcell
