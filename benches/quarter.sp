euptrim quarter: the quarter step's share of the offset, CAL against RUN at the balanced trim
*==================================================================================================
* quarter.sp  quarter step, CAL against RUN
*==================================================================================================
* CMPCLK is held high from 1 us, so the StrongARM decides once and valid keeps S3 closed: in CAL the
* op-amp follows VMID with the quarter step on dump, and from 10 us in RUN it follows VLAD (code
* 128) with the quarter step lowering OUT. Each offset is read as OUT - INP, so the two modes'
* inputs (VMID and VLAD, a few mV apart) cancel, and their difference is the quarter step, s/4.

*---- macro and pins
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc

*---- balanced trim (c = 31, h = 1)
vt6 t6_s 0 {dvdd}
vt5 t5_s 0 0
vt4 t4_s 0 {dvdd}
vt3 t3_s 0 {dvdd}
vt2 t2_s 0 {dvdd}
vt1 t1_s 0 {dvdd}
vt0 t0_s 0 {dvdd}
rt6 t6_s t6 200
rt5 t5_s t5 200
rt4 t4_s t4 200
rt3 t3_s t3 200
rt2 t2_s t2 200
rt1 t1_s t1 200
rt0 t0_s t0 200

*---- CAL until 10 us, CMPCLK high from 1 us
vcal cal_s 0 pwl(0 {dvdd} 10u {dvdd} 10.002u 0)
rcal cal_s cal 200
vcck cck_s 0 pwl(0 0 1u 0 1.002u {dvdd})
rcck cck_s cmpclk 200
vpd pd_s 0 0
rpd pd_s pd 200
xdut vdd 0 dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out pd euptrim
cl out 0 10p
rl out 0 10k
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(out) v(xdut.inp)
.control
set num_threads=1
tran 10n 20u
let offset = v(out) - v(xdut.inp)
meas tran ocal avg offset from=8u to=9.9u
meas tran orun avg offset from=18u to=19.9u
let quarter = 1e3*(ocal - orun)
let ocalm = 1e3*ocal
let orunm = 1e3*orun
echo "quarter_step_mv = $&quarter"
echo "offset_cal_mode_mv = $&ocalm"
echo "offset_run_mode_mv = $&orunm"
.endc
.end
