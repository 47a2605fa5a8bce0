opamp_os: eu_opamp as a follower at VMID: offset, shift per uA sunk out of tl / tr, tl tr dump voltages
*==================================================================================================
* opamp_os.sp  op-amp follower offset and trim shift
*==================================================================================================
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias dc 10u
rib vbs ibias 10meg
cib vbs ibias 1p
xb ibias vbn vbp vbpc vbnc itref 0 vdd vdd 0 eu_bias
vit itref 0 2.2
vin vin 0 dc 1.2
rin vin inp 100
vsws vsws 0 1.82
rsw vsws vsw 10k
xa inp out out tl tr dump vsw vdd 0 vbn vbp vbpc vbnc 0 vdd eu_opamp
cl out 0 10p
rl out 0 10k
* trim stand-ins: currents sunk out of tl, tr and dump (0 unless altered)
itl tl 0 dc 0
itr tr 0 dc 0
idp dump 0 dc 0
.option method=gear reltol=1e-4
.control
op
let vos = (v(out) - v(inp))*1e3
let vtl = v(tl)
let vtr = v(tr)
let vdp = v(dump)
let gps = (@n.xa.xmpa1.nsg13_hv_pmos[gm] + @n.xa.xmpa2.nsg13_hv_pmos[gm] + @n.xa.xmpa3.nsg13_hv_pmos[gm] + @n.xa.xmpa4.nsg13_hv_pmos[gm])*1e6
set vos0 = "$&vos"
set vout0 = "$&v(out)"
echo "vos_mv = $&vos"
echo "v_tl = $&vtl"
echo "v_tr = $&vtr"
echo "v_dump = $&vdp"
set vdp0 = "$&vdp"
echo "gm_p_us = $&gps"
* 1 uA sunk out of tl: expected to lower OUT by 1 uA / gm_p
alter itl dc = 1u
op
let d = (v(out) - $vout0)*1e3
echo "dvos_per_ua_mv = $&d"
alter itl dc = 0
* 1 uA sunk out of tr: expected to raise OUT as much
alter itr dc = 1u
op
let d = (v(out) - $vout0)*1e3
echo "dvos_tr_per_ua_mv = $&d"
* 5 uA out of tl: the sinks must stay saturated (shift should be 5x the 1 uA one)
alter itr dc = 0
alter itl dc = 5u
op
let d = (v(out) - $vout0)*1e3/5
echo "dvos_per_ua_at5_mv = $&d"
alter itl dc = 0
* dump supplying 3 uA to the trim networks
alter idp dc = 3u
op
let vdp3 = v(dump)
let dd = (v(dump) - $vdp0)*1e3
let d = (v(out) - $vout0)*1e3
echo "v_dump_3ua = $&vdp3"
echo "dump_shift_mv = $&dd"
echo "dvos_dump_mv = $&d"
.endc
.end
