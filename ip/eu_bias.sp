* eu_bias: bias voltages of eu_opamp and the trim replica's tail current, mirrors of IBIAS only.
* No self-biased loop, so no start-up state exists. From vdd: 20 uA of its own + 10 uA itref.
* ibias  in   10 uA sunk from the pin by an NMOS diode (about 0.8 V); its gate is also eu_opamp's
*             NMOS mirror bias: 10 uA per W=16u L=4u unit
* vbp    out  PMOS mirror gate: 10 uA per W=20u L=2u unit (source at vdd)
* vbpc   out  gate of eu_opamp's PMOS folding cascodes (vdd - about 1.4 V)
* vbnc   out  gate of eu_opamp's NMOS folding cascodes and dump follower (about 1.3 V: tl/tr at ~0.5 V)
* itref  out  10 uA sourced from vdd into the trim replica's tail (about 2.2 V; holds at vdd 3.0 V)
.subckt eu_bias ibias vbp vbpc vbnc itref vdd vss
* input diode: W/L 16/4 in moderate inversion, Vgs about 0.8 V at 10 uA; L=4u for mirror ratio accuracy
xmb1 ibias ibias vss vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* NMOS mirror, 10 uA, feeds the PMOS reference diode vbp
xmb2 vbp ibias vss vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* PMOS reference diode: W/L 20/2 at 10 uA, Vov about 0.2 V so the op-amp's tail keeps headroom at vdd 3.0 V
xmb3 vbp vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* vbpc: 5 uA sunk (half unit) from a long PMOS diode: Vsg(diode) = Vsg(cascode) + about 0.35 V
xmb4 vbpc ibias vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb5 vbpc vbpc vdd vdd sg13_hv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* vbnc: 5 uA (half unit) into a long NMOS diode: Vgs(diode) = Vgs(cascode) + about 0.5 V (tl, tr)
xmb6 vbnc vbp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmb7 vbnc vbnc vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* itref: one PMOS unit, 10 uA; at vdd 3.0 V and 2.2 V on the replica's tail it keeps Vsd 0.8 V > Vdsat 0.2 V
xmb8 itref vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* estimated wire loads on the nets that leave the block
xcw2 vbp vss cparasitic c=10f
xcw3 vbpc vss cparasitic c=10f
xcw4 vbnc vss cparasitic c=10f
xcw5 itref vss cparasitic c=10f
xcw6 ibias vss cparasitic c=10f
.ends eu_bias
