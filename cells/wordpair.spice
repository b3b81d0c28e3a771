* ashen-duet word pair: two words of one word column with their drivers and assists

.subckt wordpair RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RROW0 RROW1 WROW0 WROW1 RCOL WCOL SETP VWL SLEEPB VSSC VDD VSS

* word 0 cells
Xbit0_0 WBL0 wwl0 RBL0 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_1 WBL1 wwl0 RBL1 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_2 WBL2 wwl0 RBL2 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_3 WBL3 wwl0 RBL3 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_4 WBL4 wwl0 RBL4 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_5 WBL5 wwl0 RBL5 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_6 WBL6 wwl0 RBL6 rf0 vssw0 VSSC VDD VSS bitcell
Xbit0_7 WBL7 wwl0 RBL7 rf0 vssw0 VSSC VDD VSS bitcell

* word 0 read driver
XRNP0a rsel0 RROW0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ drives one inverter input
XRNP0b rsel0 RCOL VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XRNN0a rsel0 RROW0 rstack0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ stack of two for the inverter input
XRNN0b rstack0 RCOL VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XRIP0 rwl0 rsel0 VDD VDD sg13_lv_pmos w=1.8u l=0.13u  $ 126 uA/um at ss (drive.txt) into 7.0 um of RS and RP gate, RWL up 0.17 ns after RCOL at ss
XRIN0 rwl0 rsel0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u  $ half of XRIP0, RWL down 0.23 ns after RCOL falls at ss, which ends the read at STROBE

* word 0 read foot
* An idle 0x00 word beside a read of 0x02 feeds seven read-0 bitlines from its foot, and RP must hold RF near
* VDD against that current. Below about 2.2 um at fs, RF folds to 0.2 V and joins the read-1 bitline to them.
XRS0 rf0 rwl0 VSS VSS sg13_lv_nmos w=3.0u l=0.13u  $ 10 x RD, 35 uA a bit at ss for 0x00 against 50 uA for a lone 0
XRP0 rf0 rwl0 VDD VDD sg13_lv_pmos w=4.0u l=0.13u  $ 237 uA/um at fs (drive.txt), over twice the 420 uA of seven read-0 bitlines, RF at 1.05 V

* word 0 write driver
XWNP0a wsel0 WROW0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XWNP0b wsel0 WCOL VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XWNN0a wsel0 WROW0 wstack0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XWNN0b wstack0 WCOL VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XWIP0 wwl0 wsel0 VWL VDD sg13_lv_pmos w=2.0u l=0.13u  $ eight 1.0/0.5 pass gates, WWL up 0.20 ns after WCOL, 0.13 ns 10-90 at ss
XWIN0 wwl0 wsel0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ WWL falls first at the clock edge

* word 0 write assist
XANP0a wag0 wwl0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ one WA gate, small SETP load
XANP0b wag0 SETP VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XANP0a
XANN0a wag0 wwl0 astack0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ WA off 0.07 ns after WWL at ss
XANN0b astack0 SETP VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XANN0a
XWA0 vssw0 wag0 VSSC VSS sg13_lv_nmos w=0.6u l=0.13u  $ VSSW from its 0.34 V phase-A peak to 10% in 0.17 ns at ss

* word 1, sized as word 0
Xbit1_0 WBL0 wwl1 RBL0 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_1 WBL1 wwl1 RBL1 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_2 WBL2 wwl1 RBL2 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_3 WBL3 wwl1 RBL3 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_4 WBL4 wwl1 RBL4 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_5 WBL5 wwl1 RBL5 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_6 WBL6 wwl1 RBL6 rf1 vssw1 VSSC VDD VSS bitcell
Xbit1_7 WBL7 wwl1 RBL7 rf1 vssw1 VSSC VDD VSS bitcell

* word 1 read driver
XRNP1a rsel1 RROW1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XRNP1b rsel1 RCOL VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XRNN1a rsel1 RROW1 rstack1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XRNN1b rstack1 RCOL VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XRIP1 rwl1 rsel1 VDD VDD sg13_lv_pmos w=1.8u l=0.13u  $ as XRIP0
XRIN1 rwl1 rsel1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u  $ as XRIN0

* word 1 read foot
XRS1 rf1 rwl1 VSS VSS sg13_lv_nmos w=3.0u l=0.13u  $ as XRS0
XRP1 rf1 rwl1 VDD VDD sg13_lv_pmos w=4.0u l=0.13u  $ as XRP0

* word 1 write driver
XWNP1a wsel1 WROW1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XWNP1b wsel1 WCOL VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XWNN1a wsel1 WROW1 wstack1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XWNN1b wstack1 WCOL VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XWIP1 wwl1 wsel1 VWL VDD sg13_lv_pmos w=2.0u l=0.13u  $ as XWIP0
XWIN1 wwl1 wsel1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ as XWIN0

* word 1 write assist
XANP1a wag1 wwl1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XANP0a
XANP1b wag1 SETP VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as XANP0a
XANN1a wag1 wwl1 astack1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XANN0a
XANN1b astack1 SETP VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XANN0a
XWA1 vssw1 wag1 VSSC VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XWA0

* cell ground of the tile: footer and retention clamp, one half in each word row
* In standby the footer is off and VSSC rises until the cells' PD1 and PD2 leakage, cut by the raised source,
* matches the footer and clamp. Without the clamp VSSC climbs to 0.4 to 1.25 V and a stored 0 is lost.
XSF0 VSSC SLEEPB VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ 2.0 um a tile, 231 uA/um at ss (drive.txt), in series with WA's 0.6 um adds about a third to the VSSW fall
XSF1 VSSC SLEEPB VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ as XSF0
XSC0 VSSC VSSC VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ diode, VSSC at 0.14 to 0.32 V over the corners for any data, nearly independent of width from 0.15 to 1 um
XSC1 VSSC VSSC VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XSC0

.ends wordpair
