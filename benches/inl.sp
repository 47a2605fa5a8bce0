euptrim inl: calibration by trimdc's search, then codes 4..255 as operating points in RUN
* Writes inl_codes.txt (code, V(OUT), V(VREF pin) for each code); euptrim_meas.post inl computes
* endpoint INL and DNL over codes 4..255, and offset, gain and full-scale error.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/macro.inc
.control
set numdgt=10
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
setplot const
let code = 4
while code le 255
  let b7 = floor(code/128) % 2
  let b6 = floor(code/64) % 2
  let b5 = floor(code/32) % 2
  let b4 = floor(code/16) % 2
  let b3 = floor(code/8) % 2
  let b2 = floor(code/4) % 2
  let b1 = floor(code/2) % 2
  let b0 = code % 2
  let x7 = b7*$hi
  let x6 = b6*$hi
  let x5 = b5*$hi
  let x4 = b4*$hi
  let x3 = b3*$hi
  let x2 = b2*$hi
  let x1 = b1*$hi
  let x0 = b0*$hi
  alter vd7 dc = $&x7
  alter vd6 dc = $&x6
  alter vd5 dc = $&x5
  alter vd4 dc = $&x4
  alter vd3 dc = $&x3
  alter vd2 dc = $&x2
  alter vd1 dc = $&x1
  alter vd0 dc = $&x0
  op
  let code = const.code
  let vout = v(out)
  let vref = v(vref)
  print code vout vref >> inl_codes.txt
  setplot const
  let code = code + 1
end
.endc
.end
