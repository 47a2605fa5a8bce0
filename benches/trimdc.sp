euptrim trimdc: the calibration's search as DC operating points, then RUN at code 128
*==================================================================================================
* trimdc.sp  calibration search as operating points
*==================================================================================================
* In CAL with CMPCLK low, both op-amp inputs sit on VMID and OUT is VMID plus the open-loop gain
* times (Vos - Vtrim). Operating points have no memory, so the integration of each trial from VMID
* is dacmain's to show, not this bench's.

*---- macro and pins
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
.include $ROOT/benches/common/sar_search.ctl
*---- RUN at code 128 after the search
alter vcal dc = 0
op
let ocal = 1e3*abs(v(out) - v(xdut.vlad))
let ocals = 1e3*(v(out) - v(xdut.vlad))
let word = $k6*64 + $k5*32 + $k4*16 + $k3*8 + $k2*4 + $k1*2 + $k0
echo "offset_cal_mv = $&ocal"
echo "offset_cal_signed_mv = $&ocals"
echo "trim_word = $&word"
*---- untrimmed offset
* In RUN the quarter step joins tl, s/4 off the balanced word c = 31, h = 1, so the untrimmed offset
* is the mean of RUN at c = 31 with h = 1 and with h = 0.
.include $ROOT/benches/common/balanced.ctl
op
let oh1 = v(out) - v(xdut.vlad)
set oh1 = "$&oh1"
alter vt6 dc = 0
op
let oh0 = v(out) - v(xdut.vlad)
let oraw = 1e3*abs($oh1 + oh0)/2
let oraws = 1e3*($oh1 + oh0)/2
echo "offset_raw_mv = $&oraw"
echo "offset_raw_signed_mv = $&oraws"
.endc
.end
