* ashen-duet word pair: two words of one word column with their drivers and assists

.subckt wordpair RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RROW0 RROW1 WROW0 WROW1 RCOL WCOL SETP VWL VDD VSS

* word 0 cells
Xbit0_0 WBL0 wwl0 RBL0 rf0 vssw0 VDD VSS bitcell
Xbit0_1 WBL1 wwl0 RBL1 rf0 vssw0 VDD VSS bitcell
Xbit0_2 WBL2 wwl0 RBL2 rf0 vssw0 VDD VSS bitcell
Xbit0_3 WBL3 wwl0 RBL3 rf0 vssw0 VDD VSS bitcell
Xbit0_4 WBL4 wwl0 RBL4 rf0 vssw0 VDD VSS bitcell
Xbit0_5 WBL5 wwl0 RBL5 rf0 vssw0 VDD VSS bitcell
Xbit0_6 WBL6 wwl0 RBL6 rf0 vssw0 VDD VSS bitcell
Xbit0_7 WBL7 wwl0 RBL7 rf0 vssw0 VDD VSS bitcell

* word 0 read driver
XRNP0a rsel0 RROW0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ drives one inverter input
XRNP0b rsel0 RCOL VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XRNN0a rsel0 RROW0 rstack0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ stack of two for the inverter input
XRNN0b rstack0 RCOL VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XRIP0 rwl0 rsel0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ drives RS and RP, RWL up 0.17 ns after RCOL at ss
XRIN0 rwl0 rsel0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ ends the read pulse at STROBE

* word 0 read foot
XRS0 rf0 rwl0 VSS VSS sg13_lv_nmos w=3.0u l=0.13u  $ 10 x RD, 35 uA a bit at ss for 0x00 against 50 uA for a lone 0
XRP0 rf0 rwl0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ RF back to 90% 0.6 ns after RWL falls, 0x00 at ss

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
XWA0 vssw0 wag0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ VSSW from its 0.34 V phase-A peak to 10% in 0.17 ns at ss

* word 1, sized as word 0
Xbit1_0 WBL0 wwl1 RBL0 rf1 vssw1 VDD VSS bitcell
Xbit1_1 WBL1 wwl1 RBL1 rf1 vssw1 VDD VSS bitcell
Xbit1_2 WBL2 wwl1 RBL2 rf1 vssw1 VDD VSS bitcell
Xbit1_3 WBL3 wwl1 RBL3 rf1 vssw1 VDD VSS bitcell
Xbit1_4 WBL4 wwl1 RBL4 rf1 vssw1 VDD VSS bitcell
Xbit1_5 WBL5 wwl1 RBL5 rf1 vssw1 VDD VSS bitcell
Xbit1_6 WBL6 wwl1 RBL6 rf1 vssw1 VDD VSS bitcell
Xbit1_7 WBL7 wwl1 RBL7 rf1 vssw1 VDD VSS bitcell

* word 1 read driver
XRNP1a rsel1 RROW1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XRNP1b rsel1 RCOL VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ as XRNP0a
XRNN1a rsel1 RROW1 rstack1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XRNN1b rstack1 RCOL VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRNN0a
XRIP1 rwl1 rsel1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ as XRIP0
XRIN1 rwl1 rsel1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XRIN0

* word 1 read foot
XRS1 rf1 rwl1 VSS VSS sg13_lv_nmos w=3.0u l=0.13u  $ as XRS0
XRP1 rf1 rwl1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as XRP0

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
XWA1 vssw1 wag1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XWA0

* wire loads, to be dropped once the tile is drawn
* Cell pitch 3.0 um along the word and 2.8 um along the bitlines, 0.2 fF/um.
* Bitlines cross two cells of Metal2 here, word nets run eight cells.
Crbl0 RBL0 VSS 1.1f  $ two cell pitches, 5.6 um
Crbl1 RBL1 VSS 1.1f  $ as Crbl0
Crbl2 RBL2 VSS 1.1f  $ as Crbl0
Crbl3 RBL3 VSS 1.1f  $ as Crbl0
Crbl4 RBL4 VSS 1.1f  $ as Crbl0
Crbl5 RBL5 VSS 1.1f  $ as Crbl0
Crbl6 RBL6 VSS 1.1f  $ as Crbl0
Crbl7 RBL7 VSS 1.1f  $ as Crbl0
Cwbl0 WBL0 VSS 1.1f  $ as Crbl0
Cwbl1 WBL1 VSS 1.1f  $ as Crbl0
Cwbl2 WBL2 VSS 1.1f  $ as Crbl0
Cwbl3 WBL3 VSS 1.1f  $ as Crbl0
Cwbl4 WBL4 VSS 1.1f  $ as Crbl0
Cwbl5 WBL5 VSS 1.1f  $ as Crbl0
Cwbl6 WBL6 VSS 1.1f  $ as Crbl0
Cwbl7 WBL7 VSS 1.1f  $ as Crbl0
Crwl0 rwl0 VSS 4.8f  $ eight cell pitches, 24 um
Cwwl0 wwl0 VSS 4.8f  $ as Crwl0
Crf0 rf0 VSS 4.8f  $ as Crwl0
Cvssw0 vssw0 VSS 4.8f  $ as Crwl0
Crwl1 rwl1 VSS 4.8f  $ as Crwl0
Cwwl1 wwl1 VSS 4.8f  $ as Crwl0
Crf1 rf1 VSS 4.8f  $ as Crwl0
Cvssw1 vssw1 VSS 4.8f  $ as Crwl0

* WBL to RBL coupling of each bit
* A supply track runs between every RBL and its neighbours, so a WBL couples to its RBL only by
* fringe over and under that track. It is taken as a tenth of the 0.1 fF/um of an unshielded
* minimum-spaced pair (3.6 to 4.5 fF over 45 um), which puts 0.45 fF on a whole RBL.
Cx0 WBL0 RBL0 0.056f  $ 5.6 um at 0.01 fF/um
Cx1 WBL1 RBL1 0.056f  $ as Cx0
Cx2 WBL2 RBL2 0.056f  $ as Cx0
Cx3 WBL3 RBL3 0.056f  $ as Cx0
Cx4 WBL4 RBL4 0.056f  $ as Cx0
Cx5 WBL5 RBL5 0.056f  $ as Cx0
Cx6 WBL6 RBL6 0.056f  $ as Cx0
Cx7 WBL7 RBL7 0.056f  $ as Cx0

.ends wordpair
