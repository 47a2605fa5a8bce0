euptrim trim: the trim networks seen at the follower output, RUN at code 128 (the follower at VMID)
*==================================================================================================
* trim.sp  trim codes seen at the follower output
*==================================================================================================
* One DC sweep of an index 0-65 (trim_sweep.inc) covers c = 0-63 with h = 0, c = 63 with h = 1 and the
* balanced code; the follower's gain is one, so the figures are input-referred.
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
