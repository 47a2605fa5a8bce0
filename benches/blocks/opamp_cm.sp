opamp_cm: eu_opamp's follower loop across the input common mode: phase margin, input gm, hand-over
*==================================================================================================
* opamp_cm.sp  op-amp follower across the common mode
*==================================================================================================
* vcm points: 0.05, 1.2, vsw-0.15, vsw, vsw+0.15, 2.25 V with vsw = 1.82 V (cm1..cm6 in that order).
* DC path out -> inn through 1 GH, inn AC-grounded by 1 F: out/inp is the follower's loop gain.
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias dc 10u
rib vbs ibias 10meg
cib vbs ibias 1p
xb ibias vbn vbp vbpc vbnc itref 0 vdd vdd 0 eu_bias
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
set pmmin = 1000
let k = 0
* k counts the vcm points; shell variables carry figures across the op and ac plots
foreach vc 0.05 1.2 1.67 1.82 1.97 2.25
  let k = k + 1
  alter vin dc = $vc
  op
  * input gm: P side = the 4 fingers on inp, N side = the 2 fingers on inp
  let gp = @n.xa.xmpa1.nsg13_hv_pmos[gm] + @n.xa.xmpa2.nsg13_hv_pmos[gm] + @n.xa.xmpa3.nsg13_hv_pmos[gm] + @n.xa.xmpa4.nsg13_hv_pmos[gm]
  let gn = @n.xa.xmna1.nsg13_hv_nmos[gm] + @n.xa.xmna2.nsg13_hv_nmos[gm]
  let gmtot = (gp + gn)*1e6
  set gmt = "$&gmtot"
  let nsh = @n.xa.xmsw.nsg13_hv_pmos[ids]/@n.xa.xmpt.nsg13_hv_pmos[ids]
  if k = 2
    set gp12 = "$&gp"
    let nshp = nsh*100
    set nshare = "$&nshp"
  end
  if k = 6
    set gn225 = "$&gn"
  end
  ac dec 40 10 1g
  let adb = db(v(out)/v(inp))
  let ph = 180/pi*cph(v(out)/v(inp))
  meas ac fu when adb=0 fall=1
  meas ac a0 find adb at=10
  meas ac phu find ph when adb=0 fall=1
  let pm = 180 + phu
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  echo "pm_deg_cm$&k = $&pm"
  echo "gm_in_us_cm$&k = $gmt"
  echo "ugf_hz_cm$&k = $&fu"
  echo "a0_db_cm$&k = $&a0"
end
let gr = $gn225/$gp12
let gpus = $gp12*1e6
echo "pm_min_deg = $pmmin"
echo "gm_p_us = $&gpus"
echo "gm_ratio = $&gr"
* share of the tail current in the N pair at vcm 1.2 V, in percent
echo "n_share_at_vmid = $nshare"
.endc
.end
