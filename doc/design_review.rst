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
     - ``pattern`` (0xFC, 0xFE, 0x00 and 0x02 in word column 0, their complements, and 0xFE and 0x02 read beside a cleared column), ``read`` (read-1 beside fifteen 0x00 words, lowest bitline printed as ``rbl1_low_mv``), ``droop`` (read-1 beside a lone 0x00 word among 0xFF words for 10 ns on the keeper alone, which needed RP of 4.0 um so that the parked foot holds against seven read-0 bitlines, doc/failures.md)
   * - R2
     - A strongly skewed INV1 fails hold when hot and the write of 0 when cold.
     - serious
     - INV1 stays near balanced (VM1 of 0.42 to 0.47 V at ss and -40 C, at least 0.3 V at 105 C). The write-1 margin comes from the long pass gate.
     - ``hold`` (100 samples at every corner, 1.08 V), ``write`` (0x00 over 0xFF at every corner), VM1 table in ``tools/tables/``
   * - R3
     - The write-1 margin missed its 4-sigma goal, and a DC sweep does not measure the write the macro does.
     - serious
     - Long pass gate. The margin is found by a search over the supply of the word's own write wordline driver through a whole write cycle, on one word with its VSSW, WA and WBL drivers, starting from one 0 among seven 1s. The real timing block (``cells/timing.spice``, split out of ctrl) times phase A and the wordline pulse at each corner and sample.
     - ``wm`` (100 samples at ss, and at sf as the project's own rows, ``write_margin_mv`` and ``phase_a_ns``)
   * - R4
     - A falling WBL couples into a read-1 bitline of the same column at ff.
     - serious
     - Supply track between every RBL and its neighbours in the drawn word pair (``layout/wordpair.py``), and a coupling term in the sense-trip budget.
     - ``pattern`` (word 6 read as 0x02 while bit 1 of word 4 is written 0), ``droop`` (word 6 read as 0x02 on the keeper alone for 10 ns while word 4 of the same column is written 0x00 over 0xFF, so WBL1 falls inside the window). Both run on the drawn and extracted word pair, whose only RBL-to-WBL capacitance is 0.045 fF a tile across the shield track, which is VSSC since the standby mode (0.028 fF when it was a full-height VSS track).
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
     - The word's own WWL driver runs from the trial level on its supply port VWL, which the macro ties to VDD. The WBLs come from ``wbl_driver`` and phase A from the real timing block at each corner and sample.
     - ``wm`` (100 samples at ss, locked rows, and at sf, own rows, with ``phase_a_ns``)
   * - D4
     - The write bench never wrote a word in which one pass gate alone lifts VSSW in phase A.
     - moderate
     - A write of 0xFF over 0xFE is added, with both nodes of every bit checked.
     - ``write`` (``settle_cycleN_ns`` for each write, every corner)
   * - D5
     - Every wire load went to VSS, so the droop row could not see a falling WBL.
     - moderate
     - The macro now simulates the drawn and extracted word pair, which carries every coupling capacitor of the tile (0.045 fF from one RBL to the next bit's WBL across the shield track, 0.028 fF before the standby mode made it VSSC).
     - ``droop`` and ``pattern`` on the extracted word pair
   * - D6
     - A pattern run took 47 to 60 minutes and the ff run stopped with "timestep too small".
     - serious
     - rshunt, vntol and abstol from the tool notes, interpolated timing checks, an own 22-device input flip-flop in place of the kit's 32, and a flip-flop's input stages as the DOUT load. The short macro decks take a 200 ps maximum step. The pattern keeps 100 ps, because at 200 ps on the extracted word pair some whole runs stopped with "timestep too small" (doc/failures.md).
     - ``pattern`` at all five corners and the 1.0 V, 40 ns run, each read through to the end with no wrong bit, and the run times in the README. The 20-minute budget is still missed, so ``pattern_runtime`` stays open in ``signoff/pending``.

The review of the complete macro added seven findings (E1 to E7). Every bench and planted fault named below ran in the CI run of 43ab37a, which ended SIGNOFF PASS for both configurations, except E2, which was fixed with the drawn decoders and ran in the CI run of 049df52.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A sequencer whose comparator is tied low passed both March rows: a missed fault was only printed, and reads_checked counted the reads presented at the port.
     - serious
     - A planted fault that the sequencer misses and that is not the listed miss adds to ``failures``; the listed miss stays listed. ``reads_checked`` counts a read only when the sequencer's own ``check_pending`` marks it compared, against the data that the testbench's copy of the memory holds, with the comparator output agreeing with the testbench's own comparison.
     - ``march`` (``failures`` 0, ``reads_checked`` 160, seven of eight faults caught on the committed sequencer), planted fault ``march_comparator_tied_low`` (``failures`` 7, ``faults_caught`` 0, fails ``march_failures``)
   * - E2
     - The old row line is still high when the new column select of the same word column rises, at ss and sf.
     - moderate
     - The deselect path of the decoder is three times faster (XHP 1.5 um, XLP 1.2 um, XRN 1.2 um) and the column enable waits longer (the replica chain XD1 to XD4 at L = 0.42 um against 0.22 um). The row-change bench moves both ports from row 0 to row 4 of one word column, so that only the high predecode deselects the old row, and takes the time from the old row line falling through 20% of VDD to the new column select rising through it. On the schematic at ss the margin went from -242 ps to 177 ps at L = 0.36 um; on the drawn and extracted blocks at L = 0.42 um it is 213 ps at ss and 224 ps at sf (``signoff sim``, doc/failures.md).
     - ``row_change`` at all five corners (``row_change_margin``, 202 ps at ss, 216 ps at sf, 279 to 333 ps elsewhere) and over 100 samples at ss and sf (goals ``row_change_margin_4sigma_ss`` and ``_sf``, 63.0 and 103.5 ps), with the old word's WWL peak (1.0 to 1.2 mV) and RF low (VDD less 1 to 2 mV) printed beside the margin, on the extracted blocks in the CI run of 2c739bb
   * - E3
     - The droop bench saw under 2 ns of floating bitline, because the precharge came back on.
     - moderate
     - The bench is now a word column of eight extracted word pairs with their sense and DOUT blocks and eight write drivers. PREB is held high from the bench, RWL of word 6 is held for 10 ns while it reads 0x02, word 0 holds 0x00 and the other words 0xFF, and word 4 is written 0x00 so that WBL1 falls 5.6 ns into the window. The bench found a lone 0x00 word draining the read-1 bitline through its foot (doc/failures.md), which the 4.0 um RP fixed.
     - ``droop`` at ff and fs (``rbl_droop``, with ``droop_at_wbl_mv``, ``wbl_step_mv``, ``so_peak_mv`` and ``read_one_lost`` printed)
   * - E4
     - The strobe limit's reason quoted a sigma of 45 to 47 ps, and no row held the margin at fs or fast and cold.
     - minor
     - The reason of ``strobe_margin`` says that 180 ps guards the nominal design and what it is in today's sigma. Own rows hold mean minus 4 sigma at fs and at ff, -40 C, 1.32 V over 100 samples each.
     - ``strobe`` (goals ``strobe_margin_4sigma_fs`` and ``strobe_margin_4sigma_fastcold``)
   * - E5
     - A fresh clone could not run ``make sim``: the word pair's GDS and gdstk came only from other targets.
     - moderate
     - ``make setup`` installs the Python packages and ``make sim`` draws the word pair and generates the decks first. The README opens with the two commands and their times.
     - ``make setup sim`` on a fresh clone of be93722 with an empty HOME (87 minutes, README), and ``.ci/run``, which calls ``make setup``, on a fresh clone of 43ab37a
   * - E6
     - The sign-off run needed about 460 CPU-minutes, too many for a 2-core machine.
     - serious
     - ctrl is split into its input flip-flops and the timing block (``cells/timing.spice``). ``wm`` and ``strobe`` simulate the timing block with the 20 flip-flops' clock load as scaled flip-flops, one word pair or one read column, and one DOUT block beside one scaled for the other seven bits. Their figures at one corner agree with the old decks (README).
     - ``wm`` and ``strobe`` in the CI run of 43ab37a (4.7 and 4.4 s a sample, 440 CPU-minutes for the whole run, README); the 300 CPU-minute aim is still missed, so ``ci_cpu_minutes`` stays open in ``signoff/pending``
   * - E7
     - An independent pattern deck with no options stopped with "timestep too small" at tt; with ``rshunt=1e12`` it read through.
     - moderate
     - No node could be named after three recorded attempts (datasheet, simulation note): the extracted word pair has no node with only capacitors or only gates on it, a deck with no options runs the failing cycle at every corner, and the whole pattern without the shunt read through at tt and sf. The netlist needs only ``method=gear``; the project's decks keep ``rshunt``, ``vntol`` and ``abstol`` as numerical aids.
     - ``no_options`` (the E7 cycle, no ``.options`` line, every corner, rows ``no_options_reads`` and ``no_options_reads_checked``)

The standby mode (SLEEP, the switched supply VDDP and the tile's cell ground VSSC) was reviewed once it was built, by a reviewer who had no part in it and who was given only the requirements and the design. The review ran whole-macro wake-up decks from a settled standby at ss, sf, tt and ff, a read beside a write in one tile at ss, the sleep bench at sf and the retention bench at ff. It added three findings (F1 to F3); F4 came from CI runs after it. Entry right after a write, the wake-up of the gated flip-flops in any state, the header droop (42 mV at ss, 117 ps of read access) and the VSSC bump of a write on the other word of its tile (46.8 mV at ss) showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Wake-up from a settled standby with DOUT at 0x00 and CLK low. About 1.5 ns after SLEEP falls STROBE reaches the rail against its clamp and all eight DOUT bits go to 1, at ss, sf, tt and ff. The replica bitline came up discharged with VDDP, and the phase-A chain turned its precharge on only 2 to 3 ns later.
     - serious
     - The replica sense and read devices moved to the always-on VDD (port VDDA of ``timing`` and ``ctrl``), so the replica bitline stays precharged through standby. The header also turns on over a few ns now. The same decks then kept STROBE within 33 mV of VSS and DOUT within 12 uV at all five corners (doc/failures.md).
     - ``sleep`` (``dout_changes``, row ``sleep_dout_held``, every corner)
   * - F2
     - The sleep bench started standby with VDDP up, and after 1 us at sf VDDP had fallen only 66 mV, so it never woke a periphery that had lost its state and could not see F1.
     - minor
     - An NMOS pulls VDDP to VSS while the header is off, so every standby ends with VDDP at VSS (8 uV at tt after 1 us), so ``wake_ns`` now times a real rise of VDDP, and rows hold ``dout_changes`` and ``wake_ns``. VSSC still rises only slowly at -40 C, so the settled retention level is covered by the retention bench's operating point and not by the 1 us transient.
     - ``sleep`` (``vddp_standby_mv``, ``wake_ns``, ``vssc_mv``), ``retention``
   * - F3
     - No deck without simulator options covered the standby nodes. A whole-macro operating point with SLEEP high converged at sf only by source stepping, and not at ss within 8 minutes, with only ``method=gear``.
     - minor
     - The no_options deck now holds SLEEP high for 48 ns with the clock stopped after its reads, then reads and writes at the first edge allowed after wake-up and reads the written word back, still with no ``.options`` line. The operating point with SLEEP high is left to the leakage deck, which carries the project's options.
     - ``no_options`` (every corner, rows ``no_options_reads`` and ``no_options_reads_checked``)
   * - F4
     - Found by the CI runs of 4775406 and 7940182, not by the review: whole-macro decks stopped with "timestep too small" on node clk at clock edges (340.07 ns at tt in the whole pattern of 4775406; at tt and fs in the pattern, at tt in the sleep and power decks of 7940182). The header gate and the clamps' gate were held only by weak devices in normal operation and moved by 40 to 50 mV at each clock edge at ff, and the VDDP decoupling added a node with a 27 fs time constant.
     - serious
     - A signal awake, the inverse of hold, closes a 1.0 um pull-down on the header gate and a 0.3 um keeper on hold once VDDP is up, each in series with SLEEP's side so that entering standby never fights them (7940182). A copy of the ff deck that stopped at 211.055 ns in three runs of different lengths ran past 240 ns in four with the fix, at the same run time. The CI run of 7940182 still stopped in four decks, and the 1.9 pF of kit MIM decoupling on VDDP, whose model puts 55 mOhm in series with each plate, was removed (aea9b12): of eight power decks at tt with the clock source resistance moved in 0.37 ohm steps, three stopped with it and none by 140 ns without it (doc/failures.md). The stops were fewer but not ended. At the stop the inputs of that cycle and the clock pin were both at mid-rail, so D and the clock of the input flip-flops on VDDP crossed together; the benches now move their inputs 1 ns after the falling edge (0959988). On the power deck of 7940182 cut at 200 ns, with the decoupling left in as the harsher case, none of eight runs then stopped, against three of eight with the inputs at the edge. Every whole-macro run of the CI run of 92265a8 read through at every corner.
     - ``pattern`` (every corner and the 1.0 V point, rows ``pattern_typical``, ``pattern``, ``pattern_1v0_25mhz``), ``power`` and ``sleep`` (every corner) in the CI run of 92265a8

Faults found in the drawn macro after the CI run of 9364ae5 are numbered from G1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model instantiated bare read 1.943 ns at tt, 31% before the extracted 2.83 ns.
     - moderate
     - Defaults set to the tt stages measured on the drawn blocks.
     - ``model`` (row ``model_defaults_access``, tt)
   * - G2
     - A write of 0x00 at ss, 1.08 V, 105 C settled 5.28 ns after WWL rose.
     - minor
     - Phase A shortened, XA2P 0.3/1.0 to 0.3/0.7 um.
     - ``write`` (row ``write_settle_ss_hot``), ``wm`` (ss, sf)
   * - G3
     - The documents gave bit 0's strobe margins as the macro's, no input hold, no power data and a stale model-table source.
     - minor
     - Claims narrowed, 0.5 ns hold stated, data and run named.
     - README, datasheet
   * - G4
     - The dout slice's inner VSS and top VDD rails, both 0.4 um wide, ran 0.18 um apart over 10 um, against 0.22 um (M1.e), in dout and the macro; the kit's deck as signoff runs it reported nothing.
     - minor
     - The inner rail's Metal1 0.04 um lower, its taps unmoved.
     - ``make m1_wide_space`` (tools/m1_wide_space.py) in ``make check``; ``dout`` and ``macro`` DRC and LVS
   * - G5
     - The CI run of 4fea3c2 was ended at CI's 120 minutes. The same decks had taken 129.7 minutes and 976 CPU-minutes on the 8-core machine, and 90.7 minutes and 682 CPU-minutes on a faster day.
     - serious
     - The row-change deck at the default reltol, the 40 ns pattern run with KLU at a 200 ps step, and the longest own runs first. KLU and larger steps for the 20 ns pattern stopped whole runs and were left out (doc/failures.md).
     - The CI run of 2c739bb, 103.1 minutes and 791 CPU-minutes (README, Run time). The aims of the whole run stay open in ``signoff/pending`` (``ci_cpu_minutes``, ``pattern_runtime``).
