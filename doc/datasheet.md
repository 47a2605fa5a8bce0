# euptrim

8-bit R-2R voltage DAC with a self-trimming rail-to-rail buffer, IHP SG13G2 (sg13_hv, 3.3 V)

## 1. Description

euptrim is the general-purpose output DAC of a mixed-signal SoC. An 8-bit R-2R ladder of rppd
resistors, each leg switched to the reference by a PMOS and to ground by an NMOS, divides a 2.4 V
reference, and a unity-gain rail-to-rail
buffer drives the result into 10 pF and 10 kOhm. One LSB is 9.375 mV, and the output spans 0 V to
255/256 of VREF.

The buffer trims its own input offset at every power-up. While RST_N is low and until DONE rises,
the buffer is cut off from the ladder and both op-amp inputs sit on VMID, a mid-scale divider of the
reference. The op-amp then runs open loop and integrates its own offset, a StrongARM comparator
reads the output against the same VMID, and a seven-step successive-approximation controller sets a
6-bit M-2M trim current and a half step into the op-amp's folding nodes. The search leaves the
residual between 0 and half a step, so a quarter step, held on a dump node while CAL is high, lowers
OUT by a quarter step once calibration ends and centres the residual on zero. The trim step follows
the input pair's gm through a replica of that pair, so it holds over process and temperature.
Calibration takes nine cycles of a 20 kHz clock, after which the trim word is frozen until the next
reset. The offset after calibration is at most 0.214 mV over every corner and draw of the sign-off
(CI of 40d7a39, every block extracted), against the specification's 1.5 mV, and one draw of the 60
lies above the project's 0.20 mV for the centred residual (section 9). A power-down pin, PD,
parks the macro with its trim word kept, and OUT and the offset are back within microseconds of its
release (section 6.2).

The analog blocks are transistor-level SPICE subcircuits of the kit's sg13_hv devices, rppd
resistors and MIM capacitors. The controller is synthesisable SystemVerilog. Every analog block is
drawn from the kit's PCells by its own script: the buffer core eu_core (the op-amp, both trim
networks and the gm replica), the ladder, the divider, the comparator, the calibration switches, the
bias and the three level shifters (code, power-down, comparator). Each passes the kit's DRC, matches its schematic and is signed off on
its own, and every bench of the whole DAC simulates the extracted netlist of every block.

## 2. Block diagram

The DAC, its calibration path and its supplies are shown below. S1 to S4 are the calibration
switches of eu_calsw.

```
  DVDD 1.2 V                                   VDD 3.0-3.6 V (sg13_hv)
  D[7:0] -----+-DL[7:0]----> 8 x eu_lsup --> eu_ladder (rppd R-2R) --VLAD--[S1]--+
  PD ---------+-PDO--------> eu_lspd --> pdh, pdbh: switches and clamps          |  INP
  CLK, RST_N --> euptrim_ctrl -T[6:0]--> 7 x eu_lsup --> eu_m2m, eu_halfstep (trim currents)
                 (SAR, SV)    -CAL---->  eu_lsup -----> eu_calsw S1..S4 <--valid--+
                              -CMPCLK->  eu_lsup --+       |  VMID [S2] -> INP    |
  CMP <-------- eu_lsdown <-- eu_comp (StrongARM) <+-------+  VMID [S4] / OUT [S3] -> INN
  DONE, TRIM[6:0]              ^ OUT, VMID                                         |
                                                     +--------- eu_opamp ----------+--> OUT
  VREF --> eu_middiv --> VMID (VREF/2), VTRIM (VMID - VREF/120), VSW (91/120 VREF) 10 pF || 10 kOhm
  IBIAS 10 uA --> eu_bias --> op-amp biases, replica tail
  eu_trimref: replica of the P input pair at VMID against VTRIM --> reference of eu_m2m, eu_halfstep
  eu_core (the buffer core) = eu_opamp + eu_m2m + eu_halfstep + eu_trimref
```

The op-amp has complementary input pairs with a current switch, so that the P pair alone conducts
below VSW (1.82 V, near code 194) and the N pair above it. A folded-cascode summing circuit, a
floating class-AB output stage and cascoded Miller compensation follow. The calibration at VMID (1.2
V) therefore trims the P pair and the summing circuit, which serve every code below the hand-over.
The summing circuit's current error is cancelled in both pairs' ranges, while the N pair's own
offset is not trimmed and enters the INL as a step across the hand-over.

## 3. Pins

The pins of the macro with its controller are listed below.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground of the analog blocks and the logic |
| DVDD | supply | 1.08 to 1.32 V | logic supply: controller, level-shifter inputs, CMP down-shifter |
| VREF | input | 2.4 V | reference of the ladder and the divider |
| IBIAS | input | 10 uA | bias current, sunk by an NMOS diode in eu_bias (about 0.8 V) |
| D[7:0] | input | DVDD | code |
| CLK | input | DVDD | calibration clock, 20 kHz |
| RST_N | input | DVDD | active-low reset; its release starts the calibration |
| PD | input | DVDD | power-down, active high; section 6.2 |
| OUT | output | 0 to VREF | buffered output into 10 pF and 10 kOhm to VSS; not valid while DONE is low |
| DONE | output | DVDD | high once the calibration has ended |
| TRIM[6:0] | output | DVDD | trim word: TRIM[5:0] is the M-2M code c, TRIM[6] the half-step bit h |

## 4. Operating conditions

Every figure of section 5 was taken at the corners below, which the specification's limits file
locks. The slow corner is cold and the fast corner hot. Rows that add the other end of the
temperature range, or another supply, say so in their corners column.

| condition | tt | slow | fast |
|---|---|---|---|
| MOS process | tt | ss | ff |
| VDD | 3.3 V | 3.0 V | 3.6 V |
| DVDD | 1.2 V | 1.08 V | 1.32 V |
| temperature | 27 C | -40 C | 105 C |
| resistors, capacitors | typical | wcs | bcs |

Every bench feeds the pins through real source impedances, as listed below.

| input | value |
|---|---|
| VREF | 2.4 V through 10 Ohm |
| IBIAS | 10 uA, with 10 MOhm and 1 pF across it |
| D[7:0], CLK, RST_N | DVDD-level edges of 2 ns through 200 Ohm |
| CLK | 20 kHz |
| load on OUT | 10 pF in parallel with 10 kOhm to VSS |

## 5. Electrical characteristics

The buffer's offset is |V(OUT) - V(VLAD)| at code 128 unless stated. The trimdc bench runs the
calibration's search as DC operating points, so its offset after calibration is that of the trim
word that the search finds. The integration of each trial from VMID is shown by dacmain, the whole
DAC with its controller in a transient from power-up. A draw is a fixed-seed mismatch sample of
every device, and draw N has the same seed in every run. A limit marked "project" is a row
that the project adds to the specification's in signoff/euptrim.toml.

<!-- characteristics:begin -->
Generated by scripts/curves.py (`make curves`) from the README's results table, that is the
whole `signoff run signoff/euptrim.toml` of commit 40d7a39 in CI (SIGNOFF OPEN), and from the
tt runs of section 7; do not edit by hand. Min and max are the least and greatest figure of
that sign-off run over the corners and draws that the row covers, and a row run at one
corner alone shows its figure under min or max, by its limit. Typ is the tt figure on
nominal devices (the median of the tt draws for a row on draws), from the same sign-off
run, or, where marked with an asterisk, from the tt runs of section 7, which may be of
another commit (named there) and so can lie outside min and max; typ is blank where
neither holds a tt figure on nominal devices. Source: E is every analog block from its
extracted layout, S the schematic alone, R the controller's RTL in Icarus, L the
controller's routed layout (OpenROAD), M the Verilog-A model against E. A row that the
sign-off run left open or did not hold yet is marked pending, with the bench that makes it.
This edition was written from the README alone (`make characteristics`), so a typ
marked with an asterisk is that of the runs named in section 7, and a row on draws
shows none, since a draw of one commit need not be the same devices in another.

Offset: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| offset after calibration | nominal devices, code 128 | tt, slow, fast | 0.05877 | 0.08957* | 0.1072 | 1.5 max | mV | offset_cal_nominal (trimdc) | E |
| offset after calibration | 20 draws a corner | tt, slow, fast | 0.000191 |  | 0.214 | 1.5 max | mV | offset_cal_mismatch (trimdc) | E |
| offset after calibration, whole DAC with its controller | transient from power-up, nominal devices | tt, slow, fast | 0.05877 |  | 0.1071 | 1.5 max | mV | offset_cal_transient (dacmain) | E |
| untrimmed offset | mean of c = 31 with h = 1 and h = 0 in RUN, which cancels the quarter step, nominal devices | tt, slow, fast | 0.01033 | 0.02698 | 0.05469 | none | mV | offset_raw_nominal (trimdc) | E |
| untrimmed offset | the same, 20 draws a corner | tt, slow, fast | 0.3256 |  | 3.235 | none | mV | offset_raw_mismatch (trimdc) | E |
| offset after calibration with supply ripple | 50 mV p-p, 1 MHz square on VDD from reset to DONE | tt, slow, fast | 0.05865 |  | 0.1071 | 2.5 max | mV | offset_ripple (dacmain) | E |
| sigma of the signed untrimmed offset | the same, 20 draws a corner | tt, slow, fast | 1.607 | 1.653 | 1.653 | 3.1 max (project) | mV | offset_raw_sigma (trimdc) | E |
| the largest calibrated offset over 20 fixed-seed draws, read in RUN after the search with the quarter step on; s/4 (0.12 mV) plus the M-2M steps' mismatch |  | tt, slow, fast | 0.000191 |  | 0.214 | 0.2 max (project), open | mV | offset_cal_centred (trimdc) | E |
| mean of the signed calibrated offset (OUT - VLAD at code 128 in RUN after the search) over 20 fixed-seed draws; the quarter step, off in CAL and lowering OUT in RUN, centres the search's residual from [0, s/2) on [-s/4, s/4) |  | tt, slow, fast | -0.01449 | 0.01557 | 0.01557 | -0.05 min and 0.05 max (project) | mV | offset_cal_mean (trimdc) | E |

Static accuracy: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| INL, endpoint, codes 4 to 255 | after calibration, 5 draws a corner | tt, slow, fast | 0.06541 |  | 0.2097 | 1 max | LSB | inl (inl) | E |
| INL, stretch limit | the same draws | tt, slow, fast | 0.06541 |  | 0.2097 | 0.5 max stretch | LSB | inl_stretch (inl) | E |
| DNL, codes 4 to 255, stretch limit | the same draws | tt, slow, fast | 0.0353 |  | 0.1103 | 0.5 max stretch | LSB | dnl_stretch (inl) | E |
| output error, worst of codes 4, 64, 128, 192, 255 | after the whole calibration, nominal devices | tt |  | 0.02597 |  | 1 max | LSB | function_tt (dacmain) | E |
| output error, worst of codes 4, 64, 128, 192, 255 | after the whole calibration, nominal devices | tt, slow, fast | 0.02597 | 0.02597 | 0.04566 | 1 max | LSB | function (dacmain) | E |
| model against transistors, output at 16 codes | nominal devices | tt, slow, fast | 0.03077 |  | 0.1537 | 0.25 max | LSB | model_agree (model) | M |
| output error, worst of the five codes | after the whole calibration, nominal devices | slow, VDD 3.6 V, DVDD 1.08 V |  |  | 0.03029 | 1 max (project) | LSB | function_vdd_high_dvdd_low (dacmain) | E |
| model against transistors, output at 16 codes | 5 draws | tt | 0.03932 |  | 0.0481 | 0.15 max (project) | LSB | model_agree_draws (model) | M |
| model's own INL, codes 0 to 255 | fitted ladder weights | tt, slow, fast | 0.02146 |  | 0.04051 | 1 max (project) | LSB | model_inl (model) | M |
| model's own DNL, codes 0 to 255 | fitted ladder weights | tt, slow, fast | 0.03802 |  | 0.06416 | 1 max (project) | LSB | model_dnl (model) | M |

Trim: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| trim span down, balanced to c = 0, h = 0 | nominal devices | tt, slow, fast at -40, 27, 105 C | 14.22 | 14.64* | 14.69 | 12 min | mV | trim_span_neg (trim) | E |
| trim span up, balanced to c = 63, h = 1 | nominal devices | tt, slow, fast at -40, 27, 105 C | 14.58 | 14.88* | 14.88 | 12 min | mV | trim_span_pos (trim) | E |
| largest step between neighbouring codes | h = 0, nominal devices | tt, slow, fast at -40, 27, 105 C | 0.4715 | 0.4756* | 0.4926 | 0.6 max | mV | trim_step (trim) | E |
| trim steps the wrong way | c = 0 to 63 at h = 0, and the half step | tt, slow, fast at -40, 27, 105 C | 0 | 0* | 0 | 0 max (project) | steps | trim_monotonic (trim) | E |

Dynamic performance: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| settling, full-scale step to 0.5 LSB | codes 4 to 255 and back | tt, slow, fast | 0.332 | 0.3376* | 0.3483 | 2 max | us | settle (settle) | E |
| PSRR at 100 kHz | code 128, balanced trim | tt, slow, fast | 35.38 | 35.45* | 35.5 | 30 min | dB | psrr (psrr) | E |
| phase margin, unity gain | worst of six codes, 10 pF, 10 kOhm | tt, slow, fast | 65.2 | 67.01* | 68.11 | 55 min | deg | pm (loop) | E |
| the unity-gain phase margin with 50 pF in parallel with 10 kOhm, the worst over the loop bench's codes; the datasheet's largest load |  | tt, slow, fast | 52.18 |  | 57.45 | 45 min (project) | deg | pm_50pf (loop) | E |
| unity-gain frequency, least of six codes | 10 pF, 10 kOhm | slow at 105 C | 3.112 |  |  | 3 min (project) | MHz | ugf_slow_hot (loop) | E |
| phase margin, unity gain | worst of six codes, 10 pF, 10 kOhm | slow at 105 C | 69.76 |  |  | 55 min (project) | deg | pm_slow_hot (loop) | E |
| ring after a 20 uA, 3 ns kick into OUT | codes 128 and 255 | tt, slow, fast | 0.01442 | 0.01862 | 0.01862 | 0.1 max (project) | ratio | ring_decay (ring) | E |
| the buffer's unity-gain frequency into 10 pF and 10 kOhm, the least over the loop bench's codes from 16 up (OUT at least 150 mV); the op-amp's 3 MHz budget, which sets the calibration's integration gain |  | tt, slow, fast | 3.935 | 4.117* | 4.245 | 3 min (project) | MHz | ugf (loop) | E |
| the unity-gain frequency at codes 2, 4 and 8 (OUT 19 to 75 mV), held to the op-amp's 3 MHz budget like the row ugf; there xmno leaves saturation and the loop gain is the output stage's, not the op-amp's gm over Cc (doc/design-notes.md, note 21) |  | tt, slow, fast | 1.658 | 1.968* | 2.346 | 3 min (project), open | MHz | ugf_rail (loop) | E |
| settling, full-scale step to 0.5 LSB | codes 4 to 255 and back | slow at 105 C |  |  | 0.3172 | 2 max (project) | us | settle_slow_hot (settle) | E |
| PSRR at 100 kHz | code 128, balanced trim | slow at 105 C | 33.64 |  |  | 30 min (project) | dB | psrr_slow_hot (psrr) | E |

Noise, drift and the codes next to the rails: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| offset drift after calibration | trim word of 27 C, -40 and 105 C, 20 draws | tt | 0.1428 |  | 2.214 | 5 max (project) | uV/C | drift_mismatch (drift) | E |
| output noise, rms, 10 Hz to 1 MHz | code 128 in RUN, .noise | tt, slow, fast | 0.004748 |  | 0.006453 | 0.1 max (project) | LSB | noise (noise) | E |
| offset drift after calibration | trim word of 27 C, -40 and 105 C, nominal devices | tt, slow, fast | 0.4426 |  | 0.4863 | 5 max (project) | uV/C | drift (drift) | E |
| buffer error next to the rails, \|V(OUT) - V(VLAD)\| | codes 0 to 3 and 252 to 255 after calibration | tt, slow, fast | 0.02714 |  | 0.1539 | 0.25 max (project) | LSB | rails (rails) | E |

Supply current, calibration and logic: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| VDD current after calibration | code 128, load included | tt |  | 381.7 |  | 700 max | uA | idd (dacmain) | E |
| CLK edges from the release of RST_N to DONE | nominal devices | tt, slow, fast | 9 | 9 | 9 | 9 max | cycles | done (dacmain) | E |
| changes of the trim word after DONE | nominal devices | tt, slow, fast | 0 | 0 | 0 | 0 max | changes | trim_frozen (dacmain) | E |
| failures of the controller's self-checking bench | RTL against a model of the analog loop | tt |  | 0 |  | 0 max | failures | logic_bench (logic) | R |
| unknown outputs after reset | RTL | tt |  | 0 |  | 0 max | outputs | logic_reset (reset) | R |
| setup slack of euptrim_ctrl | slow and fast logic corners, 5% derate | tt |  | 48.91 |  | 0 min | ns | flow_setup (flow) | L |
| hold slack of euptrim_ctrl | slow and fast logic corners, 5% derate | tt |  | 0.1122 |  | 0 min | ns | flow_hold (flow) | L |
| routing and antenna violations of euptrim_ctrl | the kit's stock flow | tt |  | 0 |  | 0 max | violations | flow_route (flow) | L |
| level-shifter delay | into its heaviest load | slow, VDD 3.6 V, DVDD 1.08 V |  |  | 2.681 | 50 max (project) | ns | lsup_vdd_high_dvdd_low (lsup) | E |

Power-down: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| VDD + VREF + IBIAS current in power-down | 10-15 us after PD rises, code 255 | tt, slow, fast | 0.01241 |  | 0.05288 | 1 max (project) | uA | ipd (pd) | E |
| DVDD current of the routed controller in power-down | PD high, CLK stopped, the kit's standard-cell SPICE | tt, slow, fast | 0.001529 |  | 1.427 | 2 max (project) | uA | ipd_dvdd (ipd_dvdd) | L |
| PD falling to OUT within 0.5 LSB | codes 255 and 4 | tt, slow, fast | 0.5757 |  | 0.6998 | 10 max (project) | us | wake (pd) | E |
| PD falling to the offset within 0.1 mV of its value before PD | balanced trim (c = 31, h = 1), codes 255 and 4 | tt, slow, fast | 0.8535 |  | 2.196 | 20 max (project) | us | wake_offset (pd) | E |
| VDD current after the wake against before PD | codes 255 and 4 | tt, slow, fast | 3.04e-05 | 7.04e-05 | 7.04e-05 | 2 max (project) | % | wake_idd (pd) | E |

Other rows: the rows are listed below.

| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|---|---|---|
| the quarter step: the offset in CAL (follower of VMID, the quarter step on dump) less the offset in RUN (follower of VLAD at code 128, the quarter step lowering OUT) at the balanced trim; s/4 is 0.12 mV, and half of it either way tells it from no step and from a half step |  | tt, slow, fast | 0.1145 |  | 0.1183 | 0.06 min and 0.18 max (project) | mV | quarter_step (quarter) | E |

The drawn core's own rows (signoff/eu_core.toml) are listed below, at tt from run core
of section 7. In the CI run named above, eu_core's whole sign-off (DRC, LVS and these
rows at every corner) ended SIGNOFF PASS.
A row that run core did not hold has no typ here, and the blocks' table below gives
its figures from that CI run.

| parameter | conditions | typ | limit | unit | row (bench) | source |
|---|---|---|---|---|---|---|
| phase margin of eu_core alone as a unity-gain follower | 10 pF, 10 kOhm, inputs across both pairs, trim balanced | 62.74 | 55 min | deg | core_pm (coreloop) | E |
| eu_core's VDD current with pdh high (bias and divider in power-down too), mean of 5 to 10 us after pdh rises; leakage only |  |  | 0.2 max (project) | uA | core_ipd (coreloop) | E |
| gate centroid distance, P input pair | layout/rules.py on the GDS | 0 | 0.01 max (project) | um | centroid_p_pair (rules) | GDS |
| gate centroid distance, replica pair of eu_trimref | layout/rules.py on the GDS | 0 | 0.01 max (project) | um | centroid_replica_pair (rules) | GDS |
| gate centroid distance, N input pair | layout/rules.py on the GDS | 0 | 0.01 max (project) | um | centroid_n_pair (rules) | GDS |
| gate centroid distance, folding mirror | layout/rules.py on the GDS | 0 | 0.01 max (project) | um | centroid_folding_mirror (rules) | GDS |
| gate centroid distance, top current sources | layout/rules.py on the GDS | 0 | 0.01 max (project) | um | centroid_top_sources (rules) | GDS |

Figures that no row holds, from the tt runs of section 7 (source E), are listed below.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| offset error | after calibration, 5 draws | 0.006645 | 0.009112 | 0.03022 | LSB | inl (run typ) |
| gain error | after calibration, 5 draws | 0.002466 | 0.1131 | 0.2174 | LSB | inl (run typ) |
| full-scale error | after calibration, 5 draws | 0.01392 | 0.1222 | 0.2261 | LSB | inl (run typ) |
| unity-gain frequency, least of six codes | nominal devices |  | 4.117 |  | MHz | loop (run typ) |
| loop gain at 10 Hz, least of six codes | nominal devices |  | 75.16 |  | dB | loop (run typ) |
| unity-gain frequency, least of six codes | nominal devices, at 105 C |  | 3.493 |  | MHz | loop (run typ) |
| signed untrimmed offset, mean | 200 draws |  | -0.1881 |  | mV | trimdc (run trimdc) |
| signed untrimmed offset, sigma | 200 draws, 95% interval 1.525 to 1.857 mV |  | 1.674 |  | mV | trimdc (run trimdc) |
| untrimmed offset, largest magnitude | 200 draws |  | 4.44 |  | mV | trimdc (run trimdc) |
| offset after calibration | 200 draws | 0.000405 | 0.04947 | 0.1501 | mV | trimdc (run trimdc) |
| draws above 1.5 mV after calibration | 200 draws |  | 0 |  | draws | trimdc (run trimdc) |
<!-- characteristics:end -->

Each drawn block is signed off on its own as well (signoff/CELL.toml, kind analog: the kit's DRC,
LVS against its schematic, its extraction, the layout rules of layout/rules.py and the block's own
rows on its extracted netlist). Their rows, from the same CI run, are listed below.

<!-- blocks:begin -->
Generated by scripts/results_table.py from the whole `signoff run signoff/CELL.toml` of each
drawn block, run beside the DAC's in the same CI of commit 40d7a39; do not edit by hand. Each
block's rows hold its extracted layout (the rules rows its GDS); the status is signoff's own text.

| block | verdict | DRC, LVS, PEX | row | figure (bench.name) | limit | status (signoff) |
|---|---|---|---|---|---|---|
| eu_core | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 15.1 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_core | PASS | pass, pass, pass | core_pm | coreloop.pm_deg | >= 55 deg | pass: 60.9323 deg (at least 55) at fast; 3 values from 60.932 to 63.937 |
| eu_core | PASS | pass, pass, pass | core_ipd | coreloop.core_ipd_ua | <= 0.2 uA | pass: 0.0176966 uA (at most 0.2) at fast; 3 values from 0.0063793 to 0.017697 |
| eu_core | PASS | pass, pass, pass | centroid_p_pair | rules.centroid_p_pair_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_core | PASS | pass, pass, pass | centroid_replica_pair | rules.centroid_replica_pair_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_core | PASS | pass, pass, pass | centroid_n_pair | rules.centroid_n_pair_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_core | PASS | pass, pass, pass | centroid_folding_mirror | rules.centroid_folding_mirror_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_core | PASS | pass, pass, pass | centroid_top_sources | rules.centroid_top_sources_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_ladder | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 11.2 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_ladder | PASS | pass, pass, pass | ladder_inl | ladder.inl_lsb | <= 0.25 LSB | pass: 0.109114 LSB (at most 0.25) at slow sample 3; 15 values from 0.058379 to 0.10911 |
| eu_ladder | PASS | pass, pass, pass | ladder_switch_ron | ladder.r_on_ppm_of_2r | <= 1000 ppm | pass: 783.963 ppm (at most 1000) at fast; 3 values from 725.38 to 783.96 |
| eu_ladder | PASS | pass, pass, pass | ladder_vref_current | ladder.i_vref_ua | <= 100 uA | pass: 95.5863 uA (at most 100) at fast; 3 values from 80.219 to 95.586 |
| eu_ladder | PASS | pass, pass, pass | centroid_msb_legs | rules.centroid_msb_legs_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_middiv | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 10.5 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_middiv | PASS | pass, pass, pass | middiv_vmid | middiv.vmid_ratio | >= 0.499 and <= 0.501 ratio | pass: 0.499845 ratio (at least 0.499, at most 0.501) at slow sample 3; 15 values from 0.49984 to 0.50009 |
| eu_middiv | PASS | pass, pass, pass | middiv_dv | middiv.dv_ratio | >= 0.98 and <= 1.02 ratio | pass: 0.996098 ratio (at least 0.98, at most 1.02) at fast sample 4; 15 values from 0.9961 to 1.0036 |
| eu_middiv | PASS | pass, pass, pass | middiv_current | middiv.i_ua | <= 25 uA | pass: 11.8603 uA (at most 25) at fast; 3 values from 9.9588 to 11.86 |
| eu_middiv | PASS | pass, pass, pass | centroid_divider_halves | rules.centroid_divider_halves_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_middiv | PASS | pass, pass, pass | centroid_dv_unit | rules.centroid_dv_unit_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_middiv | PASS | pass, pass, pass | middiv_ron | middiv.ron_ohm | <= 10 Ohm | pass: 7.92999 Ohm (at most 10) at fast; 3 values from 6.1028 to 7.93 |
| eu_middiv | PASS | pass, pass, pass | middiv_ipd | middiv.ipd_ua | <= 0.1 uA | pass: 0.00707059 uA (at most 0.1) at fast; 3 values from 0.00088082 to 0.0070706 |
| eu_comp | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 4.3 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_comp | PASS | pass, pass, pass | comp_decide | comp.t_decide_ns | <= 1000 ns | pass: 5.359 ns (at most 1000) at fast; 3 values from 4.463 to 5.359 |
| eu_comp | PASS | pass, pass, pass | comp_wrong | comp.wrong_decisions | <= 0 decisions | pass: 0 decisions (at most 0) at tt; 3 values from 0 to 0 |
| eu_comp | PASS | pass, pass, pass | comp_kickback | comp.kick_settle_ns | <= 5000 ns | pass: 608.718 ns (at most 5000) at fast; 3 values from 563.1 to 608.72 |
| eu_comp | PASS | pass, pass, pass | centroid_comp_mirror | rules.mirror_comp_um | <= 0.01 um | pass: 0 um (at most 0.01) at tt; 3 values from 0 to 0 |
| eu_calsw | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 8.8 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_calsw | PASS | pass, pass, pass | s1_ron | calsw.r_on_s1_ppm_of_2r | <= 1000 ppm | pass: 714.449 ppm (at most 1000) at slow; 3 values from 472.61 to 714.45 |
| eu_bias | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 5.18 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_bias | PASS | pass, pass, pass | bias_current | bias.idd_ua | <= 30 uA | pass: 27.5941 uA (at most 30) at fast; 3 values from 27.037 to 27.594 |
| eu_bias | PASS | pass, pass, pass | bias_itref | bias.itref_ua | >= 9 and <= 11 uA | pass: 10.6538 uA (at least 9, at most 11) at fast; 3 values from 10.408 to 10.654 |
| eu_bias | PASS | pass, pass, pass | bias_ipd | bias.ipd_ua | <= 0.1 uA | pass: 0.000489574 uA (at most 0.1) at fast; 3 values from 0.00011102 to 0.00048957 |
| eu_bias | PASS | pass, pass, pass | bias_wake | bias.wake_us | <= 5 us | pass: 0.64685 us (at most 5) at slow; 3 values from 0.64253 to 0.64685 |
| eu_lsup | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 10.5 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_lsup | PASS | pass, pass, pass | lsup_delay | lsup.tpd_ns | <= 50 ns | pass: 2.6812 ns (at most 50) at slow dvdd=1.08 vdd=3.6; 3 values from 2.6208 to 2.6812 |
| eu_lspd | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 10.5 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_lspd | PASS | pass, pass, pass | lspd_delay | lspd.tpd_ns | <= 50 ns | pass: 3.7 ns (at most 50) at fast dvdd=1.08 vdd=3.6; 3 values from 3.6 to 3.7 |
| eu_lspd | PASS | pass, pass, pass | lspd_default | lspd.default_err_ratio | <= 0.05 ratio | pass: 5.47686e-08 ratio (at most 0.05) at fast; 3 values from 3.7425e-12 to 5.4769e-08 |
| eu_lspd | PASS | pass, pass, pass | lspd_run_current | lspd.i_run_ua | <= 0.5 uA | pass: 0.0736405 uA (at most 0.5) at fast; 3 values from 0.0036124 to 0.07364 |
| eu_lsdown | PASS | pass, pass, pass | layout rules | rules.* (layout_rules.toml) | as listed | pass: lu_b 1.8 um; m1_wide_space 0 violations; m1_wide10_space 0 violations; m25_wide_space 0 violations; m25_wide10_space 0 violations; tm2_wide_space 0 violations |
| eu_lsdown | PASS | pass, pass, pass | lsdown_delay | lsdown.tpd_ns | <= 50 ns | pass: 2.212 ns (at most 50) at slow dvdd=1.08 vdd=3.6; 3 values from 1.8611 to 2.212 |
<!-- blocks:end -->

Figures that the noise and rails benches print beside their rows are listed below, from the
sign-off run of the CI of 0f44d7a (source E), before the power-down devices were added. The rows
noise and rails of the CI of 40d7a39 (table above) give the same least and greatest figures to the
digits shown.

| parameter | conditions | tt | slow | fast | unit | bench |
|---|---|---|---|---|---|---|
| output noise, rms, 10 Hz to 1 MHz | code 128 in RUN after calibration, VREF noiseless | 52.5 | 44.5 | 60.5 | uV | noise |
| output noise density at 1 kHz | the same | 207 | 178 | 230 | nV/rtHz | noise |
| output noise density at 100 kHz | the same | 51.1 | 43.3 | 59.0 | nV/rtHz | noise |
| output error at codes 0 to 3 and 252 to 255 | \|V(OUT) - code x VREF/256\| after calibration | 0.053 | 0.027 | 0.154 | LSB | rails |


The noise figure is a small-signal .noise of the DAC in RUN, where the calibration's comparator,
switches and controller are idle, because ngspice's devices make no noise in a transient. The kit's
rppd resistors do make thermal noise in .noise: one 2 um by 20 um unit of 2.62 kOhm gave
6.59 nV/rtHz, which is sqrt(4kTR) at 27 C. The density falls with flicker noise up to about
10 kHz and then flattens at 51 nV/rtHz at tt. By hand, the ladder's output resistance of one unit
(27.4 kOhm) accounts for 21 nV/rtHz of that floor.

The drift is the larger of |Vos(-40 C) - Vos(27 C)| / 67 K and |Vos(105 C) - Vos(27 C)| / 78 K,
where Vos is V(OUT) - V(VLAD) at code 128 with the trim word that the search found at 27 C. The
whole macro changes temperature together. On nominal devices the hot side sets it at every corner.

At the rails the error is largest at code 0. In the rails bench on commit 2eb2fa9, before the
op-amp's mirror and output stage changed, OUT kept a floor of 0.54 mV (tt), 0.32 mV (slow) and
1.39 mV (fast) above the ladder there. At codes 252 to 255 it is the same at all four codes
(0.021 to 0.027 LSB), which points to the N pair's own offset, left untrimmed by the calibration,
rather than to a loss of headroom.

## 6. Calibration timing and power-down

### 6.1 Calibration

The controller decides one trim bit at each rising CLK edge after a two-flop release of RST_N. The
sequence is listed below, counted in rising CLK edges after RST_N rises.

| edge | event |
|---|---|
| RST_N low | CAL = 1, DONE = 0, TRIM = c 32 (bit 5 on trial), h = 0; asynchronous |
| 1, 2 | the release passes the synchroniser |
| 3 to 8 | b5, b4, b3, b2, b1, b0 decided in turn, the next bit put on trial |
| 9 | h decided, DONE rises and CAL falls |
| after 9 | TRIM frozen; only RST_N starts a new calibration |

Each bit is kept when the comparator reads OUT > VMID (the trim is still short of the offset) and
cleared otherwise, so the search leaves the residual between 0 and half a trim step. When CAL falls,
the quarter step moves from the dump node to the lowering branch and centres it between -s/4 and
s/4. At 20 kHz the calibration
ends within 450 us of the release of RST_N. Each CLK period holds the phases below.

| phase | CLK | switches | action |
|---|---|---|---|
| integrate | high, and low until the comparator has decided | S2 and S4 closed, S3 open | both inputs on VMID; OUT moves from VMID at 2 pi UGF times (Vos - Vtrim) |
| strobe | falling edge (CMPCLK = CAL and not CLK) | as above | the StrongARM compares OUT with VMID; its latch holds the result to the next rising edge |
| reset | low, once the comparator's valid flag is up | S2 and S3 closed, S4 open | the follower returns OUT to VMID plus the residual |
| decide | rising edge | | the controller reads CMP and sets the next trial word |

The open-loop op-amp does not settle (its dominant pole is near 300 Hz), so each trial must start
from VMID and never from the rail where the last one ended. The integration gain over the 25 us of
CLK high is about 470 at 3 MHz, which divides the comparator's own offset. OUT is not valid until
DONE rises. In the dacmain bench (VDD ramp over 20 us, RST_N released at 30 us), DONE rose at the
9th edge at every corner (row done of section 5). With the supply ripple it rose at the 9th edge at
slow and fast for each of five strobe phases against the ripple's edges (doc/ripple-phase.md,
extracted core), and a strobe on the ripple's rising edge, the worst phase at fast, is the dacmain
bench's default.

### 6.2 Power-down

PD (DVDD level, active high) parks the macro. It acts at once, and only on the controller's outputs
that hold no state: DL = D & ~PD puts every ladder leg on VSS, CMPCLK is held low, and PDO drives
eu_lspd, whose outputs pdh and pdbh open or clamp every block that draws current. The table below
lists what each block does in power-down.

| block | in power-down |
|---|---|
| eu_bias | a series switch opens IBIAS's path into its diode, which leaves the pin to the SoC's source; vbn and vbnc are clamped to VSS and vbp and vbpc to VDD, so every tail, source, cascode and the replica's itref is off |
| eu_opamp | gp and vabp are clamped to VDD and gn and vabn to VSS, so both output devices and the class-AB pair are off; OUT is pulled to VSS through an NMOS |
| eu_trimref | both gate lines of the trim network (the difference mirror's and the M-2M's) are cut from their diodes and keep their charge |
| eu_middiv | an NMOS at its VSS end (200u/0.45u, 6 to 8 Ohm) opens, and VMID, VTRIM and VSW rise to VREF |
| eu_ladder | every leg on VSS through DL, so VREF carries leakage alone |
| eu_comp, eu_calsw, shifters | no static current in either mode |

The controller catches PD in its two-flop release synchroniser, which RST_N low or PD high sets
asynchronously. With DONE = 1, TRIM and DONE hold through power-down and no calibration follows the
wake. With DONE = 0, the search restarts from its first trial at the next CLK edge, because a trial
integrated with the op-amp off means nothing, and DONE rises at the 9th CLK edge after PD falls; a
PD pulse shorter than a clock period restarts a running search as well. While DVDD is absent,
eu_lspd's latch comes up in power-down (a weak pull-up and a keeper, 0.074 uA at most in RUN); the
other shifters hold whatever state the VDD ramp left, so OUT and the trim word mean nothing until
DVDD is up and RST_N has been released.

The figures of the mode are listed below, from the pd bench (the macro with the balanced trim word
c = 31, h = 1 on DC sources, its code and PDO driven as the controller drives them, every block
extracted) and the ipd_dvdd bench (the routed controller's CDL with the kit's standard-cell SPICE),
in the CI of 7e95d35. Each PD cycle lasts 16 us, from code 255 and from code 4. The wake_offset
figures hold for the balanced word. A word with h = 0, such as the one that the calibration leaves
on nominal devices (trim word 31, c = 31 and h = 0, in `make main` at tt), takes longer to come back
within 0.1 mV, and the pd bench gives no figure for it.

| parameter | tt | slow | fast | limit (project) | row |
|---|---|---|---|---|---|
| VDD + VREF + IBIAS current, 10 to 15 us after PD rises, code 255 | 0.016 uA | 0.012 uA | 0.053 uA | 1 uA | ipd |
| DVDD current of the controller, PD high, CLK stopped | 0.014 uA | 0.0015 uA | 1.43 uA | 2 uA | ipd_dvdd |
| PD falling to OUT within 0.5 LSB, worse of codes 255 and 4 | 0.58 us | 0.70 us | 0.64 us | 10 us | wake |
| PD falling to the offset within 0.1 mV of its value before PD | 0.85 us | 1.22 us | 2.20 us | 20 us | wake_offset |
| VDD current after the wake against before PD | 7e-5 % | 7e-5 % | 3e-5 % | 2 % | wake_idd |
| overshoot of OUT at the wake, code 255 | 0.12 LSB | 0.001 LSB | 1.04 LSB | printed | |
| overshoot of OUT at the wake, code 4 | 18.0 LSB | 20.8 LSB | 14.2 LSB | printed | |

At code 4 the output stage restarts before the loop has taken hold: OUT rises from VSS to about
0.2 V within 50 ns, 0.4 us after PD falls, and is back within 0.5 LSB 0.1 us later (pd bench at
slow), so a load that cannot take 0.2 V for 0.1 us should wake the DAC at code 0 or hold it off
until the wake time has passed. The trim word is not affected. The trim network's held gate lines
lose about 5 mV a millisecond at fast, so the wake_offset figure holds for a power-down that the
held lines ride out; a power-down long enough to empty them wakes as an unheld line would, in up
to 26.5 us (section 9).

## 7. Typical curves

Each curve is drawn by `make curves` (scripts/curves.py) from `signoff sim` runs at the tt corner
into build/curves/, one thread a simulation and CORES simulations at a time (8 for this edition,
`make curves CORES=8`). Every curve comes from the whole DAC's transistors with every analog block
from its extracted layout (source E), on nominal devices unless a caption names draws. The same script checks each plotted table against the figure that
its bench printed, and writes section 5's table.

<!-- runs:begin -->
Generated by scripts/curves.py (`make curves`); do not edit by hand. The runs of this
edition are listed below, each with the commit of its sources and the files of ip/,
benches/, layout/, euptrim_meas/, signoff/ and rtl/ that differed from that commit.

| run | command (with `--out build/curves/RUN`) | commit | local changes | started | minutes |
|---|---|---|---|---|---|
| typ | `signoff sim signoff/euptrim.toml inl trim settle psrr loop ring --corner tt -j 8` | 0f44d7a | signoff/pending | 2026-12-26 07:37 UTC | 4.7 |
| core | `signoff sim signoff/eu_core.toml coreloop rules --corner tt -j 8` | 0f44d7a | signoff/pending | 2026-12-26 07:42 UTC | 0.1 |
| curves | `signoff sim benches/curves/curves.toml loop_curve psrr_curve --corner tt -j 8` | 0f44d7a | signoff/pending | 2026-12-26 07:42 UTC | 0.5 |
| trimdc | `signoff sim signoff/euptrim.toml trimdc --corner tt --samples 200 -j 8` | 0f44d7a | signoff/pending | 2026-12-26 07:42 UTC | 9.8 |
| noise | `signoff sim signoff/euptrim.toml noise --corner tt -j 8` | 0f44d7a | signoff/pending | 2026-12-26 07:52 UTC | 0.4 |
| pd | `signoff sim signoff/euptrim.toml pd --corner tt -j 1` | 7e95d35 | signoff/pending | 2026-12-26 12:32 UTC | 1.9 |
<!-- runs:end -->

### 7.1 INL and DNL

![INL and DNL after calibration, five draws, tt](curve_inl_dnl.png)

Run typ, bench inl: the five fixed-seed draws of the row inl at tt, with the sign-off's seeds. Each
draw is calibrated by trimdc's search and then stepped through codes 4 to 255 as a staircase
transient, 1 us a code. The largest |INL| is 0.161 LSB and the largest |DNL| 0.159 LSB, against the
specification's 1 LSB and the stretch rows' 0.5 LSB. The steps at codes 64, 128 and 192 are the
ladder's major carries.

### 7.2 Offset before and after calibration

![Offset before and after calibration over 200 draws, tt](curve_offset_draws.png)

Run trimdc, bench trimdc: 200 fixed-seed draws at tt with every block extracted. Each draw runs the
calibration's search as operating points, then RUN at code 128, and then the balanced trim (c = 31,
h = 1) for the untrimmed offset. Left, the signed untrimmed offset: mean -0.19 mV, sigma 1.67 mV
(95% interval 1.52 to 1.86 mV), largest magnitude 4.44 mV. The narrowest trim span of the sign-off,
about 14.2 mV at slow and 105 C, lies 8.5 sigma out (7.6 at the interval's upper end). Right,
|offset| after the search and the quarter step against the untrimmed offset: median 0.049 mV,
largest 0.150 mV, no draw above 1.5 mV. The first 20 draws have the seeds of the sign-off's 20 at tt
(sigma 1.16 mV here). The sign-off of section 5 is of a later design, whose extracted netlists order
the devices anew, so the same seeds draw other devices there (sigma 1.65 mV at tt, design note 40).
The records doc/trimdc-draws-*.md were made on the schematic before the core was drawn, the quarter
step added and the folding mirror resized, and each names its run.

### 7.3 Settling

![Full-scale steps, rising and falling, tt](curve_settle.png)

Run typ, bench settle: code 4 to 255 at 10 us and back to 4 at 30 us, with 2 ns edges on the D pins
and OUT into 10 pF and 10 kOhm. The lower plots give OUT's distance from its final value, with the
0.5 LSB band shaded. OUT settles within 0.5 LSB 338 ns after the worse of the two edges, against
the specification's 2 us.

### 7.4 Loop gain and phase

![Loop gain and phase of the buffer, tt](curve_loop.png)

Run curves, bench loop_curve (benches/curves/loop_curve.sp): the loop bench's voltage injection
between eu_calsw's INN terminal and the op-amp's input, at codes 16, 128, 192 and 240 in RUN with
the balanced trim. Code 192 lies in the P-to-N hand-over about VSW (1.82 V, near code 194), where
the input stage's gm peaks, so the unity-gain frequency is highest and the phase margin least. The
phase margin is 74.6, 75.4, 67.1 and 70.8 degrees at the four codes, with the unity-gain frequency
between 4.12 and 5.60 MHz. The loop bench itself (run typ) prints the worst of its codes at tt,
which lie in the measured hand-over. The loop gain at low frequency is least at code 16 (OUT at 0.15 V), near the lower
rail.

### 7.5 Supply rejection against frequency

![PSRR from VDD to OUT at mid-code, tt](curve_psrr.png)

Run curves, bench psrr_curve (benches/curves/psrr_curve.sp): the psrr bench's AC source on VDD at
code 128 in RUN with the balanced trim, swept from 10 Hz to 100 MHz. The rejection is 35.4 dB at 100
kHz against the specification's 30 dB, and it falls with the loop gain, by about 20 dB a decade,
toward the loop's unity-gain frequency.

### 7.6 Trim transfer

![Trim transfer at -40, 27 and 105 C, tt](curve_trim.png)

Run typ, bench trim: the follower at code 128 in RUN, stepped through the trim codes c = 0 to 63
with h = 0, then c = 63 and the balanced c = 31 with h = 1 (squares), at -40, 27 and 105 C. The
upper plot gives OUT against its value at the balanced trim, so it is the input-referred trim shift.
The lower plot gives the step between neighbouring codes against the specification's 0.6 mV. Over
the three temperatures the span down is 14.28 to 14.69 mV and the span up 14.63 to 14.88 mV, both
least at 105 C, and the largest step is 0.472 to 0.492 mV (the same to 0.01 mV as with eu_core alone
extracted), because the step follows the P pair's gm
through eu_trimref.

### 7.7 Layout of eu_core

![eu_core layout, 131 x 253 um](eu_core_layout.png)

The picture is written by `make layout-png` from the GDS that layout/eu_core.py draws, and no
simulation is involved. The PMOS rows (top sources, current switch, input pairs with the replica
pair, cascodes and output device) are placed from VDD at the top, the two 40 x 40 um Miller
capacitors in the middle with the output stage's damping RC to their right, and the NMOS rows and
the trim row towards VSS at the bottom. The ports are labelled on metal at the top and bottom edges,
and OUT on the right.

### 7.8 Layouts of every block

![Every drawn block at one scale](blocks_layout.png)

The picture places every block's GDS side by side at one scale, as `make layout-png` writes it
(layout/picture.py). Each block is drawn by its own script in layout/ from the kit's PCells, with
the primitives that every script shares in layout/primitives.py. The table below lists each block's
size.

<!-- sizes:begin -->
Generated by layout/picture.py from the GDS files that make layout draws; do not edit by hand.

| block | width (um) | height (um) | area (um2) |
|---|---|---|---|
| eu_core | 133.7 | 249.0 | 33277 |
| eu_ladder | 113.9 | 286.3 | 32608 |
| eu_middiv | 140.7 | 128.6 | 18090 |
| eu_comp | 46.5 | 27.9 | 1296 |
| eu_calsw | 38.5 | 39.4 | 1517 |
| eu_bias | 68.7 | 20.4 | 1402 |
| eu_lsup | 14.0 | 30.1 | 422 |
| eu_lspd | 14.0 | 33.0 | 462 |
| eu_lsdown | 4.4 | 10.3 | 45 |
<!-- sizes:end -->

The matched groups are drawn as follows, and layout/rules.py measures each one on the GDS (section
5 gives the rows).

| block | matched group | arrangement |
|---|---|---|
| eu_ladder | the 2R legs of bits 7, 6 and 5 | one row of 27 rppd units, dummies on VSS at both ends, each MSB leg's two units mirrored about the centre unit; every leg's switches drawn alike, the termination's dummy switch among them |
| eu_middiv | the 60 units above VMID against the 60 below it, and the dV unit | five rows in a ring of dummies, the outer rows ABBA and the dV unit (VMID to VTRIM) at the array's centre |
| eu_comp | the input pair and the latch | mirror-symmetric about the cell's axis |
| eu_lsup | the cross-coupled pair and the pull-downs | mirror-symmetric, out and outb sides alike |

### 7.9 Output noise

![Output noise density at code 128, tt](curve_noise.png)

Run noise, bench noise: .noise from VREF's source to OUT at code 128 in RUN after the calibration's
search, 20 points a decade from 10 Hz to 1 MHz. The script checks the density at 1 kHz and
100 kHz and its own integral of the curve against the bench's figures. The integrated noise is
52.5 uV rms, 0.0056 LSB, against the project's 0.1 LSB.

### 7.10 Phase margin against the load capacitance

![Phase margin against the load capacitance](curve_pm_load.png)

Run pm-load (`make pm-load`, scripts/pm_load.py, doc/pm-load.md): the loop bench at 10, 20, 50 and
100 pF, each in parallel with 10 kOhm, at tt, slow, fast and at slow with 105 C, on commit af21de5
(eu_core extracted, before the quarter step was drawn into its trim row). Each point is the worst
phase margin over the loop bench's codes, which always fell in the P-to-N hand-over. The largest
swept load that keeps 45 degrees at every corner and code is 50 pF (48.9 degrees at fast), and the
project's row pm_50pf holds that load in every sign-off. At 100 pF the margin falls to 34.7 degrees
at fast, so a load above 50 pF is outside the datasheet's range. The margins, in degrees, are
listed below.

| corner | 10 pF | 20 pF | 50 pF | 100 pF |
|---|---|---|---|---|
| tt | 63.9 | 60.9 | 51.9 | 39.0 |
| slow | 64.4 | 61.5 | 53.3 | 41.6 |
| fast | 62.3 | 59.0 | 48.9 | 34.7 |
| slow, 105 C | 67.3 | 64.7 | 56.6 | 44.5 |

### 7.11 Wake from power-down

![OUT and the offset after PD falls](curve_wake.png)

Run pd (`make curves CURVES=wake`, the pd bench at tt, every block extracted, commit 7e95d35): OUT
and the change of the offset (OUT - VLAD) against its value before PD, from 1 us before PD falls to
10 us after, for the wake at code 255 and at code 4, with the balanced trim word c = 31, h = 1 on DC
sources. The dashed lines mark the wake and wake_offset figures that the bench printed (0.58 and
0.82 us at code 255, 0.46 and 0.85 us at code 4). A word with h = 0, which the calibration leaves on
nominal devices, takes longer to come back within 0.1 mV (section 6.2). The spike at code 4 is the
output stage's restart of section 6.2. While PD is high, OUT and VLAD sit at VSS, so the offset has
no meaning there.

## 8. Changes from the 90 nm original

euptrim improves on the DAC described in "Digital Offset Calibration of an OPAMP Towards Improving
Static Parameters of 90 nm CMOS DAC" (Radioengineering, vol. 23, no. 3, 2014). The changes and their
reasons are listed below, with the article's section or table in parentheses.

| part | 90 nm original | euptrim | reason |
|---|---|---|---|
| process, supply, temperature | standard 90 nm CMOS at 2.5 V, evaluated at 25 C (4) | IHP SG13G2 sg13_hv devices, VDD 3.0 to 3.6 V, -40 to 105 C | the SoC's analog supply, and an output of 0 to 2.4 V with headroom for the rail-to-rail stages |
| offset detector | a simple inverter reads the op-amp output against VDD/2 (3.2) | a StrongARM comparator reads OUT against VMID, the voltage on both op-amp inputs | an inverter's threshold moves with process, temperature and supply; one VMID on the inputs and the comparator cancels the divider's error, and the comparator's own offset is divided by the integration gain of about 470 |
| calibration reference | VDD/2 | VMID = VREF/2 from a divider of the reference | the offset is trimmed at mid-scale in the reference's terms, and a supply that carries ripple does not move it |
| control logic | a serial counter (3.2), with a SAR compared in (Tab. 1) | a 7-step SAR in synthesisable SystemVerilog, DONE at the 9th CLK edge | a fixed calibration time of 450 us at 20 kHz against up to 64 counter steps; the SAR also gave the lowest spread after trimming in Tab. 1 |
| mean-offset correction | a second converting network of one order lower keeps a 1 LSB correction current in one side after trimming (3.3) | eu_halfstep, one unit current decided as the SAR's last bit, and a half unit applied in RUN alone | the half step is part of the search, so the residual ends between 0 and half a step, at the cost of one unit and one clock; the quarter step, on the dump node during the search, then centres it between -s/4 and s/4 (a step that were on during the search would be cancelled by it) |
| trim step over temperature | an M-2M network, evaluated at 25 C only (3.1, 4) | the M-2M reference comes from eu_trimref, a replica of the P input pair at VMID against VTRIM, so the step is 3 dV / 128 = 0.469 mV | the hv PMOS mobility moves gm_p by about 1.5 : 1 from -40 to 105 C, which would push a fixed step out of the 0.381 to 0.6 mV window that the 12 mV span and the 0.6 mV step need |
| trial sequence | the trim is stepped until the output differs from the reference (3.3) | each trial integrates from VMID, and once the comparator has decided, S3 closes the follower and S4 opens until the next edge | the open-loop op-amp does not settle, so a trial that began at the rail left by the last one would misread a residual of a few mV |
| op-amp | rail-to-rail input, folded cascode, push-pull inverter output with common-mode feedback (3.1) | complementary pairs with a current switch at VSW = 91/120 VREF, folded-cascode summing circuit, floating class-AB output, cascoded Miller compensation, a series RC on the output PMOS gate | the current switch keeps the N pair under 1% of the tail at VMID, so the trim found there holds for every code below the hand-over; the class-AB stage sets a defined quiescent current; the RC damps the output stage's local loop, which rang at about 80 MHz and oscillated with the extracted core (doc/design-notes.md, note 11) |
| untrimmed offset | standard deviation 5.5 mV, -17.4 to 18.2 mV (Tab. 1) | sigma of 1.61 to 1.65 mV (20 draws a corner, section 5) and 1.67 mV (200 draws at tt, section 7.2) | the input pairs, the folding mirror and the top sources are sized for matching (each input device at least 150 um^2), so the untrimmed spread sits far inside the 14 mV span |
| layout | not described | eu_core drawn by a script from the kit's PCells, with common-centroid input and replica pairs, measured by the project's rules script, DRC clean and LVS matched | the offset that the trim must cover depends on matching that only the layout shows, and every bench simulates the extraction |
| verification | one corner, 200 Monte Carlo runs in a commercial simulator (4) | ngspice at tt, slow and fast with fixed-seed draws, the whole DAC with its controller in one transient through d_cosim | the calibration is a loop of analog and logic that only a mixed simulation shows closing |

Calibration of the ladder itself, which the article names as the way to improve its results further
(5), is not part of euptrim either.

The article's results after trimming and those of euptrim are compared below. The article's figures
are signed ranges, for the op-amp alone with the SAR and the correction circuit (Tab. 1) and for the
DAC over its 200 Monte Carlo runs (Tab. 2). euptrim's are magnitudes from the sign-off run of
section 5 and from the runs of section 7, all with every block extracted.

| figure | 90 nm original, after trimming | euptrim, after calibration | run |
|---|---|---|---|
| op-amp offset | -0.668 to 0.754 mV, sd 0.331 mV | 0.214 mV at most (60 draws, tt, slow, fast); 0.150 mV at most, median 0.049 mV (200 draws, tt) | trimdc, sign-off of 40d7a39 and run trimdc (0f44d7a) |
| INL | -1.30 to 1.34 LSB | 0.210 LSB at most (15 draws, tt, slow, fast) | inl, sign-off of 40d7a39 |
| DNL | -0.56 to 0.64 LSB | 0.110 LSB at most (the same draws) | inl, sign-off of 40d7a39 |
| offset error | -1.02 to 1.04 LSB | 0.007 to 0.030 LSB (5 draws, tt) | inl, run typ |

The article's INL and DNL include its ladder's mismatch in 90 nm and euptrim's that of rppd units of
27.4 kOhm, 2 um wide, so the comparison shows the design as a whole rather than the trim alone.
Offset, gain and full-scale error before and after calibration over 200 draws come from the model
(`make model-draws CORNER=tt`, doc/model-draws.md, each source's sigma fitted to 32 transistor draws
of the extracted core): at most 0.522 LSB of offset error before calibration and 0.045 LSB after,
0.474 LSB of gain error, and 0.325 LSB of full-scale error before and 0.429 LSB after (model).

## 9. Open items

signoff/pending holds every row and part that is not met or not built yet. Its items at the time
of this edition are listed below, with their best figures.

| item | state |
|---|---|
| ugf_rail | the buffer's unity-gain frequency at codes 2, 4 and 8 (OUT 19 to 75 mV into 10 kOhm to VSS) is 1.68 MHz at fast, code 2, against the op-amp's 3 MHz budget (loop bench, every block extracted, CI of d7793e7; 1.97 MHz at tt, 2.37 MHz at slow), and 1.66 MHz at fast in the CI of 40d7a39. There xmno carries its rest current below its saturation voltage, so the loop gain near the lower rail is the output stage's and not the op-amp's gm over Cc (doc/design-notes.md, note 21). Out of reach after three recorded attempts: the doubled rest current gave 1.69 MHz, Miller capacitors 0.57 times as large 2.07 MHz with the phase margin at 45.5 degrees (17.3 at 50 pF), and the output devices twice as wide besides 1.73 MHz (loop bench at fast with eu_core extracted and the other blocks from their schematics; the last two on the schematic). The phase margin is met at these codes, at 10 pF and at 50 pF, and so are the settling from code 4 and the error at the rail codes. |
| wake_offset_emptied_line | the trim network's gate lines are held in power-down and lose about 5 mV a millisecond at fast. After a power-down long enough to empty them, the offset recovers as an unheld line does: 26.5 us at fast (code 63) and 21.9 us at slow (code 0 after 1 ms of power-down) in a follower deck of the schematic outside CI, against the 20 us of wake_offset (doc/design-notes.md, note 33). The pd bench holds 16 us of power-down, which the held lines ride out, and has no case of the emptied line yet. |
| offset_cal_centred | the largest calibrated offset over 20 draws a corner is 0.214 mV at fast, draw 5, against the project's 0.20 mV (trimdc, every block extracted, CI of 3d5e844, and the same in the CI of 40d7a39). The other 59 draws gave at most 0.124 mV in the CI of 3d5e844. That draw's untrimmed offset (0.33 mV) lands on the M-2M's major carry, whose step from c = 31 to 32 is 0.593 mV there against 0.47 mV nominal, so the words (31, h = 1) and (32, h = 0) lie 0.358 mV apart against the half step's 0.235 mV. The search keeps the residual below that gap (+0.214 mV at c = 31, h = 1), while c = 32, h = 0 would give -0.144 mV (doc/design-notes.md, note 40). No fix has been tried yet. The specification's 1.5 mV is met on every draw. |
| ci_time | `bash .ci/run` took 6110 s on 8 cores on a clean clone of d8e7ada, over its 1800 s, on a machine where each drawn block's own sign-off took 1.2 to 2.5 times as long as in the CI of 40d7a39 (2746 s there). The whole DAC's spec check took 3967 s, bound by the cores and ending on the model bench at slow (26 minutes), and its faults' check 2113 s, which waits on the model run at slow of the fault ladder_leg_one_unit (28 minutes; doc/design-notes.md, notes 38 and 42). |

The buffer's unity-gain frequency from code 16 up, which sets the calibration's integration gain,
the settling and the supply rejection, is at least 3.94 MHz at every corner and 3.11 MHz at slow
with 105 C (rows ugf and ugf_slow_hot in the CI of 40d7a39, every block extracted), and the
op-amp's block bench
gives at least 3.77 MHz at every crossing (doc/crossings.md, schematic).
