Design review cases
===================

Cases from reviews of the plan that held, each with the run that shows it handled. The findings of
the first review (R1-R5) and their runs are in ``docs/design-review.md``.

Level shifters at high VDD with low DVDD
----------------------------------------

The pin table allows VDD = 3.6 V with DVDD = 1.08 V, but the locked corners move both supplies
together, so no row put the level shifters at their hardest case: an hv NMOS pull-down driven by
only 1.08 V against cross-coupled PMOS loads driven by the full 3.6 V, with slow NMOS at -40 C (and
worse, fast PMOS beside them). A shifter with little strength margin passes every corner and sticks
there, freezing code, trim or CAL bits.

eu_lsup is sized for that case: pull-downs 10u/0.45u, cross-coupled loads 0.6u/1.5u, so the
pull-down wins by more than ten to one. Shown by:

- the row ``lsup_vdd_high_dvdd_low`` of ``signoff/euptrim.toml`` (lsup bench, slow corner with
  VDD 3.6 V and DVDD 1.08 V, delay at most 50 ns): 2.80 ns on the schematic
  (``signoff sim signoff/euptrim.toml lsup --corner slow``);
- the row ``function_vdd_high_dvdd_low`` (the whole DAC with its controller, dacmain, at the same
  case, codes within 1 LSB): run by every ``signoff run``;
- the same lsup bench with the kit's sf MOS corner (fast PMOS, slow NMOS), outside CI
  (``make lsup-sf``): 2.56 ns on the schematic.
