euptrim model: one draw's block figures and the whole DAC at 16 codes
*==================================================================================================
* dac.sp  block figures and the whole DAC of one draw
*==================================================================================================
* One run is one mismatch draw, so the ladder, op-amp and trim figures are taken on the macro's own
* blocks, after its own search, in the run that gives the 16 codes. pairs.ctl (written by
* scripts/model_bench.py from the netlist under test) sums gm and drain current of each side of
* the input pairs.

*---- corner, cells under test, macro and pins
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/euptrim.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc

.control
set numdgt = 12
* Above the hand-over at slow the operating points fall back to a transient one (design note 22).
* It ramps the supplies over 100 us in 20 ns steps, because runs without the ramp failed at
* codes 238, 247 and 255, and 200 ns steps failed with fault ladder_leg_one_unit. 20 ns takes half
* the time of 10 ns.
optran 1 1 1 20n 300u 100u
*---- calibration search, then RUN with the trim found
.include $ROOT/benches/common/sar_search.ctl
alter vcal dc = 0
echo "word $k0 $k1 $k2 $k3 $k4 $k5 $k6"

*---- codes: single bits (ladder weights), 247 (N pair alone), then 17, 34, ... 255
setplot const
compose codes values 0 1 2 4 8 16 32 64 128 247 17 34 51 68 85 102 119 136 153 170 187 204 221 238 255
let npoint = length(codes)
let ip = 0
while ip < npoint
  setplot const
  let q = codes[ip]
  let code = q
  let k = 0
  while k < 8
    let b = q - 2*floor(q/2)
    let q = floor(q/2)
    let vb = b*$hi
    if k = 0
      alter vd0 dc = $&vb
    end
    if k = 1
      alter vd1 dc = $&vb
    end
    if k = 2
      alter vd2 dc = $&vb
    end
    if k = 3
      alter vd3 dc = $&vb
    end
    if k = 4
      alter vd4 dc = $&vb
    end
    if k = 5
      alter vd5 dc = $&vb
    end
    if k = 6
      alter vd6 dc = $&vb
    end
    if k = 7
      alter vd7 dc = $&vb
    end
    let k = k + 1
  end
  op
  .include pairs.ctl
  let iref = -i(vvref)
  echo "point $&const.code"
  print v(vref) iref v(xdut.vlad) v(xdut.inp) v(xdut.inn) v(out) gpa gpb gna gnb ipa ipb ina inb
  destroy
  let ip = ip + 1
end

*---- trim bits toggled one at a time from the word found, at code 128 (P pair alone)
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = 0
alter vd7 dc = $hi
setplot const
compose kept_bits values $k0 $k1 $k2 $k3 $k4 $k5 $k6
let it = 0
while it < 7
  setplot const
  let kept = kept_bits[it]
  let vflip = (1 - kept)*$hi
  let vkeep = kept*$hi
  if it = 0
    alter vt0 dc = $&vflip
  end
  if it = 1
    alter vt1 dc = $&vflip
  end
  if it = 2
    alter vt2 dc = $&vflip
  end
  if it = 3
    alter vt3 dc = $&vflip
  end
  if it = 4
    alter vt4 dc = $&vflip
  end
  if it = 5
    alter vt5 dc = $&vflip
  end
  if it = 6
    alter vt6 dc = $&vflip
  end
  op
  echo "toggle $&const.it"
  print v(out)
  destroy
  setplot const
  if it = 0
    alter vt0 dc = $&vkeep
  end
  if it = 1
    alter vt1 dc = $&vkeep
  end
  if it = 2
    alter vt2 dc = $&vkeep
  end
  if it = 3
    alter vt3 dc = $&vkeep
  end
  if it = 4
    alter vt4 dc = $&vkeep
  end
  if it = 5
    alter vt5 dc = $&vkeep
  end
  if it = 6
    alter vt6 dc = $&vkeep
  end
  let it = it + 1
end

*---- load and supply at code 128
alter rl 5k
op
echo "load 5000"
print v(vdd) v(out)
let vdd2 = v(vdd) + 0.1
alter rl 10k
alter vvdd dc = $&vdd2
op
echo "supply 10000"
print v(vdd) v(out)
echo "done"
.endc
.end
