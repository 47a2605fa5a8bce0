# ugf_rail, attempt 1: the output stage's rest current doubled

Record of an attempt on the project row ugf_rail (the buffer's unity-gain frequency at codes 2, 4
and 8, at least 3 MHz; doc/design-notes.md, note 21). It is the design as drawn.

Change, against the design of 07edf3a (ip/eu_opamp.sp, attempt 6 of design note 14): the output
stage's rest current doubled together with its class-AB stacks (xmsn 40u, xmsp 32u, xmabnr 4u,
xmabpr 8u), the folding mirror in 9u/6u fingers, the Miller capacitors 33 x 33 um. Drawn in
layout/eu_core.py and extracted.

Run: `bash .ci/run` on a clean clone of commit 449218d with an empty HOME (extracted eu_core, the
other blocks from their schematics); the loop bench at tt, slow and fast. Figures of the row
(build/signoff/euptrim/spec/values.csv of that run):

| corner | ugf_rail (Hz) |
|---|---|
| tt | 1986460 |
| slow | 2402700 |
| fast | 1690110 |

The design of 07edf3a gave 1.51 MHz at fast, code 2 (loop bench, extracted eu_core). The rows pm,
ugf, pm_50pf, ugf_slow_hot and idd are met in the same run.

Result: 1.69 MHz at fast, code 2; missed.
