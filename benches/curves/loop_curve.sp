euptrim loop_curve: the buffer's loop gain against frequency at four codes, RUN
*==================================================================================================
* loop_curve.sp  loop gain and phase against frequency
*==================================================================================================
* The loop bench's injection (benches/loop.sp) at codes 16, 128, 192 (VSW, the hand-over) and 240,
* written out as tables: loop_CODE holds |T| in dB and the phase of T in degrees.
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc

*---- RUN (CAL and CMPCLK low)
vcal cal_s 0 0
rcal cal_s cal 200
vcck cck_s 0 0
rcck cck_s cmpclk 200
vpd pd_s 0 0
rpd pd_s pd 200

*---- the macro, opened at INN
xmac vdd 0 dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out
+ inn_op inn_sw inp vlad vmid q qb pd euptrim_blocks
vinj inn_op inn_sw dc 0 ac 1
cl   out 0 10p
rl   out 0 10k
.nodeset v(q)=0 v(qb)={vdd}
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp

.control
set numdgt=10
.include $ROOT/benches/common/balanced.ctl
setplot const

foreach code 16 128 192 240
  let x7 = (floor($code/128) % 2)*$hi
  let x6 = (floor($code/64) % 2)*$hi
  let x5 = (floor($code/32) % 2)*$hi
  let x4 = (floor($code/16) % 2)*$hi
  let x3 = (floor($code/8) % 2)*$hi
  let x2 = (floor($code/4) % 2)*$hi
  let x1 = (floor($code/2) % 2)*$hi
  let x0 = ($code % 2)*$hi
  alter vd7 dc = $&x7
  alter vd6 dc = $&x6
  alter vd5 dc = $&x5
  alter vd4 dc = $&x4
  alter vd3 dc = $&x3
  alter vd2 dc = $&x2
  alter vd1 dc = $&x1
  alter vd0 dc = $&x0
  ac dec 40 10 1g
  let t = -v(inn_sw)/v(inn_op)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  wrdata loop_$code tdb tph
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  echo "pm_deg_$code = $&pm"
  echo "ugf_hz_$code = $&ugf"
  setplot const
end
.endc
.end
