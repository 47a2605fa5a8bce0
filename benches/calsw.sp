eu_calsw DC: R_on of S1..S4 across their signal ranges, S1 against a 2R leg, off-leakage in RUN and CAL
*==================================================================================================
* calsw.sp  switch resistance and leakage of eu_calsw
*==================================================================================================
vvdd vdd 0 {vdd}
* signal sources: vlad (ladder), vmid (divider), out (op-amp output)
vvlad vlad 0 1.2
vvmid vmid 0 1.2
vout out 0 1.2
* controls, VDD-level, through 200 Ohm; set per mode in .control
vcal cals 0 0
vcalb calbs 0 {vdd}
vvalid valids 0 0
rcal cals cal 200
rcalb calbs calb 200
rvalid valids valid 200
xdut vlad vmid out inp inn cal calb valid vdd 0 eu_calsw
* 2R: a ladder leg's two rppd units in series, 1.2 V across them
vr2r r2a 0 1.2
xr2ra r2a r2m 0 rppd w=2u l=212u
xr2rb r2m 0 0 rppd w=2u l=212u
* 1 uA test current out of each op-amp input node: R_on = drop / 1 uA
iinp inp 0 1u
iinn inn 0 1u
.option method=gear reltol=1e-4
.csparam vddc={vdd}
.control
set num_threads=1
op
let r2r = 1.2/abs(i(vr2r))
setplot const
* RUN: S1 and S3 closed
dc vvlad 0.03 2.4 0.01
let r1 = (v(vlad) - v(inp))/1u
let r1max = maximum(r1)
let il = abs(i(vvmid))
let ilr1 = maximum(il)
setplot const
dc vout 0 $&vddc 0.01
let r3 = (v(out) - v(inn))/1u
let r3max = maximum(r3)
let il = abs(i(vvmid))
let ilr3 = maximum(il)
setplot const
* CAL, integrate (valid = 0): S2 and S4 closed, S1 and S3 open
alter vcal dc = $&vddc
alter vcalb dc = 0
dc vvmid 1.0 1.4 0.01
let r2 = (v(vmid) - v(inp))/1u
let r4 = (v(vmid) - v(inn))/1u
let r2max = maximum(r2)
let r4max = maximum(r4)
setplot const
dc vvlad 0.03 2.4 0.01
let il = abs(i(vvlad))
let ilc1 = maximum(il)
setplot const
dc vout 0 $&vddc 0.01
let il = abs(i(vout))
let ilc3 = maximum(il)
setplot const
* CAL, reset (valid = 1): S2 and S3 closed
alter vvalid dc = $&vddc
dc vout 0 $&vddc 0.01
let r3c = (v(out) - v(inn))/1u
let r3cmax = maximum(r3c)
setplot const
let ilrun = max(dc1.ilr1, dc2.ilr3)*1e9
let ilcal = max(dc4.ilc1, dc5.ilc3)*1e9
let r1m = dc1.r1max
let r2rm = op1.r2r
let r1ppm = r1m/r2rm*1e6
let r3m = max(dc2.r3max, dc6.r3cmax)
let r2m = dc3.r2max
let r4m = dc3.r4max
echo "r_2r_ohm = $&r2rm"
echo "r_on_s1_ohm = $&r1m"
echo "r_on_s1_ppm_of_2r = $&r1ppm"
echo "r_on_s2_ohm = $&r2m"
echo "r_on_s3_ohm = $&r3m"
echo "r_on_s4_ohm = $&r4m"
echo "i_leak_run_na = $&ilrun"
echo "i_leak_cal_na = $&ilcal"
.endc
.end
