*==================================================================================================
* eu_halfstep.sp  half and quarter trim steps into the folding node
*==================================================================================================
.subckt eu_halfstep iref h hb cal calb tl tr dump vdd vss

*---- current source
* Iu from the M-2M's gate line (irh, a resistor-isolated copy of iref). The M-2M carries 64 Iu as one
* unit device, so 1/64 of the unit's W/L at the same gate gives Iu: four series 1u/71u devices (W/L
* 1/284), not the plain ratio's 1/320, since a 1u device carries about 11% less current per W/L than
* the 4u unit (narrow-width effect). Trim bench at tt: half_mv 0.232 against a mean step of 0.462 mV.
* Sigma(Vth) of the stack 0.78 mV, about 2% of Iu.
xh1 k1 iref vss vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2 k2 iref k1  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh3 k3 iref k2  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh4 xh iref k3  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- steering pair
* minimum size, in series with the saturated stack, so their drop does not count
xwl tl   h  xh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwd dump hb xh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- dummy on tr
* gate off: tr sees the same junction as tl
xwr tr vss xh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- quarter step source
* Iu/2 from eight series units of the half step's size (W/L 1/568): the same narrow-width error as
* the half step's, so the two keep their 1 : 2 ratio.
xq1 q1 iref vss vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2 q2 iref q1  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq3 q3 iref q2  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq4 q4 iref q3  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq5 q5 iref q4  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq6 q6 iref q5  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq7 q7 iref q6  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq8 xq iref q7  vss sg13_hv_nmos w=1u l=71u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- quarter step steering
* To dump while CAL is high and to tl (lowering OUT) once it falls. A step left on during the
* search would be part of the offset that the search cancels, so it is applied in RUN alone and
* moves the residual from [0, s/2) to [-s/4, s/4).
xql tl   calb xq vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqd dump cal  xq vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- quarter step's dummy on tr
xqr tr   vss  xq vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_halfstep
