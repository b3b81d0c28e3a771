* ashen-duet input flip-flop: static C2MOS master-slave, rising edge

.subckt dff D CLK Q VDD VSS

* local clock complement
XCIP ckn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ ckn into four clocked gates (1.8 um), about FO2 so ckn trails CLK by one short stage
XCIN ckn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ half of XCIP, the PMOS gives 126 against 231 uA/um at ss (drive.txt)

* master, open while CLK is low
XMP1 mp1 D VDD VDD sg13_lv_pmos w=0.4u l=0.13u     $ two in series at 0.4 um, m has the whole low phase to settle
XMP2 m CLK mp1 VDD sg13_lv_pmos w=0.4u l=0.13u     $ as XMP1
XMN2 m ckn mn1 VSS sg13_lv_nmos w=0.3u l=0.13u     $ two in series at 0.3 um, 35 uA at ss (drive.txt) into about 2 fF
XMN1 mn1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ as XMN2
XMIP mb m VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ mb into the slave input and the master feedback (1.1 um), about FO2
XMIN mb m VSS VSS sg13_lv_nmos w=0.2u l=0.13u      $ half of XMIP
XMFP1 mf1 mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum, the feedback only holds m while CLK is high
XMFP2 m ckn mf1 VDD sg13_lv_pmos w=0.15u l=0.13u   $ as XMFP1
XMFN2 m CLK mf2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XMFP1
XMFN1 mf2 mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XMFP1

* slave, open while CLK is high
XSP1 sp1 mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ two in series at 0.6 um into the 1.8 um output inverter, about FO2
XSP2 s ckn sp1 VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XSP1
XSN2 s CLK sn1 VSS sg13_lv_nmos w=0.3u l=0.13u     $ two in series at 0.3 um, half the PMOS width as in the inverters
XSN1 sn1 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ as XSN2
XQP Q s VDD VDD sg13_lv_pmos w=1.2u l=0.13u        $ 151 uA at ss (drive.txt) into 8 to 16 fF of wire and the decoder gates
XQN Q s VSS VSS sg13_lv_nmos w=0.6u l=0.13u        $ 139 uA at ss (drive.txt), matches XQP
XSFP1 sf1 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum, the feedback only holds s while CLK is low
XSFP2 s CLK sf1 VDD sg13_lv_pmos w=0.15u l=0.13u   $ as XSFP1
XSFN2 s ckn sf2 VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XSFP1
XSFN1 sf2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XSFP1

.ends dff
