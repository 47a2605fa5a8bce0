euptrim model: codes 0 to 255 before and after its own calibration search
*==================================================================================================
* model.sp  the Verilog-A model before and after its search
*==================================================================================================
* params.inc holds the fitted card (.model euptrim_fit euptrim ...), .param vdd and the line that
* loads build/model/euptrim.osdi; scripts/model_bench.py writes it beside this deck.

*---- supplies and pins
.include params.inc
vvdd  vdd    0 {vdd}
vvref vref_s 0 2.4
rvref vref_s vref 10
vd0   d0     0 0
vd1   d1     0 0
vd2   d2     0 0
vd3   d3     0 0
vd4   d4     0 0
vd5   d5     0 0
vd6   d6     0 0
vd7   d7     0 1
vt0   t0     0 0
vt1   t1     0 0
vt2   t2     0 0
vt3   t3     0 0
vt4   t4     0 0
vt5   t5     0 1
vt6   t6     0 0
vcal  cal    0 1

*---- model and load
nm vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal out euptrim_fit
rl out 0 10k

.control
set numdgt = 12
*---- RUN at the balanced trim (c = 31, h = 1), codes 0 to 255
alter vcal dc = 0
alter vt0 dc = 1
alter vt1 dc = 1
alter vt2 dc = 1
alter vt3 dc = 1
alter vt4 dc = 1
alter vt5 dc = 0
alter vt6 dc = 1
setplot const
let code = 0
while code < 256
  setplot const
  let q = code
  let k = 0
  while k < 8
    let b = q - 2*floor(q/2)
    let q = floor(q/2)
    if k = 0
      alter vd0 dc = $&b
    end
    if k = 1
      alter vd1 dc = $&b
    end
    if k = 2
      alter vd2 dc = $&b
    end
    if k = 3
      alter vd3 dc = $&b
    end
    if k = 4
      alter vd4 dc = $&b
    end
    if k = 5
      alter vd5 dc = $&b
    end
    if k = 6
      alter vd6 dc = $&b
    end
    if k = 7
      alter vd7 dc = $&b
    end
    let k = k + 1
  end
  op
  echo "raw $&const.code"
  print v(out)
  destroy
  setplot const
  let code = code + 1
end
*---- search from c = 32, h = 0: b5 first, h last; keep the bit on trial when OUT > VMID
alter vcal dc = 1
alter vd7 dc = 1
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 1
alter vt6 dc = 0
op
let k5 = v(out) gt 0.5*v(vref)
set k5 = "$&k5"
if $k5 = 0
  alter vt5 dc = 0
end
alter vt4 dc = 1
op
let k4 = v(out) gt 0.5*v(vref)
set k4 = "$&k4"
if $k4 = 0
  alter vt4 dc = 0
end
alter vt3 dc = 1
op
let k3 = v(out) gt 0.5*v(vref)
set k3 = "$&k3"
if $k3 = 0
  alter vt3 dc = 0
end
alter vt2 dc = 1
op
let k2 = v(out) gt 0.5*v(vref)
set k2 = "$&k2"
if $k2 = 0
  alter vt2 dc = 0
end
alter vt1 dc = 1
op
let k1 = v(out) gt 0.5*v(vref)
set k1 = "$&k1"
if $k1 = 0
  alter vt1 dc = 0
end
alter vt0 dc = 1
op
let k0 = v(out) gt 0.5*v(vref)
set k0 = "$&k0"
if $k0 = 0
  alter vt0 dc = 0
end
alter vt6 dc = 1
op
let k6 = v(out) gt 0.5*v(vref)
set k6 = "$&k6"
if $k6 = 0
  alter vt6 dc = 0
end
echo "word $k0 $k1 $k2 $k3 $k4 $k5 $k6"

*---- RUN with the word found, codes 0 to 255
alter vcal dc = 0
setplot const
let code = 0
while code < 256
  setplot const
  let q = code
  let k = 0
  while k < 8
    let b = q - 2*floor(q/2)
    let q = floor(q/2)
    if k = 0
      alter vd0 dc = $&b
    end
    if k = 1
      alter vd1 dc = $&b
    end
    if k = 2
      alter vd2 dc = $&b
    end
    if k = 3
      alter vd3 dc = $&b
    end
    if k = 4
      alter vd4 dc = $&b
    end
    if k = 5
      alter vd5 dc = $&b
    end
    if k = 6
      alter vd6 dc = $&b
    end
    if k = 7
      alter vd7 dc = $&b
    end
    let k = k + 1
  end
  op
  echo "code $&const.code"
  print v(out)
  destroy
  setplot const
  let code = code + 1
end
echo "done"
.endc
.end
