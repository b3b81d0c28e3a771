* ashen-duet standby control: periphery header, tile footers and the hold clamps

.subckt sleep SLEEP VDDP SLEEPB RCOL0 RCOL1 WCOL0 WCOL1 WDCOL0 WDCOL1 STROBE SETP VDD VSS

* input buffer
XIP sn SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ into 3 um of the header driver, about FO2
XIN sn SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ as XIP

* header gate
XGP hdr sn VDD VDD sg13_lv_pmos w=2.0u l=0.13u       $ 80 um of L=0.3 gate, about 0.16 pF, off in about 2 ns at ss
* The header turns on slowly, so the gated blocks charge over a few ns and not in one step from VDD.
XGN hdr sn VSS VSS sg13_lv_nmos w=0.15u l=0.5u       $ weak on purpose, hdr falls in about 5 ns at ss and VDDP follows

* tile footers, 16 tiles at 2.0 um and the vertical wires
XFP SLEEPB hdr VDD VDD sg13_lv_pmos w=4.0u l=0.13u   $ 32 um of footer gate and about 80 fF of wire, up in about 1 ns at ss
XFN SLEEPB hdr VSS VSS sg13_lv_nmos w=2.0u l=0.13u   $ as XFP

* periphery header
* L = 0.3 leaks 1.17 nA/um at ff against 8.16 at L = 0.13 for half the drive (drive.txt), so the header is long.
XH0 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ 80 um in eight, 0.5 mA each at ss, keeps the clock-edge droop of the gated blocks small
XH1 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0
XH2 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0
XH3 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0
XH4 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0
XH5 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0
XH6 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0
XH7 VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.3u      $ as XH0

* No decoupling on VDDP: the kit's MIM capacitor puts 55 mOhm in series with its plate, and on VDDP it raised
* the rate of "timestep too small" stops of whole-macro runs at clock edges (doc/failures.md). VDDP dips about
* 42 mV at the clock edge at ss without it, 117 ps of read access.

* VDDP discharge
* Left alone, VDDP takes milliseconds to decay at -40 C, so the gated blocks would still hold state at wake-up
* at one corner and not at another. It is pulled to VSS, and every wake-up starts from the same state.
XD VDDP hdr VSS VSS sg13_lv_nmos w=1.0u l=0.13u      $ 231 uA at ss (drive.txt), VDDP down in a few ns

* hold, high while SLEEP is high or VDDP is not yet up
* The gated blocks power up in any state, so the clamps let go only once VDDP is past the skewed trip.
XKP1 hold SLEEPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ NAND2 against a weak stack, trip of the VDDP input near 0.8 VDD
XKP2 hold VDDP VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ as XKP1
XKN1 hold SLEEPB hk VSS sg13_lv_nmos w=0.15u l=0.5u   $ long, the weak side of the skew
XKN2 hk VDDP VSS VSS sg13_lv_nmos w=0.15u l=0.5u      $ as XKN1

* awake, and the two holds it closes once VDDP is up
* Left to the weak devices alone, hdr and hold moved by 40 to 50 mV at each clock edge at ff, as VDDP dipped,
* and the whole pattern stopped with "timestep too small" at clock edges. Each stack has SLEEP's side in series,
* so entering standby never fights it, and the soft start before awake is unchanged.
XAP awake hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ into two 1.0 um and one 0.3 um gate, about FO4
XAN awake hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ half of XAP
XKK1 hold awake kk VSS sg13_lv_nmos w=0.3u l=0.13u    $ keeper, about 10 times the weak stack, so hold stays low through the dip
XKK2 kk SLEEPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ as XKK1, off as soon as SLEEPB falls, before XKP1 pulls hold up
XGS1 hdr sn gs VSS sg13_lv_nmos w=1.0u l=0.13u        $ header gate held in about 1 ns after a dip, against 50 ns for XGN alone
XGS2 gs awake VSS VSS sg13_lv_nmos w=1.0u l=0.13u     $ as XGS1, on only once VDDP is up, so the soft start stays

* clamps on the lines that leave the gated blocks for the always-on array and periphery
* Each line is low while the clock is stopped, so a clamp never fights a driver that still has its supply,
* as the gated blocks keep VDDP for a long time at -40 C. Column selects low keep every wordline low,
* WA on and the WBLs parked high, and STROBE low keeps the DOUT latch closed.
XC0 RCOL0 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ holds a line whose driver has lost its supply
XC1 RCOL1 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ as XC0
XC2 WCOL0 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ as XC0
XC3 WCOL1 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ as XC0
XC4 WDCOL0 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ as XC0
XC5 WDCOL1 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ as XC0
XC6 STROBE hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ as XC0
XC7 SETP hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ as XC0

.ends sleep
