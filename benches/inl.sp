euptrim inl: calibration by trimdc's search, then codes 4..255 as a DC sweep in RUN
* Writes inl_codes.txt (wrdata over the code: V(OUT), V(VREF pin)); euptrim_meas.post inl computes
* endpoint INL and DNL over codes 4..255, and offset, gain and full-scale error.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_sweep.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
set numdgt=10
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
dc vcode 4 255 1
wrdata inl_codes.txt v(out) v(vref)
.endc
.end
