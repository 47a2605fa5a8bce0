euptrim rails: the buffer's error at codes 0-3 and 252-255 after calibration, as operating points
*==================================================================================================
* rails.sp  output error at the codes next to the rails
*==================================================================================================
* The trim word found at code 128 stays on the trim pins. Codes 0-3 and 252-255 are two DC sweeps,
* each point starting from the last: at slow, separate operating points at codes 254 and 255 failed
* with every block extracted, their transient fallback too. The code that the ladder's level
* shifters hold is read back before OUT is used, because a failed point could leave a shifter's
* latch in its old state.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_sweep.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.control
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
set rails = 0
set rails_abs = 0
set misread = 0

foreach range "0 3" "252 255"
  dc vcidx $range 1
  let codes = v(cidx)
  let half = v(vdd)/2
  let k = 0
  while k lt length(codes)
    let c = codes[k]
    set code = "$&c"

    *---- the code that the level shifters hold
    let held = (v(xdut.xblocks.dh0)[k] gt half[k]) + 2*(v(xdut.xblocks.dh1)[k] gt half[k]) + 4*(v(xdut.xblocks.dh2)[k] gt half[k])
    let held = held + 8*(v(xdut.xblocks.dh3)[k] gt half[k]) + 16*(v(xdut.xblocks.dh4)[k] gt half[k])
    let held = held + 32*(v(xdut.xblocks.dh5)[k] gt half[k]) + 64*(v(xdut.xblocks.dh6)[k] gt half[k]) + 128*(v(xdut.xblocks.dh7)[k] gt half[k])
    if abs(held - c) gt 0.5
      echo "rails: code $code held as $&held by the level shifters"
      set misread = 1
    end

    *---- errors in LSB of the reference at the pin
    let lsb = v(vref)[k]/256
    let buffer = (v(out)[k] - v(xdut.vlad)[k])/lsb
    let whole = (v(out)[k] - c*lsb)/lsb
    echo "out_vlad_lsb_$code = $&buffer"
    echo "out_ideal_lsb_$code = $&whole"
    let worst = abs(buffer)*(abs(buffer) ge $rails) + $rails*(abs(buffer) lt $rails)
    set rails = "$&worst"
    let worst = abs(whole)*(abs(whole) ge $rails_abs) + $rails_abs*(abs(whole) lt $rails_abs)
    set rails_abs = "$&worst"
    let k = k + 1
  end
  setplot const
end

*---- worst of the eight codes
if $misread = 0
  echo "rails_lsb = $rails"
  echo "rails_abs_lsb = $rails_abs"
end
.endc
.end
