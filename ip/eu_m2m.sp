* eu_m2m: 6-bit binary M-2M current divider steering the trim current into the op-amp's folding nodes.
* Bit k (bk = vdd, bbk = vss when set) sinks 2^k Iu out of tl when set, else out of tr; the
* terminating 2M sinks Iu out of dump. 64 Iu in all (Iu ~ 24 nA at tt: design step s = 2 Iu / gm_p).
*
* How it works: all 19 units share one gate line, iref, which eu_trimref holds at the gate-source
* voltage of a diode of three series units (1/3 of a unit) that carries the replica's difference
* current dI. Seen from vss the network is ONE unit device (2M || 2M = M at every node), so it mirrors
* that diode with a gain of exactly 3, and the charge-sheet model divides the current binary at each
* node whatever the inversion level, as long as all devices share gate and bulk.
* The branch ends (drain of each upper 2M unit) sit above pinch-off, so the split does not depend
* on tl, tr or dump (range 0.35-0.8 V, dump up to ~50 mV away): with gates at vdd (triode ladder)
* a 1 mV difference between tl and tr moves the LSB branch by ~30% (node n0 is only 2 Iu.R above
* its terminal), which is why the gate line is a mirrored bias and not vdd.
* Units: W/L 4u/20u, Vov ~0.2 V (IC ~ 5-8, strong side of moderate): sigma(Vth) 0.78 mV,
* dI/I ~ 0.8% a unit, MSB split error ~ 0.2 Iu; pinch-off of the upper units ~0.15-0.2 V < 0.35 V.
* No m= on units: each unit is its own instance (own mismatch draw). Junctions as single fingers.
* Switches: hv nmos 1u/0.45u, gate at vdd (level-shifter output) in triode in series with a saturated
* unit, so their drop (< 1 mV at 0.8 uA) does not matter; the off switch sees Vds = tl - tr only.
.subckt eu_m2m iref b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 tl tr dump vdd vss
* ---- series units M (between ladder nodes; n5 is vss itself)
xs4 n4 iref vss vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 n3 iref n4  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2 n2 iref n3  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1 n1 iref n2  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs0 n0 iref n1  vss sg13_hv_nmos w=4u l=20.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- 2M branches: lower unit (ladder node to mk), upper unit (mk to xk, saturated), switch pair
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
* terminating 2M to dump
xlt mt iref n0  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xut xt iref mt  vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- switch pairs: bk high -> tl (raising branch), bbk high -> tr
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
* terminator's switch, always on: the same series device as the bits (layout symmetry)
xwt dump vdd xt vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
