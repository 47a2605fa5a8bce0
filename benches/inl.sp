euptrim inl: calibration by trimdc's search, then codes 4..255 as a staircase in RUN
*==================================================================================================
* inl.sp  INL and DNL after calibration
*==================================================================================================
* A staircase transient rather than 252 operating points: each code change flips level-shifter
* latches, which a DC solution reaches only by gmin stepping, and a failed point falls back to a
* transient operating point. 1 us a code is over three times the full-scale settling time.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/inl_staircase.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
* Time-step control: only the settled OUT at the end of each hold is read, which the Newton tolerance
* (reltol 1e-4) sets and the truncation-error tolerance does not. trtol = 200 (default 7) cuts the
* time points four times; on codes 4..19 at tt it moved the read values by at most 0.0006 LSB
* against the default.
.option trtol=200
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(out) v(vref) v(dvdd) v(xdut.vmid)
.control
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
tran 0.2u 252u
wrdata inl_codes.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(out) v(vref) v(dvdd)
.endc
.end
