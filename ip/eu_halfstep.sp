* eu_halfstep: the half step, one Iu sunk out of tl when h = 1 (h = vdd), else out of dump.
* Iu comes from the same gate line as eu_m2m: iref is eu_trimref's irh, a resistor-isolated copy
* of the M-2M's gate (no current). The M-2M is one unit device seen from vss and carries 64 Iu, so
* a device of 1/64 of the unit's W/L at the same gate carries Iu: four series 1u/80u devices
* (W/L 1/320 = (4/20)/64). Narrower than the unit (1u against 4u), so its Iu holds to the width
* effect of the kit (measured in trimnet_dc: half_mv). Saturated drain, so tl/dump do not matter.
* tr is not used (port kept for the fixed interface); a gate-off dummy on tr matches tl's junction.
.subckt eu_halfstep iref h hb tl tr dump vdd vss
* current source: 4 x 1u/80u in series, sigma(Vth) 0.78 mV for the stack, ~2% of Iu
xh1 k1 iref vss vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2 k2 iref k1  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3 k3 iref k2  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh4 xh iref k3  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering pair, the same switch as the M-2M's
xwl tl   h  xh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwd dump hb xh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummy on tr, gate off (third device of the pair): tr sees the same junction as tl
xwr tr   vss xh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
