euptrim loop_curve: the buffer's loop gain against frequency at four codes, RUN
*==================================================================================================
* loop_curve.sp  loop gain and phase against frequency
*==================================================================================================
* The loop bench's injection (benches/loop.sp) at codes 16, 128, 192 (VSW, the hand-over) and 240,
* written out as tables: loop_CODE holds |T| in dB and the phase of T in degrees.
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc

*---- trim balanced, RUN (CAL = 0, CMPCLK = 0)
vtrs   trs   0      {dvdd}
rtrs   trs   tin    200
xlst   tin   th     tn     dvdd vdd 0 eu_lsup
vcals  cals  0      0
rcals  cals  calin  200
xlscal calin cal    calb   dvdd vdd 0 eu_lsup
vcks   cks   0      0
rcks   cks   ckin   200
xlsclk ckin  clkh   clkbh  dvdd vdd 0 eu_lsup

*---- the macro's blocks, the loop opened at INN
xlsd0  d0    dh0    dn0    dvdd vdd 0 eu_lsup
xlsd1  d1    dh1    dn1    dvdd vdd 0 eu_lsup
xlsd2  d2    dh2    dn2    dvdd vdd 0 eu_lsup
xlsd3  d3    dh3    dn3    dvdd vdd 0 eu_lsup
xlsd4  d4    dh4    dn4    dvdd vdd 0 eu_lsup
xlsd5  d5    dh5    dn5    dvdd vdd 0 eu_lsup
xlsd6  d6    dh6    dn6    dvdd vdd 0 eu_lsup
xlsd7  d7    dh7    dn7    dvdd vdd 0 eu_lsup
xlad   vref  dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vlad vdd 0 eu_ladder
xdiv   vref  vmid   vtrim  vsw  0   eu_middiv
xbias  ibias vbp    vbpc   vbnc itref vdd 0 eu_bias
xcore  inp   inn_op out vsw vmid vtrim th th th th th tn tn tn tn tn tn th th tn
+      cal   calb   itref ibias  vbp vbpc vbnc vdd 0 eu_core
xsw    vlad  vmid   out    inp  inn_sw cal calb valid vdd 0 eu_calsw
xcmp   out   vmid   clkh   q    qb   valid vdd 0 eu_comp
vinj   inn_op inn_sw dc 0 ac 1
cl     out   0      10p
rl     out   0      10k
.include $ROOT/ip/eu_core.sp

.control
set numdgt=10
op
let dv = v(dvdd)
set hi = "$&dv"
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
