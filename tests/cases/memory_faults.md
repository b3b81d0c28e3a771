# Memory faults planted under the March C- sequencer

The March testbench (benches/march_tb.sv) runs the sequencer on the good model and, side by side from the same start, on one copy of the model for each fault below. Each fault is planted by benches/faulty_memory.sv, which keeps its own copy of the faulty bit, follows the writes on the macro's ports and returns the faulty value when the word is read. The model in model/ is not changed. A fault is caught when fail is 1 at done. Every fault that is expected to be caught and is missed adds to the testbench's failure count, so a sequencer whose comparator never fires fails the bench even though the good memory reads back correctly.

Words and bits count from 0. In a coupling fault the aggressor is the bit whose write transition disturbs the victim bit.

| Name | Kind | Victim (word, bit) | Aggressor (word, bit) | Expected |
|---|---|---|---|---|
| sa0_word5_bit2 | stuck at 0 | 5, 2 | | caught |
| sa1_word31_bit7 | stuck at 1 | 31, 7 | | caught |
| tf_up_word0_bit0 | transition, cannot rise | 0, 0 | | caught |
| tf_down_word17_bit6 | transition, cannot fall | 17, 6 | | caught |
| cf_id_rise_set_word9_to_word10 | idempotent coupling, a rising aggressor sets the victim to 1 | 10, 3 | 9, 3 | caught |
| cf_id_fall_clear_word22_to_word21 | idempotent coupling, a falling aggressor clears the victim to 0 | 21, 5 | 22, 5 | caught |
| cf_in_rise_word14_to_word13 | inversion coupling, a rising aggressor inverts the victim | 13, 7 | 14, 0 | caught |
| cf_id_rise_set_within_word12 | idempotent coupling inside one word, a rising aggressor sets the victim to 1 | 12, 6 | 12, 1 | missed (listed miss) |

The coupling from word 9 to word 10 is the case that a pipelined two-port schedule would lose. If the write of word 9 shared a cycle with the read of word 10 in the ascending (r0, w1) element, the read would see word 10 before the disturbing write took effect. The sequencer gives every read and every write its own cycle, so the read of word 10 comes a cycle after the write of word 9 and sees the forced 1.

## Listed miss

cf_id_rise_set_within_word12 is missed by design of the test, not by a fault in the sequencer. March C- writes only 0x00 and 0xFF, so the aggressor bit rises only when the whole word is written to 0xFF, and that write sets the victim to 1 as well. The disturbed value equals the written value, so no read can tell them apart. Catching coupling inside a word needs more data backgrounds than the solid pair. The testbench prints the run as a listed miss, and it does not add to the failure count. If the sequencer catches it after all, the testbench counts that as a failure too, because the table no longer describes the sequencer and must be updated along with it.

## Reads compared

The count of reads checked is taken inside the sequencer. At each clock edge the testbench looks at the sequencer's check_pending, which marks the edge where its comparator result is taken into fail, and counts the read only when that read was presented in the cycle before, the sequencer compares it with the data that the testbench's own copy of the memory holds, and the comparator output agrees with the testbench's own comparison. A read that the sequencer presents but never compares is a failure. The first run has 160 such reads (five read elements over 32 words).
