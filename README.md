# euptrim

euptrim is the general-purpose output DAC of a mixed-signal SoC: an 8-bit R-2R voltage DAC in IHP
SG13G2 (sg13_hv devices, VDD 3.0-3.6 V, -40 to 105 C) with a rail-to-rail unity-gain buffer that
trims its own input offset at every power-up. During calibration the buffer runs open loop with both
inputs on a mid-scale divider of the reference; a StrongARM comparator reads its output against the
same voltage, and a seven-step successive-approximation controller sets a 6-bit M-2M trim current
and a half step into the op-amp's folding nodes. The trim step follows the input pair's gm through
a replica, so it holds over process and temperature. Output 0-2.4 V (VREF 2.4 V, 1 LSB 9.375 mV)
into 10 pF and 10 kOhm; offset after calibration 1.5 mV or less.

This is the first version: every analog block is a hand-written transistor schematic, the
controller is synthesisable SystemVerilog run inside ngspice through d_cosim, and every row of the
specification has its bench. Nothing is drawn yet; what is not met or not built stands in
[signoff/pending](signoff/pending).

## Block diagram

```
  DVDD 1.2 V                                   VDD 3.0-3.6 V (sg13_hv)
  D[7:0] ------> 8 x eu_lsup ------> eu_ladder (rppd R-2R) --VLAD--[S1]--+
                                         ^ VREF                          |  INP
  CLK, RST_N --> euptrim_ctrl -T[6:0]--> 7 x eu_lsup --> eu_m2m, eu_halfstep (trim currents)
                 (SAR, SV)    -CAL---->  eu_lsup -----> eu_calsw S1..S4 <--valid--+
                              -CMPCLK->  eu_lsup --+       |  VMID [S2] -> INP    |
  CMP <-------- eu_lsdown <-- eu_comp (StrongARM) <+-------+  VMID [S4] / OUT [S3] -> INN
  DONE, TRIM[6:0]              ^ OUT, VMID                                         |
                                                     +--------- eu_opamp ----------+--> OUT
  VREF --> eu_middiv --> VMID (VREF/2), VTRIM (VMID - VREF/120), VSW (2/3 VREF)    10 pF || 10 kOhm
  IBIAS 10 uA --> eu_bias --> op-amp biases, replica tail
  eu_trimref: replica of the P input pair at VMID against VTRIM --> reference of eu_m2m, eu_halfstep
  eu_core (the block to be drawn) = eu_opamp + eu_m2m + eu_halfstep + eu_trimref
```

Calibration (CAL = 1 from RST_N until DONE): S2 ties INP to VMID; while the comparator has not
decided, S4 ties INN to VMID and the op-amp integrates its residual offset open loop; once it has
decided (valid), S3 closes the follower so that the next trial starts from VMID. Seven rising CLK
edges after a two-flop release decide b5..b0 and the half step; DONE rises at the 9th edge and the
trim word is frozen until the next reset. Run (DONE = 1): S1 and S3 make a unity-gain follower of
the ladder.

## Results

<!-- results:begin -->
No whole sign-off run has been recorded here yet.
<!-- results:end -->

## Running it

Tools of this machine kind, used where they are installed: ngspice 45 (with d_cosim), Icarus
Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and **`signoff`**, the
project's sign-off command, which the project needs and does not contain. Only a last line
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine of this kind:

    make main        # the main job: the whole DAC calibrating itself at typical (dacmain, tt);
                     # prints done_cycles, trim_word, offset_cal_mv, code_err_lsb and idd_ua
    bash .ci/run     # installs what it uses, builds, runs the tests and the whole sign-off
                     # (`make check`); fails on SIGNOFF FAIL or ERROR

Other targets: `make test` (the measurement code's pytest tests), `make logic-bench`,
`make reset-test`, `make signoff`, `make dacmain-draws [CORNER=tt]` (the whole DAC on trimdc's
largest-offset mismatch draws, recorded in docs/), `make lsup-sf` (the level shifter at its
hardest crossing with the kit's sf corner), `make benches` (regenerates generated bench inputs).
While designing, one bench at one corner: `signoff sim signoff/euptrim.toml BENCH --corner tt`.

## Where things are

| path | what |
|---|---|
| ip/ | one block a file: eu_opamp, eu_m2m, eu_halfstep, eu_trimref, eu_core, eu_bias, eu_ladder, eu_middiv, eu_calsw, eu_comp, eu_lsup, eu_lsdown, and the top euptrim (instances only) |
| rtl/ | euptrim_ctrl.sv (the controller), its d_cosim wrapper and its ngspice subcircuit |
| benches/ | the specification's benches (dacmain, trimdc, inl, trim, settle, psrr, loop, lsup) and their shared parts in benches/common/; benches/blocks/ holds block benches used while designing (not in CI) |
| euptrim_meas/ | the project's measurement code (INL/DNL, trim figures, waveform reading), run by signoff after the benches |
| tests/ | pytest tests of the measurement code, the logic bench and reset test (tests/logic/), planted faults (tests/faults/) |
| signoff/ | euptrim.limits.toml (an unchanged copy of the locked limits), euptrim.toml (the configuration), pending (open items) |
| scripts/ | recorded runs outside CI and the README's results table |
| docs/ | design-review.md (the review's findings and the runs that show them handled), design-notes.md (design failures, cause and fix), recorded runs |
