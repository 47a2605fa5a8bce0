# euptrim design review: findings and the runs that show them handled

One line for each finding R1-R5 of the plan's design review. Figures come from the schematics (no
block is drawn yet). "Sign-off run" is one whole `signoff run signoff/euptrim.toml` of commit
531ad4f in CI on a clean clone (verdict SIGNOFF OPEN, the README's table); "recorded" runs are
make targets outside CI, each in the file named.

| finding | run or test that shows it handled | figure | status |
|---|---|---|---|
| R1 the open-loop op-amp remembers the last trial | row offset_cal_transient (dacmain, nominal devices, tt, slow, fast), sign-off run; dacmain on the largest-offset draw of trimdc's 20 and on three draws with an untrimmed offset of 2-5 mV, at tt, slow and fast, `make dacmain-draws CORNER=...`, recorded in docs/dacmain-draws-{tt,slow,fast}.md | offset after calibration at most 0.164 mV (slow) in the nominal transient; on the draws (untrimmed 3.99-5.94 mV) at most 0.232 mV, DONE at edge 9, code error at most 0.43 LSB; each transient ended on trimdc's trim word or the neighbouring half step | handled |
| R2 a fixed trim current cannot hold the step window over temperature | trim bench at its nine points (tt, slow, fast at -40, 27, 105 C), sign-off run | span_neg at least 14.02 mV, span_pos at least 14.39 mV (both slow 105 C), step at most 0.485 mV (tt 105 C); step within 0.470-0.485 mV at all nine points | handled (window 0.381-0.6 mV) |
| R3 the half-step bit points the wrong way | logic bench (loop model over +-12 mV in s/8 steps: DONE at edge 9, residual in [0, s/2), trim frozen), sign-off run; trim's half_mv; trimdc | logic bench 0 failures; half_mv 0.225-0.232 mV against steps of 0.470-0.485 mV (0.47-0.48 of a step); trimdc offset after calibration at most 0.229 mV over 60 draws | handled |
| R4 the P-to-N hand-over and its phase margin | loop bench at codes 16, 128, 240 and VSW - 0.15 V, VSW, VSW + 0.15 V, sign-off run; gm(VCM) of the input stage by the block bench benches/blocks/opamp_cm.sp at tt, slow, fast (recorded below) | worst PM 65.1 deg (fast), least UGF 5.16 MHz (fast); N pair's share of the tail at VMID 0.074% (tt), 0.003% (slow), 0.75% (fast) | handled: total gm is not flat within +-15% (peak 1.35-1.38 times the P pair's at VSW - 0.15 V), so the second pole is placed for the peak gm, and the hand-over codes keep PM above 65 deg |
| R5 the positive span measured on 31 steps | trim bench applies the balanced code (c 31, h 1) and both extremes (c 0 h 0, c 63 h 1); step between neighbours at h 0, sign-off run | span_pos 14.39-14.81 mV, span_neg 14.02-14.63 mV over the nine points | handled |

## gm(VCM) of the input stage (R4), recorded

Block bench benches/blocks/opamp_cm.sp (configuration benches/blocks/opamp.toml, not in CI):
eu_opamp with eu_bias as a follower, VSW 1.8 V, the input swept over six common modes; gm_in is the
input stage's total gm in uS, pm the follower's phase margin in the block bench (10 pF, 10 kOhm).
Run with `signoff sim benches/blocks/opamp.toml opamp_cm --corner C` at commit 531ad4f's blocks.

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
  the buffer's input. Not acted on.
