# ashen-duet datasheet

ashen-duet is a 32-word by 8-bit SRAM with one read port and one write port, built from sg13_lv devices of IHP SG13G2. Both ports share one clock, so a DMA engine can write a word while the CPU reads another in the same 50 MHz cycle. The cell has six transistors: a cross-coupled pair, one write pass gate and one read device. Each word shares a read foot driver and a write assist across its eight bits. The array is word-oriented, 16 rows by 16 columns with two words to a row, and has no column multiplexing inside a word.

Every figure on this page comes from the CI run of 1eae5a7 (`.ci/run`, which calls `make check` and so `signoff run` on each configuration), in which every configuration ended SIGNOFF PASS, unless it names another run. The macro is simulated in ngspice with every block as drawn and extracted (capacitance only) under the top level's schematic, and the read access also on the whole extracted macro. Figures marked "extracted word pair" come from earlier runs with the periphery as schematic. The hold and retention rows run on the bitcell schematic, and the model rows come from the real-number model.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | Clock for both ports. Inputs are captured on the rising edge |
| RE | in | Read enable |
| RA[4:0] | in | Read address. RA[4:1] selects the row, RA[0] the word column |
| DOUT[7:0] | out | Read data. It changes once per read, at the access time after CLK rises, and holds until the next read's access time |
| WE | in | Write enable |
| WA[4:0] | in | Write address |
| WD[7:0] | in | Write data |
| SLEEP | in | Standby, active high, changed only while CLK is low (Standby, below) |
| VDD, VSS | supply | One supply for the array and the periphery |

## Operation

A cycle starts on the rising edge of CLK. The high phase reads and writes, and the low phase precharges the read bitlines and parks the write bitlines high. A write is done in two phases. In phase A the word's cell ground is opened by its write assist and every bit of the word is set to 1 from the bitlines, which are still high. In phase B the bits to be written 0 are pulled down. The write is complete before the next rising edge, so a read of the same word in the next cycle returns the new data.

```
            ____________            ____________            ______
CLK   _____|            |__________|            |__________|
       ____ ____________ __________ ____________ __________ ______
RE,RA  ____X__ read A __X__________X__ read B __X__________X______
       ____ ____________ __________ ____________ __________ ______
WE,WA  ____X_ write C __X__________X_ write D __X__________X______
           |<- tacc ->|            |<- tacc ->|
DOUT   ================X== data A =============X== data B ========
```

Every input must stay stable for at least 0.5 ns after CLK rises at the pins. The input flip-flops sit behind a two-stage clock buffer, so a flip-flop clocked by the same edge and wired straight to a pin changes it too early, and the macro captures the new value. The setup time has not been characterised. The self-test logic below was placed and routed with 1.5 ns of setup and 0.5 ns of hold allowed at the macro's pins.

A read and a write of the same address in one cycle return undefined data on DOUT, and the model gives X for that read. The write itself completes. Reads and writes of different words in one cycle are independent, including words that share a row or a column.

## Standby

With SLEEP high the macro keeps every bit at a fraction of its idle leakage. A PMOS header switches off the supply of the control block (input flip-flops and timing) and both row decoders, and an NMOS pulls that switched supply (VDDP) to VSS. The array, the read senses, the write bitline drivers and the DOUT blocks stay on VDD. Each word pair has its own cell ground VSSC, the source of every cell's pull-downs in standby. A footer holds VSSC at VSS while SLEEP is low; with SLEEP high the footer is off, and VSSC rises until the cells' leakage, cut by the raised source, matches the footer and a diode clamp. The clamp holds VSSC at 0.13 to 0.31 V over the corners, so about 0.8 V is always left across the cell. Clamps on the column selects, STROBE and SETP keep every wordline low, the write bitlines parked high and the DOUT latch closed while VDDP is down. Once VDDP is back up, a latch in the always-on standby block holds the header's gate and the clamps' gate firmly, so the dip of VDDP at each clock edge (up to 90 mV at ff) reaches neither; it lets go as soon as SLEEP rises.

| SLEEP | CLK | Array | Control and row decoders | DOUT |
|---|---|---|---|---|
| low | running | read and written | on | as in normal operation |
| high | held low | kept, cell ground at the clamp level | off, VDDP at VSS | holds the last word read |
| falling | held low for 20 ns | kept | back on within 8.3 ns at ss | holds the last word read |

The protocol is as follows.

1. SLEEP may rise only while CLK is low, at least 2 ns after the falling edge of CLK that ends the last cycle. That cycle may read and write.
2. CLK must stay low while SLEEP is high. A rising edge of CLK in standby is outside the protocol, and the model gives X for a read or a write there.
3. SLEEP falls while CLK is low. The first rising edge of CLK may come 20 ns (one cycle) after SLEEP falls, and it may already carry a read and a write.
4. DOUT holds the last word read through standby and wake-up, until the first read after it.

The sleep bench checks this on the whole macro at every corner: words of both polarities are written beside their neighbours, the last write comes in the cycle just before SLEEP rises, SLEEP stays high for 1 us with CLK low, and after SLEEP falls the first rising edge reads a word of the same tile while another word is written. Then all 32 words are read back. On the extracted word pair (commit 4775406, outside CI) every corner read all 36 words right, DOUT did not move between the last read before standby and the first edge after it, and VDDP was back at 90% and the clamps released 6.1 to 8.3 ns after SLEEP fell (8.25 ns at ss). VDDP sat below 0.06 mV at the end of standby. VSSC reached 229 mV at ff and 234 mV at fs in the 1 us, near the clamped levels of the retention bench, but only 16 to 51 mV at the cold and typical corners, whose settled level the retention bench gives. With the clamp left out (the planted fault) VSSC reached 734 mV at ff. In the CI run of 7940182, with the awake latch and the decoupling that aea9b12 removed again, ss, ff, sf and fs read all 36 words right with DOUT held and woke in 5.6 to 8.0 ns, and the run at tt stopped at 1380.07 ns with "timestep too small" (Simulating the netlist).

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 50 MHz (20 ns), 50% duty cycle |
| DOUT load | 20 fF and one flip-flop input, as simulated |

The corners simulated are tt (1.20 V, 25 C), ss (1.08 V, -40 C), ff (1.32 V, 105 C), sf (1.08 V, -40 C) and fs (1.32 V, 105 C). At the stretch point of 1.0 V, ss, -40 C and 25 MHz the pattern also reads back with no error. The crossings that no corner covers (ss at 1.32 V and at 105 C, ff at 1.08 V and at -40 C) were run once outside CI on commit f9f7999 and are listed in the README.

## Characteristics

Limits are those of the specification. Mismatch rows use 100 fixed-seed samples and give mean minus 4 sigma.

| Quantity | Limit | tt | ss | ff | sf | fs | View | Bench |
|---|---|---|---|---|---|---|---|---|
| Pattern, bits read wrong in 91 reads | 0 | 0 | 0 | 0 | 0 | 0 | extracted blocks | pattern |
| Read access, CLK to DOUT | 5.0 ns | 2.78 ns | 4.48 ns | 2.08 ns | 3.42 ns | 2.59 ns | extracted blocks | read |
| Read access on the whole extracted macro | 5.0 ns | 2.89 ns | 4.72 ns | 2.16 ns | 3.57 ns | 2.70 ns | whole extracted macro | macro_read |
| Write, WWL rising to both nodes within 10% of the rails | 5.0 ns | 2.80 ns | 3.51 ns | 2.62 ns | 2.96 ns | 2.92 ns | extracted blocks | write |
| Hold SNM at 1.08 V, mean minus 4 sigma | 150 mV | 333.6 mV | 370.1 mV | 290.7 mV | 360.3 mV | 295.4 mV | bitcell schematic | hold |
| Write-1 margin, mean minus 4 sigma | 150 mV | | 205.4 mV | | 203.7 mV | | extracted blocks | wm |
| Read-1 bitline droop over 10 ns, keeper alone | 150 mV | | | 23.6 mV | | 23.4 mV | extracted blocks | droop |
| Power, one read and one write a cycle, 50 MHz, the larger of random data and 0x00 (power deck) | 250 uW | 238.6 uW | | | | | extracted blocks | power |
| Standby leakage a bit, SLEEP high (stretch, not met) | 500 pA | | | 15,090 pA | | | extracted blocks | leakage |
| Reads with no simulator options, bits wrong in 6 reads (own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted blocks | no_options |
| Row change, old row below 20% of VDD before the new column select (own row) | 0 ps | 279 ps | 202 ps | 307 ps | 216 ps | 333 ps | extracted blocks | row_change |

The figures come from the CI run of 1eae5a7, with every block drawn and extracted, and the read access also on the whole extracted macro with the wires between its blocks. The write also holds at ss, 1.08 V and 105 C, where phase A is longest, in 4.70 ns (row write_settle_ss_hot). The row-change figures come from the CI run of 2c739bb, which gave the same figure as 1eae5a7 in every other row. Over 100 samples the row-change margin is 186.9 ps mean and 31.0 ps sigma at ss (63.0 ps at mean minus 4 sigma) and 204.3 and 25.2 ps at sf (103.5 ps).

The write-1 margin at sf is the project's own row beside the specification's ss row. Over 100 samples its mean is 243.3 mV and its sigma 9.45 mV at ss, and 241.7 mV and 9.50 mV at sf. The deck adds 0.1 fF from every node to ground and caps the number of times it looks at a run, since one sample at sf once stopped with "timestep too small" and then looped (doc/failures.md).

The power row is the larger of ten cycles of random addresses and data and ten of 0x00 read and written on sequential addresses, on the extracted blocks. With 0x00 read and written in every cycle the whole extracted macro, with the wires between its blocks, draws more than 250 uW at tt, so the row does not hold for that traffic. Writes of 0x00 swing every write bitline and reads of 0x00 every read bitline, so a DMA clearing memory while the CPU reads zeros is the costliest case.

The droop row holds the selected read-1 bitline on its keeper alone for 10 ns: PREB is held high from the bench, word 6 of a word column of eight extracted word pairs reads 0x02 with its read wordline held high, word 0 holds 0x00 and the other words 0xFF, and word 4 is written 0x00 so that WBL1 falls 5.6 ns into the window. Of the 23.9 mV at ff, 16.9 mV is the step coupled in by the falling WBL; the sense output peaks at 1.85 mV.

Rows of the project's own guard the read strobe. STROBE must rise after the DOUT master node of a 0x00 read in a cleared column has fallen. That margin is 470.1 ps at ss and 317.9 ps at sf without mismatch (at least 180 ps). Over 100 samples, mean minus 4 sigma is 30.5 ps at ss, 37.2 ps at sf, 128.4 ps at fs and 81.6 ps at ff, -40 C, 1.32 V (strobe bench, extracted blocks). These figures are for bit 0 on the strobe bench, with the blocks extracted one by one. On the whole extracted macro the bits whose sense outputs run farther to their dout slices, bit 7 most, lead by less than bit 0, and there the mean minus 4 sigma at ss fails (below zero), although every read is right. The array precharge turns off at least 869 ps before RWL rises and back on at least 200 ps after it falls. The stages bench checks the same order from the model's measured stages at every corner (`model_strobe_lead`, at least 0.238 ns at ff).

The standby leakage misses its stretch row. With SLEEP high the macro leaks 14.9 nA a bit at ff and 105 C against 38.7 nA idle (leakage bench, extracted word pair), and 380 pA a bit at ss and 105 C (`signoff sim` on 4775406). In standby a bit of the array leaks 6.39 nA at ff, mostly in PD1 of a stored 0, whose gate and source are both on VSSC (8.33 nA), and the always-on word drivers, read senses and header leak about as much again (bit_leakage bench, doc/failures.md). The kit's own two-port macro is given at 238 nW for 2,048 bits at slow, 1.08 V and 125 C, about 108 pA a bit.

## Timing model

model/ashen_duet_model.sv is a SystemVerilog model with the macro's ports. It takes the delays of the read path's stages as real parameters and builds the access time from them:

    access of a 0 = max(data path, strobe path) + output stage, falling
    access of a 1 = strobe path + output stage, rising
    data path     = max(row select, column select) + read wordline + bitline + DOUT master

A bit that reads 1 leaves its bitline and master node where precharge put them, so it waits only for STROBE. If the data path ends after STROBE, the latch would capture whatever the master node holds, and the model returns X. The stages are measured at each corner by tools/model_bench.py on block simulations: ctrl (with the timing block) and the read row decoder with the dout blocks on STROBE, and one word column of eight extracted word pairs with its sense and dout blocks. The same bench then runs the model in Icarus and the read bench on the whole macro, and prints the error between them.

| Stage, ns | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| T_ROW, CLK to the read row line | 0.961 | 1.564 | 0.682 | 1.214 | 0.841 |
| T_COLUMN, CLK to the read column select | 1.189 | 1.659 | 0.965 | 1.359 | 1.133 |
| T_WORDLINE, column select to the read foot | 0.146 | 0.254 | 0.094 | 0.203 | 0.117 |
| T_BITLINE, read foot to the sense output, 0x00 | 0.463 | 0.892 | 0.318 | 0.654 | 0.440 |
| T_MASTER, sense output to the DOUT master node | 0.154 | 0.270 | 0.117 | 0.203 | 0.148 |
| T_STROBE, CLK to STROBE | 2.256 | 3.560 | 1.731 | 2.747 | 2.145 |
| T_OUTPUT_FALL, STROBE to DOUT falling | 0.324 | 0.552 | 0.223 | 0.425 | 0.270 |
| T_OUTPUT_RISE, STROBE to DOUT rising | 0.465 | 0.781 | 0.317 | 0.587 | 0.404 |
| Strobe lead over the data path | 0.304 | 0.485 | 0.238 | 0.328 | 0.308 |

The write is taken as complete 5.0 ns after CLK, the write port's settling limit. The model keeps its contents through standby. A rising edge of CLK while SLEEP is high, or less than WAKE_NS (20 ns) after SLEEP falls, gives X for a read and makes the word written X, and SLEEP rising before CLK has fallen in a cycle that reads or writes gives X on DOUT. benches/sleep_model_tb.sv (`make sleep_model`) checks these cases and that all 32 words read back after standby. The table comes from the model bench of the CI run of 9364ae5 (tools/model_bench.py, its printed stages at each corner), with every block drawn and extracted, and there the model's access was within 6.48% of the read bench at every corner. The CI run of 1eae5a7 gave every stage within 1 ps of the table and, with its read deck at `reltol=1e-4`, an error of at most 3.12%. The model's defaults are the tt column.

## Built-in self-test

rtl/march_c.sv is a March C- sequencer for this macro. It runs the six elements over all 32 words with 0x00 and 0xFF data, 160 reads and 160 writes. Every read and every write gets its own cycle, so the two ports are never active together and no address is read and written in one cycle. A run takes 322 cycles.

| Port | Direction | Description |
|---|---|---|
| clk | in | The macro's clock |
| rst_n | in | Asynchronous reset, active low |
| start | in | A rising edge starts one run |
| busy, done | out | busy is high during a run, done from its end until the next start |
| fail | out | Set by any read that returns other than expected, held until the next start |
| mem_re, mem_ra, mem_we, mem_wa, mem_wd | out | To RE, RA, WE, WA and WD |
| mem_dout | in | From DOUT |

Against the model in Icarus (benches/march_tb.sv) the sequencer issues every operation in March C- order, compares every one of the 160 reads itself, every read matches, and fail stays low. A planted fault that it misses, other than the listed miss, fails the bench, so a sequencer with its comparator tied low is caught. On eight faulty copies of the model it catches stuck-at 0 and 1, both transition faults, and three coupling faults between neighbouring words. It misses a coupling between two bits of one word, because 0x00 and 0xFF data never make the aggressor rise without writing the victim too (tests/cases/memory_faults.md). The reset test finds no unknown output after reset.

The sequencer goes through the kit's stock OpenROAD flow for sg13g2_stdcell by flow/run_flow.sh, with a 20 ns clock, the slow and fast libraries as corners and a 5% on-chip derate.

| Figure | Value |
|---|---|
| Detailed-route violations | 0 |
| Setup slack, slow and fast | 8.06 ns and 9.19 ns |
| Hold slack, slow and fast | 0.161 ns and 0.105 ns |

## Area

The macro is 161.93 by 168.47 um, 27,280 um2 or 106.6 um2 a bit, with its pins on Metal2 and Metal3 at its bottom, left and right edges (doc/layout.md). The word pair, 16 bits with their word drivers, assists, footer and clamp, is 40.13 by 9.16 um (367.6 um2, 23.0 um2 a bit) inside its tile boundary, and the array of 16 word pairs takes 22% of the macro. One cell is 2.86 by 4.58 um. The kit's own two-port macros are larger and denser a bit: RM_IHPSG13_2P_256x8_c2_bm_bist is 38,147.5 um2 (18.6 um2 a bit) and RM_IHPSG13_2P_64x32_c2 is 52,620.9 um2 (25.7 um2 a bit).

| Pin | Metal | Edge |
|---|---|---|
| CLK, RE, RA0 to RA4, WE, WA0 to WA4, WD0 to WD7 | Metal2 | bottom |
| SLEEP | Metal3 | left |
| DOUT0 to DOUT7 | Metal3 | right |
| VDD, VSS | Metal2 straps, 1.0 um | right |

`make layout` writes the GDS to build/gds/ashen_duet.gds and the LEF abstract, written by Magic from the GDS (tools/write_lef.sh), to build/lef/ashen_duet.lef.

## Against the published 1.0 V design

The cell and its word organisation follow the two-port 6T bitcell with shared read- and write-assist transistors (Singh, Mohanty and co-authors, Sections 3 and 4). We kept the topology and changed the sizing, the supply and the word width.

| | Published design | ashen-duet |
|---|---|---|
| Supply | 1.0 V (Section 5) | 1.08 to 1.32 V, and the pattern passes at 1.0 V, ss, -40 C, 25 MHz |
| Word width | 32 bits (Figure 3) | 8 bits, two words to a row |
| Cell area | 0.748 um2, 0.55 by 1.36 um (Section 6.1) | 13.1 um2, 2.86 by 4.58 um, under ordinary logic rules |
| Write pass gate | not legible in the copy used here | 1.0/0.5 um |
| Cross-coupled pair | not legible in the copy used here | PU1 0.2/0.13, PD1 0.8/0.5, PU2 0.15/0.13, PD2 0.15/0.13 um |
| Read device | not legible in the copy used here | 0.3/0.13 um |
| Read foot, a word | shared read-assist transistor | 3.0/0.13 um NMOS with a 4.0 um PMOS that parks the foot at VDD |
| Read access of the cell, wordline to sense output | about 10% above the 7T cell's 2.48 ns mean (Section 6.3) | 0.58 ns at tt and 1.09 ns at ss (T_WORDLINE plus T_BITLINE above) |

The pass gate is long because sg13_lv has a strong reverse short-channel effect. At ss and -40 C its threshold drops from 0.56 V at L = 0.13 um to 0.37 V at 0.5 um (0.61 and 0.43 V with 0.5 V of source bias), so a long pass gate lifts the storage node higher during a write of 1 and keeps the write margin without a boosted wordline. It also costs the standby leakage row. The read foot parks at VDD instead of floating, so idle words on a read bitline clamp it no lower than about VDD less a threshold.

## Simulating the netlist

The macro's netlist (macro/ashen_duet.spice and the blocks in cells/, or each block as drawn and extracted) needs the kit's models and `method=gear`, and no other simulator option. The no_options bench (benches/no_options.sp, generated) has no `.options` line of its own: it reads word 0 of row 0 while word 1 of the same row is written 0xFF, then the other way round, then reads both back, with every input moving 1 ns after the clock edge. It then holds SLEEP high for 48 ns with CLK low, so VDDP, every VSSC and the clamps go through standby, and reads and writes at the first edge allowed after wake-up. With the standby section it read all six words with no wrong bit at every corner in the CI run of 92265a8; the earlier four-read deck read every word at every corner in the CI run of 43ab37a.

During the design review a pattern deck with no options stopped once at tt with "timestep too small", 1.42 ns after the edge of that cycle, and read through with `rshunt=1e12`. No node that needs a DC path was found, in three attempts made on the netlist before the read foot pull-up was widened to 4.0 um. A static check of the extracted word pair found no node with only capacitors or only gates on it, and the PSP103 models add a 1e-15 S conductance from drain to source but no gmin on the junctions. The no_options deck read through at all five corners, and a 34-cycle deck over all 16 rows with inputs 1 ns after the edge read all 33 words back at tt and ss. The whole pattern without `rshunt` (with `vntol=1e-4 abstol=1e-10` and the 100 ps step kept) read all 91 words back at tt and at sf. The stop is therefore taken as a Newton failure at one time point, of the kind that a 200 ps maximum step also gave on the whole pattern (doc/failures.md), and not as a node without a DC path. The project's own decks keep `.options rshunt=1e12 vntol=1e-4 abstol=1e-10` as numerical aids; with them every pattern run read through before the standby mode. With the standby mode, the input flip-flops run on the gated VDDP, and a deck whose inputs move together with the falling clock edge stopped now and then with "timestep too small" on node clk, 70 ps into the edge, where D and the clock of the flip-flops crossed mid-rail at the same time point. The project's decks move the inputs 1 ns after the falling edge, and with that every whole-macro run of the CI run of 92265a8 read through. With every block drawn and extracted, the read deck stopped twice more, once before the first edge, and the project's macro decks now add `cshunt=1e-16` (0.1 fF from every node to ground), with which every corner read through, and they solve with KLU (`klu`) for speed; the no_options deck, with no option at all, read through at every corner on the extracted blocks as well (CI run of 049df52). A user's deck should do the same; where a run still stops, `reltol=1e-4` took every case tried past its stop, at about 1.7 times the CPU time, and `reltol=5e-4` the falling-edge cases tried, at about 1.1 times (doc/failures.md).

## Plots

The plots are made by tools/plots.py (`make plots`) from the output folder of the CI run of be93722. The strobe plot shows the ss and sf samples; the fs and fast-cold samples are given above only as figures. The power deck gave no value in that run, which no plot uses.

![Butterfly curves at 1.08 V](plots/butterfly.png)

![Write-1 margin over 100 samples](plots/write_margin.png)

![Strobe margin over 100 samples](plots/strobe_margin.png)

![Read access against corner](plots/read_access.png)

![Word pair layout](wordpair.png)

![The whole macro](macro.png)

## Not yet characterised

The macro has no Liberty view. The setup and hold times of its inputs are not measured, and Operation gives the 0.5 ns of hold that every user must allow at the pins. A pattern run at 20 ns takes 65 to 69 minutes on the extracted blocks in the CI run of 2c739bb (48 to 51 in that of c73a297 and 71 to 75 in that of c968cd2, with the same deck on slower or faster days), against a 20-minute budget (README). The standby leakage of the leakage deck rose seventy times when every block was drawn and fell back when one device of the control block changed, so it follows the operating point that the deck finds, for a reason not yet found (doc/failures.md). A second read port is planned.
