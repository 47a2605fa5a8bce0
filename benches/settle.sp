euptrim settle: full-scale steps, code 4 -> 255 at 10 us -> 4 at 30 us, 2 ns edges, RUN
*==================================================================================================
* settle.sp  full-scale settling, 4 to 255 to 4
*==================================================================================================
* The timeline is also in euptrim_meas/post.py (SETTLE_*). The trim stays balanced, since settling does
* not depend on it, and time steps of at most 5 ns resolve the settling time to a few ns.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
* code 4 -> 255 -> 4: d2 stays high, every other bit steps
vd7 d7_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
vd6 d6_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
vd5 d5_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
vd4 d4_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
vd3 d3_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
vd2 d2_s 0 {dvdd}
vd1 d1_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
vd0 d0_s 0 pwl(0 0 10u 0 10.002u {dvdd} 30u {dvdd} 30.002u 0)
rd7 d7_s d7 200
rd6 d6_s d6 200
rd5 d5_s d5 200
rd4 d4_s d4 200
rd3 d3_s d3 200
rd2 d2_s d2 200
rd1 d1_s d1 200
rd0 d0_s d0 200
.save v(out) v(vref) v(dvdd)
.control
.include $ROOT/benches/common/balanced.ctl
tran 5n 50u
linearize
wrdata settle.txt v(out) v(vref)
.endc
.end
