euptrim psrr: rejection of a VDD tone at mid-code, RUN, closed loop, load on
*==================================================================================================
* psrr.sp  supply rejection at mid-code
*==================================================================================================
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
.include $ROOT/benches/common/balanced.ctl
alter @vvdd[acmag] = 1
ac dec 20 1k 10meg
meas ac out_db find vdb(out) at=100k
let psrr_db = -out_db
echo "psrr_db = $&psrr_db"
.endc
.end
