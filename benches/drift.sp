euptrim drift: offset at code 128 in RUN at -40 and 105 C, trim word found at 27 C
*==================================================================================================
* drift.sp  offset drift after calibration
*==================================================================================================
* The whole macro changes temperature together, as a die does. The search runs at 27 C whatever
* the corner's own temperature, and its word stays on the trim pins for the cold and hot points.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
*---- calibration at 27 C
option temp = 27
.include $ROOT/benches/common/sar_search.ctl

*---- RUN at code 128, 27 C
alter vcal dc = 0
op
let vos = 1e3*(v(out) - v(xdut.vlad))
set vos_27 = "$&vos"

*---- the same word at -40 C
option temp = -40
op
let vos = 1e3*(v(out) - v(xdut.vlad))
set vos_cold = "$&vos"

*---- the same word at 105 C
option temp = 105
op
let vos = 1e3*(v(out) - v(xdut.vlad))
set vos_hot = "$&vos"

*---- drift over each half of the range
let cold = 1e3*abs($vos_cold - $vos_27)/67
let hot = 1e3*abs($vos_hot - $vos_27)/78
let drift = cold*(cold ge hot) + hot*(hot gt cold)
let word = $k6*64 + $k5*32 + $k4*16 + $k3*8 + $k2*4 + $k1*2 + $k0
echo "drift_uv_per_c = $&drift"
echo "drift_cold_uv_per_c = $&cold"
echo "drift_hot_uv_per_c = $&hot"
echo "vos_27_mv = $vos_27"
echo "vos_cold_mv = $vos_cold"
echo "vos_hot_mv = $vos_hot"
echo "trim_word = $&word"
.endc
.end
