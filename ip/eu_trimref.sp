* eu_trimref: gm_p replica that sets the trim current, so that s = 2 Iu / gm_p = ratio x dV.
* A replica of one finger a side of the op-amp's P pair (10u/4u, 5 uA a side: the pair's 40u/4u at
* 20 uA, same L and density), bulk on its common source as in the pair, tail itref = 10 uA sourced
* by eu_bias. Gates at vmid and vtrim = vmid - dV (dV = VREF/120 = 20 mV from eu_middiv):
* I2 - I1 = (gm_p/4) dV ~ 0.5 uA at tt, about 10% of each side.
* An NMOS mirror (xn1 diode, xn2) takes I1 off the vtrim side; the difference flows into the diode
* xd (three series M-2M units, W/L 1/3 of one unit), whose gate-drain node IS the gate line irm of
* eu_m2m. The network is one unit device from vss, so 64 Iu = 3 dI and
*   s = 2 Iu / gm_p = (6/64)(gm_p/4) dV / gm_p = 3 dV / 128 = 0.469 mV at dV = 20 mV.
* Every NMOS here runs at the same current density as the network (~7.7 uA per W/L), so d1 = d2 =
* the gate line: xn1/xn2 see equal Vds and the pair's drains equal Vsd.
.subckt eu_trimref vmid vtrim itref irm irh vdd vss
* replica pair, one finger a side: sigma(Vth) 0.71 mV each, 1.0 mV pair = 5% of dV (the largest error of s)
xp1 d1  vmid  itref itref sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp2 irm vtrim itref itref sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* difference mirror: W/L 0.6 at 4.75 uA (density of the network), long and wide for matching:
* sigma(Vth) 0.23 mV, gm/I ~ 10/V -> 0.23% of I1 = 2% of dI
xn1 d1  d1 vss vss sg13_hv_nmos w=24u l=40u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xn2 irm d1 vss vss sg13_hv_nmos w=24u l=40u as=8.16p ad=8.16p ps=48.68u pd=48.68u
* diode of the gate line: three M-2M units in series (1/3 of a unit), carries dI
xd1 irm irm da  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd2 da  irm db  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd3 db  irm vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the half step's copy of the gate line, isolated by an rppd (no DC current flows in it)
xrh irm irh vss rppd w=2u l=10u
.ends
