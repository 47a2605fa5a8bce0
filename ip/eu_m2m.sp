*==================================================================================================
* eu_m2m.sp  6-bit M-2M trim current divider
*==================================================================================================
.subckt eu_m2m iref b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 tl tr dump vdd vss

*---- series units
* One gate line (iref) for every unit: seen from vss the network is one unit device, so it mirrors
* eu_trimref's diode (three series units) with a gain of exactly 3 and divides binary at each node
* in any inversion level. The series units are 2.25% longer than the branch units: with equal
* lengths the mid-code step (31 to 32) came out 0.47 of a step off the mean (trim bench, tt,
* schematic), with 20.45u 0.03. LVS holds sizes to 1%, so they sit on a gate segment of their own.
xs4 n4 iref vss vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 n3 iref n4  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2 n2 iref n3  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1 n1 iref n2  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs0 n0 iref n1  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*---- 2M branches, lower and upper unit
* 4u/20u, Vov about 0.2 V: sigma(Vth) 0.78 mV, about 0.8% a unit. The upper unit's drain is above
* pinch-off, so the split does not follow tl, tr or dump (0.35-0.8 V); a triode ladder with gates at
* vdd moved its LSB branch by 30% for 1 mV between tl and tr.
xl5 m5 iref vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu5 x5 iref m5  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 m4 iref n4  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu4 x4 iref m4  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 m3 iref n3  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu3 x3 iref m3  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 m2 iref n2  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu2 x2 iref m2  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 m1 iref n1  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu1 x1 iref m1  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl0 m0 iref n0  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu0 x0 iref m0  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlt mt iref n0  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xut xt iref mt  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*---- steering switches
* In series with a saturated unit, so their drop (under 1 mV) does not count
xwl5 tl b5  x5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr5 tr bb5 x5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwl4 tl b4  x4 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr4 tr bb4 x4 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwl3 tl b3  x3 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr3 tr bb3 x3 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwl2 tl b2  x2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr2 tr bb2 x2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwl1 tl b1  x1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr1 tr bb1 x1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwl0 tl b0  x0 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwr0 tr bb0 x0 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- terminator switch
* always on; the same device as the bits for symmetry
xwt dump vdd xt vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_m2m
