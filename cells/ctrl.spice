* ashen-duet control: input flops and the timing block

.subckt ctrl CLK RE RA0 RA1 RA2 RA3 RA4 WE WA0 WA1 WA2 WA3 WA4 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7
+ RAQ0 RAQ1 RAQ2 RAQ3 RAQ4 WAQ0 WAQ1 WAQ2 WAQ3 WAQ4 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6 WDQ7
+ REQ WEQ RCOL0 RCOL1 WCOL0 WCOL1 WDCOL0 WDCOL1 SETP PREB STROBE VDDA VDD VSS

* input flops
XFRE RE ck REQ VDD VSS dff                $ own 22-device flop in place of the kit's 32, since no reset is needed
XFRA0 RA0 ck RAQ0 VDD VSS dff             $ as XFRE
XFRA1 RA1 ck RAQ1 VDD VSS dff             $ as XFRE
XFRA2 RA2 ck RAQ2 VDD VSS dff             $ as XFRE
XFRA3 RA3 ck RAQ3 VDD VSS dff             $ as XFRE
XFRA4 RA4 ck RAQ4 VDD VSS dff             $ as XFRE
XFWE WE ck WEQ VDD VSS dff                $ as XFRE
XFWA0 WA0 ck WAQ0 VDD VSS dff             $ as XFRE
XFWA1 WA1 ck WAQ1 VDD VSS dff             $ as XFRE
XFWA2 WA2 ck WAQ2 VDD VSS dff             $ as XFRE
XFWA3 WA3 ck WAQ3 VDD VSS dff             $ as XFRE
XFWA4 WA4 ck WAQ4 VDD VSS dff             $ as XFRE
XFWD0 WD0 ck WDQ0 VDD VSS dff             $ as XFRE
XFWD1 WD1 ck WDQ1 VDD VSS dff             $ as XFRE
XFWD2 WD2 ck WDQ2 VDD VSS dff             $ as XFRE
XFWD3 WD3 ck WDQ3 VDD VSS dff             $ as XFRE
XFWD4 WD4 ck WDQ4 VDD VSS dff             $ as XFRE
XFWD5 WD5 ck WDQ5 VDD VSS dff             $ as XFRE
XFWD6 WD6 ck WDQ6 VDD VSS dff             $ as XFRE
XFWD7 WD7 ck WDQ7 VDD VSS dff             $ as XFRE

* timing
Xtiming CLK REQ RAQ0 WEQ WAQ0 ck RCOL0 RCOL1 WCOL0 WCOL1 WDCOL0 WDCOL1 SETP PREB STROBE VDDA VDD VSS timing

.ends ctrl
