# Layout

The macro is drawn block by block, each block by a short gdstk script of its own in layout/ with explicit shapes and wires and no PCell, and layout/macro.py places the blocks and draws the wires between them. `make layout` writes every block and the macro to build/gds/ and the macro's LEF abstract to build/lef/ (tools/write_lef.sh, which runs Magic on the GDS). The GDS and LEF are built, never committed. `make layout_plots` renders doc/macro.png and doc/wordpair.png from the GDS with layout/plot.py. The shared drawing primitives (the kit's layer numbers, a rectangle, contact and via helper, one contacted active strip) are in layout/sheet.py.

![The whole macro](macro.png)

## Floorplan

The array of 2 word columns by 8 word-pair tiles sits in the upper right. The two row decoders stand to its left, write decoder outside and read decoder inside, with their 16 row slices on the array's word rows. Below the array come the 16 sense slices and the 16 write-driver slices, one of each under every bit column, then channel A, then the eight dout slices. The standby block sits at the left under the decoders' predecode. Channel B runs across the macro above ctrl, which lies along the bottom edge with its 20 flip-flops and the timing block.

| Block | Script | Size (um) | Placed |
|---|---|---|---|
| wordpair | layout/wordpair.py | 40.135 x 9.16 | 16 tiles, stacked 8 high without mirroring, the two word columns 0.7 um apart |
| rowdec | layout/rowdec.py | 16.78 x 87.05 | twice, its row slices on the word rows and its 13.77 um of predecode below them |
| rbl_sense | layout/rbl_sense.py | 2.86 x 3.82 | under each bit column, abutting the array and its neighbours |
| wbl_driver | layout/wbl_driver.py | 2.86 x 3.87 | under each sense slice, abutting it |
| dout | layout/dout.py | 10.0 x 9.9 | eight abutting slices above channel B |
| ctrl (dff, timing) | layout/ctrl.py, layout/dff.py, layout/timing.py | 91.5 x 31.7 | along the bottom edge |
| sleep | layout/sleep.py | 19.54 x 18.68 | mirrored top to bottom, bottom left above channel B |

The macro is 161.93 um by 168.47 um, 27,280 um2 or 106.6 um2 a bit (layout/macro.py on the blocks as committed). Its outline takes the upper half of the top tile row's VSS rail, so every shape lies inside it, and the LEF has the same size. The word pair alone is 367.6 um2 inside its boundary, 23.0 um2 a bit, so the array is about 22% of the macro. The kit's own two-port macros are larger and denser: RM_IHPSG13_2P_256x8_c2_bm_bist is 38,147.5 um2 (18.6 um2 a bit) and RM_IHPSG13_2P_64x32_c2 is 52,620.9 um2 (25.7 um2 a bit). At 256 bits our periphery is most of the area, and this first floorplan leaves room beside ctrl and under the array's right half.

### Wiring between blocks

Everything that abuts connects by abutment: the tiles' bitlines, column lines and rails, the slices' rails and their Metal3 control lines (PREB, SETP, WCOL, SEL, STROBE). The rest is drawn by layout/macro.py as straight wires on fixed tracks:

| Where | Layer | Nets |
|---|---|---|
| Row lines | Metal4, horizontal | Each decoder output stub takes a Via3 at the height of its row line, and the line runs over the inner decoder (which has no Metal4) into the tile's own Metal4 line. |
| Channel B, 44 tracks at 0.6 um | Metal3, horizontal | Every net between ctrl, sleep, the decoders and the column periphery, the supplies and the eight DOUT lines to the right edge |
| Channel A, 24 tracks at 0.6 um | Metal3, horizontal | WDQ0 to WDQ7 to the write drivers, and the 16 sense outputs to the dout slices |
| Drops from below | Metal2 | ctrl's outputs up to their channel B track, the slices' WD and SO down to channel A |
| Drops from above and rises | Metal4 | decoder, sleep and dout pins down to channel B, and channel B up to the column lines under the tiles, the slice rows' taps, channel A and the dout row's SEL and STROBE |

Metal2 carries every drop from below and Metal4 every drop from above, so no two nets meet on one layer in a channel. The dout row is offset 16.03 um from the array so that each of its Metal4 wires keeps at least 0.5 um from the column lines and taps that pass over it. layout/macro.py checks its own wires before it writes the GDS: two nets closer than 0.21 um on one layer, or a wire over a block's own metal, stop the build with a list. The sense slices keep a Metal2 channel free for the write bitline, and the write-driver slices one for the sense output, which the macro draws through them.

### Supplies and pins

VSS and VDD run on two 1.0 um Metal2 straps along the right edge, and every rail of the tiles, slices, dout row and ctrl's flip-flop rows reaches them on Metal1. The standby block's header output VDDP feeds a 1.0 um Metal2 strap beside the decoders, which takes every VDDP rail of the write decoder; the rails continue across to the read decoder, and ctrl's VDD comes from the VDDP track of channel B down its right side. The decoders' VSS rails are bridged to the array's.

| Pin | Layer | Edge |
|---|---|---|
| CLK, RE, RA0 to RA4, WE, WA0 to WA4, WD0 to WD7 | Metal2 | bottom, ctrl's own input pins |
| SLEEP | Metal3 | left |
| DOUT0 to DOUT7 | Metal3 | right, the ends of their channel B tracks |
| VDD, VSS | Metal2 | right, the two straps |

## Blocks

### Row decoder

Each of the 16 row slices is 4.58 um tall, one word row, and holds that row's NOR2 driver (two 2.4 um PMOS in series, two 1.2 um NMOS). Odd slices are even ones mirrored, as in the tile, so the supply rails fall on the tile's rails: VSS at multiples of 9.16 um and the decoder's supply (VDDP in the macro) at 4.58 um past them. The eight predecode lines run up the slices on Metal2, low and high lines alternating, since with lo0b beside lo1b the rising one slowed the falling one through 14 fF of coupling. The address complements and the eight predecode NANDs sit in three rows below slice 0. Each output is a Metal3 stub at the right edge that covers the heights of both the read and the write row line of its word, so one cell serves both ports. The script reads cells/rowdec.spice and stops if a width group no longer matches the widths it draws.

### Sense, write driver and dout slices

A sense slice is the bit column's width, with RBL entering on Metal2 at the top, the VSS rail shared with the array's bottom rail, PREB on Metal3 across the slice and SO leaving at the bottom. The write-driver slice below shares its VDD rail and n-well tie, takes SETP and its word column's WDCOL on Metal3 across the slice, and drives WBL up through the free channel of the sense slice. A dout slice is 10 um wide and takes SEL (RAQ0) and STROBE on Metal3 across the slice; its output driver is three fingers a side.

### Control

ctrl holds two rows of ten flip-flops along its bottom edge, the upper row mirrored onto the lower one's VDD rail, and the timing block above them. The flip-flop (layout/dff.py) is drawn once as two diffusion chains. The timing block (layout/timing.py) is two mirrored rows of hand-placed device chains in signal-flow order: the strobe buffer, clock buffer, replica delay chain and column enable on the row facing the flip-flops, then the column-select drivers, with precharge, read done, the phase-A chain, the write data enables and the replica wordline and foot on the other row. The delay-chain stages are drawn compact, NMOS just under the well and PMOS just inside it, with Metal1 from each output straight to the next gate, because their nodes are very sensitive: 0.3 fF less on d1 saves 20 ps at ss. The replica bitline rblr is real wire, runs of Metal2 between supply shields as an array bitline has, 26.6 fF in the extraction against 26.3 fF for the bitline of eight extracted word pairs. The replica sense is the rbl_sense slice itself, imported from its script.

### Standby block

The eight 10/0.3 um header PMOS are one strip of eight fingers on the one gate line hdr, under a 2.7 um Metal2 VDDP bus. The outputs (SLEEPB and the clamped lines) leave on Metal2 at the top edge, which faces channel B once the block is mirrored in the macro.

## Checks

Each drawn block has a configuration of kind analog in signoff/ with the five corners, its layout, DRC in the kit's deck, LVS, capacitance-only extraction and one row on the block alone. signoff/macro.toml does the same for the whole macro, with the LEF check and the read access on the whole extraction. In the CI run of c968cd2 every block configuration ended SIGNOFF PASS with no violation in the kit's deck, with the figures below; the rows are on the extracted block. The kit's deck, as signoff runs it, does not report the Metal1 space beside wide lines (rule M1.e), so `make check` runs tools/m1_wide_space.py on every block and the macro, and in that run it found no fault (README, Layout).

| Block | LVS | Wiring | Row, limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|---|
| rowdec | 112 devices, 23 ports | 178 fF | EN to ROW0 at 50%, 0.5 ns | 0.233 | 0.373 | 0.169 | 0.306 | 0.201 |
| rbl_sense | 6 devices, 5 ports | 3.1 fF | read foot to SO with 20 fF on RBL, 0.6 ns | 0.218 | 0.393 | 0.149 | 0.309 | 0.181 |
| wbl_driver | 8 devices, 6 ports | 3.9 fF | WCOL to WBL at 10% for a 0, 1.5 ns | 0.150 | 0.223 | 0.127 | 0.203 | 0.133 |
| dout | 32 devices, 7 ports | 27.3 fF | STROBE to DOUT at 50% with 20 fF, 1.0 ns | 0.385 | 0.640 | 0.270 | 0.478 | 0.343 |
| ctrl | 570 devices, 53 ports | 450 fF | CLK to RCOL0 at 50%, 1.8 ns | 1.141 | 1.599 | 0.928 | 1.302 | 1.091 |
| sleep | 33 devices, 13 ports | 62 fF | SLEEP falling to VDDP and the clamps back, 20 ns | 5.35 | 7.59 | 5.69 | 6.14 | 5.89 |
| wordpair | 138 devices, 28 ports | 138 fF | RCOL to the slowest RBL at VDD/2 for 0x00, 1.0 ns | 0.381 | 0.615 | 0.287 | 0.535 | 0.318 |

Figures are in ns. The ctrl row's limit is later than the 1.0 ns of the first read budget, because the column enable now waits for the old row's deselect (design review E2); the read access of the whole macro holds the rest.

The whole macro (signoff/macro.toml) ended SIGNOFF PASS in the same run: no violation in the kit's deck in 66 s, LVS matched on 3,515 devices and 32 ports against macro/ashen_duet.spice in 46 s, 3,894 fF of wiring extracted, the LEF's size, pins and cover checks passed in 7 s, and the planted missing row via (tests/faults/macro_row_via_missing.patch) was caught by LVS. The read access on the whole extraction was 2.886 ns at tt, 4.720 ns at ss, 2.156 ns at ff, 3.568 ns at sf and 2.695 ns at fs, with every bit read right, against 5.0 ns; its five runs took 6.9 minutes together, beside the other configurations. In the run of 9364ae5 they took 5.3 minutes with KLU at the default reltol; in the run of 049df52, at `reltol=1e-4` without KLU, they took 29.2 minutes and read 1 to 3% earlier (4.579 ns at ss).

## Word pair

The word pair is the tile that the array is built from: two words of one word column, 16 cells and the drivers and assists of both words. `layout/wordpair.py` draws it with gdstk from the kit's layers, with no PCell, and `make layout` writes it to build/gds/wordpair.gds. The GDS is built, never committed.

![Word-pair tile](wordpair.png)

Word 0 is the lower row and word 1 the upper one, and the sub-wordline drivers are on the left.

The tile is 40.13 um wide and 9.16 um tall. Word 1 is word 0 mirrored about the VDD rail in the middle, so the two words share one n-well, and VSS rails with substrate ties run along the top and bottom edges. Tiles stack upwards with no mirroring, and neighbouring tiles share the VSS rails. The cell ground VSSC is the tile's own: PD1 of every cell and the sources of both WAs sit on it, and no shape of it reaches the tile's edges, so it never touches the abutting tile.

Each word row holds its drivers in a strip 17.1 um wide, then eight cells at a pitch of 2.86 um. A cell is 2.86 um by 4.58 um (13.1 um2). All 16 cells are one cell drawn in one orientation, and the rows are mirrored. The cross-coupled pair keeps all four of its gates vertical, PU1 beside PU2 and PD1 beside PD2, with the two cross straps side by side in Metal1. PD2, PU2 and PU1 are narrower than a contacted strip, so their active steps out to 0.3 um only 0.07 um clear of the gate, and the drawn width stays at the channel.

The drivers are drawn like standard cells, NMOS under PMOS, in the order read NAND2, read inverter, read foot (RS and RP), write NAND2, write inverter, WA-gate NAND2, WA, footer (SF) and clamp (SC). Devices wider than the row are split into parallel fingers: RS and RP into four each (0.75 and 1.0 um), RIP and XWIP into two each, and the others where a two-finger layout routes more simply. RP needs 4.0 um and the P strip takes only 1.0 um a finger, so the read foot has four fingers and its two outputs are joined in Metal1 on the upper track, between the source straps. LVS merges the fingers before it compares sizes.

WA's two sources are not strapped to the VSS rail as the other sources are: each rises on Metal2 to the VSSC line. The footer is two 0.5 um fingers in the N strip with its sources on the VSS rail, its drain between them on VSSC and its gates on SLEEPB. The clamp, 0.15 um, shares the footer's outer source and steps its active out to 0.3 um at the drain as PD2 does; its gate contact sits on the Metal1 wire from the footer's drain to its own, which ties gate and drain to VSSC. Each word row thus has three VSSC straps in Metal2 (WA's two sources and the footer's drain), each running across the middle of the tile into the other word's.

### Routing and ports

| Layer | Direction | Nets |
|---|---|---|
| Metal1 | both | Cell and gate wiring, VSS and VDD rails |
| Metal2 | vertical | RBL, WBL and their shields in each bit column, RCOL, WCOL, SETP, VWL, SLEEPB and three VSSC straps in the driver strip |
| Metal3 | horizontal | RF, WWL and VSSW of each word, from its driver across the eight cells; VSSC along the middle of the tile (y = 4.58 um), from WA's first source to the last bit column, with a Via2 onto each VSSC strap and shield |
| Metal4 | horizontal | RROW and WROW of each word, across the whole tile for the next word column |

Each bit column carries, from left to right, RBL, a VDD shield, WBL and a VSSC shield, so a supply track lies between every read bitline and its neighbouring write bitline (review finding R4). The VSSC shield carries PD1's source, has no via to the VSS rails and stops 0.15 um short of each tile edge, 0.3 um from the next tile's. RBL0 has one more VSS shield on its left, so every read bitline has the same neighbours; with its vias to both rails it is now the only Metal2 that joins the top and bottom VSS rails.

Every port of the subcircuit is labelled in the top cell with a pin shape and a text.

| Port | Metal | Where |
|---|---|---|
| RBL0 to RBL7, WBL0 to WBL7 | Metal2 | Bit column tracks |
| RROW0, RROW1, WROW0, WROW1 | Metal4 | Row lines of word 0 and word 1 |
| RCOL, WCOL, SETP, VWL, SLEEPB | Metal2 | Driver strip |
| VSSC | Metal3 | Middle line, at its left end over WA's first source |
| VDD | Metal1 | Middle rail |
| VSS | Metal1 | Bottom rail, joined to the top one through the VSS shield left of RBL0 |

### Results

These figures come from the run of `signoff run signoff/wordpair.toml -j 3` at 22:30 UTC on 24 December 2026, which ended SIGNOFF PASS, on the working tree over ded3c23 with the footer, the clamp and the VSSC routing. The row is simulated on the extracted netlist (capacitance only) and, for comparison, on the schematic with `signoff sim signoff/wordpair.toml tile_read --schematic`, run the same day.

| Check | Result |
|---|---|
| DRC, kit deck with its extra rules | No violation |
| LVS | 138 devices and 28 ports match, after parallel fingers are merged |
| Area | 383.7 um2 from the extraction (24.0 um2 a bit), 367.6 um2 inside the tile boundary |
| Wiring capacitance | 138 fF for the tile, 34 fF of it on VSSC |
| Planted open on RBL5 (tests/faults/rbl5_open.patch) | Caught by LVS |

The bench benches/tile_read.sp reads a 0x00 word through the tile alone, with 20 fF on each read bitline for the rest of the column, the other word holding 0xFF and SLEEPB high, so that the footers hold VSSC down. The figure is the time from RCOL at 50% to the slowest read bitline at VDD/2.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 0.381 ns | 0.344 ns |
| ss | 0.615 ns | 0.540 ns |
| ff | 0.287 ns | 0.262 ns |
| sf | 0.535 ns | 0.469 ns |
| fs | 0.318 ns | 0.291 ns |

On the extracted netlist, a read bitline carries about 3.2 fF of wiring in one tile (RBL0 3.3 fF), 1.85 fF of it to its VSSC shield. The only capacitance between a read bitline and a write bitline is 0.045 fF from RBL(k+1) to WBL(k), up from 0.028 fF with the full-height VSS shield, because the VSSC shield stops short of the tile's edges.
