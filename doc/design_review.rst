Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who worked concrete cases through it by hand. A second review of the plan followed and added three cases (S1 to S3). Every finding is listed below with the bench or test that now covers it. A cell reading "open" means the covering run exists but has not yet shown the fault fixed, and the item is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A floating read foot joins the bitlines of an idle word. Reading 0xFE beside a 0xFC word in the same column gives 0xFC at tt.
     - serious
     - Each word has a foot driver. RS is the read select and RP parks RF at VDD while the word is idle, so idle read devices carry no current from a high bitline.
     - ``pattern`` (0xFC, 0xFE, 0x00 and 0x02 in word column 0, their complements, and 0xFE and 0x02 read beside a cleared column), ``read`` (read-1 beside fifteen 0x00 words, lowest bitline printed as ``rbl1_low_mv``)
   * - R2
     - A strongly skewed INV1 fails hold when hot and the write of 0 when cold.
     - serious
     - INV1 stays near balanced (VM1 of 0.42 to 0.47 V at ss and -40 C, at least 0.3 V at 105 C). The write-1 margin comes from the long pass gate.
     - ``hold`` (100 samples at every corner, 1.08 V), ``write`` (0x00 over 0xFF at every corner), VM1 table in ``tools/tables/``
   * - R3
     - The write-1 margin missed its 4-sigma goal, and a DC sweep does not measure the write the macro does.
     - serious
     - Long pass gate. The margin is found by a search over the supply of the word's own write wordline driver through a whole write cycle, on one word with its VSSW, WA and WBL drivers, starting from one 0 among seven 1s. The real ctrl times phase A and the wordline pulse at each corner and sample.
     - ``wm`` (100 samples at ss, and at sf as the project's own rows, ``write_margin_mv`` and ``phase_a_ns``)
   * - R4
     - A falling WBL couples into a read-1 bitline of the same column at ff.
     - serious
     - Supply track between every RBL and its neighbours in the drawn word pair (``layout/wordpair.py``), and a coupling term in the sense-trip budget.
     - ``pattern`` (word 6 read as 0x02 while bit 1 of word 4 is written 0), ``droop`` (0x55 read while the same column is written 0x00 over 0xFF). Both run on the drawn and extracted word pair, whose only RBL-to-WBL capacitance is 0.028 fF across the VSS shield.
   * - R5
     - The DOUT latch passed the precharged bitlines and DOUT glitched on every read.
     - minor
     - DOUT is captured on a sense-done strobe from a replica read path, which also ends RWL.
     - ``read`` (second read of 0x00, ``dout_glitch_mv``), ``pattern`` (back-to-back reads of word 6)
   * - R6
     - The power budget summed its items wrongly and was low.
     - minor
     - Budget revised to about 3 pJ a cycle.
     - ``power`` (random addresses and data, then all-zero data, ``power_random_uw`` and ``power_zero_uw``)
   * - R7
     - A late park at the falling edge reopens WA with the WBLs high and repeats phase A.
     - minor
     - SETP is low for the whole low phase, WBLs park after WWL falls, and wordlines fall before precharge.
     - ``write`` (0x00 over 0xFF read back in the next cycle at every corner, peak VSSW after the falling edge as ``vssw_fall_mv``)
   * - R8
     - CI time rested on an unmeasured pattern run.
     - serious
     - A 10-cycle slice is timed at tt and ss before the pattern is fixed, and pattern runs are queued first.
     - Slice times and per-run times in the README results. The pattern run is still over the 20-minute budget, so this finding is open in ``signoff/pending`` (``pattern_runtime``) with the settings tried (D6).
   * - S1
     - Reading 0x00 from a column cleared to 0x00 at fs, 1.32 V, 105 C. Fifteen idle read devices clamp the bitline from RF at VDD against one pulling down, and the settled level may sit above the sense trip.
     - serious
     - The sense inverter pulls down through three stacked minimum NMOS against a 2 um PMOS, which puts its trip above the clamp at every corner.
     - ``read`` (word 0 read as 0x00 with the whole column at 0x00, no wrong bit at any of the five corners), ``pattern`` (word column 1 cleared, then words 1 and 31 read)
   * - S2
     - Write-1 margin with one 0 among seven 1s. Only that bit's pass gate lifts VSSW in phase A, so the margin is lower than with eight 0s.
     - serious
     - The ``wm`` bench starts from one 0 among seven 1s and includes the VSSW wire estimate. The long pass gate (1.0/0.5 um) and a 0.15 um PD2 give 198.0 mV at mean minus 4 sigma at ss and 197.4 mV at sf (``wm`` with the real ctrl, schematic, 100 samples at each corner), so no PMOS pull-up on VSSW was added. Such a device raised the margin at ss by only 25 mV and at ff made the bench measure the trip of the WA-gate NAND2 instead of the cell.
     - ``wm`` (100 samples at ss)
   * - S3
     - No mismatch run covers the race between the read bitline and the sense-done strobe. A 4-sigma weak read device is about 0.1 to 0.15 ns slower at ss.
     - serious
     - STROBE comes from a replica read path with a deliberately weaker read device, and its strobe stage is a copy of the DOUT master's three-NMOS pull-down. On the schematic, 100 samples each of ``signoff sim`` give a margin of 208 ps mean and 47 ps sigma at sf, and 385 ps mean and 83 ps sigma at ss, so mean minus 4 sigma is 21 ps and 51 ps.
     - ``strobe`` (bit 0 of a cleared word column read as 0x00 with the real control block and replica, ``margin_ps`` from the master node falling to STROBE rising, 100 samples at ss and sf, goals ``strobe_margin_4sigma_ss`` and ``strobe_margin_4sigma_sf``), and the row ``strobe_margin`` without mismatch, which the planted fault ``strobe_without_master_copy`` fails

The review of the first cut read its netlists and waveforms and added six findings (D1 to D6).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - STROBE followed the DOUT master node by 52 ps for a 0x00 read at sf, so a 0 could be captured as 1 at about 1.5 sigma of mismatch.
     - serious
     - The strobe stage falls through a copy of the master's three-NMOS pull-down, and the replica bitline carries the extracted load of eight tiles.
     - ``strobe`` (100 samples at ss and sf, goals ``strobe_margin_4sigma_ss`` and ``strobe_margin_4sigma_sf``, row ``strobe_margin`` without mismatch), planted fault ``strobe_without_master_copy``
   * - D2
     - The read-0 bitline settled near the sense trip at ff and fs, and after RWL fell it sat at about 0.6 V with every sense inverter near its trip.
     - serious
     - The array bitlines are precharged again from the strobe on, after RWL falls, and the precharge turns off again before the next RWL rises.
     - ``strobe`` (rows ``read_precharge_off`` and ``read_precharge_on`` at every corner, ``rbl_floor_mv``), ``read``, ``power``
   * - D3
     - The write-margin bench forced WWL with an ideal source, fed the WBLs from ideal sources and fixed phase A at 1.5 ns.
     - moderate
     - The word's own WWL driver runs from the trial level on its supply port VWL, which the macro ties to VDD. The WBLs come from ``wbl_driver`` and phase A from the real ctrl at each corner and sample.
     - ``wm`` (100 samples at ss, locked rows, and at sf, own rows, with ``phase_a_ns``)
   * - D4
     - The write bench never wrote a word in which one pass gate alone lifts VSSW in phase A.
     - moderate
     - A write of 0xFF over 0xFE is added, with both nodes of every bit checked.
     - ``write`` (``settle_cycleN_ns`` for each write, every corner)
   * - D5
     - Every wire load went to VSS, so the droop row could not see a falling WBL.
     - moderate
     - The macro now simulates the drawn and extracted word pair, which carries every coupling capacitor of the tile (0.028 fF from one RBL to the next bit's WBL across the shield track).
     - ``droop`` and ``pattern`` on the extracted word pair
   * - D6
     - A pattern run took 47 to 60 minutes and the ff run stopped with "timestep too small".
     - serious
     - rshunt, vntol and abstol from the tool notes, interpolated timing checks, an own 22-device input flip-flop in place of the kit's 32, and a flip-flop's input stages as the DOUT load. The short macro decks take a 200 ps maximum step. The pattern keeps 100 ps, because at 200 ps on the extracted word pair some whole runs stopped with "timestep too small" (doc/failures.md).
     - ``pattern`` at all five corners and the 1.0 V, 40 ns run, each read through to the end with no wrong bit, and the run times in the README. The 20-minute budget is still missed, so ``pattern_runtime`` stays open in ``signoff/pending``.
