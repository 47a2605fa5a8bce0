# ugf_rail, attempt 2: smaller Miller capacitors

Record of an attempt on the project row ugf_rail (the buffer's unity-gain frequency at codes 2, 4
and 8, at least 3 MHz; doc/design-notes.md, note 21).

Change, on a scratch clone of commit 9d91969 (not committed): in ip/eu_opamp.sp

    -xcm1 out pr cap_cmim w=33u l=33u
    -xcm2 out tr cap_cmim w=33u l=33u
    +xcm1 out pr cap_cmim w=25u l=25u
    +xcm2 out tr cap_cmim w=25u l=25u

that is 0.57 times Cc, 1.74 times gm/Cc.

Run: `signoff sim signoff/euptrim.toml loop --corner fast --schematic --samples 0` (every block
from its schematic). Lines that signoff printed, the unchanged clone first:

    unchanged   row pm, met on the schematic: 62.9779 deg (at least 55) at fast
    unchanged   row ugf, met on the schematic: 4025180 Hz (at least 3000000) at fast
    unchanged   row pm_50pf, met on the schematic: 48.5912 deg (at least 45) at fast cl=50p
    unchanged   row ugf_rail, missed on the schematic: 1706880 Hz (at least 3000000) at fast
    attempt 2   row pm, missed on the schematic: 45.4645 deg (at least 55) at fast
    attempt 2   row ugf, met on the schematic: 6032990 Hz (at least 3000000) at fast
    attempt 2   row pm_50pf, missed on the schematic: 17.3112 deg (at least 45) at fast cl=50p
    attempt 2   row ugf_rail, missed on the schematic: 2071180 Hz (at least 3000000) at fast

Result: 2.07 MHz at fast, code 2, still missed, while pm and pm_50pf fail. The UGF from code 16
up rose 1.50 times, the one at code 2 1.21 times: near the rail the loop gain is the output
stage's.
