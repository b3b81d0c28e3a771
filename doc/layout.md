# Word-pair layout

The word pair is the tile that the array is built from: two words of one word column, 16 cells and the drivers and assists of both words. `layout/wordpair.py` draws it with gdstk from the kit's layers, with no PCell, and `make layout` writes it to build/gds/wordpair.gds. The GDS is built, never committed.

![Word-pair tile](wordpair.png)

`$PYTHON_EXE layout/plot.py` renders the picture above from the GDS. Word 0 is the lower row and word 1 the upper one, and the sub-wordline drivers are on the left.

## Floorplan

The tile is 37.94 um wide and 9.16 um tall. Word 1 is word 0 mirrored about the VDD rail in the middle, so the two words share one n-well, and VSS rails with substrate ties run along the top and bottom edges. Tiles stack upwards with no mirroring, and neighbouring tiles share the VSS rails.

Each word row holds its drivers in a strip 14.9 um wide, then eight cells at a pitch of 2.86 um. A cell is 2.86 um by 4.58 um (13.1 um2). All 16 cells are one cell drawn in one orientation, and the rows are mirrored. The cross-coupled pair keeps all four of its gates vertical, PU1 beside PU2 and PD1 beside PD2, with the two cross straps side by side in Metal1. PD2, PU2 and PU1 are narrower than a contacted strip, so their active steps out to 0.3 um only 0.07 um clear of the gate, and the drawn width stays at the channel.

The drivers are drawn like standard cells, NMOS under PMOS, in the order read NAND2, read inverter, read foot (RS and RP), write NAND2, write inverter, WA-gate NAND2 and WA. Devices wider than the row are split into parallel fingers: RS and RP into four each (0.75 and 1.0 um), RIP and XWIP into two each, and the others where a two-finger layout routes more simply. RP needs 4.0 um and the P strip takes only 1.0 um a finger, so the read foot has four fingers and its two outputs are joined in Metal1 on the upper track, between the source straps. LVS merges the fingers before it compares sizes.

## Routing and ports

| Layer | Direction | Nets |
|---|---|---|
| Metal1 | both | Cell and gate wiring, VSS and VDD rails |
| Metal2 | vertical | RBL, WBL and their shields in each bit column, RCOL, WCOL, SETP and VWL in the driver strip |
| Metal3 | horizontal | RF, WWL and VSSW of each word, from its driver across the eight cells |
| Metal4 | horizontal | RROW and WROW of each word, across the whole tile for the next word column |

Each bit column carries, from left to right, RBL, a VDD shield, WBL and a VSS shield, so a supply track lies between every read bitline and its neighbouring write bitline (review finding R4). RBL0 has one more VSS shield on its left, so every read bitline has the same neighbours.

Every port of the subcircuit is labelled in the top cell with a pin shape and a text.

| Port | Metal | Where |
|---|---|---|
| RBL0 to RBL7, WBL0 to WBL7 | Metal2 | Bit column tracks |
| RROW0, RROW1, WROW0, WROW1 | Metal4 | Row lines of word 0 and word 1 |
| RCOL, WCOL, SETP, VWL | Metal2 | Driver strip |
| VDD | Metal1 | Middle rail |
| VSS | Metal1 | Bottom rail, joined to the top one through the VSS shields |

## Results

These figures come from `signoff run signoff/wordpair.toml` with the four-finger read foot. The row is simulated on the extracted netlist (capacitance only) and, for comparison, on the schematic with `signoff sim signoff/wordpair.toml tile_read --schematic`.

| Check | Result |
|---|---|
| DRC, kit deck with its extra rules | No violation |
| LVS | 134 devices and 26 ports match, after parallel fingers are merged |
| Area | 362.8 um2 from the extraction (22.7 um2 a bit), 347.6 um2 inside the tile boundary |
| Wiring capacitance | 130 fF for the tile |
| Planted open on RBL5 (tests/faults/rbl5_open.patch) | Caught by LVS |

The bench benches/tile_read.sp reads a 0x00 word through the tile alone, with 20 fF on each read bitline for the rest of the column and the other word holding 0xFF. The figure is the time from RCOL at 50% to the slowest read bitline at VDD/2.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 0.381 ns | 0.344 ns |
| ss | 0.615 ns | 0.540 ns |
| ff | 0.287 ns | 0.262 ns |
| sf | 0.535 ns | 0.469 ns |
| fs | 0.318 ns | 0.291 ns |

On the extracted netlist, a read bitline carries about 3.3 fF of wiring in one tile. The only capacitance between a read bitline and a write bitline is 0.028 fF from RBL(k+1) to WBL(k), across the VSS shield.
