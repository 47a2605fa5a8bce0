euptrim coreloop: loop gain of eu_core alone as a unity-gain follower, and its power-down current
*==================================================================================================
* coreloop.sp  phase margin of the drawn core as a follower, and its power-down current
*==================================================================================================

*---- supplies
vvdd vdd 0 {vdd}
* eu_core alone draws through vcore
vcore vdd vddc 0
vvref vref_s 0 2.4
rvref vref_s vref 10
vibs ibs 0 {vdd}
* 10 uA with its compliance 0.5 V below VDD, so that the open pin in power-down rests near VDD
bib ibs ibias i = 10u * tanh(max(v(ibs, ibias), 0) / 0.2)
rib ibs ibias 10meg
cib ibs ibias 1p

*---- balanced trim (c = 31, h = 1)
vhigh high 0 {vdd}
vlow low 0 0
rt0 high t0 200
rt1 high t1 200
rt2 high t2 200
rt3 high t3 200
rt4 high t4 200
rt5 low t5 200
rtb0 low tb0 200
rtb1 low tb1 200
rtb2 low tb2 200
rtb3 low tb3 200
rtb4 low tb4 200
rtb5 high tb5 200
rh high h 200
rhb low hb 200

*---- RUN (CAL low), power-down from 1 us in the transient alone
rcal low cal 200
rcalb high calb 200
vpdh pdh_s 0 pwl(0 0 1u 0 1.002u {vdd})
vpdbh pdbh_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpdh pdh_s pdh 200
rpdbh pdbh_s pdbh 200

*---- input
* Fed through the ladder's own output resistance (R, 27.4 kOhm at tt), as in the DAC.
vin vin_s 0 1.2
rin vin_s inp 27.4k

*---- core, bias and divider
xdiv vref vmid vtrim vsw pdbh 0 eu_middiv
xbias ibias vbn vbp vbpc vbnc itref pdh pdbh vdd 0 eu_bias
xcore inp inn out vsw vmid vtrim t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 h hb
+ cal calb itref vbn vbp vbpc vbnc pdh pdbh vddc 0 eu_core

*---- follower loop and load
* Injected in series at INN, whose impedance is far above the driving OUT (Middlebrook).
vinj inn out dc 0 ac 1
cl out 0 10p
rl out 0 10k

.include $ROOT/ip/eu_core.sp
.include $ROOT/ip/eu_opamp.sp
.include $ROOT/ip/eu_m2m.sp
.include $ROOT/ip/eu_halfstep.sp
.include $ROOT/ip/eu_trimref.sp
.include $ROOT/ip/eu_bias.sp
.include $ROOT/ip/eu_middiv.sp

.control
set numdgt=10
op
let vs = v(vsw)
set vsv = "$&vs"
setplot const

*---- inputs across both pairs and the hand-over
let inputs = vector(6)
let inputs[0] = 0.15
let inputs[1] = 1.2
let inputs[2] = $vsv - 0.15
let inputs[3] = $vsv
let inputs[4] = $vsv + 0.15
let inputs[5] = 2.25

let pm_min = 1000
let ugf_min = 1e12
let a0_min = 1000
let i = 0
while i lt 6
  let level = inputs[i]
  alter vin dc = $&level
  ac dec 40 10 1g
  let t = -v(out)/v(inn)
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

*---- power-down current of eu_core alone, 5 to 10 us after pdh rises
alter vin dc = 1.2
tran 10n 11u
let icore = i(vcore)
meas tran icore_pd avg icore from=6u to=11u
let core_ipd_ua = icore_pd * 1e6
echo "core_ipd_ua = $&core_ipd_ua"
.endc
.end
