euptrim rails: the buffer's error at codes 0-3 and 252-255 after calibration, as a staircase
*==================================================================================================
* rails.sp  output error at the codes next to the rails
*==================================================================================================
* The trim word found at code 128 stays on the trim pins, and the eight codes follow in a transient,
* 3 us each, read over the last 0.4 us of each hold. Operating points at codes 254 and 255 failed at
* slow with every block extracted, their transient fallback and a DC sweep of the code too: each
* code change flips level-shifter latches, which a DC solution reaches only by gmin stepping. The
* code that the ladder's level shifters hold is read back before OUT is used.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc

*---- code 128 for the search, then 0, 1, 2, 3, 252, 253, 254, 255 from 1 us, 3 us each
vd0 d0_s 0 pwl(0 0 1u 0 1.002u 0 4u 0 4.002u {dvdd} 7u {dvdd} 7.002u 0 10u 0 10.002u {dvdd} 13u {dvdd}
+ 13.002u 0 16u 0 16.002u {dvdd} 19u {dvdd} 19.002u 0 22u 0 22.002u {dvdd})
vd1 d1_s 0 pwl(0 0 7u 0 7.002u {dvdd} 13u {dvdd} 13.002u 0 19u 0 19.002u {dvdd})
vd2 d2_s 0 pwl(0 0 13u 0 13.002u {dvdd})
vd3 d3_s 0 pwl(0 0 13u 0 13.002u {dvdd})
vd4 d4_s 0 pwl(0 0 13u 0 13.002u {dvdd})
vd5 d5_s 0 pwl(0 0 13u 0 13.002u {dvdd})
vd6 d6_s 0 pwl(0 0 13u 0 13.002u {dvdd})
vd7 d7_s 0 pwl(0 {dvdd} 1u {dvdd} 1.002u 0 13u 0 13.002u {dvdd})
rd0 d0_s d0 200
rd1 d1_s d1 200
rd2 d2_s d2 200
rd3 d3_s d3 200
rd4 d4_s d4 200
rd5 d5_s d5 200
rd6 d6_s d6 200
rd7 d7_s d7 200
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
.save v(out) v(vref) v(vdd) v(dvdd) v(xdut.vmid) v(xdut.vlad) v(xdut.xblocks.dh0) v(xdut.xblocks.dh1) v(xdut.xblocks.dh2)
+ v(xdut.xblocks.dh3) v(xdut.xblocks.dh4) v(xdut.xblocks.dh5) v(xdut.xblocks.dh6) v(xdut.xblocks.dh7)
.control
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
tran 10n 25u
set rails = 0
set rails_abs = 0
set misread = 0
set hold = 1
foreach code 0 1 2 3 252 253 254 255
  let t1 = ($hold*3 + 0.6)*1e-6
  let t2 = ($hold*3 + 1)*1e-6
  meas tran vout  avg v(out)       from=$&t1 to=$&t2
  meas tran vlad  avg v(xdut.vlad) from=$&t1 to=$&t2
  meas tran vrefr avg v(vref)      from=$&t1 to=$&t2
  meas tran vddr  avg v(vdd)       from=$&t1 to=$&t2
  meas tran h0 avg v(xdut.xblocks.dh0) from=$&t1 to=$&t2
  meas tran h1 avg v(xdut.xblocks.dh1) from=$&t1 to=$&t2
  meas tran h2 avg v(xdut.xblocks.dh2) from=$&t1 to=$&t2
  meas tran h3 avg v(xdut.xblocks.dh3) from=$&t1 to=$&t2
  meas tran h4 avg v(xdut.xblocks.dh4) from=$&t1 to=$&t2
  meas tran h5 avg v(xdut.xblocks.dh5) from=$&t1 to=$&t2
  meas tran h6 avg v(xdut.xblocks.dh6) from=$&t1 to=$&t2
  meas tran h7 avg v(xdut.xblocks.dh7) from=$&t1 to=$&t2

  *---- the code that the level shifters hold
  let half = vddr/2
  let held = (h0 gt half) + 2*(h1 gt half) + 4*(h2 gt half) + 8*(h3 gt half) + 16*(h4 gt half)
  let held = held + 32*(h5 gt half) + 64*(h6 gt half) + 128*(h7 gt half)
  if abs(held - $code) gt 0.5
    echo "rails: code $code held as $&held by the level shifters"
    set misread = 1
  end

  *---- errors in LSB of the reference at the pin
  let lsb = vrefr/256
  let buffer = (vout - vlad)/lsb
  let whole = (vout - $code*lsb)/lsb
  echo "out_vlad_lsb_$code = $&buffer"
  echo "out_ideal_lsb_$code = $&whole"
  let worst = abs(buffer)*(abs(buffer) ge $rails) + $rails*(abs(buffer) lt $rails)
  set rails = "$&worst"
  let worst = abs(whole)*(abs(whole) ge $rails_abs) + $rails_abs*(abs(whole) lt $rails_abs)
  set rails_abs = "$&worst"
  let next = $hold + 1
  set hold = "$&next"
end

*---- worst of the eight codes
if $misread = 0
  echo "rails_lsb = $rails"
  echo "rails_abs_lsb = $rails_abs"
end
.endc
.end
