eu_lsdown delay and static current: VDD-level PWL in, a kit inverter (sg13g2_inv_1) as load
*==================================================================================================
* lsdown.sp  down-shifter delay and static current
*==================================================================================================
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdvddl dvddl 0 {dvdd}
vin ins 0 pwl(0 0 100n 0 102n {vdd} 400n {vdd} 402n 0)
rin ins in 200
xdut in out dvdd 0 eu_lsdown
xcw1 out 0 cparasitic c=10f
xload y out dvddl 0 sg13g2_inv_1
.option method=gear reltol=1e-4
* the supplies, visible to .control
.csparam vddc={vdd}
.csparam dvddc={dvdd}
.control
set num_threads=1
tran 0.1n 700n
* delays from the input edge's 10% (rise) and 90% (fall) points: the inverter trips near 0.6 V,
* long before the VDD-level input reaches its 50% point
let vh1 = 0.1*vddc
let vh9 = 0.9*vddc
let vo = dvddc/2
meas tran tr when v(in)=vh1 rise=1
meas tran to_f when v(out)=vo fall=1
meas tran tf when v(in)=vh9 fall=1
meas tran to_r when v(out)=vo rise=1
meas tran idh avg i(vdvdd) from=300n to=390n
meas tran idl avg i(vdvdd) from=600n to=690n
let tpd_f = (to_f - tr)*1e9
let tpd_r = (to_r - tf)*1e9
let ist = max(abs(idh), abs(idl))*1e9
echo "tpd_fall_ns = $&tpd_f"
let tpd = max(tpd_f, tpd_r)
echo "tpd_rise_ns = $&tpd_r"
echo "tpd_ns = $&tpd"
echo "i_static_na = $&ist"
.endc
.end
