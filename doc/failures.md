# Design failures

Each entry gives the symptom, its cause and the fix.

## INV1 switching threshold too high with a short pull-down

Symptom: no width ratio of PD1 to PU1 at L = 0.13 um brought VM1 at ss and -40 C below 0.506 V, against a target of 0.42 to 0.47 V (tools/tables/vm1.txt).

Cause: near VM1 at ss both devices are in weak inversion (gm/ID about 38/V), so doubling the width ratio moves VM1 by only about 10 mV.

Fix: PD1 takes its lower threshold from the reverse short-channel effect, at L = 0.3 um. The VM1 table was extended to PD1 lengths of 0.2 to 0.5 um.

## Write-1 margin short of its 4-sigma goal

Symptom: the first cell (PG 0.5/0.4, PD2 0.3/0.13) had a write-1 margin of 125 mV mean over 100 samples at ss, against 150 mV at mean minus 4 sigma (wm bench).

Cause: the bit flips only when q passes VM1, and within a 1.5 ns phase A the pass gate charges q and the whole VSSW net only to about VWWL less 0.47 V.

Fix: PG 1.0/0.5, PD2 0.15/0.13 to cut the VSSW load, VM1 down to 0.42 V at ss with PD1 0.8/0.5, and a faster WA-gate NAND2. The margin is now 210 mV mean with 9.5 mV sigma.

## Comparisons in ngspice control scripts

Symptom: a write-margin search compared the wrong values and left a stray file in the run folder.

Cause: in a `.control` block, `>` inside `let` or `if` is taken as output redirection.

Fix: compare with `gt` and `lt`.

## Pattern and read benches too slow to run

Symptom: a 7-cycle read bench on the whole macro took almost 5 minutes, and the operating point alone took 2.5 minutes at tt.

Cause: `.tran 10p` caps the time step at 10 ps, so ngspice took about 100 points a nanosecond through quiet time, and the operating point of 256 cells plus the latches needed about 500 gmin-stepping iterations. `reltol=1e-4` doubled the iterations again.

Fix: `.tran 100p ... uic` with the cell states set by `.ic` (or by writes), and the default `reltol` of 1e-3 with gear integration. The same 45 ns window dropped from 3,600 transient iterations to about 1,900.

## Pattern run stopped at ff

Symptom: the pattern at ff (1.32 V, 105 C) stopped at 1.832 us of 1.86 us with "timestep too small" at node clk. The reads checked up to then had no wrong bit, and the control script still printed a count, because a read window with no time point counted as a pass.

Cause: a Newton failure of SG13G2's PSP devices with gear integration, 2.3 ns after the rising edge of cycle 91, which is about where phase A ends at ff. A run that saved every node and stopped in the same way (ff, 212 ns, with a trial ctrl and 1 ns steps) stopped during the fall of SETP into 32 WA gates and 16 WBL drivers at once: no node was outside the rails, the steps through the SETP edge were 0.1 ns, and then the step fell to 1e-21 s with 1,313 iterations at the last point. The reported node changes from run to run (clk there, ra0 or ckb in others) and is not on that edge.

Fix: a read window with no time point counts as a wrong read. The time-step failure itself is not fixed and stays open in signoff/pending. Tried: trapezoidal integration (`.options method=trap` in the pattern deck) ran the whole ff pattern with no wrong bit in 91 reads, but stopped the sf pattern at 1.232 us in the same way, where gear passes, so it was not kept (one `signoff sim` run at ff and one at sf; its runs at tt, ss and fs were stopped unfinished). With ngspice on a copy of the short failing ff run (214 ns, 1 ns steps, trial ctrl): gear with reltol 1e-4 got through at about twice the iterations (17,937 against 8,716 with rshunt), rshunt=1e12 got through, and itl4=40 failed at the same point.

## Pattern with 1 ns steps between edges

Symptom: with the time step allowed to grow to 1 ns between edges (`.tran 100p STOP 0 1n uic`, the checks reading the run resampled every 100 ps by `linearize`), a 10-cycle slice at tt ran in 5.7 minutes against 8.8 for 100 ps steps, but whole pattern runs stopped with "timestep too small", each 2 to 12 ns after a clock edge: at tt at 794 ns and at ff at 212 ns with a trial ctrl, and with rshunt=1e12 added, at tt at 614 ns and at fs at 1.07 us with the committed one. Trapezoidal integration with rshunt stopped at 122 ns at tt; trtol=1 with rshunt got through 620 ns at tt, but at 44,396 iterations, where 100 ps steps need about 28,000 (4,950 iterations in a 110 ns slice at tt, scaled).

Cause: not traced beyond the ff case above; these stops look the same and come more often with longer steps.

Fix: none kept; the pattern keeps its 100 ps step, and its run time stays open in signoff/pending.

## Last read of the pattern never compared

Symptom: once a read window with no time point counted as wrong, the CI run of `make check` on 08d0850 reported 1 wrong bit at tt and 1 in the 1.0 V, 40 ns run at ss. With the fix below and no circuit change, the same runs read all 91 words with no wrong bit.

Cause: a read's data is compared in the 0.4 ns before the rising edge after its cycle, but the run stopped at the end of the last cycle, which holds a read. That window lay half a period past the end of the run. Before the void-window rule it passed silently, so the earlier figure of 0 wrong bits in 91 reads compared only 90.

Fix: the read checks and the end of the run take the capture edge from one constant (`CAPTURE` in tools/benchgen.py, 1.5 periods after a read's cycle starts), so the run now lasts until the edge that captures the last read.

## WBLs parked before WWL fell

Symptom: in the write bench at ss, WDCOL fell 1.08 to 1.11 ns after CLK fell while WWL fell at 1.11 to 1.23 ns (copy of the write deck with probes, whole macro, schematic). An earlier ctrl block run showed the same.

Cause: WDCOL and WWL both followed the replica delay node d.

Fix: dweb takes a2, two slow stages after d, and the array precharge takes the end of the chain through a buffer (dabd). In the same probed write deck, WWL falls 1.13 to 1.24 ns after CLK at ss, WDCOL at 3.29 to 3.33 ns and PREB at 4.09 ns (with reads off, since a read cycle has precharged again after its strobe). At sf the times are 0.90 to 1.00, 2.66 to 2.69 and 3.32 ns.

## DOUT pass gates wired gate for drain

Symptom: DOUT changed when STROBE fell, and the latch nodes sat at mid-rail. Cause: the data pin was on the gate of each transmission gate. Fix: drain, gate and source in their proper order.

## DOUT setup too long at ss

Symptom: the capture needed 130 to 160 ps of setup at ss. Cause: at 1.08 V and -40 C a transmission gate barely conducts at mid-rail, because Vtn (0.55 V) plus |Vtp| (0.57 V) is about VDD. Fix: the master stage is a clocked AOI22 with the word-column select merged in, and setup is now 50 ps or less.

## Replica read path with two stacked read devices

Symptom: STROBE came at 2.62 ns at ss, with 0.61 ns of margin at ss but 0.18 ns at ff. Cause: body effect makes two read devices in series much weaker at ss than at ff, so the replica did not track the real bitline. Fix: one read device with a 0.3 um footer (a real 0x00 word has 0.375 um of RS a bit) and a replica wordline with the same number of stages.

## Column select too slow

Symptom: RCOL rose 0.47 ns after the replica enable at tt. Cause: a NOR3 with three PMOS in series drove about 50 fF. Fix: NAND4 followed by an inverter.

## Phase A too long, then too short

Symptom: phase A lasted 2.07 ns at ss once PREB was gated from the end of the phase-A chain. Cause: the PREB gate loaded the slow chain. Fix: smaller devices on that node, and a 1.3 um first NMOS in the chain so that sf stays at 1.5 ns or more. This fix is with the park-order fix and not yet in the committed ctrl.

## Standby leakage far above the stretch row

Symptom: the leakage bench gave 39.8 nA a bit at ff and 105 C (CI run of 83b7ce2), against the 500 pA stretch row.

Cause: the bit_leakage bench (one idle bit, WBL parked high, WA on) at ff gives the current of each device. A stored 0 draws 47.5 nA: the pass gate leaks 25.3 nA from the parked WBL into Q, which PD2 carries away, and PD1 leaks 20.7 nA from QB, which PU1 feeds. A stored 1 draws 5.3 nA, mostly PU2 (3.4 nA) and PD1 (3.1 nA at its gate). PG and PD1 are the long devices, and in sg13_lv a long NMOS has the lower threshold (reverse short-channel effect), so at ff and 105 C an L = 0.5 um NMOS leaks 25 nA/um against 3.7 nA/um at L = 0.13 um (tools/tables/drive.txt). The periphery adds the rest of the 39.8 nA. Even a cell with every device at L = 0.13 um leaks about 0.56 nA from one minimum off NMOS at full drain voltage, so the row cannot be met with sg13_lv devices at this corner.

Attempts, each a copy of cells/bitcell.spice run through the bit_leakage deck at ff (stored 0 / stored 1, nA):

| Trial | Stored 0 | Stored 1 | Why it was not kept |
|---|---|---|---|
| Committed cell (PG 1.0/0.5, PD1 0.8/0.5) | 47.5 | 5.3 | |
| PG and PD1 at L = 1.0 um | 42.6 | 7.5 | 5% less on average, and the longer PG loses write margin |
| PG and PD1 at L = 2.0 um | 29.8 | 11.6 | 22% less on average, the pass gate far too weak for a 1.5 ns phase A |
| PG and PD1 at L = 0.13 um | 8.1 | 3.3 | still 11 times the row, and it undoes the VM1 and write-margin sizing (R2, R3) |
| VSSW held at 0.2 V in standby | 1454 | 4.2 | Q rises with VSSW and turns the low-threshold PD1 partly on |

Fix: none. The row stays unmet and listed in signoff/pending, with the cell's own figure printed by the stretch row cell_leakage.

## Write-margin DC sweep stalled with ctrl in the bench

Symptom: once the wm bench held the real ctrl, the DC sweep of one mismatch sample at ss was still running 2.5 minutes after its eight search trials had finished in 54 s (`signoff sim` of wm at ss, 100 samples, stopped by hand).

Cause: not traced. The sweep forced WA's gate and WCOL0 through 1 mOhm resistors and carried the 20 input flip-flops of ctrl through every point.

Fix: wm no longer runs the DC sweep. Its figure fed no row, and with WA held off in DC the word set itself to ones through the floating VSSW, so it said little about the write.

Symptom: with dweb on a2 and the precharge gates on dab, phase A lasted 2.02 ns at ss and 1.66 ns at sf (probed write deck, whole macro), against 1.49 ns at ss before. With the precharge gates moved behind a buffer, a block run gave 1.35 ns at ss and 1.15 ns at sf.

Cause: phase A is set by the slow a1, a2 and dab chain, so every gate load on it moves the length. The 6.6 um of precharge gates on dab slowed its fall. Before the change, the old precharge gates on a1 had been setting the length without saying so.

Fix: the precharge gates sit on dabd behind a small buffer, the dweb devices on a2 are 0.15 and 0.3 um, and a 1.6/0.5 um gate (XA1C) on a1 sets the length on purpose. Phase A is now 1.76 to 1.79 ns at ss and 1.55 to 1.56 ns at sf in the probed write deck, inside the budget of 1.5 to 2.0 ns.

## STROBE close behind the DOUT master node at sf

Symptom: reading 0x00 from a cleared column at sf, STROBE rose 61 ps after the master node of bit 0 fell (first version of the strobe bench with the committed ctrl, schematic, no mismatch). With the strobe stage changed to three 1.2 um NMOS in series, the margin was 116 ps without mismatch and 101 ps mean with 42 ps sigma over 20 samples.

Cause: the replica path had no copy of the master's three-NMOS pull-down, and its last edge is a PMOS rise, which is fast at sf. The master node's own time has 33 to 36 ps sigma at sf over 100 samples, mostly from the array's read device, so the spread cannot be designed out of the replica.

Fix: stb falls through three 0.6 um NMOS in series, the master's own sizes, into the larger STROBE driver. The strobe bench now gives 208 ps mean and 47 ps sigma at sf and 385 ps mean and 83 ps sigma at ss, 100 samples each (signoff sim, schematic), so mean minus 4 sigma is 21 ps at sf and 51 ps at ss. A bench of the DOUT block alone captured correctly with the master node crossing up to 40 ps after STROBE at ss and 53 ps at sf (no mismatch), so no setup is added to the 4-sigma goal.

## Read-0 bitline left near the sense trip after the read

Symptom: after RWL fell at ss, a read-0 bitline climbed back on the idle read devices to 0.55 V within 1 ns and levelled off there, 60 mV under the 0.61 V sense trip, so SO stayed high and the keeper off (strobe bench with the committed ctrl, no mismatch, run to 4 ns after the clock edge).

Cause: precharge came back only at the falling clock edge.

Fix: the array precharge also turns on once the strobe has fired and both RCOL lines are down, which is after RWL has fallen (PREB falls 0.28 ns after RWL at sf and 0.41 ns at ss in the strobe bench). The replica bitline keeps its own precharge from the clock, so STROBE stays high for the rest of the high phase, and the precharge from the strobe ends when the replica is precharged in the low phase.

## Strobe bench stopped at start-up

Symptom: the first mismatch sample of the strobe bench at sf stopped at 2.67 ns with "timestep too small" during the start-up from `uic`, before the clock edge. `rshunt=1e12` did not help, and a run with an operating point instead of `uic` failed the same way after 4.5 minutes.

Cause: not traced. Default `reltol` also moved the margin by 10 to 13 ps against `reltol=1e-4`.

Fix: the deck sets `reltol=1e-4`, and presets the slow nodes of the control block (a1, a2, dab, the replica bitline and the strobe) to the state a low phase leaves. All 200 samples at ss and sf then finished, at about 15 s each.

## Wide first device in the phase-A chain delayed every read

Symptom: with XA1N widened to 1.3 um to shorten phase A, RCOL and STROBE came about 0.2 ns later at sf.

Cause: the 1.3 um by 1.0 um gate loads d, the replica enable node that starts every read.

Fix: XA1N stays 0.15/1.0 um, and a gate load on a1 sets phase A instead (XA1C, in the phase-A note above).

## Read of 0 lost on the extracted word pair

Symptom: with the drawn word pair in the macro, the read bench at tt read 0x00 as 0xFF (9 wrong bits in 5 reads). RBL0 fell and SO rose at 51.5 ns, but STROBE rose at the same moment, so the DOUT master was closed before its node fell.

Cause: the extracted tile puts 3.29 fF of wiring on each read bitline, against the 1.1 fF a tile of the schematic estimate, while the replica bitline in ctrl still carried 8 x 1.1 fF. The array bitline slowed and the replica did not.

Fix: the replica bitline load is eight extracted tiles (26.3 fF), and the strobe bench carries 23 fF for the other seven tiles. The read bench at tt then read every word with no wrong bit, with 1.78 ns of access.

## Pattern run time

Symptom: a whole pattern run took 47 to 60 minutes on one thread, against the 20-minute budget.

Attempts, each a whole pattern run of `signoff sim` at tt on the schematic, with the own input flip-flop and a flip-flop's input stages in place of the kit flip-flops at DOUT, four runs sharing the machine with up to five other simulations:

| Trial | Result |
|---|---|
| 200 ps maximum step, rshunt=1e12, vntol=1e-4, abstol=1e-10 | 30.9 minutes at tt, 0 wrong bits in 91 reads; the ff run finished in 31.1 minutes, also with no wrong bit |
| the same and trtol=20 | stopped at 393 ns with "timestep too small" at node clk |
| the same and klu | stopped at 252 ns with "timestep too small" at node clk |

Fix: the first trial's settings are in every macro deck. The 20-minute budget is still missed and the row stays open in signoff/pending. The extracted word pair adds about 13,700 capacitors to the macro and made the read bench about 13% slower. Since the pattern went back to a 100 ps maximum step (next note), a whole tt run alone on the 8-core machine had not finished after 40.5 minutes, when it was stopped to free the machine for CI; with eight runs side by side the pattern took 46 to 52 minutes at the five corners and 62 minutes for the 1.0 V, 40 ns run.

## Write-margin bench started before ctrl had settled

Symptom: at the range crossings of 105 C (ss and ff at 1.08 V) the wm bench found no fall of SETP, so it printed no phase A and no margin. At ss and -40 C the same bench gave a phase A of 1.20 ns, where the whole-macro write bench gives about 1.8 ns.

Cause: the bench starts with uic, and its first clock edge came at 1 ns. The phase-A chain in ctrl had not settled from zero by then (dab at 0.2 V at the edge at 105 C), so SETP never rose there and rose late at -40 C.

Fix: the first clock edge is at 4 ns. At ss the bench now gives a phase A of 1.60 ns and 230 mV of margin without mismatch, and at ff, 105 C and 1.08 V, 2.02 ns and 470 mV.

## Pattern runs stop with "timestep too small" on the extracted word pair

Symptom: with the drawn word pair in every tile, 200 ps steps and the options above, whole pattern runs stop with "timestep too small" at node clk. On commit b98eac5 (`signoff sim`, all six runs side by side) ff stopped at 1.471 us and sf at 1.084 us, while tt, ss, fs and the 1.0 V, 40 ns run read all 91 words with no wrong bit. After the strobe stage was narrowed (7654545), the whole CI run stopped tt at 1.751 us and sf at 504 ns instead. No read compared before a stop was wrong.

Cause: a Newton failure from one accepted time point that no smaller step gets past, not a fault of the circuit. The sf stop is exact and repeatable: the first 26 cycles of the pattern at sf (`benchgen.py --slice 26`, 12 minutes) stop at 504.341 ns every time, 4.3 ns after the clock fall, where the replica precharge turns on, STROBE falls and the eight DOUT stages switch. No node was outside the rails, the accepted steps before it were 100 to 160 ps, and the step then fell to 2.5e-22 s. The same slice stopped at the same 504.341 ns with ngspice's default vntol and abstol, with itl4=100 and with gmin=1e-10, so neither the loosened tolerances nor the iteration limit causes it. Node clk is the first node of the matrix that is not held by a source, and ngspice names the first node that failed its convergence test, so it names clk whenever the whole solution fails; with 30 fF added on clk the tt run stopped at 771.8 ns and named ra0, the next such node.

Trials, each a whole pattern run of `signoff sim` on commit 4615923, eight runs side by side:

| Trial | tt | sf |
|---|---|---|
| 200 ps maximum step and the options above, unchanged | stopped at 1.751 us (CI run of 7654545) | stopped at 504.3 ns |
| reltol=5e-3, vntol=5e-5, abstol=1e-11, rshunt=1e11 (looser) | stopped at 950.8 ns | stopped at 160.4 ns |
| 30 fF on clk | stopped at 771.8 ns | 0 wrong bits in 91 reads, 43 minutes |
| reltol=1e-4 | 0 wrong bits, 86.5 minutes | 0 wrong bits, 83.5 minutes |
| 100 ps maximum step | 0 wrong bits, 49 minutes | 0 wrong bits, 46 minutes |

Fix: the pattern deck takes a 100 ps maximum step (`PATTERN_MAX_STEP` in tools/benchgen.py), as the schematic pattern did before the step was raised. Its runs at ss, ff, fs and the 1.0 V, 40 ns run are in the README. The other macro decks are short, ran through at 200 ps at every corner, and keep it. reltol=1e-4 also ran through, at about twice the time.

## Model read X on every read

Symptom: the first March testbench run against the model printed 1504 failed checks, and the reset test counted fail as unknown.

Cause: the model's first default stage delays were estimates that put the data path (1.45 ns) after the strobe path (1.40 ns). The model then returns X on every read, as the circuit would capture whatever the DOUT master node holds.

Fix: the defaults are now the tt figures of the model bench, with the strobe 0.32 ns after the data path. The model bench prints that lead at every corner and the row model_strobe_lead holds it above zero.

## Icarus reports an unknown in a known concatenation

Symptom: a check for X on the sequencer's outputs in the March testbench fired on outputs that were all 0 or 1.

Cause: in Icarus 13, `$isunknown` applied to a concatenation returned 1 even when every bit was known.

Fix: the testbench tests each vector with an XOR reduction, which is X only when a bit is X or Z, and a comment there says why.

## Planted row-driver fault gave no value at fs

Symptom: in the CI run of eb4ae43 the planted fault with a narrow row-0 driver turned the strobe lead negative at tt, ss, ff and sf (-0.38 to -1.65 ns), but at fs the model bench's copy of the read bench stopped with "timestep too small" at 51.2 ns. That run gave no value, so sign-off counted the fault as not caught.

Cause: the row held its figure in the same bench as the whole-macro read, whose 200 ps step is the one that stopped some whole pattern runs. The fault changes the row decoder, and with it the numerics of that run.

Fix: the block simulations and the model run alone as the bench stages (`tools/model_bench.py --stages`), which carries the row model_strobe_lead and needs no whole-macro run. The model bench still runs them, then the read bench, for model_access.

## Read-1 bitline drained through a lone idle zero word

Symptom: on the keeper-alone droop bench, word 6 was read as 0x02 with RWL held for 10 ns while word 0 held 0x00 and every other word of the column 0xFF. RBL1 fell by 938 to 1180 mV at the five corners, and SO read the 1 as 0 within 0.9 ns of RWL at ff and fs. Through the whole macro at fs the same data made SO of that bit cross half about 49 ps after STROBE, so DOUT was still right but only by a fraction of the strobe sigma. Address-derived and solid data never put one zero word alone in a column of ones, so the pattern did not show it.

Cause: the lone 0x00 word feeds all seven discharged read-0 bitlines from its parked foot through its seven on read devices, about 420 uA at fs. A 0.6 um RP can't supply that, RF collapsed to about 0.14 V, and the word's RD on bit 1 then joined RBL1 to the read-0 lines. That is the sneak path of R1, through a parked foot instead of a floating one. When many idle words hold zeros they share the current and RF sags only about 100 mV, so the droop stayed near 12 mV. Against RP width the collapse is a sharp fold, near 2.2 um at fs (droop 453 mV at 2.0 um, 49 mV at 2.5 um, 10.8 mV at 3.0 um) and below 2.0 um at ss and sf.

Fix: RP is 4.0 um, drawn as four 1.0 um fingers beside four 0.75 um fingers of RS, and the RWL inverter is 1.8/0.9 um for the larger gate load. The droop is now 5.6 to 7.3 mV at every corner, RF stays at 1.06 V at fs, and in the whole-macro read at fs the read-1 SO stays at the rail. RWL rises about 17 ps later, limited by the read NAND2, and the strobe margin at mean minus 4 sigma fell from 113.6 to 33.6 ps at sf and from 171.5 to 49.6 ps at ss (100 samples each, `signoff sim` of the strobe deck with the whole ctrl, as at fbe4dea, extracted word pair). The tile is 2.8% wider.

## Pattern run with the KLU solver

Symptom: with `klu` added to the pattern deck's options and nothing else changed, the whole pattern at tt stopped at 231.4 ns with "timestep too small" at node clk, so 82 bits counted wrong. The runs at ss, ff, sf, fs and the 1.0 V, 40 ns run read all 91 words with no wrong bit.

Cause: the same kind of Newton failure at one accepted time point as the stops at 200 ps steps, which moves with any change to the numerics. The kit's own ngspice set-up warns that KLU does not yet work for every simulation.

Fix: none; the pattern keeps ngspice's default solver. The runs were made with ngspice directly on the composed decks of `signoff sim`, at nice 10 beside other simulations, so their times (32 to 47 minutes) are not compared with CI's.

## March testbench passed a sequencer that never compares

Symptom: with the sequencer's comparator tied low, the March testbench still printed failures = 0 and reads_checked = 160, so both rows passed while the self-test could catch nothing.

Cause: a planted fault that the sequencer missed was only printed, and reads_checked counted the reads presented at the port, not the reads the sequencer compared.

Fix: a missed fault that is not the listed miss adds to failures, and a read counts only when the sequencer's check_pending marks it compared against the data the testbench expects and its comparator agrees with the testbench's own comparison. The comparator tied low now gives failures = 7 and fails march_failures (planted fault march_comparator_tied_low).

## Gates on the rails in place of the clock and strobe loads

Symptom: the first lean strobe deck, with the clock pins of 19 flip-flops and the STROBE, SEL and SO inputs of seven DOUT blocks replaced by gates tied to the rails, read the strobe margin at sf 6.7 ps larger than the deck with the whole ctrl and all eight DOUT blocks (318.7 against 312.0 ps, no mismatch).

Cause: a gate with source and drain on a rail has neither the Miller charge of an inverter whose output swings the other way nor the smaller charge of a series device whose source is not at a rail. CK rose 5 ps later than with the real flip-flops and STROBE 2.6 ps later after its inverter.

Fix: one flip-flop 19 times as wide (`m=19`) holds 0 on CK, and one DOUT block 7 times as wide hangs on STROBE and SEL. The margin is then 312.6 against 312.0 ps, and the precharge figures agree within 2 ps. The write-margin deck takes the same kind of load on CK.

## Write-margin deck changed the write it measures

Symptom: the first lean write-margin deck, which made WEQ rise from a real flip-flop after the clock edge, gave a phase A about 30 ps longer at ss than the deck with the whole ctrl, at the same trial level.

Cause: the whole-ctrl deck wrote after a write, with WEQ already high, so SETP rose on CK. After an idle cycle SETP waits for WEQ, so phase A starts later while its end stays fixed by the replica, and the search measured a different, easier write.

Fix: the deck writes after a write again, with every flip-flop output from a source, so phase A is the shorter one. CK, SETP, the replica chain and WCOL0 then agree with the whole-ctrl deck within 2.4 ps at ss.

## Pattern deck with no options stopped at tt

Symptom: a pattern deck with no `.options` line of its own, on the extracted word pair, stopped at tt at 1.451 us with "timestep too small" (node clk), 1.42 ns after the edge of a cycle that reads one word of row 0 while the other word of that row is written 0xFF. With `rshunt=1e12` it read through.

Cause: not found. Three attempts on the netlist of fbe4dea, with the 0.6 um read foot pull-up, looked for a node without a DC path. A static check of the extracted word pair found no node with only capacitors or only gates on it, and the PSP103 models add only a 1e-15 S drain-source conductance, no gmin on the junctions. A deck with no options through that cycle, inputs 1 ns after the edge, read through with no wrong bit at all five corners (about 200 s a run), and a 34-cycle deck over all 16 rows read 33 words back at tt and ss (about 17 minutes each). The whole pattern without `rshunt` (vntol, abstol and the 100 ps step kept) read all 91 words back at tt (59.5 minutes beside other runs) and at sf (51 minutes). The runs were made with ngspice directly on decks composed as `signoff sim` composes them.

Fix: none needed in the circuit. The no_options bench keeps the cycle at every corner in CI, the datasheet says that the netlist needs only `method=gear`, and the project's decks keep rshunt, vntol and abstol as numerical aids.

## Power deck stopped at tt after the read foot was widened

Symptom: in the CI run of be93722 the power deck, at a 200 ps maximum step, stopped at tt at 231.4 ns with "timestep too small" (node clk), 1.4 ns after a clock edge, so the power row had no value. The same deck had run through in every earlier CI run, with the 0.6 um RP.

Cause: the same kind of Newton failure at one time point as the stops of the whole pattern at 200 ps, moved onto this deck by the change of the word pair's read foot (RP 4.0 um, RWL inverter 1.8/0.9 um). 1.4 ns after the edge at tt is where STROBE ends RWL, RF is pulled back to VDD and precharge turns on again, all at once.

Fix: the power deck takes the pattern's 100 ps maximum step (tools/benchgen.py, LONG_MAX_STEP). It then read through at tt and gave 191.2 uW, against 191.9 uW before the read foot change, in 12.4 minutes (`signoff sim ... power --corner tt` on the deck of b7ff37d), and gave 191.2 uW again in the CI run of 43ab37a.

## Stored 0s lost in standby without a clamp

Symptom: with the tile's footer off and nothing else on VSSC, VSSC rose to 0.97 to 1.25 V at ff and 105 C, where every stored 0 of a tile of 0s flipped to 1, and to 0.69 to 0.80 V at ss and -40 C, which leaves under 0.4 V across the cell (16 cells on one VSSC with a footer of 2 or 4 um, operating points at seven corner and temperature points, bitcell schematic).

Cause: the footer alone is off, so VSSC climbs until the cells' own pull-down leakage, cut by the raised source, matches the footer's. That balance lies above the point where a cell with VSSC under Q and QB still holds a 0.

Fix: a diode-connected NMOS of 2 x 0.15 um from VSSC to VSS in each tile. VSSC then sits at 0.13 to 0.32 V over the corners for a tile of 0s, 1s or both, and hardly moves with the clamp's width (0.15 to 1.0 um gave 0.20 to 0.27 V at ff). The planted fault tests/faults/retention_clamp_removed.patch takes the clamp out of the schematic and the layout. Within the sleep bench's 1 us of standby the stored 0s survive it, but VSSC reaches 734 mV at ff against 229 mV with the clamp, so the row sleep_vssc (at most 350 mV at ff) catches it.

## STROBE loaded DOUT at wake-up

Symptom: after a settled standby, SLEEP falling with CLK low raised STROBE to the rail about 1.5 ns later and all eight DOUT bits went from 0x00 to 0xFF, at ss, sf, tt and ff (whole-macro wake-up deck, schematic word pair).

Cause: the replica bitline and its sense sat on VDDP, so they came up discharged with it. The sense output was high and the strobe buffer drove STROBE high against the 0.3 um clamp, which lost. The phase-A chain brought the replica precharge on only 2 to 3 ns later.

Fix: the replica sense (its precharge, keeper and inverter) and the replica read devices moved to the always-on VDD (port VDDA of timing and ctrl), as the array's own senses are. In standby the replica bitline stays precharged, so STROBE stays within 33 mV of VSS at wake-up and DOUT within 12 uV, at all five corners.

## VDDP still up after 1 us of standby at -40 C

Symptom: after 1 us with SLEEP high, VDDP was still at 1.01 V at sf and 1.17 V at tt, so the sleep bench woke a periphery that had never lost its state.

Cause: with the header off, VDDP falls only on the leakage of the gated blocks, which at -40 C takes milliseconds.

Fix: an NMOS of 1.0 um pulls VDDP to VSS while the header is off. Every wake-up then starts from the same state, and at ff, where VDDP settled at 20 mV on its own, the leakage is unchanged.


## Standby leakage still above the stretch row

Symptom: with SLEEP high the macro leaks 14.9 nA a bit at ff and 105 C (leakage bench, extracted word pair), against 38.6 nA idle and the 500 pA stretch row.

Cause: in standby the cell's pull-downs sit on VSSC, which the clamp holds near 0.2 V at ff. The pass gate of a stored 0 is then cut off (its gate is 0.2 V below its source), but PD1 of a stored 0 has its gate on Q, which rests on VSSC too, so it stays at Vgs = 0 and is cut only by the body effect of its raised source. PD1 is long, with the low threshold that the reverse short-channel effect gives, and keeps 8.3 nA. A VSSC high enough to cut it to the row would leave too little across the cell at ss and -40 C, where a 0.5 V lift already made the cell monostable. The rest of the standby current is in the always-on word drivers (the read foot NMOS and the two wordline PMOS of every word), the read senses and the header.

Attempts, all at ff and 105 C:

| Trial | Bit in standby | Why it was not kept |
|---|---|---|
| VSSW alone lifted to 0.2 V (the table above) | 1454 nA for a stored 0 | Q rises with VSSW and turns the low-threshold PD1 partly on |
| Both pull-downs on VSSC, clamp of 0.15, 0.3, 0.5 or 1.0 um a tile | 6.0, 5.8, 6.1 and 6.7 nA for a tile of alternating bits (operating points, bitcell schematic) | kept at 2 x 0.15 um; the level hardly moves with the clamp, so neither does the leakage |
| The write wordline drivers on VDDP (VWL of every tile tied to VDDP) | 13.1 nA against 14.6 nA for the macro in the same deck (a copy of the leakage deck) | the write wordline would then follow the header's droop at the clock edge, which the write-margin bench does not see |

Fix: none. The row stays unmet and listed in signoff/pending with the leakage of each device of a bit in standby, which the bit_leakage bench prints.

## Pattern at tt stopped after the header was added

Symptom: in the CI run of 4775406 the whole pattern at tt stopped at 340.07 ns, the falling clock edge of cycle 16, with "timestep too small" on node clk, so 77 of its 91 reads counted as wrong. The run was stopped there, and no figure of that run is a sign-off.

Cause, as first read: VDDP, the switched supply of ctrl and the row decoders, had no capacitance but that of its devices, so the header and the gated blocks formed a stiff node at the clock edge. A copy of the deck cut at 400 ns stopped at the same point, and ran past it with 2 pF on VDDP or with VDDP tied to VDD.

First attempt (a40a6bb): four kit MIM capacitors of 18 by 18 um (1.9 pF) from VDDP to VSS in the sleep block. The copy cut at 400 ns then ran past the edge, but the same deck cut at 1000 ns still stopped at 340.07 ns at tt, and at ff it stopped at 211.06 ns, 1 ns after a rising clock edge, again on node clk. A deck cut at 400 ns takes other time points than one cut at 1000 ns, and a tt copy cut at 1000 ns with a few more nodes saved ran past 340 ns: whether a run stops at this kind of point moved with its time points, and the decoupling alone was not the fix.

Cause, in part: two gates in the sleep block were held only by weak devices while the macro runs. The header gate hdr was held low by the 0.15 by 0.5 um soft-start NMOS alone, and hold, the gate of the clamps, by the NAND's weak stack of two 0.15 by 0.5 um NMOS. In the ff copy VDDP dipped 90 mV at the clock edge even with the decoupling, hdr moved to -40 mV and came back over about 50 ns, and hold rose to 49 mV; at the stop, hdr crossed 0 V. In the tt copy that ran past 340 ns, hold crossed 0 V at 340.02 ns, 50 ps before the time at which the other tt copies had stopped.

Second fix (7940182): a signal awake, the inverse of hold, closes two stacks once VDDP is up: a 1.0 um pull-down on hdr in series with the SLEEP side (sn), and a 0.3 um keeper on hold in series with SLEEPB. Both open as soon as SLEEP rises, so entering standby never fights them, and the soft start before awake is unchanged. On the ff copy cut at 990, 1010 and 1020 ns the old circuit stopped at 211.055 ns in all three runs (376 to 385 s of CPU time each); with the fix, the same copy cut at 990, 1000, 1010 and 1020 ns ran past 240 ns in all four, in 375 to 393 s. On the same copy, the old circuit also ran past the stop with `reltol=1e-4` added, at 1.66 times the CPU time (635 s to 215 ns). The latch stays, since it holds two gates that had no business moving, but it was not the whole fix: the CI run of 7940182 (stopped once its benches had run) stopped again with "timestep too small" on node clk in the whole pattern at tt (640.07 ns) and fs (1111.37 ns), the sleep bench at tt (1380.07 ns) and the power deck at tt (20.07 ns). At tt every stop came 70 ps after a falling clock edge.

Second cause, as the counts below point to: the decoupling itself. The kit's cap_cmim puts 55 mOhm in series with the plate, so each capacitor adds a node with a 27 fs time constant, tied to VDDP, which is held only by the header. A single deck is no test here: the power deck that stopped at 20.07 ns ran past that point when the clock source resistance was moved from 500 to 499 or 501 ohm, and `itl4=100` stopped at the same 640.07 ns as the whole pattern did without it. So the power deck at tt was run eight times, with the clock source resistance moved in 0.37 ohm steps from 500.37 to 502.96 ohm, and the stops were counted. As committed (7940182), 3 of the 8 runs stopped, at 40.07, 100.07 and 111.54 ns. Without the four capacitors, none of the 8 had stopped by 140 ns; with VDDP tied to VDD by a source and the capacitors left in, none of 8 had stopped by 140 ns either. Four of the runs without capacitors were taken on to the end of the deck (results below).

Third attempt (aea9b12): the four capacitors are removed. VDDP keeps the capacitance of the gated blocks, and the clock-edge dip of VDDP is what the review measured without them (42 mV at ss, 117 ps of read access). This lowers the rate of stops but does not end them. Of the four power decks without capacitors that were taken to the end of the deck (440 ns, 22 cycles), one stopped at 311.48 ns, 1.48 ns after a rising clock edge, on node clk; the other three read through. With VSSC of every tile also tied to VSS by a source, three of eight stopped at 80.07 ns, again 70 ps after a falling edge. With `reltol=1e-4` added to the deck without capacitors, none of eight had stopped by 240 ns, where those runs were ended to free the machine, and in a second set none of six stopped over the whole deck, at about 1.8 times the CPU time of the runs without it (1,546 to 1,565 s against 845 to 858 s, each set beside other runs). The stops therefore come at two places in the cycle, 70 ps after the falling clock edge (the fourth time point after the edge's breakpoint, with the step about to reach the end of the 150 ps ramp) and 1.0 to 1.5 ns after the rising edge, and what lies on VDDP and VSSC moves their rate. The circuit that ran the pattern without a stop before the standby mode had neither node. The CI run of aea9b12 confirms it: its whole pattern at tt stopped at 1160.07 ns, 70 ps after a falling edge, without the capacitors, while at ss it read all 91 words right; the runs at the other corners had not finished when the run was ended.

Third cause: the input flip-flops. At the stop at 20.07 ns of the power deck of 7940182, the clock pin was at 0.64 V and every input that changed in that cycle at 0.56 V: the bench moved the inputs at the falling clock edge, so D and the clock of the 20 flip-flops on VDDP crossed mid-rail at the same time point. That state is fixed, not chaotic: `resume` after the stop with the options unchanged stops again at 20.07 ns, and with `reltol=1e-4` it runs on. The same power deck, with the capacitors left in as the harsher case, was cut at 200 ns and run with the clock source resistance in 0.37 ohm steps as above, a set for each change. With the first clock inverter on the always-on VDD, 3 of 8 runs stopped (140.07, 160.07 and 180.07 ns), and with the whole timing block on VDD 3 of 6 (40.07, 40.07 and 160.07 ns). With the 20 flip-flops on VDD none of 6 stopped, with the whole of ctrl on VDD none of 9, with the inputs moved 1 ns after the falling edge none of 8, at no extra CPU time, and with `reltol=1e-4` replaced by `reltol=5e-4` none of 10, at about 1.1 times the CPU time.

Fourth fix: the bench inputs move 1 ns after the falling clock edge (INPUT_DELAY in tools/benchgen.py), as an upstream flip-flop's outputs would settle after its own edge, so no input crosses mid-rail with the clock. Setup before the rising edge is 9 ns at 50 MHz. The flip-flops stay on VDDP, because the gated supply is what cuts their leakage in standby. The stops 1.0 to 1.5 ns after a rising edge (the fs pattern of 7940182, the power deck above at 311.48 ns) are not explained by this, since no input moves then.

Status: fixed as far as one whole run shows. In the CI run of 92265a8 every whole-macro run read through with no "timestep too small": the pattern at the five corners and at the 1.0 V, 25 MHz point, the sleep bench at the five corners, the power deck and the no_options deck. The counts behind the fix are of a few hundred falling edges on one deck, and the stops seen 1.0 to 1.5 ns after a rising edge were two in all and have no cause found, so a single clean run does not rule them out. If they return, `reltol=1e-4` passed every case tried, the rising-edge stop at 311.48 ns among them, at 1.66 to 1.8 times the CPU time; `reltol=5e-4` was tried only on the falling-edge stops (none of ten runs to 200 ns stopped), at about 1.1 times.

## Sleep bench cut at power-up under the clamp fault

Symptom: with `stop when v(xmem.vssc0_0) > 0.4` added to the sleep deck, the run under the planted clamp fault ended at its first time point (1 ps), every figure failed to evaluate on a one-point plot, and signoff counted the run as void, which is no catch.

Cause: without the clamp, VSSC of each tile starts at 0.44 V at power-up, before SLEEPB turns the footer on, and `.ic v(xmem.vsscC_T)=0` did not hold it under `uic`. A condition on a hierarchical node was also unreliable: in a small deck it never fired, and a condition on a node that is not saved never fires.

Fix (92265a8): each tile's VSSC is copied to a saved top-level node by a B source that multiplies it by SLEEP/VDD, so the copy follows VSSC only in standby, and the stop conditions read the copies. Under the fault the run now ends at 400 mV during standby and prints vssc_mv = 400.05 at ff; the normal runs never reach the stop.

## Old row still selected when the new column select rises (design review E2)

Symptom: on consecutive reads or writes to different rows of one word column, the old row line was still high when the new column select rose. In the row-change bench (benches/row_change.sp, read and write ports from row 0 to row 4, so only the high predecode changes) on the schematic at ss, the old row fell through 20% of VDD 0.24 ns after the column select passed it (margin -242 ps read, -237 ps write).

Cause: a row line is deselected through its high predecode, whose 0.5 um PMOS charged the gates of four row NORs (12 um), and through the row NOR's 0.6 um NMOS. The column enable followed a replica chain tuned for the select path only.

Fix: the deselect path is three times faster (XHP 1.5 um, XLP 1.2 um, XRN 1.2 um) and the replica chain waits longer (XD1 to XD4 at L = 0.36 um against 0.22 um). Steps on the schematic at ss: wider decoder alone -34 ps, then L = 0.26 um 21 ps, 0.32 um 111 ps, 0.36 um 177 ps. Over 100 samples at ss the margin was 168.5 ps mean and 20.8 ps sigma (85 ps at mean minus 4 sigma), and the read access at ss moved from 3.37 to 3.59 ns on the schematic. With every block drawn and extracted the margin fell to 57 ps at ss, so the chain went to L = 0.42 um and the clock buffer's second stage to 6.0/3.0 um: 213 ps at ss and 224 ps at sf (`signoff sim`, extracted blocks).

## Standby input named like the standby block

Symptom: once the standby block was drawn and listed with its layout, every macro deck stopped at its cell presets with ".ic syntax error": sign-off had rewritten `v(xmem.xwp0_0.xbit0_0_q)` into `v(xmem.xwp0_0_xbit0_0_q)`, a name that the hierarchical macro does not have.

Cause: the decks called the SLEEP input's node `sleep`, the name of the block. With that block extracted, sign-off took the probes under `xmem` for a flat netlist. A deck with the node renamed, or with the block not drawn, kept the names.

Fix: the generated decks call the node `sleep_pin` (SLEEP_NODE in tools/benchgen.py).

## Word columns abutted

Symptom: the first macro had 48 NW.d errors (N+ active 0.175 um from the next tile's n-well, against 0.31) along the seam between the two word columns; with a 0.4 um gap they became 16 NW.b errors (wells of one net 0.4 um apart, against 0.62).

Cause: the word pair was signed off alone. Its cell well runs to its right edge and its driver strip starts with N+ close to its left edge, so two tiles side by side break the well rules.

Fix: the word columns stand 0.7 um apart, and layout/macro.py bridges the rails and the Metal4 row lines across the gap.

## Drawn periphery two to three times slower than its schematic

Symptom: with every block drawn and extracted, the read bench at ss read 8 bits wrong, at tt it stopped with "timestep too small", and the whole extracted macro read at tt in 5.84 ns against 1.99 ns before. The stages bench at ss gave 2.30 ns from the clock to the row line against 1.04 ns on the schematic, 3.15 ns to the column select against 1.24 ns, and 7.64 ns to STROBE against 2.49 ns.

Cause: the first cut of the timing block was laid out by a row filler and a track packer in its script, spread over 86.5 by 34 um. Its stack nodes and gate lines carried wire the schematic never had: 29 fF on one internal node of a column-select NAND4, 45 fF on the strobe driver's input, 3 to 4 fF on each node of the replica chain, whose stages are 0.3/0.15 um at L = 0.36 um, and 128 fF on CK. The row decoder's predecode stood 53 um tall below its slices, which put 38 fF on some predecode lines and 0.95 ns on the deselect at ss.

Fix: the timing block is drawn again by hand, as device chains in signal-flow order with the replica chain's stages packed together (0.55 fF a node), and the row decoder's predecode sits in three rows 13.8 um tall. The extracted column select then came within 1.26 to 1.30 times the schematic's (1.55 ns at ss). The replica path was still the slowest: with the bitline drawn as real wire (26.6 fF) STROBE came 1.25 ns after the master node at ss. Its wordline stage went from L = 1.0 to 0.4 um, the replica read device and foot from 0.3 to 0.45 um, the strobe stack from 0.45 to 0.6 um and the strobe driver from 3.0 to 4.0 um, which leaves the strobe 468 ps after the master node at ss and 317 ps at sf (strobe bench, extracted blocks). A single change of 0.45 um to the foot alone failed DRC (an active step between two gates, Act.c), so the read device changed with it.

## Drawn blocks stopped the read deck

Symptom: with every block drawn and extracted, the read deck stopped with "timestep too small" on node clk at sf 2.79 ns into the run, before the first clock edge, and at ss at 92.5 ns, 2.5 ns after a rising edge; an earlier cut of the timing block stopped it at tt at 117.5 ns. The whole extracted macro stopped the same way at ss at 56.07 ns.

Cause: not found. The extracted blocks bring thousands of coupling capacitors, many under 0.01 fF (the clock input alone has 23, several to the flip-flops' inner nodes), and the stops came at different times from one cut of the layout to the next.

Fix: the macro decks add `cshunt=1e-16`, 0.1 fF from every node to ground. With it the read deck ran through at all five corners (`signoff sim`, one run a corner, the two stopping cases among them) at about the CPU time of a run without it. The whole extracted macro's read deck also takes `reltol=1e-4`, with which it ran at ss; it is one run a corner, so its 1.7 times longer run stays small. On the schematic blocks none of these runs stopped, and the no_options deck, with no option at all, read through at every corner on the extracted blocks.

## Standby leakage seventy times higher with the drawn blocks

Symptom: in the CI run of 049df52 the leakage deck gave 1,099 nA a bit at ff and 105 C with SLEEP high (281 uA for the macro), against 14.9 nA in the run of 92265a8. Idle, with SLEEP low, it gave 39.9 nA a bit, as before. In the same run the sleep bench at ff held VSSC at 229 mV and read all 36 words back, and VDDP in the leakage deck sat at 0.05 mV.

Cause: not found. The leakage deck takes the standby state from an operating point and the sleep bench from a transient, so the extra current may belong to a state that the operating point of the extracted blocks settles in. A search by block, with only one block drawn in each of three runs at low priority beside the CI run, ran out of its 30 minutes before it gave a figure.

Fix: none yet. The row is a stretch row and stays unmet in signoff/pending with the figure.

With XA2P of the timing block shortened from 1.0 to 0.7 um ('Write settling past 5.0 ns at slow, 1.08 V and 105 C'), the deck gave 15,090 pA a bit in the CI run of 1eae5a7, and the same composed deck with only that device set back to 1.0 um gave 1,098,740 pA. That device is in the control block, which is switched off in standby, so the figure follows which operating point the deck finds, and the 1.1 uA state is still not explained.

## Write-margin sample looping after a stop

Symptom: in the CI run of 049df52 one write-margin sample at sf (sample 2) ran for 15 minutes, its log growing by 18,000 restarts, until it was stopped by hand; the other 99 samples at sf and all 100 at ss ended in seconds.

Cause: the transient of one trial stopped with "timestep too small" 4.6 ns in (node weq, on the extracted blocks). The deck looks at the run every 0.25 ns with `stop when` and `resume`, and waits for the word to settle or for the end of the run; a run that has stopped reaches neither, so the deck resumed it without end.

Fix: the deck caps its looks at 60 (the run needs about 40) and quits without a margin, which sign-off counts as a run with no value, and it adds `cshunt=1e-16`. With it all 100 samples at sf ran through in 1.4 minutes on 8 cores: mean 249.4 mV, sigma 9.57 mV, 211.2 mV at mean minus 4 sigma (`signoff sim signoff/ashen_duet.toml wm --corner sf --samples 100` on 5b188c3).

## Planted row-driver fault against a redrawn decoder

Symptom: in the CI run of 049df52 the planted fault row_driver_narrow was not caught: with it applied, the row decoder could not be extracted ("the ports ROW1 and ROW2 are shorted"), so model_strobe_lead had no figure.

Cause: the patch was written against the first cut of layout/rowdec.py. In the redrawn decoder the slice's strap position follows the row PMOS width, so 0.24 um moved the strap onto the row outputs.

Fix: the patch keeps the strap where 2.4 um puts it and changes only the drawn width of the row PMOS. On a patched copy the decoder then matches its patched schematic, and the stages bench gives model_strobe_lead of -0.589 ns at tt and -0.065 ns at ff (`signoff sim`), so the fault fails its row; it has not yet run inside a whole CI run.

## Whole CI run over its two hours

Symptom: the CI run of the commits up to 51a6c91 was ended at CI's 7,200 s limit inside `make signoff`. On the 8-core machine the run of 049df52 had taken 119.7 minutes and 879 CPU-minutes, about what 8 cores give in 110 minutes, so the run was held by its total CPU time more than by its longest run.

Cause: the extracted blocks bring about 19,000 coupling capacitors, and ngspice's default Sparse solver spent a quarter of a pattern run and over half of the whole macro's read run factoring the matrix (99 of 405 s on a 12.5-cycle pattern slice at tt, 460 of 779 s for the macro's read deck at tt). The macro's read deck also took `reltol=1e-4`, which doubles its time points.

Fix: the generated macro decks add `klu`. On the pattern slice it took the same 3,098 time points and 11,175 iterations as Sparse and gave the same DOUT edges to the last printed digit, in 0.77 of the time. The whole macro's read deck drops `reltol=1e-4`: with `klu` and `cshunt` it ran through at all five corners, 207 s at tt against 787 s, with read access within 3% of the CI run of 049df52 (ss 4.717 against 4.58 ns). A larger step was tried too and left out. At a 200 ps maximum step with `klu` the sleep deck stopped with "timestep too small" on node clk at ss 4.14 ns in, and at 300 ps a pattern slice stopped at tt 213.8 ns, where Sparse at 300 ps ran through.

In the CI run of 064c6c2, with `klu` in every generated macro deck, the whole pattern at sf stopped with "timestep too small" on node clk at 1454.22 ns, 4.2 ns after a rising clock edge, and read 21 bits wrong in the cycles it did not reach. The other four corners, the 1.0 V, 40 ns run (57 minutes), the five sleep runs (24 to 25 minutes against about 35), and the read, write and power decks ran through with the figures of the run of 049df52. ngspice gives the same result for the same deck and netlist every time (the CI runs of 43ab37a and 3ef2a6c gave the same figure in every row), so the pattern deck now keeps Sparse at 20 ns, with which all five corners ran through in the run of 049df52 on the same netlists, and takes `klu` only for the 40 ns run, through `.csparam` and `option klu` ahead of `run`. A stop cannot be resumed from where it happened: after an aborted run `resume` starts the transient again from the beginning. The CI run of 9364ae5, with that deck, read every pattern run through (50 to 52 minutes at 20 ns, 53 at 40 ns) and took 93.6 minutes and 682 CPU-minutes on the 8-core machine, with every configuration SIGNOFF PASS.

## Macro shapes outside its outline

Symptom: in the CI run of 064c6c2 sign-off gave the macro's area as 27,341 um2, while its outline and LEF were 161.93 by 168.27 um (27,248 um2). The drawn shapes reached 0.2 um above and below the outline, 0.1 um past its left edge and 0.07 um past its right one, so a neighbour placed against the LEF could meet them.

Cause: the top tile row's VSS rail, ties and well edge are shared across the tile's top edge, and half of them lay above the outline drawn at the array's top. The supply straps, the SLEEP track and the DOUT tracks got their half-width end extensions past the edge.

Fix: the outline takes the half rail (168.47 um tall, 27,280 um2), the straps start at the bottom edge, and the SLEEP and DOUT tracks end on it. The macro's shapes now lie exactly inside its outline. In the CI run of 9364ae5 sign-off gave 27,280 um2, the outline's own area, and the macro's DRC, LVS and LEF checks passed.

## Model defaults left at the schematic stages

Symptom: the model instantiated with no parameters read in 1.943 ns at tt (strobe 1.672 ns and output rise 0.271 ns), against 2.83 ns on the extracted read bench and 2.89 ns on the whole extracted macro, 31% early against the 15% of the model row. Its comment, the datasheet and the note above all said that the defaults were the tt stages.

Cause: the defaults were the tt stages of the first model bench, taken with the periphery as schematic, and were not moved when every block was drawn. The model bench passed every measured stage to the model with -P, so no run used the defaults.

Fix: the model bench also runs the model bare, and the row model_defaults_access holds that access within 15% of the read bench at tt (31.3% on the old defaults, `signoff sim signoff/ashen_duet.toml model --corner tt`). The defaults are now the tt stages that the bench measures on the drawn blocks, and the same run gives 2.721 ns, 3.79% from the read bench's 2.828 ns.

## Write settling past 5.0 ns at slow, 1.08 V and 105 C

Symptom: the write bench at ss, 1.08 V and 105 C settled in 5.28 ns after the write wordline rose (5.11 ns on the whole extracted macro), against 3.95 ns at the ss corner, which is cold. Every write of 0x00 was late, and writes of 0xFF settled in time.

Cause: the 0s of a word are pulled down only in phase B, after SETP falls, and phase A is timed by the a1, a2 and dab chain of 1.0 um devices, whose delay grows with temperature at low supply. On a deck of the wm bench's circuit with one transient, SETP fell 4.01 ns after WWL rose at ss, 1.08 V, 105 C and 2.78 ns at ss, -40 C. The rise of a2 through XA2P (0.3/1.0 um) was the longest stage and the one that grew most, 1.14 ns cold and 1.65 ns hot. The write-1 margin needs a long phase A only when cold (403 mV at ss, 105 C, against 250 mV at ss, -40 C, without mismatch), and the range crossings that would have shown the hot case had not been run since the periphery was drawn.

Fix: XA2P is 0.3/0.7 um. The write bench at ss, 1.08 V, 105 C now settles in 4.70 ns, and the row write_settle_ss_hot holds it there. In the wm bench phase A fell from 2.65 to 2.23 ns at ss and from 2.28 to 1.94 ns at sf, and the write-1 margin without mismatch from 250 to 242 mV at both (`signoff sim` outside a CI run). In the CI run of 1eae5a7 the row write_settle_ss_hot gave 4.70 ns, the write at ss 3.51 ns against 3.95 ns, and the write-1 margin at mean minus 4 sigma 205.4 mV at ss and 203.7 mV at sf, against 213.1 and 211.2 mV before. Two other changes were tried on the one-transient deck with the device edited in the extracted netlist. XA2P at 0.6/1.0 um shortened phase A as much, but its larger gate on a1 delayed the WBL park after the clock fall by 0.9 ns at ss, 105 C. XA1C at 0.3 um instead of 0.8 um shortened phase A by only 0.15 ns at ss, -40 C and 0.22 ns at ss, 105 C, and it also moves a1 at the clock fall.

At the range crossings on the mended block, the read deck at ss, 1.08 V, 105 C and the write deck at ff, -40 C, 1.32 V stopped with "timestep too small" on node clk (at 75.87 and 62.17 ns), where the same composed decks with the old XA2P ran through. The write deck at ss, -40 C, 1.32 V stopped at 2.19 ns, before the first clock edge, with either device. All three ran through with `reltol=1e-4` added, which the read deck now carries (next note), and their figures are in the README's table of crossings.

## Read deck stopped at ss once phase A was shortened

Symptom: in the CI run of f9f7999, which was stopped by hand once its pattern runs had ended, the read deck at ss stopped with "timestep too small" on node clk 4.18 ns in, during the power-up before the first clock edge, and so did the model bench's copy of that deck. Every pattern run, the write deck at all five corners and the whole macro's read deck had run through.

Cause: a Newton failure at one time point while the inner nodes of the write bitline drivers settle at power-up. The same composed deck with the old XA2P ran through (4.642 ns), the default Sparse solver stopped at the same 4.17644 ns, and a copy cut at 4.3 ns passed that point, so the stop depends on where the time points fall.

Fix: the read deck takes `reltol=1e-4`, with which it ran through at all five corners and at the crossings of ss with -40 C and 1.32 V and with 105 C and 1.08 V, in about twice the time, and read in 4.481 ns at ss against 4.642 ns with the old device at the default reltol. `reltol=5e-4` took the ss corner through in about the same time as the default (4.548 ns), but then stopped at ss, -40 C, 1.32 V, 2.29 ns in. The whole macro's read deck keeps the default reltol.

## Metal1 rails 0.18 um apart in the dout slice

Symptom: the inner VSS rail and the top VDD rail of the dout slice, both 0.4 um wide, ran 0.18 um apart along the slice's 10 um, and along the 80 um of the dout row in the macro, against the 0.22 um that the kit's rule M1.e asks beside a Metal1 line wider than 0.3 um over a run of more than 1.0 um. signoff's DRC of dout and of the macro reported no violation.

Cause: the rail was drawn centred on its taps, which left only the 0.18 um of M1.b to the top rail. The kit's KLayout deck measures M1.e as a separation of Metal1 from its own wide parts, and KLayout shields that separation: the wide rail's own Metal1 polygon hides the edge that faces it. On the dout GDS that separation gave no edge pair shielded and two unshielded.

Fix: the rail's Metal1 lies 0.04 um below its taps, 0.22 um from the top rail. Moving the taps with it put their pSD 0.26 um from the NFET gates below, under the 0.30 um of pSD.j, which signoff's DRC reported. tools/m1_wide_space.py checks M1.e on every drawn block and the macro in `make check`. The dout_strobe row at tt went from 0.385217 to 0.385226 ns (`signoff sim signoff/dout.toml dout_strobe --corner tt`). In the CI run of c968cd2, dout and the macro passed DRC and LVS, and tools/m1_wide_space.py found no fault on any drawn block or the macro.

## CI run held by its CPU time on a slower machine

Symptom: the CI run of 4fea3c2 was ended at CI's 7,200 s inside `make signoff`. On the 8-core machine the run of c968cd2, with the same decks, had ended SIGNOFF PASS after 129.7 minutes and 976 CPU-minutes, where the run of c73a297 had done the same work in 90.7 minutes and 682 CPU-minutes.

Cause: the run is held by its total CPU time and not by its longest run. signoff keeps all 8 cores busy for nearly the whole run, so the wall time is close to the CPU time over 8, and on the slower machine every bench took about 40% longer. The six pattern runs took 441 of about 990 run-minutes, the five standby runs 148 and the 205 row-change runs 120. The pattern at 20 ns can't be made cheaper by its solver or its step. With KLU at 100 ps the whole pattern stopped with "timestep too small" at sf (1273.9 ns), at 200 ps at ff, sf and ss (193.1, 74.4 and 269.4 ns), and at 200 ps with `rshunt=1e9` at ss (621.4 ns), each run made with ngspice on the composed decks of c968cd2. The stop at sf 74.4 ns comes as the cells of word 4 being written 0x00 flip, when WA turns on again after phase A. `itl4=30`, `itl4=100` and `gmin=1e-10` stopped at the same time point, while Sparse at 200 ps and KLU with `rshunt=1e9` ran past it. In ngspice's source a KLU factorisation inside a transient reuses the pivot order chosen at the first time point (`klu_refactor`), where Sparse orders again once a pivot grows too small, which fits KLU stopping at switching events that Sparse gets through.

Fix: the row-change deck runs at the default reltol, in about half the time, with margins 5 to 13 ps lower than at `reltol=1e-4` (`signoff sim`: 201.8 against 213 ps at ss, mean minus 4 sigma 63.0 against 71.5 ps at ss and 103.5 against 116.8 ps at sf). The strobe deck keeps `reltol=1e-4`, since at the default its margin came out 6 ps larger at sf and 16 ps at ss. The 1.0 V, 40 ns pattern run takes KLU at a 200 ps maximum step, the same steps a cycle as the 20 ns runs at 100 ps; from the composed deck of c968cd2, alone, it read all 91 words right with 23,902 time points in 44 minutes. The no_options deck now follows the standby deck among the own rows, so that short mismatch runs end the run. The CI run of 2c739bb took 103.1 minutes and 791 CPU-minutes, and its row-change runs 49 run-minutes (README, Run time). The machine was faster that day too: the unchanged 20 ns pattern runs took 65 to 69 minutes against 71 to 75 in the run of c968cd2. Scaled by that, the two changes save about 85 of the 990 run-minutes, so on the machine of the c968cd2 run the whole run would still take about 118 minutes, an estimate and not a run. The margin to CI's 120 minutes stays thin, and a 4-core machine needs more than that (signoff/pending, ci_cpu_minutes).
