euptrim trim: the trim networks seen at the follower output, RUN at code 128 (the follower at VMID)
* Every trim code c = 0..63 with h = 0, then c = 63 with h = 1 and the balanced c = 31 with h = 1, as
* a DC sweep of the index 0..65 (trim_sweep.inc); writes trim_codes.txt (wrdata over the index:
* V(OUT)). euptrim_meas.post trim prints span_neg_mv (balanced to c0 h0), span_pos_mv (balanced to
* c63 h1), step_max_mv (neighbouring codes, h = 0) and half_mv; input-referred, since the
* follower's gain is one.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_sweep.inc
.include $ROOT/benches/common/macro.inc
.control
set numdgt=10
alter vcal dc = 0
dc vtidx 0 65 1
wrdata trim_codes.txt v(out)
.endc
.end
