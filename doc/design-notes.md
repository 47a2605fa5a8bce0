# Design notes: failures met, their causes and fixes

Each note names the run that showed the failure (bench, corner, source) and the one that shows the
fix, with `signoff sim` unless stated. eu_core (the op-amp with both trim networks and the gm
replica) is drawn by layout/eu_core.py and extracted, and from commit 9fcb5a4 on every bench of the
whole DAC simulates its extraction, with the other blocks from their schematics. Notes 1 to 9 were
run on the schematics before the core was drawn, and notes 10, 12 and 13 on block benches, whose
blocks are schematics. Notes 11 and 14 say which of their runs used the schematic and which the
extraction, note 16 compares the model with the extracted core, and the runs of the later notes
are on the extracted core unless they say otherwise.

## 1. eu_core did not pass IBIAS's gate to the op-amp
- Seen: the first whole-macro netlist did not elaborate (`Too few parameters for subcircuit type
  "eu_core"`), loop bench at tt.
- Cause: eu_opamp takes the IBIAS diode's gate (`ibias`) as its NMOS mirror bias, and eu_core and the
  top euptrim were written against an earlier port list without it.
- Fix: `ibias` is a port of eu_core, wired from eu_bias in euptrim. Shown by trimdc at tt
  (offset_cal_mv 0.188, met) and every later run.

## 2. Trim step 15% below its design value, and falling with temperature
- Seen: trim bench at tt, first cut: step 0.449 mV at -40 C, 0.416 at 27 C, 0.403 at 105 C;
  span_neg 11.69 mV at 105 C against at least 12 (missed); at slow, span_neg 11.65 and span_pos
  11.98 mV at 105 C (missed). The design value is s = 3 dV / 128 = 0.469 mV.
- Cause: VSW. eu_opamp's current switch was sized for VSW = 1.8 V (0.75 VREF), so that the N pair
  carries under 1% of the tail at VMID at ff 105 C; eu_middiv had been built to the plan's 0.67
  VREF (1.6 V). There the N pair already carried part of the tail at VMID, more so hot: the trim
  current, made for gm_p alone, was divided by the larger total gm (the failure R4 of the design
  review foresaw).
- First attempt: the M-2M's gate-line mirror gain raised from 3 to 3.5 (step x 1.17). It met the
  rows at tt and slow with VSW 1.6 V, but treated the symptom, and left the temperature slope.
- Fix: eu_middiv's VSW tap moved to 90/120 VREF (1.8 V), the mirror gain back to 3. Shown by the
  trim bench at slow (`signoff sim signoff/euptrim.toml trim --corner slow`, schematic): span_neg
  14.02-14.62 mV, span_pos 14.39-14.79 mV, step at most 0.485 mV over -40, 27, 105 C, flat within
  3%; at all nine points in the sign-off run of 531ad4f (README).

## 3. The controller in d_cosim saw CLK edges twice while VDD rippled
- Seen: dacmain at tt with ripple = 0.05 V: done_cycles = 5, trim word 79 (the search cut short),
  offset_cal_mv 6.39 (missed), while the CLK pin in dacmain.txt had one rising edge per period.
- Cause: the bench's CLK edges fell on the ripple's edges (both on the microsecond grid). An edge of
  the ripple makes ngspice reject and retry time steps; the controller in d_cosim cannot step back,
  so a CLK edge inside a retried step reached it twice. The pins of the macro did not make these
  edges: the fault was the bench's, not the controller's or the circuit's.
- Fix: the bench's CLK edges sit 0.25 us after the ripple's edges (CLK is asynchronous to the
  supply noise, so any phase is a fair case). Shown by dacmain at tt with ripple (see the sign-off).

## 4. DC operating points of the whole macro fell back to transient operating points
- Seen: inl as a DC sweep of the code at tt: gmin stepping at most points, then at one point
  "source stepping failed ... Transient op started"; trim's first point at tt 27 C likewise.
- Cause: each code step flips level-shifter latches, which Newton from the last point reaches only
  through gmin stepping; and the comparator's SR latch is bistable with CMPCLK low, so an operating
  point from scratch may look for it at its metastable point.
- Fix: inl runs its 252 codes as a staircase transient (1 us a code, D pins as 2 ns PWL edges); the
  static benches give the SR latch a defined start (`.nodeset`, q low). Shown by trim at tt, slow
  and fast (one dynamic gmin stepping a run, no fallback) and inl at tt.

## 5. done_cycles counted 8 where DONE rose at the 9th edge
- Seen: dacmain at tt (no ripple), after note 3's fix: done_cycles = 8.
- Cause: the measurement counted CLK edges before DONE's crossing of DVDD/2; the controller acts
  at its input threshold and its output buffer is fast, so DONE crossed DVDD/2 a little before CLK
  did.
- Fix: euptrim_meas.waves.done_cycles counts edges up to half a period after DONE (the nearest edge;
  a DONE between edges can only count more); a test covers DONE just before CLK. Shown by the same
  run's post: done_cycles = 9.

## 6. dacmain at slow stopped during the VDD ramp
- Seen: dacmain at slow with ripple = 0.05 V: "Timestep too small; time = 6.84 us" (VDD about
  1 V, before the ripple starts; a rerun of the first 12 us stopped at the same point). With 5 ns
  ripple edges it had stopped at 75 us instead.
- Cause: numerical. At 1 V on the ramp most of the macro's nodes are held by nothing but
  sub-threshold currents, and the step collapsed ("cause unrecorded"); the same deck with a smaller
  time step passed the first 12 us, which a circuit fault would not.
- Fix: the configuration's ngspice options add rshunt = 1e12 (1 pS from every node to ground, the
  size of the gmin that ngspice already puts across every junction; 0.5 pA at 0.5 V against the
  M-2M's 24 nA unit). The first 12 us then ran in 11 s without a stop; the ripple edges are 20 ns
  (a 1 MHz square still). Shown by dacmain at slow with ripple in the sign-off run.

## 7. dacmain stopped during the VDD ramp again, at VDD 3.6 V, DVDD 1.08 V, slow
- Seen: the first whole sign-off run (CI on a clean clone): the row function_vdd_high_dvdd_low gave
  no value, "Timestep too small; time = 5.62 us, cause unrecorded", with rshunt in place.
- Cause: numerical, at the same place as note 6. With CLK low during reset, CMPCLK = CAL & ~CLK is
  high, so the StrongARM evaluates while VDD ramps; near VDD = 1 V its outputs sat at 0.60 and 0.39 V,
  regenerating slowly, and the step collapsed. The same deck's first 10 us passed with a 50 ns time
  step, a tighter charge tolerance or a tighter absolute tolerance, and stopped with a looser
  truncation tolerance: a numerical cliff, not a circuit fault. The same power-up with CLK low had
  completed at tt, slow and fast without ripple and at slow with ripple.
- Fix: the bench's CLK starts high (its rising edges unchanged), so the StrongARM stays in precharge
  while VDD ramps; the first 40 us of the same case then ran in 12.5 s. Shown by the row in the
  sign-off run.

## 8. inl's calibration search read no VMID
- Seen: inl at tt, first staircase version: `Error: RHS "v(out) gt v(xdut.vmid)" invalid`, and
  signoff voided the run.
- Cause: the deck's `.save` list, which keeps the long transient small, also limits what the
  operating points of the search keep, and it lacked VMID.
- Fix: `.save` holds v(xdut.vmid). Shown by inl at tt (inl_lsb 0.073, nominal devices) and by the
  15 draws of the sign-off run.

## 9. The untrimmed offset left the trim 3.3 sigma of cover, and the first resize cost the phase margin
- Seen: the second review's count over 120 draws (tt, slow, fast): the signed untrimmed offset had an
  RMS of 4.2 mV against a narrowest trim span of 14.0 mV. A raw-offset deck (the balanced trim, one
  operating point) on 20 draws at tt gave a sigma of 3.19 mV, and 3.45 mV on 60 draws.
- Cause: the summing circuit's current error, referred through the P pair's 0.1 mS. The same deck
  with the mismatch of only one group of devices switched on (the kit's mm_ok) put about 3-4 mV on
  the folding mirror xmn1/xmn2 (60/3), about 2 mV on the top sources xmp1/xmp2 (80/2) and 0.44 mV
  on the P pair; cascodes, class-AB and output devices each under 0.05 mV.
- First attempt: the mirror at four times the area with the same W/L (4 x 30u/6u a side) and the
  top sources likewise (4 x 40u/4u): sigma fell to 2.6 mV, but the loop bench's phase margin fell
  from 66.5 to 46.0 degrees at tt (43.7 at fast). The mirror's gate area at nb sets a pole that had
  come down towards the UGF; the top sources alone cost nothing (66.3 degrees).
- Fix: the mirror at W/L 6 (4 x 12u/8u a side), which halves its gm/I and doubles its area, the top
  sources at 4 x 50u/5u a side, and the Miller capacitors from 30 x 30 to 40 x 40 um (UGF 5.3 to
  3.2 MHz). Raw-offset deck: sigma 1.68 mV on 60 draws at tt (20 draws: 2.2 mV at tt, 2.2 at slow,
  2.2 at fast, with 36 x 36 um capacitors, whose value does not move the DC offset); loop bench with
  40 x 40 um: phase margin 65.5 (tt), 66.0 (slow), 63.7 degrees (fast), UGF at least 3.10 MHz,
  PSRR 36.4 dB at tt (41.1 before). All on the schematic with `signoff sim` from scratch configurations (not committed).
  Held by the row offset_raw_sigma (trimdc, 20 draws at tt, slow and fast, at most 3.1 mV) and the
  200-draw record (`make trimdc-draws`).

## 10. The ladder's switches passed 0.1% of 2R at slow and hot
- Seen: ladder_dc at the crossing slow and hot (ss, VDD 3.0 V, 105 C, wcs passives) in the first
  `make crossings` run: r_on_ppm_of_2r 1009 against the ladder's budget of 1000 (0.1% of 2R), the
  VREF-side pmos at 61.8 Ohm against the VSS-side nmos at 55.8 Ohm; 992 ppm at slow devices with
  low passives (ss, 3.0 V, -40 C, bcs). Endpoint INL of the ladder alone was 0.069 LSB there.
- Cause: the switches were sized for about 0.1% of 2R at tt (136u and 36u). Slow and hot devices
  raise R_on by about 40% over tt while wcs passives raise 2R by only 12%, so the ratio that the
  budget holds was left with no margin at the crossings.
- Fix: both sides of every leg 12% wider (pmos 152u in 8 fingers, nmos 40u in 2 fingers, the
  termination dummy too), which keeps the two sides equal at tt and the junction areas drawn for
  the new fingers. Shown by ladder_dc (`signoff sim benches/crossings/crossings.toml ladder_dc
  --corner ss_hot,ss_passives_low,ff_hot_low`, schematic): 901, 884 and 874 ppm, INL at most
  0.078 LSB; and at the locked corners (`signoff sim benches/blocks/mixed.toml ladder_dc --corner
  tt,slow,fast`): 725, 725 and 784 ppm, INL at most 0.067 LSB. The level shifters that drive the
  legs see 12% more gate capacitance (about 0.22 pF on outb).

## 11. The whole DAC with the extracted core oscillated at code 255
- Seen: dacmain at fast with the extracted eu_core (`signoff sim signoff/euptrim.toml dacmain
  --corner fast --samples 0 --at ripple=0`, commit e70079d): code_err_lsb 1.76 (row function
  missed) and a run of about 20 minutes against 3. From the step to code 255 OUT carried about
  60 mV p-p to the end of the run; at the bench's 0.1 us print step it looked like a 125 kHz limit
  cycle. The same at tt with VDD 3.6 V and DVDD 1.08 V; not on the schematic.
- Found: a static deck (the macro in RUN, code stepped 192 -> 255, the dacmain bench's
  `.option trtol=1`), run by hand at fast with every saved time point: the oscillation is at 80-85
  MHz (a 12 ns period), aliased by the print step. A 20 uA, 3 ns current kick into OUT at code 255
  from the operating point rang at 81 MHz and fell only to 0.79 of itself each cycle on the
  schematic, and grew into the limit cycle with the extracted core. The same schematic with
  `pre_layout=0` on the core's devices (the kit's switch that drops its estimate of the
  overlap and fringe capacitance, which the extracted netlist sets) oscillated too (92.9 mV p-p),
  and the extracted core with `pre_layout=1` on xmpo and xmno alone did not. The extraction's
  junction areas and wiring capacitance were ruled out the same way (62 mV p-p without either).
- Cause: the output stage's local loop, out -> xcm1 -> pr -> xmp4 -> gp -> xmpo -> out. The Miller
  current reaches gp through the cascode, and gp carries only xmpo's small gate (20u/0.5u), so the
  loop's gain is about Cc/C(gp) times gm(xmpo)/C(load): fastest where xmpo sources most (code 255
  into 10 kOhm at VDD 3.6 V), with the pole at pr (the top sources' 200 um of drain since note 9)
  inside it. The loop bench injects at INN and leaves this loop closed, so its 69 degrees at code
  255 did not show it; a few fF of gate overlap decided between a slow ring and a limit cycle.
- Fix: a series RC from gp to vdd in eu_opamp, 15 kOhm (rppd 0.5u/29u) and 0.3 pF (MIM 14 x 14
  um), drawn right of the Miller capacitors. By hand, on the kick at fast with ideal parts in the
  pre_layout=0 schematic: 0.2 pF or 0.5 pF alone on gp (half as much on gn) and 0.1 pF from gp
  to out each left a slower ring; 1 kOhm or 3 kOhm in series with the Miller capacitors left it
  oscillating; 0.3 pF with 15 kOhm
  damped it best at codes 255, 128 and 4, and a second RC on gn added nothing. New bench ring
  (the kick at codes 128 and 255) with the project row ring_decay (at most 0.1): 0.196 at fast on
  the schematic before the fix, 0.021 at tt, slow and fast with the extracted core after it
  (`signoff sim ... ring`). The loop bench's phase margin on the schematic fell by about 1.6
  degrees (62.1 at fast, 64.0 at tt, 64.6 at slow).
- Status: fixed; dacmain at fast with the extracted core gives code_err_lsb 0.035 in 2 minutes.

## 12. eu_bias drew more than its 30 uA budget at every corner
- Seen: bias_idd in `make crossings` (opamp_ol, schematic): 31.2 to 32.0 uA at all five crossings
  against the 30 uA budget of eu_bias.
- Cause: the four branches from VDD were 10 (vbp) + 5 (vbpc) + 5 (vbnc) + 10 uA (itref), exactly
  the budget, and the mirrors' channel-length modulation adds 4-7% whatever the corner.
- Fix: the vbpc and vbnc branches at 3 uA, their diodes at the same current density (xmb5 3u/5u,
  xmb7 2u/16.7u) so that the cascode gates sit where they did. `signoff sim
  benches/crossings/crossings.toml opamp_ol --corner C` on a scratch copy (schematic, each of the
  five crossings): bias_idd 27.0 to 27.7 uA; opamp UGF within 1% of before (4.36 against 4.38 MHz at
  ff_cold_high).

## 13. The N pair carried 1.009% of the tail at VMID, slow and hot
- Seen: opamp_n_share at the crossing ss_hot (ss, 3.0 V, 105 C, wcs) in `make crossings`: 1.009%
  against under 1%.
- Cause: VSW at 0.75 VREF (1.8 V) left 0.6 V between VMID and the switch's gate, just too little for
  the switch's subthreshold current at 105 C with slow devices.
- Fix: the VSW tap one unit of eu_middiv higher, 91/120 VREF (1.82 V). `signoff sim
  benches/crossings/crossings.toml opamp_cm` on a scratch copy with the block benches' VSW source at
  1.82 V (schematic): n_share 0.703% at ss_hot, 0.70% at ff_hot_low, and at ss_passives_low (3.0 V,
  -40 C, where the tail is nearest to leaving saturation at the hand-over's end) gm at 2.25 V 117 uS
  against 116 uS at VMID and A0 112 dB.

## 14. The buffer's UGF at slow and 105 C stays below 3 MHz
- Seen: ugf_slow_hot 2.36 MHz (loop, slow at 105 C, extracted eu_core, CI of 0b2d529) against the
  op-amp's 3 MHz budget; opamp_ugf 2.78 MHz at ff_passives_high (doc/crossings.md). The phase
  margin, settling, PSRR and the calibration's integration gain are met there.
- Cause: UGF = gm_p / (2 pi Cc). The P pair's gm falls by about 27% from fast to slow at 105 C
  (IBIAS is a fixed external current, so nothing in the macro makes gm constant), while the phase
  margin at fast is set by the output pole (xmpo's gm into 10 pF) and the mirror pole, so Cc cannot
  come down.
- Runs: a scratch clone of 95d85af with eu_core's four blocks simulated from their schematics and
  ip/eu_opamp.sp changed as below, `signoff sim signoff/euptrim.toml loop --corner slow --at
  temp=105` and `--corner fast`. The unchanged clone gave 2.37 MHz at slow and 105 C and 62.1
  degrees at fast.
- Attempt 1: Miller capacitors 36 x 36 um (from 40 x 40), schematic:
  UGF 2.84 MHz at slow and 105 C, phase margin 56.1 degrees at fast (62.1 before), one degree above
  the specification's 55 on the schematic, below the 60-degree design target.
- Attempt 2: 33 x 33 um. UGF 3.29 MHz at slow and 105 C, phase margin 50.5 degrees at fast (missed).
- Attempt 3: 33 x 33 um with the class-AB bias stacks at 16 uA (xmsn 32u, xmsp 25.6u) to raise the
  output pole: UGF 3.18 MHz at slow and 105 C, phase margin 51.7 degrees at fast (missed).
- Attempts 4 to 6 ran on the schematic with a scratch copy of the new loop bench (codes 4, 16, 128,
  176, 184, 192 and 240, not committed) at fast and at slow with 105 C, one change at a time to
  ip/eu_opamp.sp of 07edf3a. On that deck the drawn design gave 63.8 degrees at fast, worst in the
  hand-over (code 184), and 55.5 degrees with 34 x 34 um capacitors, where the UGF at slow and
  105 C is 3.11 MHz (code 16).
- Attempt 4: 34 x 34 um with the output's rest current doubled together with the class-AB stacks
  that set it (xmsn 40u and xmsp 32u for 20 uA, xmabnr and xmabpr doubled so that they stay at the
  floating pair's current density): rest current 109.7 uA at fast (54.6 before), phase margin
  55.7 degrees at fast. The output pole does not bound the margin with 10 pF, and with 50 pF the
  margin fell to 43.5 degrees in the hand-over.
- Attempt 5: the folding mirror's fingers 9u/6u (from 12u/8u: the same W/L, 0.56 times the gate area
  at nb). With 34 x 34 um, 63.5 degrees at fast (from 55.5): the mirror's pole was the bound. With
  33 x 33 um, 62.0 degrees at fast and 3.28 MHz at slow and 105 C, but 44.3 degrees at fast with
  50 pF at code 4, below the 45 of pm_50pf.
- Attempt 6: 33 x 33 um with the mirror of attempt 5 and the rest current of attempt 4. Schematic:
  63.0 degrees at fast, 3.18 MHz at slow and 105 C, 48.6 degrees at fast with 50 pF, idd 382 uA
  at tt (dacmain, `signoff sim signoff/euptrim.toml dacmain --corner tt --schematic --samples 0
  --at ripple=0`). Drawn (layout/eu_core.py) and extracted, with the committed loop bench
  (`signoff sim signoff/euptrim.toml loop -j 2`): phase margin 63.9 (tt), 64.4
  (slow) and 62.3 degrees (fast), 67.3 at slow and 105 C; UGF from code 16 up at least 4.19, 4.32
  and 4.01 MHz, and 3.17 MHz at slow and 105 C (code 16); with 50 pF 51.9, 53.3 and 48.9 degrees;
  rest current 102, 93 and 109 uA. core_pm 61.2 degrees (`signoff run signoff/eu_core.toml`, SIGNOFF
  PASS). With the same extraction: idd 381.6 uA at tt (dacmain), ring_decay at most 0.014, psrr at
  least 39.3 dB and settle at most 0.35 us at tt, slow and fast (`signoff sim signoff/euptrim.toml
  ring psrr settle`), and offset_raw_sigma 1.80 mV over trimdc's 20 draws at tt (slow and fast not
  run).
- Status: met by attempt 6, which is the design (see note 21 for the UGF below code 16). The tails'
  current is unchanged, so VSW and the bounds of note 13 stand.

## 15. CMPCLK failed hold in the controller's flow
- Seen: the flow's timing at fast (flow/run.sh, first cut): CMPCLK (CAL and not CLK) timed as a data
  output failed hold by 0.10 ns against the mean clock arrival at the registers.
- Cause: CMPCLK is a gated copy of CLK, so its edge moves with the clock tree; an output budget
  measured from the registers' clock has no meaning for it.
- Fix: CMPCLK is declared a clock forwarded on its own port, with no output budget
  (flow/constraint.sdc says why); OpenSTA lists the port as unconstrained. The flow then ends with
  0.70 ns (slow) and 0.23 ns (fast) of hold slack, `signoff sim signoff/euptrim.toml flow`.

## 16. The model missed the transistors by 0.22 LSB at code 255
- Seen: the model bench's first cut at tt (nominal devices): model.err_lsb about 0.22 LSB, largest at
  code 255, where the model's output sat 2 mV from the transistors'.
- Cause: the model loaded VREF with a conductance summed bit by bit over the legs switched to VREF.
  An R-2R ladder's input conductance does not add that way, and with VREF's 10 Ohm source the error
  grew with the code.
- Fix: one conductance, fitted at mid-code, loads VREF whatever the code (model/euptrim.va).
  `make model-linearity` (doc/model-linearity.md): model.err_lsb 0.041, 0.033 and 0.129 LSB at tt,
  slow and fast, extracted core; the 0.129 at fast falls at code 0, where the buffer keeps a floor
  of 0.3-1.4 mV into its load that the model leaves out.

## 17. The calibrated offset was one-sided
- Seen: trimdc at tt, 20 fixed-seed draws, extracted eu_core, commit cef6481 (with the signed
  figure added to its deck): every signed calibrated offset positive, mean +0.138 mV, largest
  0.226 mV.
- Cause: the search keeps a bit while OUT is above VMID and decides the half step last, so it ends
  with the trim short of the offset by less than s/2. The residual lies in [0, s/2) and its mean is
  near s/4 (about 0.12 mV).
- Fix: eu_halfstep carries a quarter step, Iu/2 from eight series units of the half step's size. It
  goes to dump while CAL is high, so the search does not see it, and to tl (lowering OUT) once CAL
  falls, driven by the VDD-level CAL pair that eu_calsw takes. A step left on in CAL as well would
  be cancelled by the search with the rest of the offset. trimdc, extracted eu_core, 20 draws,
  commit 3f929b4 (before the op-amp's poles moved, note 14):
  mean -0.001, +0.026 and -0.002 mV and largest 0.118, 0.140 and 0.125 mV at tt, slow and fast
  (rows offset_cal_mean and offset_cal_centred, `signoff sim` at each corner). dacmain at tt,
  nominal devices, extracted: offset_cal_mv 0.048 (0.165 in the CI run of 8d8b4af). The untrimmed
  offset's sigma over the 20 draws at tt moved from 1.016 to 1.192 mV with the eleven new devices,
  so the draws are probably not the same set as before.
- Planted fault quarter_step_on_in_cal (the CAL-side switch on the tl strap in the layout script
  and the schematic alike): trimdc at tt, extracted, 20 draws, mean +0.104 mV, largest 0.232 mV, so
  both rows fail.

## 18. rppd printed over a thousand vmax warnings in an inl draw at fast
- Seen: inl at fast on mismatch draw 1 (`signoff sim signoff/euptrim.toml inl --corner fast
  --samples 2 -j 1`, extracted eu_core, commit cef6481): 1392 lines 'V(i1,c) voltage is greater than
  specified by vmax' (or V(i2,c)) in run.log, and 130 on draw 2. They name 128 rppd instances: the
  ladder's leg and series units, eu_middiv's units and xrh of eu_trimref.
- Cause: Newton iterations, not the solution. The kit's res_rppd card leaves r3_cmc's vmax at its
  default of 9.9e9 V; one 2u/20u unit printed nothing with 1e9 V across it and the warning with
  2e10 V. Every warning of the log falls inside the first, plain Newton attempt of an operating
  point: the seven points of the calibration's search (20, 244, 244, 208, 164, 246 and 246 lines)
  and the transient's initial point (20 lines). Each of those attempts diverged, and dynamic gmin
  stepping then converged. The 252 us staircase that the figures are read from printed none. In the
  converged initial point the largest node voltage is VDD (3.6 V), and the ladder's and the
  divider's nodes lie at or below 2.40 V against their bodies on VSS, nine orders of magnitude
  below vmax.
- Fix: none in the circuit. The lines record trial iterates that Newton threw away, and they can
  be read past wherever the analysis went on to converge.

## 19. The noise bench found no operating point
- Seen: noise at tt, first cut (extracted eu_core): "doAnalyses: Too many iterations without
  convergence", the noise analysis aborted and no figure was printed.
- Cause: .noise solved its own operating point from the last point of the search, with CAL just
  lowered, and failed within its iteration limit. `op` reaches the same point through dynamic gmin
  stepping (note 4).
- Fix: the deck runs `op` before `noise`, which then starts from that solution. Shown by noise at
  tt, slow and fast (section 5 of the datasheet).

## 20. make main failed on a clean clone
- Seen: `make main` on a clean clone of cef6481 with an empty HOME: the rows of dacmain "not
  measured ... layout of eu_core: there is no file build/layout/eu_core.gds", exit 2.
- Cause: signoff/euptrim.toml names eu_core's GDS, so dacmain simulates the extraction, but the
  target built only the Python packages and the controller.
- Fix: main depends on layout too. Shown by the same command on a clean clone of the fix (README,
  "Running it").

## 21. The loop gain's UGF below code 16 is the output stage's
- Seen: the loop bench with its new codes, on the design of 07edf3a at fast (extracted eu_core):
  UGF 1.51 MHz at code 2, 2.26 MHz at code 4 and 2.72 MHz at code 8, against 3.17 MHz at code 128;
  the loop gain at 10 Hz fell to 38 dB at code 2 (over 100 dB at code 128). At slow and 105 C the
  figure that ugf_slow_hot held until then (2.35 MHz) was code 16's.
- Cause: OUT at 19-75 mV into 10 kOhm to VSS. xmno carries its rest current with a drain voltage
  below its saturation voltage, so the output stage's gain falls towards one and the loop gain is
  the output stage's, not the op-amp's gm over Cc. Raising the rest current hardly moves it
  (attempt 1 below).
- Fix: none in the circuit, since a class-AB stage into a grounded load cannot keep its gain at
  19 mV. The loop bench prints ugf_hz and a0_db over the codes from 16 up, where the op-amp's 3 MHz
  budget (the calibration's integration gain at VMID, the settling, the PSRR) applies, and codes 2,
  4 and 8 apart as ugf_rail_hz and a0_rail_db; the row ugf_rail holds the latter to 3 MHz.
  The phase margin (pm_deg) is still the worst over every code. Shown by the loop bench at tt,
  slow and fast (the committed bench, extracted eu_core: ugf_rail_hz 1.99 MHz at tt,
  2.41 at slow, 1.69 at fast and 1.74 at slow and 105 C, all at code 2).
- Attempts: the row holds codes 2, 4 and 8 to the same 3 MHz. Attempts 2 and 3 ran on a scratch
  clone of 9d91969 with ip/eu_opamp.sp changed, `signoff sim signoff/euptrim.toml loop --corner fast
  --schematic --samples 0`; the unchanged clone gave ugf_rail 1.71 MHz, pm 63.0 and pm_50pf 48.6
  degrees on that view.
- Attempt 1: the output's rest current doubled with its class-AB stacks, with the folding mirror
  and the 33 x 33 um capacitors of attempt 6 of note 14, drawn and extracted: 1.69 MHz at fast,
  code 2, and 2.24 MHz at code 4 (1.51 and 2.26 MHz on the design of 07edf3a).
- Attempt 2: Miller capacitors 25 x 25 um (from 33 x 33, 0.57 times Cc): ugf_rail 2.07 MHz, while
  the UGF from code 16 up rose to 6.03 MHz, pm fell to 45.5 and pm_50pf to 17.3 degrees.
- Attempt 3: 25 x 25 um with xmpo and xmno twice as wide (twice the rest current, the output pole
  further out): ugf_rail 1.73 MHz, pm 49.7, pm_50pf 28.0 degrees.
- Analysis: in weak inversion a MOSFET's gm/gds at a drain voltage V is (exp(V/U_T) - 1)/n, 0.6 for
  xmno at code 2 and fast (19 mV, 105 C). With xmpo's gm at most its current over n U_T and the
  load's 1/RL beside xmno's gds, the output stage's gain stays below about 2(exp(V/U_T) - 1)/n = 1.2
  at code 2 (below V/(n U_T) = 0.45 with xmno off), whatever its sizes and rest current. The Miller
  loop then crosses at most A2/(1 + A2) = 0.55 of gm/Cc, so 3 MHz at code 2 needs gm/Cc above
  5.5 MHz at fast, 1.4 times the drawn design's; attempt 2 had 1.74 times and reached 2.07 MHz,
  with 17 degrees at 50 pF. Nothing that leaves pm and pm_50pf met moves the figure.
- The bound is a weak-inversion one. At codes 2-4, xmno is in strong inversion and in triode
  (Vgs 1.74-2.51 V, 39-41 uA at 19 mV), where its gm/gds is smaller still, so the weak-inversion
  gain above is an upper bound there and not the stage's figure.
- Status: out of reach with 10 kOhm to VSS. The row stays pending with its best figure on the drawn
  design (1.69 MHz at fast, code 2) and the three attempts as out_of_reach in
  signoff/euptrim.toml. What the rail codes need of the loop is met there: the phase margin, the
  settling (settle steps from code 4) and the rails' error after calibration.

## 22. The loop bench's operating points failed above the hand-over at slow
- Seen: the loop bench at slow (extracted eu_core), first cut of the new codes: "Transient op
  failed, timestep too small" at codes 226 to 240, after gmin and source stepping had failed; ngspice
  voided the run. An operating point stepped straight from code 128 to 208 or 240 failed the same
  way in a copy of the run's deck.
- Cause: numerical. The same operating point at code 240 converged in the same deck without the
  bench's copies of xmno, xmpo, xmnsd and xmpt (which change only the matrix's order), and
  settle at slow (codes 4 -> 255 -> 4 in a transient) gave 0.35 us. ngspice's transient fallback
  takes 100 ns steps for 10 us by default.
- Fix: the hand-over's scan stops at its first code over 99%, and the bench sets the fallback to
  10 ns steps for 100 us (`optran 1 1 1 10n 100u 0`): code 240 then converged with OUT within
  0.023 mV of VLAD, as the operating point that converged by stepping. Shown by the loop bench at
  slow with 10 and 50 pF (64.4 and 53.3 degrees, no error).
- Seen again: the first whole sign-off with the new op-amp (CI of 4066b51 on a clean clone): the
  model bench's transistor deck (benches/model/dac.sp) failed at slow, its operating points at codes
  238 and 247 ending in "Transient op failed, timestep too small", so model_agree, model_inl and
  model_dnl gave no value and fault ladder_leg_one_unit could catch nothing.
- First attempt: the loop bench's fallback setting in dac.sp. `signoff sim signoff/euptrim.toml
  model --corner slow --samples 0`: model_agree 0.031 LSB, model_inl 0.021 LSB, model_dnl 0.038 LSB,
  no error. The next CI (73f4313) passed the rows, but with fault ladder_leg_one_unit the operating
  point at code 255 still failed at slow, so the fault gave an error in place of a failed row.
- Fix: the fallback ramps the supplies over its first 100 us (`optran 1 1 1 10n 300u 100u`). The
  patched copy (fault applied by hand, `signoff sim ... model --corner slow --samples 0`) then ran
  all 25 codes with no failed operating point; 1 ns steps without the ramp were still stepping after
  the ramp's run had finished.
- Seen next: the CI of be0b335 ran 2006 s, over its 30 minutes. The model bench at slow took 526 s
  of the spec check and 778 s with fault ladder_leg_one_unit, the faults' longest run: each of its
  three (five with the fault) fallbacks is 30000 steps of 10 ns.
- Fix: with the ramp, longer steps. `signoff sim signoff/euptrim.toml model --corner slow --samples
  0 -j 1` on a scratch clone of 9d91969 (extracted eu_core), with the fault applied: 50 and 100 ns
  ran every code (268 and 197 s, model_inl 29.0 LSB, caught), 200 ns failed at a fallback. The bench
  takes 20 ns, five times below the failing step: 291 s unpatched (model_agree 0.031, model_inl
  0.021, model_dnl 0.038 LSB, the figures of 10 ns) and 426 s with the fault (caught as before).
  Longer fallback steps in the loop bench were tried on its slow deck: 100 ns without the ramp
  failed at code 252, 50 ns saved 41 of 214 s, so the loop bench keeps 10 ns.
- Shown by the CI of 449218d on a clean clone: 1669 s, passed, the spec check 1142 s (1197 s
  before) and the faults 498 s (781 s), each of the four caught; the faults' longest run is now
  quarter_step_on_in_cal's 60 trimdc draws.


## 23. A fault's layout build failed when two faults drew at once
- Seen: CI of be0b335 on a clean clone: fault m2m_branches_swapped gave an error, its `make layout`
  stopping in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'",
  while fault quarter_step_on_in_cal drew its own copy at the same time. The same fault passed in
  the CI of 73f4313.
- Cause: the library writes each preprocessed module into the temporary folder under a fixed name
  and deletes it after import, so two draws at once remove each other's files.
- Fix: `make layout` and `make layout-png` give each draw its own TMPDIR. Two `make layout` run
  together in one checkout then both ended without error.


## 24. The rules bench of a block with no matched group was refused
- Seen: the first whole `signoff run signoff/eu_bias.toml` ended SIGNOFF ERROR, "the command of
  bench rules never read $SIGNOFF_NETLIST".
- Cause: layout/rules.py opened the netlist only to check a matched group's finger widths, and
  eu_bias has no matched group.
- Fix: rules.py checks every cell's GDS against the netlist it is given, by the total hv gate width
  of each device kind (within LVS's 1%), so its figures come from the cell that the netlist
  describes (tests/test_rules.py holds a netlist that agrees and one with a device more).

## 25. Lone pads under the least area in the new blocks
- Seen: the kit's DRC of the first drawings: M1.d at 17 gate contacts of eu_ladder (the contact's
  pad and the Metal1-to-Metal3 via's pad together under 0.09 um2), one at a second contact on
  eu_bias's vbp gate line, and M4.d at the two stacked Metal3-to-Metal5 vias on eu_middiv's
  capacitor tongues.
- Cause: a via stack's own pads are smaller than the least area of a lone metal shape.
- Fix: a 0.3 x 0.32 um Metal1 landing at each gate contact of the ladder, a 0.3 x 0.5 um Metal4
  landing on the divider's stacks, and eu_bias's second vbp contact removed (the gate line carries
  no DC current, so one contact serves). Every block then passed DRC.

## 26. The divider's two halves and its dV unit cannot all sit exactly on one centroid
- Seen: with xr061 (VMID to VTRIM, the unit that sets dV) at the centre of a symmetric array at one
  pitch, the other 119 units are an odd count, so the upper 60 and the lower 59 cannot be mirrored
  about it.
- Fix: the A and B units just left of xr061 are exchanged and one B unit right of it is a dummy.
  Both centroid figures (the halves apart, the dV unit against every rppd body, dummies included)
  are then zero by construction; the 120 working units' own centroid lies 0.05 um from xr061.

## 27. The comparator repeated its last decision, and its offset came from kickback and wiring
- Seen: eu_comp's bench (benches/comp.sp) at every corner: after a decision one way, inputs up to
  20 to 40 mV the other way gave the same decision, and on the extracted layout the decision point
  sat at +1.8 mV on the bench (about -2 mV behind OUT's 10 pF and VMID's 57 kOhm and 3 pF) and then
  moved by -2.8 mV with the drawn wiring.
- Cause: the SR latch's NAND inputs hung on o1 and o2 themselves, and the side that held q low
  loaded its node with one more triode NMOS, so regeneration started unbalanced. The 6u/1u input
  pair's gate charge, times the difference between the two inputs' source impedances, set the
  kickback offset. On the drawn cell o2 carried 0.13 fF (1%) more than o1.
- Fix: two inverters a side (the first skewed, 1u/0.8u PMOS against 2u/0.45u NMOS) buffer o1 and o2
  before the SR latch and the valid gate; the input pair is 2u/1u (pair sigma about 7 mV, 21 mV at
  3 sigma against the 23 mV that the integration gain of 470 allows); o1 and o2 run between grounded
  shields with partner stubs and equal extents, and the tail is two fingers with t on the axis. The
  extracted o1 and o2 then match within 0.006 fF, the decision on 1 mV takes 4.3 to 5.0 ns, and the
  decision point lies at -0.37 to -0.54 mV (signoff/eu_comp.toml).

## 28. S1 missed 0.1% of 2R by 22 times
- Seen: benches/calsw.sp at slow: S1 (4u/0.45u NMOS with 8u/0.4u PMOS) at 1326 Ohm, 22,180 ppm of
  the corner's 2R.
- Fix: S1 is a 128u/0.45u NMOS in 16 fingers with a 256u/0.4u PMOS in 32, 8 um fingers, the ratio
  of S2 to S4 for a flat R_on: 473 to 714 ppm over the corners (790 ppm at slow and 105 C on the schematic). It adds about
  0.23 pF on VLAD and INP and 0.3 pF of gate load on calb.

## 29. Every bench of the whole DAC ran 1.6 times longer with every block extracted
- Seen: on one core beside others, trimdc at slow took 28 s against 17 s with only eu_core
  extracted, settle at slow 155 s against 98 s and the loop bench at tt 14.1 min against 8.3 min,
  with the same figures. A whole `signoff run signoff/euptrim.toml` with six of the seven new blocks
  extracted spent 1636 s in its spec check, its dacmain runs aside.
- Cause: more devices (the ladder's switches are 82 fingers, S1 32) and about 1,500 more
  capacitances (1,334 in the divider alone); and most operating points need gmin stepping from
  scratch, each about 2 s.
- Fix: the KLU solver for every bench but noise (the loop deck's operating point and AC sweep in
  half the time, trimdc at slow in 0.77 of it, its figures within 1e-7 mV); the loop
  bench finds the hand-over by one DC sweep of the code in place of about 50 separate operating
  points (the same codes, 140 to 214 at tt); and the fault quarter_step_on_in_cal runs the short
  quarter bench (the quarter step as the offset in CAL less that in RUN) in place of trimdc's 60
  draws. signoff starts the runs in the rows' order, the locked rows first, and the CI of d7793e7
  (1851 s) ended its spec check (1426 s) on the loop at 50 pF and slow, started at 1135 s; with the
  longest project rows first in signoff/euptrim.toml the CI of 0f44d7a took 1672 s (spec check
  1224 s, faults 435 s), every configuration side by side.

## 30. Operating points at codes 254 and 255 failed at slow
- Seen: with every block extracted, in the rails bench the operating points at codes 254 and 255 at
  slow failed in gmin and source stepping and in their transient fallback, and a DC sweep of the
  code failed at a point as well; in the ring bench (CI-like run of euptrim.toml) the operating
  point at code 255 at slow failed the same way.
- Cause: each code change flips level-shifter latches, which a DC solution reaches only by gmin
  stepping, and above the hand-over at slow the fallback's 100 us transient did not settle either.
- Fix: both benches step their codes inside one transient. The rails bench's eight codes follow the
  search as a staircase, 3 us a code, read over the last 0.4 us of each hold (the inl bench's way):
  0.027 LSB at slow, against 0.026 LSB by operating points with the schematic blocks. The ring
  bench kicks OUT at code 128, steps to code 255 at 1.5 us and kicks again at 4 us: ring_decay
  0.019 at slow.

## 31. The comparator's bench fed it through lighter sources than the DAC does
- Seen: benches/comp.sp drove inn (VMID) through 5 kOhm with 3 pF and inp (OUT) through 200 Ohm
  with no load, while eu_middiv's VMID has a Thevenin resistance of 57 kOhm and OUT carries 10 pF.
- Fix: inn through 57 kOhm with 3 pF and inp with its 10 pF. `signoff run signoff/eu_comp.toml`
  after it (checkout, extracted): SIGNOFF PASS, decision on 1 mV in 4.5 to 5.4 ns, no wrong
  decision, and the kickback into VMID settling within 0.1 mV in 563 to 609 ns (51 to 56 ns behind
  5 kOhm) against the 5 us budget. The README's block rows are from the CI of d917912, after it.

## 32. eu_bias's current row left out the replica's tail
- Seen: benches/bias.sp printed idd_ua as eu_bias's VDD current less itref's, 16.6 to 16.9 uA, while
  the block's 30 uA budget (note 12) counts the 10 uA that xmb8 sends into the replica's tail.
- Fix: idd_ua is the whole VDD current of eu_bias. `signoff run signoff/eu_bias.toml` after it
  (checkout, extracted): SIGNOFF PASS, 27.0 to 27.6 uA. The README's block rows are from the CI of
  d917912, after it.

## 33. The trim network's gate lines emptied in power-down
- Seen: a follower deck of eu_core with eu_bias and eu_middiv (schematic, outside CI), 30 us of
  power-down and the trim word at 0, 31 with h = 1 and 63 with h = 1: the offset came back within
  0.1 mV of its value before the power-down 9.4 to 26.5 us after pdh fell (26.5 us at fast, code
  63), and after 1 ms of power-down at slow it was still 0.48 mV off at 8 us and 0.18 mV at 18 us.
- Cause: with itref off, the difference mirror's gate line (d1) and the M-2M gate line (irm)
  discharge through their diodes, and at the wake the line is recharged by the 0.5 uA difference
  current alone.
- Fix: two NMOS switches (1u/0.45u, gate pdbh) in eu_trimref put the difference mirror's gate
  connection (d1 to d1g) and the gate-line diode's (ir to irm) through a switch, which opens in
  power-down, so both lines keep their charge. They carry no current in RUN, so the operating point
  is unchanged. The same deck: 1.0 to 6.6 us at every corner and code; the pd bench (balanced
  word, every block extracted) 1.2 us at slow and 2.2 us at fast. A first cut held the diode's
  drain alone, and the line still fell from 1.08 to 0.65 V in 30 us, since xn2 kept copying xn1's
  decaying current out of it; a second put the switch in xn1's drain, where it carried 4.75 uA and
  moved the offset at code 0 by 2.5 uV.
- Limit: at fast a held line loses about 5 mV per ms. A power-down long enough to empty it wakes as
  an unheld line does (26.5 us at fast and 21.9 us at slow in the deck above), which the pd bench,
  16 us of power-down, does not show; signoff/pending holds it.

## 34. The power-down shifter lost its default after a DVDD glitch
- Seen: eu_lspd's first cut, eu_lsup with a weak pull-up on xh: after a 2 us glitch of DVDD with PD
  low, xh rose and xmp1 turned off, but nothing pulled xl low, so pdh stayed low (the full VDD of
  error at every corner), and after the VDD ramp with DVDD absent the error was 1.0 to 2.1 V.
- Fix: a keeper (NMOS 0.6u/1.5u) from xl to VSS, gated by xh, which draws nothing in RUN. The pull
  itself is a 0.3u/10u PMOS gated by DVDD in series with a 0.3u/10u PMOS diode: four series
  devices drew 0.46 uA in RUN at slow, 3.6 V, DVDD 1.08 V, and the diode brought it to 0.055 uA.
  A Metal1 landing under xmw1's drain via was below the minimum area (M1.d) in the first draw and
  was widened. `signoff run signoff/eu_lspd.toml` (checkout, extracted): SIGNOFF PASS, lspd_default at most
  5.5e-8 of VDD, lspd_run_current at most 0.074 uA, lspd_delay 3.6 to 3.7 ns.

## 35. The divider's centroid check stopped at the power-down switch
- Seen: `signoff run signoff/eu_middiv.toml` after the switch was drawn: the rules bench gave no
  figure, "eu_middiv: 0 units lead on from a node of the chain, not one", since the chain from VMID
  now ends on the switch's drain and not on vss.
- Fix: layout/rules.py ends the divider's chain on a node that a MOS touches, as the ladder's walk
  does; tests/test_rules.py draws a divider that ends on a switch. SIGNOFF PASS after it, both
  centroid figures 0 um.

## 36. The untrimmed offset was read with the quarter step on
- Seen: trimdc read offset_raw at the balanced word in RUN, where the quarter step lowers OUT by
  s/4, so offset_raw_nominal read 0.1435 mV at tt against the op-amp's own 0.026 mV, and every
  raw draw moved by about -0.117 mV.
- Fix: the untrimmed offset is the mean of RUN at c = 31 with h = 1 and with h = 0, which cancels
  the quarter step: 0.027 mV at tt (`signoff sim signoff/euptrim.toml trimdc --corner tt`, every
  block extracted).

## 37. An IBIAS source without compliance cannot open
- Seen: with IBIAS's series switch open in power-down, the benches' ideal 10 uA source with 10 MOhm
  across it would drive the open pin 100 V above VDD. A compliant source in
  benches/common/supplies.inc for every bench, 10u * tanh(V / 0.2) across the source, made the loop
  bench's operating points fail at slow (codes 210, 240 and 252, and its DC sweep at 224); with
  the ideal source the same deck ran every code (`signoff sim signoff/euptrim.toml loop --corner
  slow`, every block extracted, by hand on its run folder).
- Fix: the pd bench alone, where the pin opens, has the compliant source (10 uA from 0.5 V below
  VDD); every other bench keeps the ideal one.

## 38. Operating points began with a plain iteration that never converged
- Seen: every operating point of trimdc spent Newton's plain iterations before gmin stepping found
  it, and in the CI of d917912 the model bench at slow took 373 s and the loop bench at slow 303 s,
  their failed points going through gmin stepping, source stepping and the transient fallback.
- Cause: with the shifters' latches the plain iteration never converged.
- Fix: every bench of euptrim.toml sets `optran 0 1 1 100n 10u 0` (.spiceinit through [spice]
  init), so operating points start with gmin stepping: trimdc at slow 18.3 to 15.4 s by hand on a
  run folder, with the same figures.
- Tried and left: skipping source stepping as well, since it never converged where gmin stepping had
  failed. By hand, the loop deck at slow of d917912 ran in 137 s in place of 303 s with the same
  figures, and the model deck at slow in 152 s in place of 373 s with a fallback of 60 us. On this
  design the same loop deck then failed its transient fallback at codes 210, 240 and 252 at slow
  (the CI of 3d5e844), which with source stepping on it passes: the state that source stepping
  leaves is a better start for the fallback. Both decks keep their own settings with source
  stepping on. A model fallback of 100 us with a 30 us ramp and source stepping on put codes 136
  to 170 at 0.36 V from their values, so the model's 300 us with its 100 us ramp stays too.

## 39. The routed controller leaked 2.18 uA at fast
- Seen: the routed netlist of the controller before power-down (18 flip-flops, 30 delay gates that
  the flow added for hold, 24 buffers, 51 gates) leaked 2.18 uA from DVDD at ff, 105 C, 1.32 V in
  ngspice with the kit's standard-cell SPICE; the first cut with PD leaked 1.79 uA.
- Cause: DONE was an enable on every register, a hold multiplexer at each D input; 12 input buffers
  leak about 11 nA each; and hold was repaired on every register path to 0.3 ns (0.1 ns of hold
  uncertainty and a 0.2 ns margin), although the built tree's skew is timed and the 5% derate
  covers the spread.
- Fix: 13 flip-flops (TRIM, a 3-bit step count, DONE and the release synchroniser), CAL = ~DONE,
  DONE gating the trial decode in place of an enable, outputs buffered and inputs not, hold
  uncertainty and margin 0.02 ns: 96 cells and no delay gate, 1.43 uA at fast (row ipd_dvdd). The
  flow's hold slack is 0.11 ns at the fast logic corner, and its setup slack 48.9 ns, on the 50 ns
  bound of D and PD into DL and PDO. The leakage bench's transient stopped on "timestep too small"
  at CLK edges at fast, since many cell nodes carry device capacitance alone; 1 fF on every node
  (cshunt), less than its routed wire holds, let it finish, and a run by the trapezoidal method
  without it agreed within 0.1%. At slow the bench's check that the two halves of its window agree
  failed on 1.60 against 1.46 nA, since a few cold nodes that CLK leaves floating settle over
  milliseconds; the halves must agree within 5% or 10 nA.

## 40. A draw on the M-2M's major carry left 0.214 mV after calibration
- Seen: the CI of 3d5e844, row offset_cal_centred: 0.214 mV at fast, draw 5, against 0.20 mV; the
  other 59 draws at most 0.124 mV. The draws are new to this design, because the extracted
  netlists of the changed blocks order their devices anew, and draw N of the mismatch seed now
  falls on other values (draw 5 at fast: untrimmed 0.33 mV, 1.35 mV before).
- Cause: by hand on that run folder, RUN at the words next to the search's result: c = 31 gives
  +0.449 mV (h = 0) and +0.214 mV (h = 1), c = 32 gives -0.144 and -0.379 mV. The M-2M's step from
  c = 31 to 32 is 0.593 mV on this draw against 0.47 mV nominal, so (31, 1) and (32, 0) lie
  0.358 mV apart where the half step expects 0.235 mV. The search keeps the residual between 0
  and that gap, and the quarter step centres it for a gap of one half step only.
- Fix: none yet; signoff/pending holds the row with its figure. The closest word, (32, 0), would
  give -0.144 mV, so a search that also tried the neighbouring word at the end, or an M-2M whose
  major carry matches better, would meet the row.

## 41. dacmain stopped during the VDD ramp at slow
- Seen: the CI of 3d5e844, dacmain at slow (with and without the ripple): "Timestep too small" at
  17.8 us, VDD at 2.67 V on its ramp. The nodes that moved at the last step were the inner nodes of
  eu_halfstep's series stacks (k3, q3), 1.1 V in one step.
- Cause: those nodes carry 0.1 fF in the extraction and no current until the trim gate line is up,
  and the line now reaches the stacks through the power-down hold switches, which close only once
  eu_lspd has resolved on the ramp. A node of 0.1 fF and no conductance is a stiff point for the
  integrator, not a circuit fault.
- Fix: dacmain sets cshunt = 1 fF, less than any drawn node holds. By hand on that run folder:
  dacmain at slow ran through, done_cycles 9, offset_cal 0.0588 mV, code_err 0.030 LSB.

## 42. The model bench at slow ran past its 20 minutes
- Seen: `bash .ci/run` on a clean clone of 5526133 (documents and scripts/curves.py alone changed
  since 40d7a39), on a machine where every drawn block's own sign-off took 1.5 to 2.9 times as long
  as in the CI of 40d7a39 (eu_core 145 s against 50, eu_ladder 373 s against 173): the model
  bench's transistor deck at slow had not finished after the bench's 20 minutes, so model_agree,
  model_inl and model_dnl gave no value, fault ladder_leg_one_unit could catch nothing, and the run
  ended SIGNOFF FAIL in 5345 s.
- Cause: at slow the deck's operating points above the hand-over go through the 300 us transient
  fallback of note 38. The same deck with the fault's patch, in the faults' check with fewer runs
  beside it, finished in 18.2 minutes on that machine.
- Fix: the bench's time-out is 40 minutes, as dacmain's. No deck changed. `bash .ci/run` on a
  clean clone of d8e7ada on the same machine: exit 0 in 6110 s, the model bench at slow 26 minutes,
  every row's status as in the CI of 40d7a39, fault ladder_leg_one_unit caught.
