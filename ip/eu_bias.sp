*==================================================================================================
* eu_bias.sp  bias voltages and trim tail current
*==================================================================================================
* Mirrors of IBIAS only, with no self-biased loop, so no start-up state exists.
.subckt eu_bias ibias vbn vbp vbpc vbnc itref pdh pdbh vdd vss
*---- power-down switch and clamps
* The switch sits ahead of the diode, so its drop (9-10 mV at 10 uA) lifts only the pin and
* moves no mirror. Opened, it leaves the pin to the SoC's source, which rises to its compliance.
xms  ibias pdbh vbn  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamps: minimum size, off in RUN, each a few fF on its line
xmcn vbn   pdh  vss  vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp vbp   pdbh vdd  vdd sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcc vbpc  pdbh vdd  vdd sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcb vbnc  pdh  vss  vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
*---- input diode
* W/L 16/4, moderate inversion, Vgs about 0.8 V at 10 uA; L = 4u for the mirror ratios
xmb1 vbn vbn vss vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
*---- vbp
xmb2 vbp vbn vss vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* W/L 20/2 at 10 uA, Vov about 0.2 V: the op-amp's tail keeps headroom at vdd 3.0 V
xmb3 vbp vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
*---- vbpc
* 3 uA from a long PMOS diode: Vsg about 0.35 V above the cascodes'. 3 uA, not 5, for the 30 uA
* budget: mirror error put 31-32 uA on 10 + 5 + 5 + 10, and 27.0-27.7 uA on 10 + 3 + 3 + 10.
xmb4 vbpc vbn  vss vss sg13_hv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u
xmb5 vbpc vbpc vdd vdd sg13_hv_pmos w=3u   l=5u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
*---- vbnc
* 3 uA into a long NMOS diode: Vgs about 0.5 V above the cascodes', for tl and tr at 0.5 V
xmb6 vbnc vbp  vdd vdd sg13_hv_pmos w=6u l=2u    as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmb7 vbnc vbnc vss vss sg13_hv_nmos w=2u l=16.7u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
*---- itref
* one unit, 10 uA; at vdd 3.0 V and 2.2 V on the replica's tail, Vsd 0.8 V against Vdsat 0.2 V
xmb8 itref vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends eu_bias
