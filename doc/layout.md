# Word-pair layout

The word pair is the tile that the array is built from: two words of one word column, 16 cells and the drivers and assists of both words. `layout/wordpair.py` draws it with gdstk from the kit's layers, with no PCell, and `make layout` writes it to build/gds/wordpair.gds. The GDS is built, never committed.

![Word-pair tile](wordpair.png)

`$PYTHON_EXE layout/plot.py` renders the picture above from the GDS. Word 0 is the lower row and word 1 the upper one, and the sub-wordline drivers are on the left.

## Floorplan

The tile is 40.13 um wide and 9.16 um tall. Word 1 is word 0 mirrored about the VDD rail in the middle, so the two words share one n-well, and VSS rails with substrate ties run along the top and bottom edges. Tiles stack upwards with no mirroring, and neighbouring tiles share the VSS rails. The cell ground VSSC is the tile's own: PD1 of every cell and the sources of both WAs sit on it, and no shape of it reaches the tile's edges, so it never touches the abutting tile.

Each word row holds its drivers in a strip 17.1 um wide, then eight cells at a pitch of 2.86 um. A cell is 2.86 um by 4.58 um (13.1 um2). All 16 cells are one cell drawn in one orientation, and the rows are mirrored. The cross-coupled pair keeps all four of its gates vertical, PU1 beside PU2 and PD1 beside PD2, with the two cross straps side by side in Metal1. PD2, PU2 and PU1 are narrower than a contacted strip, so their active steps out to 0.3 um only 0.07 um clear of the gate, and the drawn width stays at the channel.

The drivers are drawn like standard cells, NMOS under PMOS, in the order read NAND2, read inverter, read foot (RS and RP), write NAND2, write inverter, WA-gate NAND2, WA, footer (SF) and clamp (SC). Devices wider than the row are split into parallel fingers: RS and RP into four each (0.75 and 1.0 um), RIP and XWIP into two each, and the others where a two-finger layout routes more simply. RP needs 4.0 um and the P strip takes only 1.0 um a finger, so the read foot has four fingers and its two outputs are joined in Metal1 on the upper track, between the source straps. LVS merges the fingers before it compares sizes.

WA's two sources are not strapped to the VSS rail as the other sources are: each rises on Metal2 to the VSSC line. The footer is two 0.5 um fingers in the N strip with its sources on the VSS rail, its drain between them on VSSC and its gates on SLEEPB. The clamp, 0.15 um, shares the footer's outer source and steps its active out to 0.3 um at the drain as PD2 does; its gate contact sits on the Metal1 wire from the footer's drain to its own, which ties gate and drain to VSSC. Each word row thus has three VSSC straps in Metal2 (WA's two sources and the footer's drain), each running across the middle of the tile into the other word's.

## Routing and ports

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

## Results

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
