*==================================================================================================
* eu_trimref.sp  gm replica that sets the trim current
*==================================================================================================
.subckt eu_trimref vmid vtrim itref irm irh pdbh vdd vss

*---- replica pair
* One finger's worth a side of the op-amp's P pair (10u/4u, 5 uA a side: its density), drawn as two
* 5u/4u fingers a side in ABBA so that the pair has a common centroid. Bulk at the common source,
* gates at vmid and vtrim = vmid - dV. I2 - I1 = (gm_p/4) dV, about 0.5 uA at tt, so
* s = 2 Iu / gm_p = (6/64)(gm_p/4) dV / gm_p = 3 dV / 128 = 0.469 mV at dV = 20 mV.
* Sigma(Vth) 1.0 mV for the pair, 5% of dV: the largest error of s.
xp1a d1  vmid  itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp1b d1  vmid  itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2a ir  vtrim itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2b ir  vtrim itref itref sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

*---- difference mirror
* W/L 0.6 at 4.75 uA, the network's current density, so its drains sit at the gate line's voltage.
* Long and wide for matching: sigma(Vth) 0.23 mV, 0.23% of I1, 2% of dI.
xn1 d1  d1g vss vss sg13_hv_nmos w=24u l=40u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xn2 ir  d1g vss vss sg13_hv_nmos w=24u l=40u as=8.16p ad=8.16p ps=48.68u pd=48.68u

*---- gate-line diode
* three M-2M units in series, one third of a unit: the M-2M mirrors it with a gain of 3
xd1 ir  irm da  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd2 da  irm db  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd3 db  irm vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*---- power-down hold of both gate lines
* Each diode closes through a switch into its gate line, which carries no DC current, so RUN is
* unchanged. In power-down both switches open and d1g and irm keep their charge while the drains
* fall. irm carries the gate area of every trim unit on a diode of about 0.5 uA: recharged from
* zero it left the offset 0.55 mV off 8 us after the wake and 0.27 mV at 18 us (codes 0 and 63).
* Held, the offset was within 0.1 mV 6.6 us after the wake at every corner, for 30 us to 1 ms of
* power-down. At fast, 105 C, the held line loses about 5 mV a millisecond, and a power-down long
* enough to empty it wakes as an unheld line would. Minimum size: under 1 fF on each line.
xsd d1 pdbh d1g vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl ir pdbh irm vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- half-step copy of the gate line
* isolated by an rppd that carries no DC current
xrh irm irh vss rppd w=2u l=10u
.ends eu_trimref
