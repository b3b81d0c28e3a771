* ashen-duet row decoder: 4 address bits and an enable to 16 row lines

.subckt rowdec A0 A1 A2 A3 EN ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 VDD VSS

* address complements
XIP0 a0b A0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XIN0 a0b A0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XIP1 a1b A1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XIN1 a1b A1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XIP2 a2b A2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XIN2 a2b A2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XIP3 a3b A3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XIN3 a3b A3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* low-order predecode, active low
XLP0a lo0b a0b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLP0b lo0b a1b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLN0a lo0b a0b lon0 VSS sg13_lv_nmos w=1.2u l=0.13u
XLN0b lon0 a1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XLP1a lo1b A0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLP1b lo1b a1b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLN1a lo1b A0 lon1 VSS sg13_lv_nmos w=1.2u l=0.13u
XLN1b lon1 a1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XLP2a lo2b a0b VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLP2b lo2b A1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLN2a lo2b a0b lon2 VSS sg13_lv_nmos w=1.2u l=0.13u
XLN2b lon2 A1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XLP3a lo3b A0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLP3b lo3b A1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XLN3a lo3b A0 lon3 VSS sg13_lv_nmos w=1.2u l=0.13u
XLN3b lon3 A1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* high-order predecode with the enable, active low
XHP0a hi0b a2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP0b hi0b a3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP0c hi0b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN0a hi0b a2b hin0a VSS sg13_lv_nmos w=1.5u l=0.13u
XHN0b hin0a a3b hin0b VSS sg13_lv_nmos w=1.5u l=0.13u
XHN0c hin0b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XHP1a hi1b A2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP1b hi1b a3b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP1c hi1b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN1a hi1b A2 hin1a VSS sg13_lv_nmos w=1.5u l=0.13u
XHN1b hin1a a3b hin1b VSS sg13_lv_nmos w=1.5u l=0.13u
XHN1c hin1b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XHP2a hi2b a2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP2b hi2b A3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP2c hi2b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN2a hi2b a2b hin2a VSS sg13_lv_nmos w=1.5u l=0.13u
XHN2b hin2a A3 hin2b VSS sg13_lv_nmos w=1.5u l=0.13u
XHN2c hin2b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XHP3a hi3b A2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP3b hi3b A3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP3c hi3b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN3a hi3b A2 hin3a VSS sg13_lv_nmos w=1.5u l=0.13u
XHN3b hin3a A3 hin3b VSS sg13_lv_nmos w=1.5u l=0.13u
XHN3c hin3b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* row drivers, NOR of the two predecodes
XRP0a rp0 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP0b ROW0 hi0b rp0 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN0a ROW0 lo0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN0b ROW0 hi0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP1a rp1 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP1b ROW1 hi0b rp1 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN1a ROW1 lo1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN1b ROW1 hi0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP2a rp2 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP2b ROW2 hi0b rp2 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN2a ROW2 lo2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN2b ROW2 hi0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP3a rp3 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP3b ROW3 hi0b rp3 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN3a ROW3 lo3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN3b ROW3 hi0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP4a rp4 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP4b ROW4 hi1b rp4 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN4a ROW4 lo0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN4b ROW4 hi1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP5a rp5 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP5b ROW5 hi1b rp5 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN5a ROW5 lo1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN5b ROW5 hi1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP6a rp6 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP6b ROW6 hi1b rp6 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN6a ROW6 lo2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN6b ROW6 hi1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP7a rp7 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP7b ROW7 hi1b rp7 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN7a ROW7 lo3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN7b ROW7 hi1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP8a rp8 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP8b ROW8 hi2b rp8 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN8a ROW8 lo0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN8b ROW8 hi2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP9a rp9 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP9b ROW9 hi2b rp9 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN9a ROW9 lo1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN9b ROW9 hi2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP10a rp10 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP10b ROW10 hi2b rp10 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN10a ROW10 lo2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN10b ROW10 hi2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP11a rp11 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP11b ROW11 hi2b rp11 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN11a ROW11 lo3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN11b ROW11 hi2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP12a rp12 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP12b ROW12 hi3b rp12 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN12a ROW12 lo0b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN12b ROW12 hi3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP13a rp13 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP13b ROW13 hi3b rp13 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN13a ROW13 lo1b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN13b ROW13 hi3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP14a rp14 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP14b ROW14 hi3b rp14 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN14a ROW14 lo2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN14b ROW14 hi3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP15a rp15 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XRP15b ROW15 hi3b rp15 VDD sg13_lv_pmos w=2.4u l=0.13u
XRN15a ROW15 lo3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRN15b ROW15 hi3b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends rowdec
