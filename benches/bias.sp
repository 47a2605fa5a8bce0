euptrim bias: eu_bias alone, its VDD current, its outputs into the gates that they drive, power-down and wake
*==================================================================================================
* bias.sp  bias block currents and voltages, power-down and wake
*==================================================================================================

*---- supplies
* eu_bias has its own VDD source, so its current stands apart from the loads' channel currents.
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vdd})

*---- IBIAS: the SoC's 10 uA source with 10 MOhm || 1 pF, saturating as the pin nears VDD
vibs ibs 0 pwl(0 0 2u {vdd})
bib ibs ibias i=10u*tanh(v(ibs,ibias)/0.1)
rib ibs ibias 10meg
cib ibs ibias 1p

*---- power-down: pdh high from 20 us to 30 us, 2 ns edges, as eu_lspd drives it
vpdh  pdh_s  0 pwl(0 0 20u 0 20.002u {vdd} 30u {vdd} 30.002u 0)
vpdbh pdbh_s 0 pwl(0 0 2u {vdd} 20u {vdd} 20.002u 0 30u 0 30.002u {vdd})
rpdh  pdh_s  pdh  200
rpdbh pdbh_s pdbh 200

*---- block
xdut ibias vbn vbp vbpc vbnc itref pdh pdbh vdd 0 eu_bias

*---- replica tail
vtail itref 0 pwl(0 0 2u 2.2)

*---- loads: the gates that each output drives in eu_core
* Terminals sit at the op-amp's operating point at mid-scale (tt: pl 0.38 V below VDD, na and gp
* 1.1 V below, ptail and vabn 2.2 V, tl and tr 0.48 V, nb and gn 1.0 V, dump 0.5 V, vabp 0.8 V).
vpl  vddl pl   0.4
vna  vddl na   1.1
vpt  ptail 0   2.2
vabn vabn  0   2.2
vtl  tl    0   0.48
vnb  nb    0   1.0
vdp  dump  0   0.5
vabp vabp  0   0.8
* vbp: the P tail, the eight top sources, the vabn stack's source
xlt  ptail vbp   vddl vddl sg13_hv_pmos w=80u l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u
xls  pl    vbp   vddl vddl sg13_hv_pmos w=50u l=5u as=17p   ad=17p   ps=100.7u pd=100.7u m=8
xlsn vabn  vbp   vddl vddl sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* vbpc: the PMOS cascodes
xlpc na    vbpc  pl   pl   sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=2
* vbnc: the NMOS cascodes and the dump follower
xlnc nb    vbnc  tl   0    sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=2
xlnd vddl  vbnc  dump 0    sg13_hv_nmos w=5u  l=1u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
* vbn: the class-AB bias and dump sinks
xlsp vabp  vbn   0    0    sg13_hv_nmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xlds dump  vbn   0    0    sg13_hv_nmos w=8u  l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.control
set num_threads=1
tran 10n 40u

*---- run
meas tran ivdd avg i(vvdd) from=18u to=20u
meas tran itail avg i(vtail) from=18u to=20u
meas tran vp avg v(vbp) from=18u to=20u
meas tran vpc avg v(vbpc) from=18u to=20u
meas tran vnc avg v(vbnc) from=18u to=20u
let idd = -ivdd*1e6
let itr = itail*1e6

*---- power-down: eu_bias's VDD current and the current into the pin, 8 us after pdh rises
meas tran ivpd avg i(vvdd) from=28u to=30u
meas tran iibpd avg i(vibs) from=28u to=30u
meas tran vpin avg v(ibias) from=28u to=30u
let ipd = -(ivpd + iibpd)*1e6

*---- wake: the last time that itref is 1% off its run value; unsettled at 40 us counts as 10 us
let err = abs(i(vtail)/itail - 1)
meas tran err_end find err at=39.99u
meas tran t_in when err=0.01 cross=last
let wake = (t_in - 30u)*1e6
if err_end > 0.01
  let wake = 10
end

echo "idd_ua = $&idd"
echo "itref_ua = $&itr"
echo "vbp_v = $&vp"
echo "vbpc_v = $&vpc"
echo "vbnc_v = $&vnc"
echo "ipd_ua = $&ipd"
echo "vpin_pd_v = $&vpin"
echo "wake_us = $&wake"
.endc
.end
