* ashen-duet control: input flops, replica timing, column selects, phase A, precharge and strobe

.subckt ctrl CLK RE RA0 RA1 RA2 RA3 RA4 WE WA0 WA1 WA2 WA3 WA4 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7
+ RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6 WDQ7
+ REQ WEQ RCOL0 RCOL1 WCOL0 WCOL1 WDCOL0 WDCOL1 SETP PREB STROBE VDD VSS

* clock buffer
XCKP1 ckb CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XCKN1 ckb CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XCKP2 ck ckb VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XCKN2 ck ckb VSS VSS sg13_lv_nmos w=2.0u l=0.13u

* input flops
XFRE REQ ck RE VDD VDD VSS sg13g2_dfrbpq_1
XFRA0 RAQ0 ck RA0 VDD VDD VSS sg13g2_dfrbpq_1
XFRA1 RAQ1 ck RA1 VDD VDD VSS sg13g2_dfrbpq_1
XFRA2 RAQ2 ck RA2 VDD VDD VSS sg13g2_dfrbpq_1
XFRA3 RAQ3 ck RA3 VDD VDD VSS sg13g2_dfrbpq_1
XFRA4 RAQ4 ck RA4 VDD VDD VSS sg13g2_dfrbpq_1
XFWE WEQ ck WE VDD VDD VSS sg13g2_dfrbpq_1
XFWA0 WAQ0 ck WA0 VDD VDD VSS sg13g2_dfrbpq_1
XFWA1 WAQ1 ck WA1 VDD VDD VSS sg13g2_dfrbpq_1
XFWA2 WAQ2 ck WA2 VDD VDD VSS sg13g2_dfrbpq_1
XFWA3 WAQ3 ck WA3 VDD VDD VSS sg13g2_dfrbpq_1
XFWA4 WAQ4 ck WA4 VDD VDD VSS sg13g2_dfrbpq_1
XFWD0 WDQ0 ck WD0 VDD VDD VSS sg13g2_dfrbpq_1
XFWD1 WDQ1 ck WD1 VDD VDD VSS sg13g2_dfrbpq_1
XFWD2 WDQ2 ck WD2 VDD VDD VSS sg13g2_dfrbpq_1
XFWD3 WDQ3 ck WD3 VDD VDD VSS sg13g2_dfrbpq_1
XFWD4 WDQ4 ck WD4 VDD VDD VSS sg13g2_dfrbpq_1
XFWD5 WDQ5 ck WD5 VDD VDD VSS sg13g2_dfrbpq_1
XFWD6 WDQ6 ck WD6 VDD VDD VSS sg13g2_dfrbpq_1
XFWD7 WDQ7 ck WD7 VDD VDD VSS sg13g2_dfrbpq_1

* replica of the flop and decoder delay
XD1P d1 ck VDD VDD sg13_lv_pmos w=0.3u l=0.22u
XD1N d1 ck VSS VSS sg13_lv_nmos w=0.15u l=0.22u
XD2P d2 d1 VDD VDD sg13_lv_pmos w=0.3u l=0.22u
XD2N d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.22u
XD3P db d2 VDD VDD sg13_lv_pmos w=0.3u l=0.22u
XD3N db d2 VSS VSS sg13_lv_nmos w=0.15u l=0.22u
XD4P d db VDD VDD sg13_lv_pmos w=0.3u l=0.22u
XD4N d db VSS VSS sg13_lv_nmos w=0.15u l=0.22u

* phase A length
XA1P a1 d VDD VDD sg13_lv_pmos w=0.15u l=1.0u
XA1N a1 d VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XA2P a2 a1 VDD VDD sg13_lv_pmos w=0.15u l=1.0u
XA2N a2 a1 VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XA3P dab a2 VDD VDD sg13_lv_pmos w=0.15u l=1.0u
XA3N dab a2 VSS VSS sg13_lv_nmos w=0.15u l=1.0u

* column enable
XENP1 enb ck VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XENP2 enb d VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XENN1 enb ck enn VSS sg13_lv_nmos w=0.8u l=0.13u
XENN2 enn d VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XENP3 en enb VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XENN3 en enb VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* column bit complements
XRSP raq0b RAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRSN raq0b RAQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWSP waq0b WAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWSN waq0b WAQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* read column selects, ended by the strobe
XRC0P1 rcol0b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC0P2 rcol0b REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC0P3 rcol0b raq0b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC0P4 rcol0b stb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC0N1 rcol0b en rc0n1 VSS sg13_lv_nmos w=1.6u l=0.13u
XRC0N2 rc0n1 REQ rc0n2 VSS sg13_lv_nmos w=1.6u l=0.13u
XRC0N3 rc0n2 raq0b rc0n3 VSS sg13_lv_nmos w=1.6u l=0.13u
XRC0N4 rc0n3 stb VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XRC0P5 RCOL0 rcol0b VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XRC0N5 RCOL0 rcol0b VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRC1P1 rcol1b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC1P2 rcol1b REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC1P3 rcol1b RAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC1P4 rcol1b stb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRC1N1 rcol1b en rc1n1 VSS sg13_lv_nmos w=1.6u l=0.13u
XRC1N2 rc1n1 REQ rc1n2 VSS sg13_lv_nmos w=1.6u l=0.13u
XRC1N3 rc1n2 RAQ0 rc1n3 VSS sg13_lv_nmos w=1.6u l=0.13u
XRC1N4 rc1n3 stb VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XRC1P5 RCOL1 rcol1b VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XRC1N5 RCOL1 rcol1b VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* replica wordline, held for the whole high phase
XRWP1 rwlrb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRWP2 rwlrb REQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRWN1 rwlrb en rwn VSS sg13_lv_nmos w=0.3u l=0.13u
XRWN2 rwn REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRWP3 rw2 rwlrb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRWN3 rw2 rwlrb VSS VSS sg13_lv_nmos w=0.15u l=0.35u
XRWP4 rw3 rw2 VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XRWN4 rw3 rw2 VSS VSS sg13_lv_nmos w=0.15u l=1.0u
XRWP5 rwlr rw3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRWN5 rwlr rw3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica bitline
XRDR rblr VDD rfr VSS sg13_lv_nmos w=0.3u l=0.13u
XRSR rfr rwlr VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLR rblr VDD VDD VSS sg13_lv_nmos w=4.5u l=0.13u
Crblr rblr VSS 8.8f
XSR rblr PREB sor VDD VSS rbl_sense

* strobe buffer
XSTP1 stb sor VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSTN1 stb sor VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XSTP2 STROBE stb VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XSTN2 STROBE stb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* write wordline column selects
XWC0P1 wcol0b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWC0P2 wcol0b WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWC0P3 wcol0b waq0b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWC0N1 wcol0b en wc0n1 VSS sg13_lv_nmos w=1.2u l=0.13u
XWC0N2 wc0n1 WEQ wc0n2 VSS sg13_lv_nmos w=1.2u l=0.13u
XWC0N3 wc0n2 waq0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XWC0P4 WCOL0 wcol0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XWC0N4 WCOL0 wcol0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XWC1P1 wcol1b en VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWC1P2 wcol1b WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWC1P3 wcol1b WAQ0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWC1N1 wcol1b en wc1n1 VSS sg13_lv_nmos w=1.2u l=0.13u
XWC1N2 wc1n1 WEQ wc1n2 VSS sg13_lv_nmos w=1.2u l=0.13u
XWC1N3 wc1n2 WAQ0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XWC1P4 WCOL1 wcol1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XWC1N4 WCOL1 wcol1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* write data column enables, held past the wordline fall
XWDP1 dweb d VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWDP2 dweb WEQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWDN1 dweb d wdn VSS sg13_lv_nmos w=0.8u l=0.13u
XWDN2 wdn WEQ VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XWB0P1 wb0 WAQ0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XWB0P2 WDCOL0 dweb wb0 VDD sg13_lv_pmos w=2.0u l=0.13u
XWB0N1 WDCOL0 WAQ0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XWB0N2 WDCOL0 dweb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XWB1P1 wb1 waq0b VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XWB1P2 WDCOL1 dweb wb1 VDD sg13_lv_pmos w=2.0u l=0.13u
XWB1N1 WDCOL1 waq0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XWB1N2 WDCOL1 dweb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* phase A pulse
XSAP1 setpb ck VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSAP2 setpb WEQ VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSAP3 setpb dab VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XSAN1 setpb ck san1 VSS sg13_lv_nmos w=1.2u l=0.13u
XSAN2 san1 WEQ san2 VSS sg13_lv_nmos w=1.2u l=0.13u
XSAN3 san2 dab VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XSAP4 SETP setpb VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XSAN4 SETP setpb VSS VSS sg13_lv_nmos w=2.0u l=0.13u

* precharge, off from the clock rise until after the WBL park
XPRP1 PREB ckb VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPRP2 PREB a1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPRN1 PREB ckb prn VSS sg13_lv_nmos w=2.0u l=0.13u
XPRN2 prn a1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u

.ends ctrl
