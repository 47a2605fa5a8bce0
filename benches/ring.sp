euptrim ring: ring-down of OUT after a current kick, RUN at codes 128 and 255
*==================================================================================================
* ring.sp  damping of the buffer's fast modes
*==================================================================================================
* The loop bench opens the main loop at INN and leaves the output stage's local loop closed: a kick of
* 20 uA for 3 ns into OUT shows its damping. ring_decay is the largest deviation 100-200 ns after
* the kick over the largest 10-50 ns after it, the worse of codes 128 and 255. Both codes are one
* transient, code 255 from 1.5 us and its kick at 4 us: an operating point at code 255 failed at
* slow with every block extracted, its transient fallback too.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc

*---- code 128, then 255 from 1.5 us
vd7 d7_s 0 {dvdd}
vd6 d6_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
vd5 d5_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
vd4 d4_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
vd3 d3_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
vd2 d2_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
vd1 d1_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
vd0 d0_s 0 pwl(0 0 1.5u 0 1.502u {dvdd})
rd7 d7_s d7 200
rd6 d6_s d6 200
rd5 d5_s d5 200
rd4 d4_s d4 200
rd3 d3_s d3 200
rd2 d2_s d2 200
rd1 d1_s d1 200
rd0 d0_s d0 200
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
ikick 0 out pulse(0 20u 1u 1n 1n 2n 3u 2)
.save v(out) v(dvdd)
.control
.include $ROOT/benches/common/balanced.ctl
tran 0.2n 4.5u 0 0.2n
set worst = 0
foreach kick 1 4
  let tf = ($kick + 0.49)*1e-6
  let ta = ($kick + 0.01)*1e-6
  let tb = ($kick + 0.05)*1e-6
  let tc = ($kick + 0.1)*1e-6
  let td = ($kick + 0.2)*1e-6
  meas tran vf find v(out) at=$&tf
  meas tran e1hi max v(out) from=$&ta to=$&tb
  meas tran e1lo min v(out) from=$&ta to=$&tb
  meas tran e2hi max v(out) from=$&tc to=$&td
  meas tran e2lo min v(out) from=$&tc to=$&td
  let a1 = e1hi - vf
  let b1 = vf - e1lo
  let d1 = a1*(a1 ge b1) + b1*(b1 gt a1)
  let a2 = e2hi - vf
  let b2 = vf - e2lo
  let d2 = a2*(a2 ge b2) + b2*(b2 gt a2)
  let ratio = d2/d1
  if $kick = 1
    echo "ring_decay_128 = $&ratio"
  else
    echo "ring_decay_255 = $&ratio"
  end
  let larger = ratio*(ratio ge $worst) + $worst*(ratio lt $worst)
  set worst = "$&larger"
end
echo "ring_decay = $worst"
.endc
.end
