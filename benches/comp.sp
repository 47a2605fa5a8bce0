eu_comp decision time and kickback: four strobes (+1 mV, -1 mV, inp at 0 V, inp at vdd)
*==================================================================================================
* comp.sp  comparator decision time and kickback
*==================================================================================================
* the strobe's shifter and q's down-shifter are blocks of their own
.include $ROOT/ip/eu_lsup.sp
.include $ROOT/ip/eu_lsdown.sp

vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the strobe: DVDD-level PWL, 2 ns edges, through 200 Ohm into eu_lsup (as the controller drives it)
vclk clks 0 pwl(0 0 1u 0 1.002u {dvdd} 2u {dvdd} 2.002u 0 3u 0 3.002u {dvdd} 4u {dvdd} 4.002u 0
+ 5u 0 5.002u {dvdd} 6u {dvdd} 6.002u 0 7u 0 7.002u {dvdd} 8u {dvdd} 8.002u 0)
rclk clks clkd 200
xls clkd clk clkb dvdd vdd 0 eu_lsup
* inn: VMID as eu_middiv gives it, 1.2 V through its 57 kOhm Thevenin with its 3 pF
vmid mids 0 1.2
rmid mids inn 57k
cmid inn 0 3p
* inp: the op-amp output with its 10 pF load, changed during precharge, through 200 Ohm
vinp inps 0 pwl(0 1.201 2.5u 1.201 2.502u 1.199 4.5u 1.199 4.502u 0 6.5u 0 6.502u {vdd} 9u {vdd})
rinp inps inp 200
cinp inp 0 10p
xdut inp inn clk q qb valid vdd 0 eu_comp
* loads: q into eu_lsdown, valid into eu_calsw's NOR (about 5 fF each plus wire)
xld q qd dvdd 0 eu_lsdown
cvl valid 0 5f
.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(clk) v(q) v(qb) v(valid) v(inn) i(vvdd)
.control
set num_threads=1
tran 0.5n 9u
let vh = vddc/2
* decision time: clk rising (50%) to valid rising (50%), at each strobe
meas tran tc1 when v(clk)=vh rise=1
meas tran tv1 when v(valid)=vh rise=1
meas tran tc2 when v(clk)=vh rise=2
meas tran tv2 when v(valid)=vh rise=2
meas tran tc3 when v(clk)=vh rise=3
meas tran tv3 when v(valid)=vh rise=3
meas tran tc4 when v(clk)=vh rise=4
meas tran tv4 when v(valid)=vh rise=4
let td = max(max(tv1 - tc1, tv2 - tc2), max(tv3 - tc3, tv4 - tc4))*1e9
* q read at the end of each precharge (held by the SR latch): expect 1, 0, 0, 1
meas tran q1 find v(q) at=2.9u
meas tran q2 find v(q) at=4.9u
meas tran q3 find v(q) at=6.9u
meas tran q4 find v(q) at=8.9u
let errs = (q1 lt vh) + (q2 gt vh) + (q3 gt vh) + (q4 lt vh)
* kickback on inn: the last time within each 1 us half-period that |v(inn) - 1.2 V| > 0.1 mV, after
* the clk edge that starts it (strobes 1 and 2, where inn sits at 1.2 V against inp within 1 mV)
let dev = abs(v(inn) - 1.2)
let late = (dev gt 1e-4)
let k1 = maximum(late*(time - tc1)*(time gt tc1)*(time lt tc1 + 0.95u))
let k2 = maximum(late*(time - tc1 - 1u)*(time gt tc1 + 1u)*(time lt tc1 + 1.95u))
let k3 = maximum(late*(time - tc2)*(time gt tc2)*(time lt tc2 + 0.95u))
let k4 = maximum(late*(time - tc2 - 1u)*(time gt tc2 + 1u)*(time lt tc2 + 1.95u))
let kset = max(max(k1, k2), max(k3, k4))*1e9
let kpk = maximum(dev*(time gt 0.9u)*(time lt 5u))*1e3
* supply current in the precharge state (clk low), late in a half-period
meas tran iq avg i(vvdd) from=2.5u to=2.9u
let iqn = abs(iq)*1e9
echo "t_decide_ns = $&td"
echo "wrong_decisions = $&errs"
echo "kick_peak_mv = $&kpk"
echo "kick_settle_ns = $&kset"
echo "i_precharge_na = $&iqn"
.endc
.end
