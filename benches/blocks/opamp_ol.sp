opamp_ol: open-loop gain and phase of eu_opamp at vcm 1.2 V, into 10 pF || 10 kOhm
*==================================================================================================
* opamp_ol.sp  op-amp open-loop gain and phase
*==================================================================================================
* The follower's DC path runs out -> inn through 1 GH, and inn is AC-grounded by 1 F, so the op-amp
* biases itself as the follower does while the AC gain out/inp is the loop gain (unit feedback).
* op-amp and bias block on separate {vdd} sources so each one's current reads apart
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* IBIAS: 10 uA with 10 MOhm || 1 pF across it, from its own {vdd} rail
vbs vbs 0 {vdd}
ib vbs ibias dc 10u
rib vbs ibias 10meg
cib vbs ibias 1p
xb ibias vbn vbp vbpc vbnc itref 0 vddb vddb 0 eu_bias
* trim replica's tail stands in as a 2.2 V node
vit itref 0 2.2
vin vin 0 dc 1.2 ac 1
rin vin inp 100
vsws vsws 0 1.82
rsw vsws vsw 10k
xa inp inn out tl tr dump vsw vdd 0 vbn vbp vbpc vbnc 0 vdd eu_opamp
lfb out inn 1g
cfb inn 0 1
cl out 0 10p
rl out 0 10k
.option method=gear reltol=1e-4
.control
op
* op-amp quiescent: its supply current less what it delivers into the 10 kOhm load
let idd = (-i(vdd) - v(out)/10k)*1e6
let ib = -i(vddb)*1e6
let iqo = @n.xa.xmno.nsg13_hv_nmos[ids]*1e6
echo "idd_ua = $&idd"
echo "iout_q_ua = $&iqo"
echo "ibias_blk_ua = $&ib"
* the same without the load: the output stage's rest (cross) current
alter rl 1e12
op
let idn = -i(vdd)*1e6
let iqn = @n.xa.xmno.nsg13_hv_nmos[ids]*1e6
echo "idd_noload_ua = $&idn"
echo "iout_q_noload_ua = $&iqn"
alter rl 10k
ac dec 50 1 1g
let a = v(out)/v(inp)
let adb = db(a)
let ph = 180/pi*cph(a)
meas ac a0_db find adb at=10
meas ac ugf_hz when adb=0 fall=1
meas ac ph_ugf find ph when adb=0 fall=1
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
.endc
.end
