euptrim rails: the buffer's error at codes 0-3 and 252-255 after calibration, as operating points
*==================================================================================================
* rails.sp  output error at the codes next to the rails
*==================================================================================================
* The trim word found at code 128 stays on the trim pins. Each code is an operating point, and the
* code that the ladder's level shifters hold is read back before OUT is used, because a failed point
* could leave a shifter's latch in its old state.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
set rails = 0
set rails_abs = 0
set misread = 0

foreach code 0 1 2 3 252 253 254 255
  *---- D pins of the code
  let c = $code
  let level = $hi*(c - 2*floor(c/2))
  set level = "$&level"
  alter vd0 dc = $level
  let level = $hi*(floor(c/2) - 2*floor(c/4))
  set level = "$&level"
  alter vd1 dc = $level
  let level = $hi*(floor(c/4) - 2*floor(c/8))
  set level = "$&level"
  alter vd2 dc = $level
  let level = $hi*(floor(c/8) - 2*floor(c/16))
  set level = "$&level"
  alter vd3 dc = $level
  let level = $hi*(floor(c/16) - 2*floor(c/32))
  set level = "$&level"
  alter vd4 dc = $level
  let level = $hi*(floor(c/32) - 2*floor(c/64))
  set level = "$&level"
  alter vd5 dc = $level
  let level = $hi*(floor(c/64) - 2*floor(c/128))
  set level = "$&level"
  alter vd6 dc = $level
  let level = $hi*floor(c/128)
  set level = "$&level"
  alter vd7 dc = $level
  op

  *---- the code that the level shifters hold
  let half = v(vdd)/2
  let held = (v(xdut.xblocks.dh0) gt half) + 2*(v(xdut.xblocks.dh1) gt half) + 4*(v(xdut.xblocks.dh2) gt half)
  let held = held + 8*(v(xdut.xblocks.dh3) gt half) + 16*(v(xdut.xblocks.dh4) gt half)
  let held = held + 32*(v(xdut.xblocks.dh5) gt half) + 64*(v(xdut.xblocks.dh6) gt half) + 128*(v(xdut.xblocks.dh7) gt half)
  if abs(held - $code) gt 0.5
    echo "rails: code $code held as $&held by the level shifters"
    set misread = 1
  end

  *---- errors in LSB of the reference at the pin
  let lsb = v(vref)/256
  let buffer = (v(out) - v(xdut.vlad))/lsb
  let whole = (v(out) - $code*lsb)/lsb
  echo "out_vlad_lsb_$code = $&buffer"
  echo "out_ideal_lsb_$code = $&whole"
  let worst = abs(buffer)*(abs(buffer) ge $rails) + $rails*(abs(buffer) lt $rails)
  set rails = "$&worst"
  let worst = abs(whole)*(abs(whole) ge $rails_abs) + $rails_abs*(abs(whole) lt $rails_abs)
  set rails_abs = "$&worst"
end

*---- worst of the eight codes
if $misread = 0
  echo "rails_lsb = $rails"
  echo "rails_abs_lsb = $rails_abs"
end
.endc
.end
