# Input stage gm against common mode

Block bench benches/blocks/opamp_cm.sp (configuration benches/blocks/opamp.toml, not in CI):
eu_opamp with eu_bias as a follower, VSW 1.8 V, the input swept over six common modes; gm_in is the
input stage's total gm in uS, pm the follower's phase margin in the block bench (10 pF, 10 kOhm).
Run with `signoff sim benches/blocks/opamp.toml opamp_cm --corner C` at commit 531ad4f's blocks, before the folding mirror and the Miller capacitors were resized (doc/design-notes.md, note 9).

| corner | 0.05 V | 1.2 V (VMID) | 1.65 V | 1.8 V (VSW) | 1.95 V | 2.25 V | peak / VMID | least pm |
|---|---|---|---|---|---|---|---|---|
| tt | 103.5 | 103.9 | 143.0 | 136.2 | 119.0 | 109.6 | 1.38 | 76.5 deg |
| slow | 116.0 | 115.9 | 156.1 | 147.8 | 124.8 | 116.9 | 1.35 | 78.3 deg |
| fast | 91.0 | 94.3 | 127.8 | 121.9 | 109.3 | 99.2 | 1.36 | 72.4 deg |

## Seen and not yet acted on
- The loop bench's least low-frequency loop gain (A_OL at 10 Hz, the worst of its six codes) is
  68.4 dB at fast, 76.1 dB at tt and 79.0 dB at slow, under the architecture's 80 dB budget for the
  op-amp; the block bench puts the low end at the 0.05 V input (52-63 dB). No locked row misses
  because of it (INL at most 0.26 LSB on 15 draws, code error at most 0.04 LSB), but the INL budget
  assumed the op-amp's gain; to be looked at with the output stage.
- The comparator's block bench (benches/blocks/comp_decide.sp) read a +0.2 mV input as low at tt:
  a systematic offset above 0.2 mV, which the open-loop gain of about 470 divides to under 1 uV at
  the buffer's input. Not acted on then; the drawn comparator's latch was later buffered and its
  pair resized (doc/design-notes.md, note 27), and its bench, now benches/comp.sp, reads 1 mV.
