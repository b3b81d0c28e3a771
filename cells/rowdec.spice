* ashen-duet row decoder: 4 address bits and an enable to 16 row lines

.subckt rowdec A0 A1 A2 A3 EN ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 VDD VSS

* address complements
XIP0 a0b A0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u         $ a0b into two predecode NANDs (4.8 to 6.0 um), about FO4
XIN0 a0b A0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ half of XIP0, the PMOS gives 126 against 231 uA/um at ss (drive.txt)
XIP1 a1b A1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u         $ as XIP0
XIN1 a1b A1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ as XIN0
XIP2 a2b A2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u         $ as XIP0
XIN2 a2b A2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ as XIN0
XIP3 a3b A3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u         $ as XIP0
XIN3 a3b A3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ as XIN0

* low-order predecode, active low
XLP0a lo0b a0b VDD VDD sg13_lv_pmos w=1.2u l=0.13u      $ lo0b rises only to deselect, which must end before the column select rises
XLP0b lo0b a1b VDD VDD sg13_lv_pmos w=1.2u l=0.13u      $ as XLP0a
XLN0a lo0b a0b lon0 VSS sg13_lv_nmos w=1.2u l=0.13u     $ two in series at 1.2 um pull lo0b down like 0.6 um into four row NORs (14.4 um)
XLN0b lon0 a1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u      $ as XLN0a
XLP1a lo1b A0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ as XLP0a
XLP1b lo1b a1b VDD VDD sg13_lv_pmos w=1.2u l=0.13u      $ as XLP0a
XLN1a lo1b A0 lon1 VSS sg13_lv_nmos w=1.2u l=0.13u      $ as XLN0a
XLN1b lon1 a1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u      $ as XLN0a
XLP2a lo2b a0b VDD VDD sg13_lv_pmos w=1.2u l=0.13u      $ as XLP0a
XLP2b lo2b A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ as XLP0a
XLN2a lo2b a0b lon2 VSS sg13_lv_nmos w=1.2u l=0.13u     $ as XLN0a
XLN2b lon2 A1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u       $ as XLN0a
XLP3a lo3b A0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ as XLP0a
XLP3b lo3b A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u       $ as XLP0a
XLN3a lo3b A0 lon3 VSS sg13_lv_nmos w=1.2u l=0.13u      $ as XLN0a
XLN3b lon3 A1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u       $ as XLN0a

* high-order predecode with the enable, active low
XHP0a hi0b a2b VDD VDD sg13_lv_pmos w=1.5u l=0.13u      $ At 0.5 um the old row fell 0.24 ns after the column select at ss, so hi0b rises three times faster.
XHP0b hi0b a3b VDD VDD sg13_lv_pmos w=1.5u l=0.13u      $ as XHP0a
XHP0c hi0b EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHN0a hi0b a2b hin0a VSS sg13_lv_nmos w=1.5u l=0.13u    $ three in series at 1.5 um pull hi0b down like 0.5 um into four row NORs (14.4 um)
XHN0b hin0a a3b hin0b VSS sg13_lv_nmos w=1.5u l=0.13u   $ as XHN0a
XHN0c hin0b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u      $ as XHN0a
XHP1a hi1b A2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHP1b hi1b a3b VDD VDD sg13_lv_pmos w=1.5u l=0.13u      $ as XHP0a
XHP1c hi1b EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHN1a hi1b A2 hin1a VSS sg13_lv_nmos w=1.5u l=0.13u     $ as XHN0a
XHN1b hin1a a3b hin1b VSS sg13_lv_nmos w=1.5u l=0.13u   $ as XHN0a
XHN1c hin1b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u      $ as XHN0a
XHP2a hi2b a2b VDD VDD sg13_lv_pmos w=1.5u l=0.13u      $ as XHP0a
XHP2b hi2b A3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHP2c hi2b EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHN2a hi2b a2b hin2a VSS sg13_lv_nmos w=1.5u l=0.13u    $ as XHN0a
XHN2b hin2a A3 hin2b VSS sg13_lv_nmos w=1.5u l=0.13u    $ as XHN0a
XHN2c hin2b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u      $ as XHN0a
XHP3a hi3b A2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHP3b hi3b A3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHP3c hi3b EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u       $ as XHP0a
XHN3a hi3b A2 hin3a VSS sg13_lv_nmos w=1.5u l=0.13u     $ as XHN0a
XHN3b hin3a A3 hin3b VSS sg13_lv_nmos w=1.5u l=0.13u    $ as XHN0a
XHN3c hin3b EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u      $ as XHN0a

* row drivers, NOR of the two predecodes
XRP0a rp0 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ two in series at 2.4 um, about 150 uA at ss (drive.txt) into 12 fF of wire and two NAND2 inputs
XRP0b ROW0 hi0b rp0 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as XRP0a
XRN0a ROW0 lo0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ 277 uA at ss (drive.txt), deselect only, twice the select current
XRN0b ROW0 hi0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as XRN0a
XRP1a rp1 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP1b ROW1 hi0b rp1 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN1a ROW1 lo1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN1b ROW1 hi0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP2a rp2 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP2b ROW2 hi0b rp2 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN2a ROW2 lo2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN2b ROW2 hi0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP3a rp3 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP3b ROW3 hi0b rp3 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN3a ROW3 lo3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN3b ROW3 hi0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP4a rp4 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP4b ROW4 hi1b rp4 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN4a ROW4 lo0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN4b ROW4 hi1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP5a rp5 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP5b ROW5 hi1b rp5 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN5a ROW5 lo1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN5b ROW5 hi1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP6a rp6 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP6b ROW6 hi1b rp6 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN6a ROW6 lo2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN6b ROW6 hi1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP7a rp7 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP7b ROW7 hi1b rp7 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN7a ROW7 lo3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN7b ROW7 hi1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP8a rp8 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP8b ROW8 hi2b rp8 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN8a ROW8 lo0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN8b ROW8 hi2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP9a rp9 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u      $ as ROW0
XRP9b ROW9 hi2b rp9 VDD sg13_lv_pmos w=2.4u l=0.13u     $ as ROW0
XRN9a ROW9 lo1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRN9b ROW9 hi2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u     $ as ROW0
XRP10a rp10 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u    $ as ROW0
XRP10b ROW10 hi2b rp10 VDD sg13_lv_pmos w=2.4u l=0.13u  $ as ROW0
XRN10a ROW10 lo2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRN10b ROW10 hi2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRP11a rp11 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u    $ as ROW0
XRP11b ROW11 hi2b rp11 VDD sg13_lv_pmos w=2.4u l=0.13u  $ as ROW0
XRN11a ROW11 lo3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRN11b ROW11 hi2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRP12a rp12 lo0b VDD VDD sg13_lv_pmos w=2.4u l=0.13u    $ as ROW0
XRP12b ROW12 hi3b rp12 VDD sg13_lv_pmos w=2.4u l=0.13u  $ as ROW0
XRN12a ROW12 lo0b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRN12b ROW12 hi3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRP13a rp13 lo1b VDD VDD sg13_lv_pmos w=2.4u l=0.13u    $ as ROW0
XRP13b ROW13 hi3b rp13 VDD sg13_lv_pmos w=2.4u l=0.13u  $ as ROW0
XRN13a ROW13 lo1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRN13b ROW13 hi3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRP14a rp14 lo2b VDD VDD sg13_lv_pmos w=2.4u l=0.13u    $ as ROW0
XRP14b ROW14 hi3b rp14 VDD sg13_lv_pmos w=2.4u l=0.13u  $ as ROW0
XRN14a ROW14 lo2b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRN14b ROW14 hi3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRP15a rp15 lo3b VDD VDD sg13_lv_pmos w=2.4u l=0.13u    $ as ROW0
XRP15b ROW15 hi3b rp15 VDD sg13_lv_pmos w=2.4u l=0.13u  $ as ROW0
XRN15a ROW15 lo3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0
XRN15b ROW15 hi3b VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ as ROW0

.ends rowdec
