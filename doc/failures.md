# Design failures

Each entry gives the symptom, its cause and the fix.

## INV1 switching threshold too high with a short pull-down

Symptom: no width ratio of PD1 to PU1 at L = 0.13 um brought VM1 at ss and -40 C below 0.506 V, against a target of 0.42 to 0.47 V (tools/tables/vm1.txt).

Cause: near VM1 at ss both devices are in weak inversion (gm/ID about 38/V), so doubling the width ratio moves VM1 by only about 10 mV.

Fix: PD1 takes its lower threshold from the reverse short-channel effect, at L = 0.3 um. The VM1 table was extended to PD1 lengths of 0.2 to 0.5 um.
