# ashen-duet

ashen-duet is a 32-word by 8-bit two-port SRAM macro (one read port, one write port) for IHP SG13G2, built from sg13_lv devices. A DMA engine can write it while the CPU reads, both in the same 50 MHz cycle, from 1.08 V to 1.32 V and -40 C to 105 C. The cell has six transistors: a cross-coupled pair, one write pass gate and one read device. Each word shares two assists across its eight bits. A read foot driver is the read select and parks the word's read foot at VDD while the word is idle. A write-assist device opens the word's cell ground during the first phase of a write, which sets the whole word to ones before the zeros are written. A SLEEP input puts the macro in a standby mode that keeps the data: the control logic and the row decoders are switched off, and the cell ground of each word pair rises to a clamped retention level.

## Set-up and first run

On a machine with ngspice 45, Icarus Verilog, Yosys, OpenROAD, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`, from a fresh clone:

```
make setup sim    # Python packages, every block and the macro drawn, the pattern bench at tt: about 90 minutes
make check        # the tests, as CI runs them: 91 to 130 minutes on 8 cores (Run time)
```

`make setup` installs pytest, NumPy, gdstk and KLayout's Python module with pip. `make sim` generates the macro netlist and decks, draws every block and the whole macro into build/gds/ and runs the whole concurrent read/write pattern at tt through `signoff sim`; its last lines give the bits read wrong. `make check` checks the generated files, runs the pytest tests, checks the kit's rule M1.e on every drawn block and the macro, runs `signoff run` on every configuration, and prints signoff/pending. Both were run on fresh clones with an empty HOME. `make setup sim` took 86.6 minutes of wall time and 131 CPU-minutes, because `make sim` runs the pattern at tt and, on the same corner, its 1.0 V, 40 ns variant side by side; it ran beside a whole CI run on the 8-core machine, so alone it takes less.  `.ci/run` calls `make check`; its CI runs of 1eae5a7, c73a297 and c968cd2 took 104.2, 90.7 and 129.7 minutes of wall time alone on the machine, the last over CI's 120 (Run time, below).

Every block is a hand-written SPICE subcircuit, and the whole macro, control logic included, runs as transistors in ngspice. Every block is also drawn, by a short gdstk script of its own in layout/, and layout/macro.py assembles the macro from them; Magic writes its LEF abstract. The specification's rows are simulated with every block as drawn and extracted, and the read access also on the whole extracted macro, wires between the blocks included (doc/layout.md).

doc/datasheet.md is the page to read before using the macro: ports, timing, operating conditions, every figure at every corner and the timing model.

## Block diagram

```
 CLK RE RA WE WA WD          SLEEP
   |  |  |  |  |  |            |
   |  |  |  |  |  |   +--------v--------------+  VDD (always on)
   |  |  |  |  |  |   | sleep: header to VDDP,|----------------------------------------------.
   |  |  |  |  |  |   | VDDP discharge, hold  |  SLEEPB to every tile footer                  |
   |  |  |  |  |  |   | clamps on RCOL, WCOL, |                                               |
   |  |  |  |  |  |   | WDCOL, STROBE, SETP   |                                               |
   |  |  |  |  |  |   +--------+--------------+                                               |
   |  |  |  |  |  |            | VDDP (switched)                                              |
 +-v--v--v--v--v--v---+        |                                                              |
 | ctrl: input flops, |<-------+                                                              |
 | replica enable,    |   +--------------+--- word column 0 ---------+-- word column 1 -------+
 | phase-A pulse,     |-->| read/write   | wordpair rows 0,1         | wordpair rows 0,1      |
 | replica strobe     |   | row decoders |   ...  (8 tiles, each     |   ...  (8 tiles)       |
 | (replica sense on  |   | (NAND, 4->16)|   with its VSSC, footer   |                        |
 |  VDD)              |   | on VDDP      |   and clamp)              |                        |
 +--------------------+   +--------------+---------------------------+------------------------+
                          | wbl drivers x16 | rbl precharge + keeper + skewed inverter x16 |  on VDD
                          |        2:1 word-column select, DOUT capture and driver x8      |  on VDD
                          +----------------------------------------------------------------+
```


| Block | File | Job |
|---|---|---|
| bitcell | cells/bitcell.spice | Storage, long write pass gate, read device |
| wordpair | cells/wordpair.spice, layout/wordpair.py | 16 cells, each word's read foot driver and write assist, sub-wordline drivers |
| rowdec | cells/rowdec.spice, layout/rowdec.py | 4-to-16 row decoder, one for each port |
| rbl_sense | cells/rbl_sense.spice, layout/rbl_sense.py | Read-bitline precharge, keeper and high-trip inverter |
| wbl_driver | cells/wbl_driver.spice, layout/wbl_driver.py | Write bitline, high when idle and in phase A, data in phase B |
| dout | cells/dout.spice, layout/dout.py | Word-column select, strobed capture, output driver |
| dff | cells/dff.spice, layout/dff.py | Input flip-flop, static, 22 transistors |
| ctrl | cells/ctrl.spice, layout/ctrl.py | The 20 input flip-flops and the timing block |
| sleep | cells/sleep.spice, layout/sleep.py | Standby control, always on: the header and discharge of the switched supply VDDP, SLEEPB to the tile footers, and the clamps on the lines that leave the switched blocks |
| timing | cells/timing.spice, layout/timing.py | Clock buffer, replica enable, column selects, phase-A pulse, precharge, replica strobe with its drawn replica bitline |
| top | macro/ashen_duet.spice, layout/macro.py | Wiring only (generated by tools/gen_macro.py); the drawn assembly, its LEF by tools/write_lef.sh |
| model | model/ashen_duet_model.sv | Real-number SystemVerilog model, its read-path stage delays measured at each corner by tools/model_bench.py |
| march_c | rtl/march_c.sv | March C- self-test sequencer, taken through the stock OpenROAD flow by flow/run_flow.sh |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | One clock for both ports, inputs captured on the rising edge |
| RE, RA[4:0] | in | Read enable and read address. RA[4:1] is the row, RA[0] the word column |
| DOUT[7:0] | out | Read data, changes once per read and holds until the next read |
| WE, WA[4:0], WD[7:0] | in | Write enable, write address and write data |
| SLEEP | in | Standby, active high, while CLK is held low (doc/datasheet.md gives the protocol) |
| VDD, VSS | supply | One supply for array and periphery |

A read and a write of the same address in one cycle return undefined data.

## Results

Every figure below comes from one whole run of `.ci/run` (`make check`) on a fresh clone of commit 1eae5a7, with an empty HOME, on the 8-core machine, unless its row names another run. That run ended SIGNOFF PASS for every configuration in signoff/: the whole macro, each drawn block and ashen_duet, with all of its rows, goals and planted faults. The CI run of 2c739bb, which also ended SIGNOFF PASS everywhere, gave the same figure in every row but the row change. The macro is simulated with every block as drawn and extracted (capacitance only) under the schematic of the top level, macro/ashen_duet.spice, which is wiring only: the wires between blocks come only with the whole macro's extraction (signoff/macro.toml), on which the read access is run as well. The hold and retention rows run on the bitcell schematic. The model rows come from the real-number model, and the logic rows from Icarus and the OpenROAD flow. A single bench is run with `signoff sim signoff/ashen_duet.toml BENCH --corner CORNER`.

The read access, side by side:

| Corner | Schematic periphery, extracted word pair (CI run of 92265a8) | Every block extracted (read bench) | Whole extracted macro (macro_read) |
|---|---|---|---|
| tt | 1.99 ns | 2.78 ns | 2.89 ns |
| ss | 3.37 ns | 4.48 ns | 4.72 ns |
| ff | 1.46 ns | 2.08 ns | 2.16 ns |
| sf | 2.57 ns | 3.42 ns | 3.57 ns |
| fs | 1.86 ns | 2.59 ns | 2.70 ns |

The schematic alone has no figure for the present design: the replica bitline that times STROBE is drawn as wire (26.6 fF extracted) and has no capacitor in cells/timing.spice, since LVS refuses ideal elements, so a schematic-only read would strobe early. Against the run of 92265a8 the read is 33 to 43% slower. Part of it is the fix of design review E2: the column enable now waits for the old row's deselect, which alone added 0.22 ns at ss on the schematic (3.37 to 3.59 ns). The rest is the drawn periphery's wire: the clock to the column select takes 1.60 ns at ss on the extracted control block against 1.19 ns on its schematic, and the replica bitline, the strobe stack and the output stage carry wire that the schematic never had (doc/failures.md, 'Drawn periphery two to three times slower than its schematic'). The whole extracted macro, with the wires between the blocks, reads 3.6 to 5.3% later than the extracted blocks alone. Its deck runs with KLU at the default reltol, which reads 1 to 3% later than `reltol=1e-4` (4.58 ns at ss in the CI run of 049df52), while the read bench now takes `reltol=1e-4` (4.64 ns at ss at the default reltol in the CI run of 9364ae5), so part of that gap is the solver's.

| Row | Limit | Figure | Corners | Bench | View |
|---|---|---|---|---|---|
| Pattern, bits wrong in 91 reads | 0 | 0 at every corner, each run read through to the end | all five | pattern | extracted blocks |
| Pattern at 1.0 V, ss, 25 MHz (stretch) | 0 | 0, met, all 91 reads right | ss | pattern | extracted blocks |
| Read access | 5.0 ns | 4.48 ns at ss (2.78 at tt, 2.08 at ff, 3.42 at sf, 2.59 at fs) | all five | read | extracted blocks |
| Read access on the whole extracted macro (own row) | 5.0 ns | 4.72 ns at ss (2.89 at tt, 2.16 at ff, 3.57 at sf, 2.70 at fs) | all five | macro_read | whole extracted macro |
| Write settling after WWL rises | 5.0 ns | 3.51 ns at ss (2.80 at tt, 2.62 at ff, 2.96 at sf, 2.92 at fs) | all five | write | extracted blocks |
| Write settling at ss, 1.08 V, 105 C (own row) | 5.0 ns | 4.70 ns | ss at 1.08 V and 105 C | write | extracted blocks |
| Hold SNM at 1.08 V, mean minus 4 sigma | 150 mV | 333.6 (tt), 370.1 (ss), 290.7 (ff), 360.3 (sf), 295.4 (fs) mV | all five, 100 samples each | hold | bitcell schematic |
| Write-1 margin, mean minus 4 sigma | 150 mV | 205.4 mV at ss (mean 243.3, sigma 9.45), 203.7 mV at sf (own row, mean 241.7, sigma 9.50) | ss, sf, 100 samples each | wm | extracted blocks |
| Read-1 bitline droop over 10 ns on the keeper alone | 150 mV | 23.6 mV at ff, 23.4 mV at fs | ff, fs | droop | extracted blocks |
| Power, one read and one write a cycle, the larger of ten cycles of random data and ten of 0x00 (power deck) | 250 uW | 238.6 uW | tt | power | extracted blocks |
| VSSC at the end of 1 us of standby (own row) | 350 mV | 229 mV at ff (234 at fs; 32 to 63 mV at the cold and typical corners, where 1 us is too short to settle) | ff | sleep | extracted blocks |
| Standby leakage a bit (stretch) | 500 pA | 15,090 pA with SLEEP high, unmet | ff | leakage | extracted blocks |
| Row change: old row line below 20% of VDD before the new column select passes it (own row, design review E2) | 0 ps | 202 ps at ss (279 at tt, 307 at ff, 216 at sf, 333 at fs); mean minus 4 sigma 63.0 ps at ss (mean 186.9, sigma 31.0) and 103.5 ps at sf (204.3, 25.2); CI run of 2c739bb | all five; ss, sf 100 samples each | row_change | extracted blocks |
| Model read access against the read bench | 15% | 3.12% at ss (2.05 at tt, 1.61 at ff, 2.47 at sf, 1.73 at fs) | all five | model | model against extracted blocks |
| Model with its parameter defaults against the read bench (own row) | 15% | 2.05% at tt (2.721 against 2.778 ns) | tt | model | model against extracted blocks |
| March C- against the model, failed checks | 0 | 0, with 160 reads compared by the sequencer | one run | march | logic, Icarus |
| Outputs unknown after reset | 0 | 0 | one run | reset | logic, Icarus |
| Sequencer after the stock flow: route violations, setup and hold slack at slow and fast, 5% derate, 20 ns | 0, 0 ns | 0 violations, setup 8.06 and 9.19 ns, hold 0.161 and 0.105 ns | slow and fast Liberty | flow | routed sequencer |
| Reads with no simulator options in the deck (own row) | 0 bits | 0 wrong in 6 reads at every corner, through a 48 ns standby | all five | no_options | extracted blocks |

Figures that moved by more than 5% against the run of 92265a8, besides the read access above: the write settles in 3.51 ns at ss against 2.71 ns, because phase A, timed by a chain of weak long devices, is longer on the drawn block (2.23 ns at ss in the wm bench without mismatch, `signoff sim`), and the power at tt rose from 190.8 to 238.6 uW with the extracted wire of every block. The row-change deck runs at the default reltol since the CI run of 2c739bb, whose other rows gave the same figures as the run of 1eae5a7. At `reltol=1e-4` its margins were 5 to 13 ps higher (213 ps at ss, and 71.5 and 116.8 ps at mean minus 4 sigma at ss and sf).

The power row takes the larger of two ten-cycle windows of the power deck, one with random addresses and data and one with 0x00 read and written on sequential addresses. The 0x00 window is the costlier (238.6 against 232.5 uW), because a write of 0x00 swings every write bitline and a read of 0x00 every read bitline. On the whole extracted macro, with the wires between the blocks, 0x00 read and written in every cycle draws more than 250 uW at tt, so the row does not hold for that traffic.

The droop row holds the selected read-1 bitline on its keeper alone for the whole 10 ns window. The bench is one word column: eight extracted word pairs, the sense and DOUT blocks of the eight bits and their write drivers. PREB is held high from the bench, so precharge never helps, and the read wordline of word 6 stays high for 10 ns while it reads 0x02. Word 0 holds 0x00 and the other 14 words 0xFF, the worst pattern for the read foot (doc/failures.md), and word 4 is written 0x00 so that WBL1 falls 5.6 ns into the window. The figure is the largest drop of RBL1 below VDD in the window. Most of it is the step that the falling WBL couples in (16.9 mV at ff); the leakage of the 15 other cells against the keeper leaves 1.03 mV at the end. The bench also prints the peak of the sense output (1.85 mV at ff) and whether the 1 was lost (it was not).

The project adds its own rows on the read path. The strobe margin, from the DOUT master node falling to STROBE rising for a 0x00 read in a cleared column, is 317.9 ps at sf and 470.1 ps at ss without mismatch, above the 180 ps floor. Over 100 samples, mean minus 4 sigma is 30.5 ps at ss (mean 440.2, sigma 102.4), 37.2 ps at sf (302.1, 66.2), 128.4 ps at fs (277.7, 37.3) and 81.6 ps at ff, -40 C, 1.32 V (163.7, 20.5) (strobe bench, extracted blocks); at ss the margin is smaller than the 79.3 ps of the run of 92265a8, because the drawn replica path was sized back to within about half a nanosecond of the data path at ss. These figures are for bit 0 on the strobe bench, with the blocks extracted one by one. On the whole extracted macro the bits whose sense outputs run farther to their dout slices, bit 7 most, lead by less than bit 0, and there the mean minus 4 sigma at ss fails (below zero). No row of the specification sets this margin, and every read of the pattern, read and macro_read benches is right. The 180 ps floor is about 2.7 sigma at sf and 1.7 sigma at ss for bit 0 and guards the nominal design. The array precharge turns off at least 869 ps before RWL rises and back on at least 200 ps after it falls, at every corner. One idle bit leaks 26.4 nA at ff and 105 C (bit_leakage bench on the bitcell schematic, stretch row cell_leakage), and doc/failures.md lists the leakage of each device.

### Standby

With SLEEP high the control block and the row decoders lose their supply VDDP, and each word pair's cell ground VSSC rises from VSS to the level that its diode clamp holds. The retention bench takes that level from an operating point of a word of 0s and a word of 1s with the footer off, in each sample, and measures the hold SNM of a cell whose pull-downs sit on it, at 1.08 V. The sleep bench runs the whole macro through a write in the cycle before SLEEP rises, 1 us of standby with CLK low, a read and a write at the first edge allowed after SLEEP falls, and a read of all 32 words. The figures below come from the CI run of 92265a8 unless a row names another run. A run of the bench ends as soon as a tile's VSSC passes 400 mV in standby, above its 350 mV row, since the clamp is then not holding, so the planted clamp fault is caught in minutes and not after the whole run (Run time).

| Row | Limit | Figure | Corners | Bench | View |
|---|---|---|---|---|---|
| Retention SNM at 1.08 V, mean minus 4 sigma (own rows) | 150 mV | 269.4 (tt), 241.2 (ss), 225.5 (ff), 256.2 (sf), 219.6 (fs) mV, with VSSC at 208, 310, 224, 284 and 229 mV | all five, 100 samples each | retention | bitcell schematic |
| Sleep bench, bits wrong (own row) | 0 | 0 in 36 reads and DOUT held (0 bits moved) at every corner | all five | sleep | extracted blocks |
| Wake-up, SLEEP falling to VDDP at 90% and the clamps back (own row) | 20 ns | 7.70 ns at ss (5.58 tt, 5.98 ff, 6.05 sf, 6.30 fs) | all five | sleep | extracted blocks |
| Standby leakage a bit (stretch) | 500 pA | 15,090 pA at ff and 105 C with SLEEP high, unmet | ff | leakage | extracted blocks |
| Idle leakage a bit, SLEEP low, clock stopped (stretch) | 500 pA | 39,348 pA at ff and 105 C, unmet | ff | leakage | extracted blocks |
| Leakage of one bit in standby (stretch) | 500 pA | 6.39 nA at ff and 105 C, against 26.4 nA idle | ff | bit_leakage | bitcell schematic |

The standby leakage is set by the cell and by the drivers that stay on. Of a bit in standby at ff, PD1 of a stored 0 keeps 8.33 nA with its gate and source both on VSSC, against 20.7 nA idle, while the pass gate drops from 25.3 nA to 0.03 nA (bit_leakage bench). The always-on word drivers, read senses and header leak about as much again, so the macro leaks about 2.6 times less in standby than idle (14.9 against 38.7 nA a bit) and stays far above the 500 pA stretch row (doc/failures.md). The kit's own two-port macro is given at 238 nW for 2,048 bits at slow, 1.08 V and 125 C, about 108 pA a bit. At slow, 1.08 V and 105 C, the top of our temperature range, ashen-duet leaks 380 pA a bit in standby (97 nA for 256 bits, 105 nW) and 8.2 nA a bit idle (leakage bench, `signoff sim signoff/ashen_duet.toml leakage --corner ss --at temp=105` on 4775406). In standby that is about 3.5 times the kit macro's figure a bit, at a temperature 20 C lower, and idle about 76 times.

In the CI runs of 049df52 and 9364ae5, with every block extracted, the leakage deck's standby figure was 1.1 uA a bit at ff (281 uA for the macro), while its idle figure stayed at 39.9 nA a bit and the sleep bench at ff still held VSSC at 229 mV and read every word back. With XA2P of the timing block at L = 0.7 um the same deck gives 15,090 pA a bit, and its composed deck with only that device set back to 1.0 um gives 1,098,740 pA. That device sits in the control block, which is switched off in standby, so the 1.1 uA is taken to belong to the operating point that the deck finds with SLEEP high, which the change moved, and its source is still not found. The leakage deck takes its standby state from an operating point, and the sleep bench from a transient (doc/failures.md, signoff/pending).

The mode changed some figures of the normal mode. The read access at ss is 3.37 ns against 3.30 ns before, because the header drops VDDP by up to 42 mV at the clock edge. The read-1 droop at ff rose from 6.98 to 23.85 mV (23.74 mV at fs), because the bit column's shield between WBL(k) and RBL(k+1) is now VSSC, shorter than the old VSS shield and tied to VSS only through the footer. A write in one word of a tile lifts VSSC by about 13 mV, and the falling WBL couples through the gaps at the tile ends (0.045 fF a tile against 0.028 fF). Both stay well inside their limits.

### Simulator options

The macro's netlist needs the kit's models and `method=gear` (set for every bench in signoff/ashen_duet.toml), and no other option: the no_options deck, with no `.options` line of its own, reads one word of a row beside a write of 0xFF to the other word of that row at every corner with no wrong bit. The project's macro decks add `rshunt=1e12 vntol=1e-4 abstol=1e-10 cshunt=1e-16` as numerical aids (cshunt since every block is extracted) and the KLU solver (`klu`), which factors the extracted matrix about five times faster than ngspice's default and took the same time points on a pattern slice. The pattern deck keeps the default solver at 20 ns, since with KLU its whole runs stopped with "timestep too small", and takes KLU with a 200 ps maximum step for its 40 ns run (doc/failures.md). The read deck adds `reltol=1e-4`, since at the default it stopped at ss during power-up once phase A was shortened, at about twice its CPU time. The decks move their inputs 1 ns after the falling clock edge, since with the standby mode a deck whose inputs moved with the edge stopped now and then (Results, doc/failures.md). A node needing a DC path was looked for in three attempts and none was found; doc/datasheet.md (Simulating the netlist) and doc/failures.md give what was tried.

### Model and self-test

The real-number model (model/ashen_duet_model.sv) builds the read access from the stages of the read path: the later of the row and column selects, the read wordline, the bitline to the sense trip and the DOUT master node make the data path, the replica chain gives STROBE, and DOUT follows STROBE through the output stage. The model bench (tools/model_bench.py) measures each stage at the corner on block simulations, one of ctrl with the read row decoder and one of a word column of eight extracted word pairs with its sense and dout blocks. It then runs the model in Icarus and the read bench on the whole macro. The model's access is within 3.12% of the transistors' at every corner (CI run of 1eae5a7). Its parameter defaults are the tt stages, so a user who instantiates it bare gets the tt timing of the drawn blocks, and the bench runs it that way too (row model_defaults_access). The stages bench runs the same block simulations and the model without the whole macro, and finds the strobe 0.238 ns (ff) to 0.486 ns after the data path (CI run of 1eae5a7). doc/datasheet.md gives every stage at every corner.

The March C- sequencer (rtl/march_c.sv) runs 160 reads and 160 writes, one operation a cycle. Against the model its testbench finds no failed check, and it catches seven of eight planted memory faults. The miss, a coupling between two bits of one word, is a listed miss that solid 0x00 and 0xFF data cannot show (tests/cases/memory_faults.md). Any other planted fault that the sequencer misses counts as a failed check, and a read counts in `reads_checked` only when the sequencer itself compares it, with the data that the testbench expects and with the same verdict as the testbench's own comparison. The stock OpenROAD flow routes it with no violation in about a minute.

Seven planted faults are run in CI. In the circuits, a strobe path without its copy of the master pull-down fails strobe_margin (7.2 ps at sf), and a row driver typed at a tenth of its width should move the model's data path past STROBE and fail model_strobe_lead; both now patch the drawn block too, so that LVS still matches. In the layout, an open on RBL5 fails the word pair's LVS, and a Via3 left off a decoder output fails the whole macro's LVS. The clamp left out of a tile fails sleep_vssc (400.0 mV at ff). In the logic, a sequencer whose fifth element runs upward fails march_failures, and so does a sequencer whose read comparator is tied low. In the CI run of 1eae5a7 all seven were caught. In the run of 049df52 the row-driver patch had been written against the decoder script before its predecode was redrawn, so its decoder could not be extracted (doc/failures.md).

### Layout

Every block is drawn by its own gdstk script and the macro is assembled by layout/macro.py (doc/layout.md, with a picture of the whole macro). The macro is 161.93 um by 168.47 um, 27,280 um2 or 106.6 um2 a bit, from layout/macro.py on the committed blocks. The kit's own two-port macros are RM_IHPSG13_2P_256x8_c2_bm_bist at 38,147.5 um2 (18.6 um2 a bit) and RM_IHPSG13_2P_64x32_c2 at 52,620.9 um2 (25.7 um2 a bit). Ours holds eight times fewer bits than the smaller of them, so its periphery is most of its area, and this first floorplan leaves empty room beside ctrl and below the decoders.

| Quantity | Figure |
|---|---|
| Whole macro | 27,280 um2 (161.93 by 168.47 um), 106.6 um2 a bit |
| Word pair, 16 bits with their word drivers, assists, footer and clamp | 367.6 um2 inside the tile boundary (40.13 by 9.16 um), 23.0 um2 a bit |
| Array of 16 word pairs | 5,878 um2 (80.97 by 73.28 um with the 0.7 um gap between the word columns), 22% of the macro |
| One cell | 13.1 um2 (2.86 by 4.58 um) |
| The published cell (the two-port 6T paper, Section 6.1) | 0.748 um2 for the cell alone, in the paper's own process |
| Read bitline wiring in one tile | 3.29 fF |
| RBL to WBL coupling in one tile | 0.045 fF, across the VSSC shield |

The kit's KLayout deck, as `signoff run` judges DRC, does not report a Metal1 space under 0.22 um beside a line wider than 0.3 um over a run of more than 1.0 um (rule M1.e): it separates Metal1 from its own wide parts with a shielded check, and the wide line's own polygon hides the edge that faces it. `make check` therefore runs tools/m1_wide_space.py on every drawn block and the macro, and fails on any fault that it finds. signoff/pending keeps the deck's gap open as a tool row.

### Range crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings that no corner covers. The table comes from those commands, run side by side on commit f9f7999, with every block drawn and extracted and without mismatch, and the read column from the read deck as it is now, with `reltol=1e-4`. Two of the four write decks stopped with "timestep too small" and were run again with `reltol=1e-4` added to their composed decks (marked *). Every bench read and wrote with no wrong bit.

| Crossing | Hold SNM | Write-1 margin | Strobe margin, bit 0 | Read access | Write settling |
|---|---|---|---|---|---|
| ss, -40 C, 1.32 V | 464 mV | 379 mV | 283 ps | 2.65 ns | 2.39 ns * |
| ss, 105 C, 1.08 V | 352 mV | 391 mV | 524 ps | 4.60 ns | 4.70 ns |
| ff, 105 C, 1.08 V | 320 mV | 481 mV | 291 ps | 2.84 ns | 3.31 ns |
| ff, -40 C, 1.32 V | 413 mV | 491 mV | 169 ps | 1.80 ns | 1.75 ns * |

The write at ss, 1.08 V and 105 C is the specification's write row at its slowest crossing, and the row write_settle_ss_hot holds it in CI (doc/failures.md, 'Write settling past 5.0 ns at slow, 1.08 V and 105 C'). The strobe margin at ff, -40 C, 1.32 V is below the 180 ps floor that the five corners hold; at that point the project's goal on mean minus 4 sigma over 100 samples applies instead (Results). The crossing of passives against transistors does not apply, because the design has no kit resistor or capacitor and the extracted wiring capacitance takes one value at every corner.

### Run time

The CI run is held by its total CPU time. The configurations run side by side (`make signoff`), and signoff keeps all 8 cores busy for nearly the whole run, so the wall time is close to the CPU time over 8. The CI run of 2c739bb, on a fresh clone with an empty HOME and `/usr/bin/time -v` around `.ci/run`, alone on the 8-core machine, took 103.1 minutes of wall time and 791 CPU-minutes (user 47,279 s, system 167 s), and ended SIGNOFF PASS for every configuration. The spec check of ashen_duet took 98.3 minutes and its five planted faults 4.6. From the times of the run folders:

| Bench | Runs | Run-minutes |
|---|---|---|
| pattern | 6 | 383: 65.0 at tt, 65.8 at sf, 67.1 at ff, 67.5 at ss, 68.7 at fs, 48.9 for the 1.0 V, 40 ns run |
| sleep | 5 | 132, started 52 to 66 minutes into the run |
| row_change | 205 | 49 |
| strobe | 405 | 47 |
| model | 5 | 32, its copy of the read deck included |
| read | 5 | 31 |
| wm | 200 | 28 |
| no_options | 5 | 25 |
| write | 6 | 16 |
| retention | 500 | 12 |
| power | 1 | 11 |
| stages, hold, leakage, flow and droop | 509 | 13 |

The same work takes different times on different days. The runs of c73a297 and c968cd2 had the same decks and gave the same figures, and took 682 and 976 CPU-minutes (90.7 and 129.7 minutes of wall time); the CI run of 4fea3c2, with those decks, was ended at CI's 120 minutes. The unchanged 20 ns pattern runs took 65 to 69 minutes here against 71 to 75 in the run of c968cd2, so on that day's machine this run would take about 118 minutes, an estimate and not a run (doc/failures.md). At 791 CPU-minutes a 4-core machine needs about 198 minutes and a 2-core one about 395, and a single pattern run at 20 ns, 65 to 69 minutes in this run, is the floor on any number of cores. The 30-minute aim, the 300 CPU-minute aim and the 20-minute budget of a pattern run stay open in signoff/pending (ci_cpu_minutes, pattern_runtime).

The 20 ns pattern runs keep ngspice's default solver and a 100 ps maximum step, since with KLU or a larger step whole runs stopped (Simulator options, doc/failures.md). The row-change deck runs at the default reltol, where its margins come out 5 to 13 ps lower than at `reltol=1e-4` in half the time. The strobe deck keeps `reltol=1e-4`, since at the default its margin came out up to 16 ps larger, and its mean minus 4 sigma at ss is only 30.5 ps above the goal. Among the own rows the standby and no_options runs come first, so that the short mismatch runs end the run.

The mismatch benches were cut down to the circuit their rows need, with the same figures at one corner before and after:

| Bench, corner | Before (deck with the whole ctrl) | After (timing block, scaled loads) |
|---|---|---|
| wm, ss, no mismatch | 230 mV, 42.0 s | 230 mV, 8.7 s |
| wm, ss, 100 samples | mean 230.2, sigma 9.11 mV (CI run of 40d5b66) | mean 229.1, sigma 8.08 mV (CI run of be93722) |
| strobe, sf, no mismatch | 312.0 ps, precharge 767.7 and 324.0 ps, 13.6 s | 312.6 ps, precharge 765.7 and 322.8 ps, 6.0 to 7.2 s |
| strobe, sf, 100 samples | mean 307.1, sigma 68.4 ps | mean 309.2, sigma 59.4 ps (CI run); 319.4 and 70.7 ps with seeds from 1000 |

Both "before" strobe figures are with the 4.0 um read foot pull-up, from `signoff sim` on the old deck; the single-run times are single ngspice runs one after another on the idle machine, the wm ones with four runs side by side. The samples of the two decks draw different random numbers for the same device, because the decks list different devices, so the 100-sample figures agree only within their spread (the sigma of 100 samples moves by a fifth between seed sets). In the write-margin deck the CK edge, SETP, the replica chain and WCOL0 agree with the whole-ctrl deck within 2.4 ps at ss. A write-margin sample runs five transient trials of a 3.7 ns write after loading the netlist; it took 4.7 s in the CI run of 43ab37a and about 8 s when the machine was shared with other runs, against an aim of 5 s.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is printed at the end of every check.

The locked limits in `signoff/ashen_duet.limits.toml` are a copy of the specification's and are never edited here.

| Command | What it does |
|---|---|
| `make sim` | The pattern bench at tt, through `signoff sim` |
| `make layout` | Draws every block and the macro into build/gds/, and writes the macro's LEF into build/lef/ with Magic |
| `make layout_plots` | Renders doc/macro.png and doc/wordpair.png from the GDS |
| `make crossings` | Each block's shortest bench at the range crossings, outside CI, into build/crossings/ |
| `make check` | The test command: regenerates the generated files and checks that they match, runs the pytest tests, checks the kit's rule M1.e on every drawn block and the macro (`make m1_wide_space`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make m1_wide_space` | Draws every block and the macro, then checks the Metal1 space beside wide lines (the kit's rule M1.e) with tools/m1_wide_space.py, which fails on a fault or an unreadable file |
| `make tables` | Rebuilds the sizing tables in `tools/tables/` |
| `make march`, `make reset` | The March C- testbench and the reset test in Icarus |
| `make sleep_model` | The model's standby testbench in Icarus |
| `make flow` | The sequencer through the stock OpenROAD flow, into build/flow/ |
| `make plots` | The datasheet's plots in doc/plots/, from a signoff output folder |

`.ci/run` installs what the checks use and then calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/, macro/ | Schematics, one block a file |
| model/ | The real-number SystemVerilog model |
| rtl/, flow/ | The March C- sequencer and its OpenROAD flow configuration and script |
| layout/ | One gdstk script a block, the macro assembly, the shared drawing primitives (sheet.py) and the plot script |
| benches/ | ngspice testbenches. The macro-level decks are generated by tools/benchgen.py from cycle tables |
| tools/ | Sizing tables, measurement code, generators, the LEF script and the M1.e check |
| tests/ | pytest tests of the measurement code and the M1.e check, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | Sign-off configurations (the macro's specification, the whole drawn macro and each drawn block), locked limits and the pending list |
| doc/ | Datasheet with its plots, design review, failure notes and the layout page |
