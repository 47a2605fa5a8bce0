euptrim psrr_curve: rejection of a VDD tone against frequency at mid-code, RUN, closed loop, load on
*==================================================================================================
* psrr_curve.sp  supply rejection against frequency
*==================================================================================================
* The psrr bench swept from 10 Hz to 100 MHz; psrr_curve.txt holds -20 log10 |V(OUT)/V(VDD)|.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
.include $ROOT/benches/common/balanced.ctl
alter @vvdd[acmag] = 1
ac dec 20 10 100meg
let psrr = -vdb(out)
wrdata psrr_curve.txt psrr
meas ac out_db find vdb(out) at=100k
let psrr_db = -out_db
echo "psrr_db = $&psrr_db"
.endc
.end
