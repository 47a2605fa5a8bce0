.. ================================================================================================
.. design_review.rst  review cases and the runs that cover them
.. ================================================================================================

Design review cases
===================

The plan's design review came in four rounds: R1-R5 before the first circuits, S1-S7 before the
core was drawn, T1-T5 on the plan beyond the specification after the core was drawn, U1-U5 on the
power-down mode and the assembled macro, and the level-shifter case between the first two. The table below gives each
failing case, its severity, the fix (or the reason for none) and the test or run that covers it.
"Sign-off" is a whole ``signoff run`` in CI on a clean clone; "recorded" runs are make targets
outside CI, whose records are in doc/. Figures come from the schematic unless the run says
"extracted".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - In CAL the open-loop op-amp ramps from wherever the last trial left OUT, usually a rail, so
       a trial with a residual of a few mV is read wrongly (trimdc's operating points cannot show it).
     - high
     - Every trial integrates from VMID: once the StrongARM has decided, S3 closes the follower and
       S4 opens until the next rising edge.
     - Row offset_cal_transient (dacmain, tt, slow, fast), sign-off; dacmain on trimdc's
       largest-offset draw and three 2-5 mV draws at each corner, recorded
       (``make dacmain-draws``, doc/dacmain-draws-*.md).
   * - R2
     - With a fixed trim current, gm_p moves about 1.5 : 1 over temperature and the step leaves its
       0.381-0.6 mV window at ff -40 C and ss 105 C.
     - high
     - eu_trimref, a replica of the P pair at VMID against VTRIM, sets the trim reference, so the
       step is 3 dV / 128.
     - Trim bench at -40, 27 and 105 C at each corner (rows trim_span_neg, trim_span_pos,
       trim_step), sign-off; crossings, recorded (``make crossings``, doc/crossings.md).
   * - R3
     - The half-step bit pointed away from the threshold, leaving a residual in [s/2, 3s/2).
     - medium
     - h = 1 sends one unit to the raising branch, h = 0 to a dump node; reset puts bit 5 on trial;
       one rule for all seven bits. Balanced trim is c = 31, h = 1.
     - Logic bench (offset swept over +-12 mV in s/8 steps), sign-off; trim's half_mv; trimdc.
   * - R4
     - The current switch's hand-over reached VMID, and no bench measured the phase margin through
       it.
     - high
     - VSW at 0.75 VREF (1.8 V), later 91/120 VREF (1.82 V, design note 13); the loop bench adds
       three codes across the hand-over.
     - Row pm (loop bench at six codes), sign-off; row core_pm (coreloop, eu_core alone, extracted),
       sign-off of eu_core.
   * - R5
     - The trim bench measured the positive span on 31 steps.
     - low
     - The bench applies the balanced code and both extremes.
     - Rows trim_span_pos and trim_span_neg, sign-off.
   * - Level shifters
     - The pins allow VDD 3.6 V with DVDD 1.08 V, which no locked corner reaches: a weak pull-down
       against loads driven by 3.6 V could stick.
     - high
     - eu_lsup's pull-downs 10u/0.45u against 0.6u/1.5u loads.
     - Rows lsup_vdd_high_dvdd_low and function_vdd_high_dvdd_low (slow, VDD 3.6 V, DVDD 1.08 V),
       sign-off; the kit's sf corner, recorded (``make lsup-sf``); the skewed crossings
       (``make crossings``).
   * - S1
     - With ladder weights taken from the ladder's own bench, fault 2 reproduces itself in the
       model, and an ideal DAC already meets model_agree.
     - high
     - Weights fitted from single-bit runs, the model's own 256-code INL as a row, model_agree on
       five draws.
     - Model bench (model/euptrim.va, scripts/model_bench.py), sign-off: row model_agree at tt,
       slow, fast (0.041, 0.033, 0.129 LSB), row model_agree_draws on five draws at tt at most
       0.15 LSB (0.060 at most, where an ideal DAC gives 0.188), rows model_inl and model_dnl;
       fault ladder_leg_one_unit fails model_inl (28.97 LSB in a patched copy, while model_agree
       stays met). ``make model-linearity`` (doc/model-linearity.md), extracted core.
   * - S2
     - Once eu_core is extracted, a patch of ip/eu_m2m.sp alone no longer changes what is
       simulated, so fault 1 stops being caught.
     - high
     - Fault 1 crosses the M-2M's tl and tr straps in layout/eu_core.py and ip/eu_m2m.sp alike,
       built with ``make layout``.
     - Fault m2m_branches_swapped in signoff/euptrim.toml (fails offset_cal_nominal), sign-off.
   * - S3
     - An exchange of one A and one B finger of the P pair's common centroid passes LVS.
     - medium
     - layout/rules.py measures the distance between the gate centroids of each matched group's
       two nets on the GDS.
     - Rules bench rows in signoff/eu_core.toml and fault p_pair_fingers_exchanged, sign-off of
       eu_core.
   * - S4
     - A 200-draw record either draws the offsets without the summing circuit's current error
       (biased) or resamples CI's few draws (its sigma known within 0.6-2.9 times).
     - medium
     - Each source has its own sigma, fitted to at least 30 transistor draws of the block benches.
     - ``make model-draws CORNER=tt`` (doc/model-draws.md): each source's sigma fitted to 32
       transistor draws of the model bench at tt (extracted core) with its 95% interval beside the
       tails it sets, then 200 fixed-seed model draws; offset 0.522 LSB before and 0.045 LSB after
       calibration at most. Measurement code tested by pytest (tests/test_calib.py).
   * - S5
     - eu_m2m's series units (4u/20.45u) and branch units (4u/20u) cannot share one poly line
       within LVS's 1%.
     - medium
     - The series units sit on their own gate segment in the same row and orientation; eu_m2m.sp
       says why they are longer.
     - LVS of eu_core, sign-off of eu_core.
   * - S6
     - The untrimmed offset's RMS of 4.2 mV left the narrowest trim span at 3.3 sigma, about 0.1%
       of parts untrimmable.
     - high
     - The folding mirror at W/L 6 (4 x 12u/8u a side), the top sources at 4 x 50u/5u, the Miller
       capacitors at 40 x 40 um (doc/design-notes.md, note 9).
     - Row offset_raw_sigma (trimdc, 20 draws at tt, slow, fast, at most 3.1 mV), sign-off;
       200 draws at each corner, recorded (``make trimdc-draws``, doc/trimdc-draws-*.md): sigma
       1.45-1.48 mV (95% interval up to 1.64 mV), schematic; the narrowest span at 8.5 sigma.
   * - S7
     - dacmain put every strobe in the middle of a ripple half-period, never on a ripple edge.
     - medium
     - A recorded sweep of the strobe's phase against the ripple edge; the bench's default moves to
       the worst phase.
     - ``make ripple-phase`` at slow and fast on trimdc's largest-offset draw, recorded
       (doc/ripple-phase.md, extracted core, sources of b2c72aa): five phases at slow and fast, two
       of them on a ripple edge. At fast a strobe on the ripple's rising edge (0.01 us) or in the
       ripple's low half decided the half step the other way (0.292 mV after calibration against
       0.061 mV at 0.25 us), so the dacmain bench's default moved to 0.01 us; row offset_ripple,
       sign-off.
   * - T1
     - A quarter step that is on during the search as well as in RUN is part of the offset that
       the search cancels, so the residual stays in [0, s/2) (trimdc at tt on cef6481, extracted
       eu_core: all 20 draws positive, mean +0.138 mV, largest 0.226 mV).
     - medium
     - eu_halfstep's quarter step (I_u/2, eight series 1u/71u units) goes to the dump node while
       CAL is high and into tl, the branch that lowers OUT, once CAL falls (design note 17).
     - Rows offset_cal_mean (signed mean of trimdc's 20 draws within +-0.05 mV) and
       offset_cal_centred at tt, slow and fast, sign-off: signed mean -0.027 to +0.003 mV over the three corners, worst 0.164 mV (slow, draw 1), extracted eu_core, CI of 73f4313. Fault
       quarter_step_on_in_cal (the step kept on in CAL, in layout and schematic alike) fails
       offset_cal_mean, sign-off.
   * - T2
     - Raising the output stage's branch or rest current without the class-AB reference stacks
       that set it starves the output, so its pole drops and the margin at 50 pF falls.
     - medium
     - The rest current doubled together with its stacks (xmsn 40u, xmsp 32u, xmabnr and xmabpr
       doubled, 20 uA each), so both sides of each translinear loop keep one current density
       (design note 14, attempts 4 and 6).
     - The loop bench prints the rest current beside the phase margin: 102, 93 and 109 uA at tt, slow and fast (CI of 73f4313, extracted eu_core; 40-55 uA before); row pm_50pf
       at every corner, sign-off: 48.9 degrees at fast, 53.3 at slow (CI of 73f4313).
   * - T3
     - More tail current moves ptail, and with it the hand-over, toward VMID, so the trim step
       shrinks and the span rows near 12 mV.
     - medium
     - The tails' current is unchanged; the UGF came from the Miller capacitors (33 x 33 um)
       after the folding mirror's pole moved out, so VSW and the bounds of design note 13 stand.
     - Rows trim_span_neg and trim_span_pos at -40, 27 and 105 C, sign-off: at least 14.22 mV down and 14.58 mV up (slow, 105 C, CI of 73f4313); the
       N share at VMID at the crossings (``make crossings`` of b1fc37d, doc/crossings.md,
       schematic).
   * - T4
     - The UGF gap between fast and slow-hot is mostly the MIM corners, so a constant-gm bias would
       not close it; the lever is the phase margin at fast.
     - high
     - The folding mirror in 9u/6u fingers (the same W/L at 0.56 times the gate area at nb) moved
       its pole out, the bound of the margin at fast, so the Miller capacitors came down from
       40 x 40 to 33 x 33 um (design note 14, attempts 4-6).
     - Rows ugf_slow_hot, ugf (codes 16 up) and pm at every corner, sign-off: 3.17 MHz at slow and 105 C (2.35 before), at least 4.01 MHz at the three corners from code 16 up, pm at least 62.3 degrees (CI of 73f4313, extracted eu_core);
       ugf_rail (codes 2-8) open in signoff/pending, out of reach after three recorded attempts
       (design note 21); idd at tt 381.6 uA (dacmain) against
       the 400 uA budget; ``make crossings`` of b1fc37d: the op-amp's UGF at least 3.77 MHz at
       every crossing.
   * - T5
     - A centred residual's worst case (0.28 mV less s/4) sits above a 0.15 mV row, and trimdc
       printed no signed calibrated figure for a mean.
     - low
     - Rows at 0.20 mV worst and +-0.05 mV mean, on offset_cal_signed_mv, which trimdc prints
       beside offset_cal_mv.
     - Row offset_cal_centred (trimdc's 20 draws at tt, slow, fast, at most 0.20 mV), sign-off:
       0.164 mV worst of 60 draws (CI of 73f4313, extracted eu_core).
   * - U1
     - In power-down, with IBIAS's clamp turning xmsp off, vabp rests on its unbiased diode stack
       and xmabp conducts from the gp clamp (VDD) to the gn clamp (VSS): 9.3 uA at slow.
     - high
     - vabp is clamped to VDD and vabn to VSS together with gp and gn (eu_opamp), and the circuit
       fault became eu_middiv's series switch left out.
     - Row ipd at every corner on the pd bench, sign-off: 0.012 to 0.053 uA (CI of 7e95d35, every
       block extracted); eu_core's own row core_ipd, 0.006 to 0.018 uA (eu_core's sign-off in the
       same CI); fault middiv_switch_left_out fails ipd, sign-off: 9.97 to 11.9 uA.
   * - U2
     - The routed controller leaks about 1 to 2 uA from DVDD at ff, 105 C, 1.32 V, which d_cosim
       does not show (2.18 uA with 18 flip-flops and 15 delay gates that the flow added for hold).
     - high
     - ipd holds VDD, VREF and IBIAS; ipd_dvdd simulates the routed controller's CDL (OpenROAD's
       write_cdl) with the kit's standard-cell SPICE at the corner. The controller has 13
       flip-flops, CAL is ~DONE and the flow pads no path (hold uncertainty and margin 0.02 ns,
       no input buffers): 96 cells in all and no delay gate.
     - Row ipd_dvdd at every corner, sign-off: 0.0015 uA at slow, 0.014 uA at tt, 1.43 uA at fast
       (CI of 7e95d35); rows flow_setup (48.9 ns) and flow_hold (0.11 ns), sign-off.
   * - U3
     - Benches cannot drive a macro that holds its controller: TRIM, CAL and CMPCLK stop being
       inputs.
     - high
     - signoff/euptrim.toml stays on the extracted leaves with the controller in d_cosim; the
       assembled macro gets its own configuration.
     - Not built yet: the assembled macro is the next stage of the plan (section 5b).
   * - U4
     - The CI budget does not close with every block drawn and the power-down rows.
     - medium
     - Every configuration runs side by side with its time printed (scripts/signoff_all.sh); the
       quarter step's fault runs the short quarter bench; the PD rows run on the short pd bench;
       the controller's GDS and CDL are built once under a lock; operating points skip the first
       plain iteration, which never converged here (design note 38).
     - ``.ci/run`` on a clean clone, its printed times: 2644 s on 8 cores for 7e95d35 (spec check
       1729 s, faults 900 s, the drawn blocks 366 s beside them), over the 30 minutes, so the case
       stays open in signoff/pending (ci_time).
   * - U5
     - An asynchronous PD gated by DONE races the 9th edge: a runt reset can leave DONE = 1 with
       CAL = 1 and TRIM at its start until RST_N.
     - high
     - PD acts asynchronously only on DL, CMPCLK and PDO; it sets the two-flop release
       synchroniser with RST_N, and the search restarts at a CLK edge with DONE = 0. The edge that
       decides h takes its decision either way, so a PD inside its setup time leaves a whole trim
       word whether DONE rises there or the search restarts next.
     - Row logic_bench (cases PD in RUN, PD during the search, PD at and around the 9th edge,
       PD with RST_N low, a PD pulse shorter than a clock), sign-off; fault
       pd_ignored_while_searching fails logic_bench, sign-off.
