euptrim trimdc: the calibration's search as DC operating points, then RUN at code 128
* In CAL with CMPCLK low (valid = 0), S2 and S4 tie both op-amp inputs to VMID and S3 is open: the
* op-amp runs open loop, and OUT is VMID plus its DC gain times (Vos - Vtrim). Operating points have
* no memory, so this bench cannot show the integration from VMID of each trial (dacmain does).
* Figures: offset_cal_mv = |V(OUT) - V(ladder)| at code 128 in RUN after the search;
*          offset_raw_mv, the same at the balanced trim (c = 31, h = 1), and offset_raw_signed_mv
*          with its sign (OUT - ladder); trim_word = 64 h + c.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
.include $ROOT/benches/common/sar_search.ctl
* RUN at code 128: S1 and S3 closed, the follower of the ladder
alter vcal dc = 0
op
let ocal = 1e3*abs(v(out) - v(xdut.vlad))
let word = $k6*64 + $k5*32 + $k4*16 + $k3*8 + $k2*4 + $k1*2 + $k0
echo "offset_cal_mv = $&ocal"
echo "trim_word = $&word"
* the balanced trim c = 31, h = 1: the untrimmed offset
.include $ROOT/benches/common/balanced.ctl
op
let oraw = 1e3*abs(v(out) - v(xdut.vlad))
let oraws = 1e3*(v(out) - v(xdut.vlad))
echo "offset_raw_mv = $&oraw"
echo "offset_raw_signed_mv = $&oraws"
.endc
.end
