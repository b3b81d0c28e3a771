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
