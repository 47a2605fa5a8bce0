euptrim ring: ring-down of OUT after a current kick, RUN at codes 128 and 255
*==================================================================================================
* ring.sp  damping of the buffer's fast modes
*==================================================================================================
* The loop bench opens the main loop at INN and leaves the output stage's local loop closed: a kick of
* 20 uA for 3 ns into OUT shows its damping. ring_decay is the largest deviation 100-200 ns after
* the kick over the largest 10-50 ns after it, the worse of codes 128 and 255.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
ikick 0 out pulse(0 20u 1u 1n 1n 2n 1)
.save v(out) v(dvdd)
.control
.include $ROOT/benches/common/balanced.ctl
*---- code 128
tran 0.2n 1.5u 0 0.2n
let vf = v(out)[length(v(out)) - 1]
meas tran e1hi max v(out) from=1.01u to=1.05u
meas tran e1lo min v(out) from=1.01u to=1.05u
meas tran e2hi max v(out) from=1.1u to=1.2u
meas tran e2lo min v(out) from=1.1u to=1.2u
let a1 = e1hi - vf
let b1 = vf - e1lo
let d1 = a1*(a1 ge b1) + b1*(b1 gt a1)
let a2 = e2hi - vf
let b2 = vf - e2lo
let d2 = a2*(a2 ge b2) + b2*(b2 gt a2)
let r128 = d2/d1
echo "ring_decay_128 = $&r128"
set r128v = "$&r128"
*---- code 255
alter vd6 dc = $hi
alter vd5 dc = $hi
alter vd4 dc = $hi
alter vd3 dc = $hi
alter vd2 dc = $hi
alter vd1 dc = $hi
alter vd0 dc = $hi
tran 0.2n 1.5u 0 0.2n
let vf = v(out)[length(v(out)) - 1]
meas tran e1hi max v(out) from=1.01u to=1.05u
meas tran e1lo min v(out) from=1.01u to=1.05u
meas tran e2hi max v(out) from=1.1u to=1.2u
meas tran e2lo min v(out) from=1.1u to=1.2u
let a1 = e1hi - vf
let b1 = vf - e1lo
let d1 = a1*(a1 ge b1) + b1*(b1 gt a1)
let a2 = e2hi - vf
let b2 = vf - e2lo
let d2 = a2*(a2 ge b2) + b2*(b2 gt a2)
let r255 = d2/d1
echo "ring_decay_255 = $&r255"
let r128 = $r128v
let ring_decay = r128*(r128 ge r255) + r255*(r255 gt r128)
echo "ring_decay = $&ring_decay"
.endc
.end
