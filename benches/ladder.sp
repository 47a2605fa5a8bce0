eu_ladder DC: all 256 codes as operating points; vlad, endpoint INL/DNL, vref current, switch R_on
*==================================================================================================
* ladder.sp  ladder transfer at every code
*==================================================================================================
vvdd vdd 0 {vdd}
* vref 2.4 V through 10 Ohm
vref vrefs 0 2.4
rref vrefs vref 10
* VDD-level inverted code inputs (as from eu_lsup) through 200 Ohm; set per code in .control
vdb0 db0s 0 {vdd}
vdb1 db1s 0 {vdd}
vdb2 db2s 0 {vdd}
vdb3 db3s 0 {vdd}
vdb4 db4s 0 {vdd}
vdb5 db5s 0 {vdd}
vdb6 db6s 0 {vdd}
vdb7 db7s 0 {vdd}
rdb0 db0s db0 200
rdb1 db1s db1 200
rdb2 db2s db2 200
rdb3 db3s db3 200
rdb4 db4s db4 200
rdb5 db5s db5 200
rdb6 db6s db6 200
rdb7 db7s db7 200
xdut vref db0 db1 db2 db3 db4 db5 db6 db7 vlad vdd 0 eu_ladder
.option method=gear reltol=1e-4
* the supply, visible to .control
.csparam vddc={vdd}
.control
set num_threads=1
let vh = vddc
let v = vector(256)
let iref = vector(256)
let code = 0
while code < 256
  let q = code
  let k = 0
  while k < 8
    let b = q - 2*floor(q/2)
    let q = floor(q/2)
    let vdb = (1-b)*vh
    if k = 0
      alter vdb0 dc = $&vdb
    end
    if k = 1
      alter vdb1 dc = $&vdb
    end
    if k = 2
      alter vdb2 dc = $&vdb
    end
    if k = 3
      alter vdb3 dc = $&vdb
    end
    if k = 4
      alter vdb4 dc = $&vdb
    end
    if k = 5
      alter vdb5 dc = $&vdb
    end
    if k = 6
      alter vdb6 dc = $&vdb
    end
    if k = 7
      alter vdb7 dc = $&vdb
    end
    let k = k + 1
  end
  op
  * an op makes a new current plot: carry its values out as text, then return to const
  set pl = $curplot
  let tv = v(vlad)
  let ti = -i(vref)
  let tsw = v(xdut.s7)
  let tvr = v(vref)
  set vv = "$&tv"
  set vi = "$&ti"
  set vsw = "$&tsw"
  set vvr = "$&tvr"
  setplot const
  destroy $pl
  let v[code] = $vv
  let iref[code] = $vi
  * MSB leg alone on vref (code 128): the leg current is the vref current
  if code = 128
    let ip128 = $vi
    let vsw_p = $vvr - $vsw
    let vres_p = $vsw - $vv
  end
  * code 127: MSB leg alone on vss
  if code = 127
    let vsw_n = $vsw
    let vres_n = $vv - $vsw
  end
  let code = code + 1
end
let lsb = (v[255] - v[0])/255
let inl = 0
let dnl = 0
let c = 0
while c < 256
  let e = abs((v[c] - v[0])/lsb - c)
  if e > inl
    let inl = e
  end
  if c > 0
    let d = abs((v[c] - v[c-1])/lsb - 1)
    if d > dnl
      let dnl = d
    end
  end
  let c = c + 1
end
let r2 = vres_p/ip128
let ron_p = vsw_p/ip128
let ron_n = vsw_n*r2/vres_n
let ronmax = max(ron_p, ron_n)
let ron_ppm = ronmax/r2*1e6
let imax = maximum(iref)*1e6
let v0 = v[0]
let v1 = v[1]
let v64 = v[64]
let v128 = v[128]
let v255 = v[255]
let g_err = (v[255] - v[0])/(2.4*255/256) - 1
echo "vlad0_v = $&v0"
echo "vlad1_v = $&v1"
echo "vlad64_v = $&v64"
echo "vlad128_v = $&v128"
echo "vlad255_v = $&v255"
echo "gain_err = $&g_err"
echo "inl_lsb = $&inl"
echo "dnl_lsb = $&dnl"
echo "i_vref_ua = $&imax"
echo "r_2r_ohm = $&r2"
echo "r_on_p_ohm = $&ron_p"
echo "r_on_n_ohm = $&ron_n"
echo "r_on_ohm = $&ronmax"
echo "r_on_ppm_of_2r = $&ron_ppm"
.endc
.end
