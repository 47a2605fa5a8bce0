*==================================================================================================
* eu_trimref.sp  gm replica that sets the trim current
*==================================================================================================
.subckt eu_trimref vmid vtrim itref irm irh vdd vss

*---- replica pair
* One finger's worth a side of the op-amp's P pair (10u/4u, 5 uA a side: its density), drawn as two
* 5u/4u fingers a side in ABBA so that the pair has a common centroid. Bulk at the common source,
* gates at vmid and vtrim = vmid - dV. I2 - I1 = (gm_p/4) dV, about 0.5 uA at tt, so
* s = 2 Iu / gm_p = (6/64)(gm_p/4) dV / gm_p = 3 dV / 128 = 0.469 mV at dV = 20 mV.
* Sigma(Vth) 1.0 mV for the pair, 5% of dV: the largest error of s.
xp1a d1  vmid  itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp1b d1  vmid  itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2a irm vtrim itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2b irm vtrim itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

*---- difference mirror
* W/L 0.6 at 4.75 uA, the network's current density, so its drains sit at the gate line's voltage.
* Long and wide for matching: sigma(Vth) 0.23 mV, 0.23% of I1, 2% of dI.
xn1 d1  d1 vss vss sg13_hv_nmos w=24u l=40u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xn2 irm d1 vss vss sg13_hv_nmos w=24u l=40u as=8.16p ad=8.16p ps=48.68u pd=48.68u

*---- gate-line diode
* three M-2M units in series, one third of a unit: the M-2M mirrors it with a gain of 3
xd1 irm irm da  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd2 da  irm db  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd3 db  irm vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*---- half-step copy of the gate line
* isolated by an rppd that carries no DC current
xrh irm irh vss rppd w=2u l=10u
.ends eu_trimref
