* ashen-duet timing: clock buffer, replica enable, column selects, phase A, precharge and strobe

.subckt timing CLK REQ RAQ0 WEQ WAQ0 CK RCOL0 RCOL1 WCOL0 WCOL1 WDCOL0 WDCOL1 SETP PREB STROBE VDDA VDD VSS

* clock buffer
XCKP1 ckb CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u         $ ckb into the second stage and the precharge NAND2 (15 um), about FO5
XCKN1 ckb CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u         $ half of XCKP1, the PMOS gives 126 against 231 uA/um at ss (drive.txt)
XCKP2 CK ckb VDD VDD sg13_lv_pmos w=6.0u l=0.13u          $ twice the first stage, CK into the 20 flip-flops and their clock lines (about 110 fF extracted)
XCKN2 CK ckb VSS VSS sg13_lv_nmos w=3.0u l=0.13u          $ half of XCKP2

* replica of the flop and decoder delay
XD1P d1 CK VDD VDD sg13_lv_pmos w=0.3u l=0.42u            $ L = 0.42 um sets the stage delay, four stages put d after the old row's deselect (row_change)
XD1N d1 CK VSS VSS sg13_lv_nmos w=0.15u l=0.42u           $ half of XD1P
XD2P d2 d1 VDD VDD sg13_lv_pmos w=0.3u l=0.42u            $ as XD1P
XD2N d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.42u           $ as XD1N
XD3P db d2 VDD VDD sg13_lv_pmos w=0.3u l=0.42u            $ as XD1P
XD3N db d2 VSS VSS sg13_lv_nmos w=0.15u l=0.42u           $ as XD1N
XD4P d db VDD VDD sg13_lv_pmos w=0.3u l=0.42u             $ as XD1P, d into 3.1 um of enable gates
XD4N d db VSS VSS sg13_lv_nmos w=0.15u l=0.42u            $ as XD1N

* phase A length
XA1P a1 d VDD VDD sg13_lv_pmos w=0.15u l=1.0u             $ 0.15/1.0, about 3 uA at ss (gmid_pmos_l1000.txt), the slow chain puts the WBL park and then precharge after WWL falls
XA1N a1 d VSS VSS sg13_lv_nmos w=0.15u l=1.0u              $ 0.15/1.0, about 16 uA at ss (gmid_nmos_l1000.txt)
XA1C VSS a1 VSS VSS sg13_lv_nmos w=0.8u l=0.5u          $ 0.4 um2 of gate load on a1 beside its drawn wire, which XA1N discharges at about 16 uA at ss (gmid_nmos_l1000.txt), sets phase A
XA2P a2 a1 VDD VDD sg13_lv_pmos w=0.3u l=0.7u             $ the slow rise of a2 sets most of phase A, which is longest hot; L = 0.7 um lets a write at ss, 1.08 V, 105 C settle within 5.0 ns
XA2N a2 a1 VSS VSS sg13_lv_nmos w=0.15u l=1.0u            $ as XA1N
XA3P dab a2 VDD VDD sg13_lv_pmos w=0.15u l=1.0u           $ as XA1P
XA3N dab a2 VSS VSS sg13_lv_nmos w=0.15u l=1.0u           $ as XA1N

* column enable
XENP1 enb CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u           $ 76 uA at ss (drive.txt), enb rises at the clock fall
XENP2 enb d VDD VDD sg13_lv_pmos w=0.6u l=0.13u            $ as XENP1
XENN1 enb CK enn VSS sg13_lv_nmos w=0.8u l=0.13u          $ two in series at 0.8 um, enb into the 3.0 um en inverter
XENN2 enn d VSS VSS sg13_lv_nmos w=0.8u l=0.13u           $ as XENN1
XENP3 en enb VDD VDD sg13_lv_pmos w=2.0u l=0.13u          $ en into five column and replica gates (8.6 um), about FO3
XENN3 en enb VSS VSS sg13_lv_nmos w=1.0u l=0.13u          $ half of XENP3

* column bit complements
XRSP raq0b RAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u       $ raq0b into one column NAND4 (2.2 um), settles before en
XRSN raq0b RAQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ half of XRSP
XWSP waq0b WAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u       $ waq0b into a column NAND3 and a data-column NOR (4.4 um), settles before en
XWSN waq0b WAQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ half of XWSP

* read column selects, ended by the strobe
XRC0P1 rcol0b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ 76 uA at ss (drive.txt), rcol0b rises when stb or en falls
XRC0P2 rcol0b REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XRC0P1
XRC0P3 rcol0b raq0b VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ as XRC0P1
XRC0P4 rcol0b stb VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XRC0P1
XRC0N1 rcol0b en rc0n1 VSS sg13_lv_nmos w=1.6u l=0.13u    $ four in series at 1.6 um pull down like 0.4 um, rcol0b into 4.5 um
XRC0N2 rc0n1 REQ rc0n2 VSS sg13_lv_nmos w=1.6u l=0.13u    $ as XRC0N1
XRC0N3 rc0n2 raq0b rc0n3 VSS sg13_lv_nmos w=1.6u l=0.13u  $ as XRC0N1
XRC0N4 rc0n3 stb VSS VSS sg13_lv_nmos w=1.6u l=0.13u      $ as XRC0N1
XRC0P5 RCOL0 rcol0b VDD VDD sg13_lv_pmos w=3.0u l=0.13u   $ 378 uA at ss (drive.txt) into 16 NAND2 inputs and 20 fF of wire
XRC0N5 RCOL0 rcol0b VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ 347 uA at ss (drive.txt), drops RCOL and RWL at the strobe
XRC1P1 rcol1b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ as XRC0P1
XRC1P2 rcol1b REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XRC0P1
XRC1P3 rcol1b RAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ as XRC0P1
XRC1P4 rcol1b stb VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XRC0P1
XRC1N1 rcol1b en rc1n1 VSS sg13_lv_nmos w=1.6u l=0.13u    $ as XRC0N1
XRC1N2 rc1n1 REQ rc1n2 VSS sg13_lv_nmos w=1.6u l=0.13u    $ as XRC0N1
XRC1N3 rc1n2 RAQ0 rc1n3 VSS sg13_lv_nmos w=1.6u l=0.13u   $ as XRC0N1
XRC1N4 rc1n3 stb VSS VSS sg13_lv_nmos w=1.6u l=0.13u      $ as XRC0N1
XRC1P5 RCOL1 rcol1b VDD VDD sg13_lv_pmos w=3.0u l=0.13u   $ as XRC0P5
XRC1N5 RCOL1 rcol1b VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ as XRC0N5

* replica wordline, held for the whole high phase
XRWP1 rwlrb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ minimum NAND2, rwlrb drives one 0.45 um inverter
XRWP2 rwlrb REQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ as XRWP1
XRWN1 rwlrb en rwn VSS sg13_lv_nmos w=0.3u l=0.13u        $ as XRWP1
XRWN2 rwn REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ as XRWP1
XRWP3 rw2 rwlrb VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ short, keeps the rise of rw2 fast
XRWN3 rw2 rwlrb VSS VSS sg13_lv_nmos w=0.15u l=0.35u      $ L = 0.35 um slows only the fall of rwlr at the end of the high phase
XRWP4 rw3 rw2 VDD VDD sg13_lv_pmos w=0.3u l=0.35u         $ as XRWN3
XRWN4 rw3 rw2 VSS VSS sg13_lv_nmos w=0.15u l=0.4u         $ 0.15/0.4 sets the replica RWL delay. At L = 1.0 um the extracted replica strobed 1.25 ns after the master node at ss.
XRWP5 rwlr rw3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ rwlr into the 0.3 um replica foot, FO1
XRWN5 rwlr rw3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u       $ as XRWP5

* replica bitline
XRDR rblr VDDA rfr VSS sg13_lv_nmos w=0.45u l=0.13u        $ 1.5 times RD, gate at VDD as for a stored 0, so the replica keeps pace with the array over its drawn bitline
XRSR rfr rwlr VSS VSS sg13_lv_nmos w=0.45u l=0.13u        $ as XRDR, one strip with it
XCLR rblr VDDA VDDA VSS sg13_lv_nmos w=4.5u l=0.13u         $ 15 idle RDs storing 0 (15 x 0.3 um) with RF at VDD, the worst clamp
* rblr carries no capacitor: the layout draws it as bitline wire between the array's shields, sized to the same 26.3 fF
* The replica sense sits on the always-on VDDA, as the array's do. In standby its precharge is on, so the replica
* bitline is high when VDDP comes back and STROBE stays low. On VDDP it came up discharged and STROBE loaded DOUT.
XSR rblr prebr sor VDDA VSS rbl_sense

* strobe buffer
* stb falls through a narrower copy of the DOUT master's pull-down (three NMOS in series, as XMAN1, XMAN2 and XMCN),
* so the strobe trails the master node at every corner. A single inverter there ran 52 ps behind it at sf.
XSTP1 stb sor VDD VDD sg13_lv_pmos w=0.5u l=0.13u         $ small, stb rises only in precharge, keeps the load on sor at 1.1 um
XSTN1 stb sor stn1 VSS sg13_lv_nmos w=0.6u l=0.13u        $ as the master's 0.6 um; the replica ahead of it sets how far STROBE trails the master node
XSTN3 stn1 VDD stn2 VSS sg13_lv_nmos w=0.6u l=0.13u        $ as XSTN1, stands for the select device
XSTN4 stn2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u         $ as XSTN1, stands for the clocked foot
XSTP2 STROBE stb VDD VDD sg13_lv_pmos w=4.0u l=0.13u      $ 504 uA at ss (drive.txt), rising STROBE into eight dout latches (18 um) and the wire along the dout row
XSTN2 STROBE stb VSS VSS sg13_lv_nmos w=0.6u l=0.13u      $ STROBE falls only in precharge

* write wordline column selects
XWC0P1 wcol0b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u       $ 76 uA at ss (drive.txt), wcol0b rises at the clock fall to end WWL
XWC0P2 wcol0b WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XWC0P1
XWC0P3 wcol0b waq0b VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ as XWC0P1
XWC0N1 wcol0b en wc0n1 VSS sg13_lv_nmos w=1.2u l=0.13u    $ three in series at 1.2 um pull down like 0.4 um, wcol0b into 3.6 um
XWC0N2 wc0n1 WEQ wc0n2 VSS sg13_lv_nmos w=1.2u l=0.13u    $ as XWC0N1
XWC0N3 wc0n2 waq0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u    $ as XWC0N1
XWC0P4 WCOL0 wcol0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u   $ 302 uA at ss (drive.txt) into 16 NAND2 inputs and 20 fF of wire
XWC0N4 WCOL0 wcol0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ 277 uA at ss (drive.txt), WCOL falls at the clock fall and WWL with it
XWC1P1 wcol1b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u       $ as XWC0P1
XWC1P2 wcol1b WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XWC0P1
XWC1P3 wcol1b WAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ as XWC0P1
XWC1N1 wcol1b en wc1n1 VSS sg13_lv_nmos w=1.2u l=0.13u    $ as XWC0N1
XWC1N2 wc1n1 WEQ wc1n2 VSS sg13_lv_nmos w=1.2u l=0.13u    $ as XWC0N1
XWC1N3 wc1n2 WAQ0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as XWC0N1
XWC1P4 WCOL1 wcol1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u   $ as XWC0P4
XWC1N4 WCOL1 wcol1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as XWC0N4

* write data column enables, held past the wordline fall
* dweb takes a2, not d, because at ss WDCOL from d fell about 0.1 ns before WWL at the clock fall.
XWDP1 dweb a2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u         $ minimum on the slow a2 node, dweb rises only to park and has the low phase to do it
XWDP2 dweb WEQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ 38 uA at ss (drive.txt), parks the WBLs when writes stop
XWDN1 dweb a2 wdn VSS sg13_lv_nmos w=0.3u l=0.13u          $ 69 uA at ss (drive.txt), dweb into two data-column NORs (5.2 um), a2 load kept at 0.45 um
XWDN2 wdn WEQ VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ 92 uA at ss (drive.txt), WEQ settles long before a2 moves
XWB0P1 wb0 WAQ0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u       $ two in series at 2.0 um pull WDCOL up like 1.0 um, 126 uA at ss (drive.txt), into eight WBL drivers (14 um) and 20 fF
XWB0P2 WDCOL0 dweb wb0 VDD sg13_lv_pmos w=2.0u l=0.13u    $ as XWB0P1
XWB0N1 WDCOL0 WAQ0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u    $ 139 uA at ss (drive.txt), parks the WBLs
XWB0N2 WDCOL0 dweb VSS VSS sg13_lv_nmos w=0.6u l=0.13u    $ as XWB0N1
XWB1P1 wb1 waq0b VDD VDD sg13_lv_pmos w=2.0u l=0.13u      $ as XWB0P1
XWB1P2 WDCOL1 dweb wb1 VDD sg13_lv_pmos w=2.0u l=0.13u    $ as XWB0P1
XWB1N1 WDCOL1 waq0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u   $ as XWB0N1
XWB1N2 WDCOL1 dweb VSS VSS sg13_lv_nmos w=0.6u l=0.13u    $ as XWB0N1

* phase A pulse
XSAP1 setpb CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u        $ 101 uA at ss (drive.txt), setpb rises to end phase A
XSAP2 setpb WEQ VDD VDD sg13_lv_pmos w=0.8u l=0.13u       $ as XSAP1
XSAP3 setpb dab VDD VDD sg13_lv_pmos w=0.8u l=0.13u       $ as XSAP1
XSAN1 setpb CK san1 VSS sg13_lv_nmos w=1.2u l=0.13u       $ three in series at 1.2 um pull down like 0.4 um, setpb into 6.0 um
XSAN2 san1 WEQ san2 VSS sg13_lv_nmos w=1.2u l=0.13u       $ as XSAN1
XSAN3 san2 dab VSS VSS sg13_lv_nmos w=1.2u l=0.13u        $ as XSAN1
XSAP4 SETP setpb VDD VDD sg13_lv_pmos w=4.0u l=0.13u      $ 504 uA at ss (drive.txt) into 40 fF of wire, 32 WA-gate NAND2s and 16 WBL drivers (41 um)
XSAN4 SETP setpb VSS VSS sg13_lv_nmos w=2.0u l=0.13u      $ 462 uA at ss (drive.txt), the falling SETP ends phase A in every word at once

* read done, once the strobe has fired and both read column selects are down
XDNP1 dnp1 stb VDD VDD sg13_lv_pmos w=0.6u l=0.13u        $ three in series at 0.6 um, the slow rise of done puts precharge after the RWL fall
XDNP2 dnp2 RCOL0 dnp1 VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XDNP1
XDNP3 done RCOL1 dnp2 VDD sg13_lv_pmos w=0.6u l=0.13u     $ as XDNP1
XDNN1 done stb VSS VSS sg13_lv_nmos w=0.3u l=0.13u        $ done falls when the replica is precharged, after the clock term holds PREB
XDNN2 done RCOL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ as XDNN1
XDNN3 done RCOL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ as XDNN1

* end of the phase-A chain, buffered
* The precharge gates hang on dabd, not dab, because on dab they slowed its fall and lengthened phase A by 0.5 ns at ss.
XBDP1 dabb dab VDD VDD sg13_lv_pmos w=0.3u l=0.13u        $ minimum load on dab, dabb drives one 1.2 um inverter
XBDN1 dabb dab VSS VSS sg13_lv_nmos w=0.15u l=0.13u       $ as XBDP1
XBDP2 dabd dabb VDD VDD sg13_lv_pmos w=0.8u l=0.13u       $ dabd into 6.6 um of precharge gates, rises only to turn precharge on
XBDN2 dabd dabb VSS VSS sg13_lv_nmos w=0.4u l=0.13u       $ half of XBDP2

* replica precharge, low phase only
* The replica bitline keeps its own precharge, so the strobe holds through the high phase while the array precharges again.
XPRRP1 prebr ckb VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ prebr drives one 0.5 um precharge gate
XPRRP2 prebr dabd VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ as XPRRP1
XPRRN1 prebr ckb prrn VSS sg13_lv_nmos w=0.3u l=0.13u     $ as XPRRP1
XPRRN2 prrn dabd VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ as XPRRP1

* array precharge, off from the clock rise until the read is done or the WBLs have parked
* The array precharges again after the strobe, so a read-0 bitline does not sit near the sense trip for the rest of the cycle.
XPRP1 PREB ckb prp VDD sg13_lv_pmos w=4.0u l=0.13u        $ 504 uA at ss (drive.txt), in series with XPRP3 it pulls up like 2.0 um, precharge off at the clock rise
XPRP2 PREB dabd prp VDD sg13_lv_pmos w=4.0u l=0.13u        $ as XPRP1
XPRP3 prp done VDD VDD sg13_lv_pmos w=4.0u l=0.13u        $ as XPRP1
XPRN1 PREB ckb prn VSS sg13_lv_nmos w=2.0u l=0.13u        $ two in series at 2.0 um pull PREB down like 1.0 um into 17 precharge gates (8.5 um) and 20 fF
XPRN2 prn dabd VSS VSS sg13_lv_nmos w=2.0u l=0.13u         $ precharge turns on after the WBL park
XPRN3 PREB done VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ 231 uA at ss (drive.txt), precharge on again after the read

.ends timing
