euptrim trim: the trim networks seen at the follower output, RUN at code 128 (the follower at VMID)
* Every trim code c = 0..63 with h = 0, then c = 63 with h = 1 and the balanced c = 31 with h = 1, as
* operating points; writes trim_codes.txt (code, half, V(OUT)). euptrim_meas.post trim prints
* span_neg_mv (balanced to c0 h0), span_pos_mv (balanced to c63 h1), step_max_mv (neighbouring codes,
* h = 0) and half_mv; input-referred, since the follower's gain is one.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/macro.inc
.control
set numdgt=10
op
let dv = v(dvdd)
set hi = "$&dv"
alter vcal dc = 0
alter vt5 dc = 0
setplot const
let code = 0
let half = 0
while code le 65
  let c = code
  let h = 0
  if code = 64
    let c = 63
    let h = 1
  end
  if code = 65
    let c = 31
    let h = 1
  end
  let x6 = h*$hi
  let x5 = (floor(c/32) % 2)*$hi
  let x4 = (floor(c/16) % 2)*$hi
  let x3 = (floor(c/8) % 2)*$hi
  let x2 = (floor(c/4) % 2)*$hi
  let x1 = (floor(c/2) % 2)*$hi
  let x0 = (c % 2)*$hi
  alter vt6 dc = $&x6
  alter vt5 dc = $&x5
  alter vt4 dc = $&x4
  alter vt3 dc = $&x3
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  op
  let code = const.c
  let half = const.h
  let vout = v(out)
  print code half vout >> trim_codes.txt
  setplot const
  let code = code + 1
end
.endc
.end
