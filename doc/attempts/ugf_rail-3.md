# ugf_rail, attempt 3: smaller Miller capacitors with the output devices doubled

Record of an attempt on the project row ugf_rail (the buffer's unity-gain frequency at codes 2, 4
and 8, at least 3 MHz; doc/design-notes.md, note 21).

Change, on a scratch clone of commit 9d91969 (not committed): attempt 2's capacitors, and xmpo
and xmno twice as wide in ip/eu_opamp.sp, which doubles the rest current and moves the output
pole out:

    -xmpo out gp vdd vdd sg13_hv_pmos w=20u l=0.5u ...
    -xmno out gn vss vss sg13_hv_nmos w=10u l=1u   ...
    +xmpo out gp vdd vdd sg13_hv_pmos w=40u l=0.5u ...
    +xmno out gn vss vss sg13_hv_nmos w=20u l=1u   ...
    -xcm1 out pr cap_cmim w=33u l=33u
    -xcm2 out tr cap_cmim w=33u l=33u
    +xcm1 out pr cap_cmim w=25u l=25u
    +xcm2 out tr cap_cmim w=25u l=25u

The loop bench's copies of xmno and xmpo keep the drawn widths, so its irest_ua (109.4 uA) reads
half of this stage's rest current.

Run: `signoff sim signoff/euptrim.toml loop --corner fast --schematic --samples 0` (every block
from its schematic). Lines that signoff printed:

    row pm, missed on the schematic: 49.7159 deg (at least 55) at fast
    row ugf, met on the schematic: 5893470 Hz (at least 3000000) at fast
    row pm_50pf, missed on the schematic: 28.0186 deg (at least 45) at fast cl=50p
    row ugf_rail, missed on the schematic: 1727980 Hz (at least 3000000) at fast

Result: 1.73 MHz at fast, code 2; missed, with pm and pm_50pf failing. With the unchanged clone's
1.71 MHz (attempt 2's record) the rest current does not move the figure, as design note 21's
analysis gives: the output stage's gain near the rail is bounded by the drain voltage over U_T,
whatever its sizes and current.
