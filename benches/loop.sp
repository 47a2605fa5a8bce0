euptrim loop: the buffer's unity-gain loop gain by voltage injection in the S3 path, RUN
*==================================================================================================
* loop.sp  loop gain by voltage injection
*==================================================================================================
* The loop is opened for AC only, by a series source between eu_calsw's INN terminal and the
* op-amp's input, where S3's on-resistance looking back is far below the op-amp's input impedance.
* The bench therefore builds the macro from its blocks as ip/euptrim.sp does, with level shifters only
* where a pin needs them. The codes are 16, 128, 240 and those nearest VSW - 0.15 V, VSW and
* VSW + 0.15 V (the hand-over), VSW measured first.
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
* trim at the balanced code (c = 31: t5 low, h high), RUN (CAL = 0, CMPCLK = 0): DVDD-level pins
* through 200 Ohm into eu_lsup, as the macro drives them (one shifter serves the bits that are alike)
vtrs trs 0 {dvdd}
rtrs trs tin 200
xlst tin th tn dvdd vdd 0 eu_lsup
vcals cals 0 0
rcals cals calin 200
xlscal calin cal calb dvdd vdd 0 eu_lsup
vcks cks 0 0
rcks cks ckin 200
xlsclk ckin clkh clkbh dvdd vdd 0 eu_lsup
xlsd0 d0 dh0 dn0 dvdd vdd 0 eu_lsup
xlsd1 d1 dh1 dn1 dvdd vdd 0 eu_lsup
xlsd2 d2 dh2 dn2 dvdd vdd 0 eu_lsup
xlsd3 d3 dh3 dn3 dvdd vdd 0 eu_lsup
xlsd4 d4 dh4 dn4 dvdd vdd 0 eu_lsup
xlsd5 d5 dh5 dn5 dvdd vdd 0 eu_lsup
xlsd6 d6 dh6 dn6 dvdd vdd 0 eu_lsup
xlsd7 d7 dh7 dn7 dvdd vdd 0 eu_lsup
xlad vref dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vlad vdd 0 eu_ladder
xdiv vref vmid vtrim vsw 0 eu_middiv
xbias ibias vbp vbpc vbnc itref vdd 0 eu_bias
xcore inp inn_op out vsw vmid vtrim th th th th th tn tn tn tn tn tn th th tn
+ cal calb itref ibias vbp vbpc vbnc vdd 0 eu_core
xsw vlad vmid out inp inn_sw cal calb valid vdd 0 eu_calsw
xcmp out vmid clkh q qb valid vdd 0 eu_comp
vinj inn_op inn_sw dc 0 ac 1
cl out 0 10p
rl out 0 10k
.include $ROOT/ip/eu_core.sp
.control
set numdgt=10
op
let dv = v(dvdd)
set hi = "$&dv"
let vs = v(vsw)
let vr = v(vref)
set vsv = "$&vs"
set vrv = "$&vr"
setplot const
* the six codes: 16, 128, 240 and the hand-over
let codes = vector(6)
let codes[0] = 16
let codes[1] = 128
let codes[2] = 240
let codes[3] = floor(256*($vsv - 0.15)/$vrv + 0.5)
let codes[4] = floor(256*$vsv/$vrv + 0.5)
let codes[5] = floor(256*($vsv + 0.15)/$vrv + 0.5)
let pm_min = 1000
let ugf_min = 1e12
let a0_min = 1000
let i = 0
while i lt 6
  let code = codes[i]
  let x7 = (floor(code/128) % 2)*$hi
  let x6 = (floor(code/64) % 2)*$hi
  let x5 = (floor(code/32) % 2)*$hi
  let x4 = (floor(code/16) % 2)*$hi
  let x3 = (floor(code/8) % 2)*$hi
  let x2 = (floor(code/4) % 2)*$hi
  let x1 = (floor(code/2) % 2)*$hi
  let x0 = (code % 2)*$hi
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
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  meas ac a0 find tdb at=10
  let pm = 180 + phu
  set pmv = "$&pm"
  set ugfv = "$&ugf"
  set a0v = "$&a0"
  setplot const
  if $pmv lt pm_min
    let pm_min = $pmv
  end
  if $ugfv lt ugf_min
    let ugf_min = $ugfv
  end
  if $a0v lt a0_min
    let a0_min = $a0v
  end
  let i = i + 1
end
echo "pm_deg = $&pm_min"
echo "ugf_hz = $&ugf_min"
echo "a0_db = $&a0_min"
.endc
.end
