opamp_sr: eu_opamp follower slew rate and settling, 0.05 V <-> 2.35 V steps, into 10 pF || 10 kOhm
*==================================================================================================
* opamp_sr.sp  op-amp slew rate and settling
*==================================================================================================
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias dc 10u
rib vbs ibias 10meg
cib vbs ibias 1p
xb ibias vbn vbp vbpc vbnc itref 0 vdd vdd 0 eu_bias
vit itref 0 2.2
* input steps with 2 ns edges through 100 Ohm
vin vin 0 pwl(0 0.05 2u 0.05 2.002u 2.35 6u 2.35 6.002u 0.05 10u 0.05)
rin vin inp 100
vsws vsws 0 1.82
rsw vsws vsw 10k
xa inp out out tl tr dump vsw vdd 0 vbn vbp vbpc vbnc 0 vdd eu_opamp
cl out 0 10p
rl out 0 10k
.option method=gear reltol=1e-4
.save v(out) v(inp)
.control
tran 2n 10u
* slew 20% -> 80% of the 2.3 V step
meas tran tr1 when v(out)=0.51 rise=1
meas tran tr2 when v(out)=1.89 rise=1
meas tran tf1 when v(out)=1.89 fall=1
meas tran tf2 when v(out)=0.51 fall=1
let srr = 1.38/(tr2-tr1)/1e6
let srf = 1.38/(tf2-tf1)/1e6
echo "sr_rise_vus = $&srr"
echo "sr_fall_vus = $&srf"
* settling to 0.5 LSB (4.7 mV) of the final value
let ue = abs(v(out) - 2.35) - 4.7m
let le = abs(v(out) - 0.05) - 4.7m
meas tran ts1 when ue=0 fall=last from=2u to=6u
meas tran ts2 when le=0 fall=last from=6u to=10u
let tsr = (ts1 - 2u)*1e6
let tsf = (ts2 - 6u)*1e6
echo "settle_rise_us = $&tsr"
echo "settle_fall_us = $&tsf"
.endc
.end
