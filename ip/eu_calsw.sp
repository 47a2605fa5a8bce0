* eu_calsw: the calibration switches S1..S4 of the buffer's inputs, transmission gates of sg13_hv devices.
* RUN (cal = 0): S1 vlad-inp and S3 out-inn closed: unity-gain follower of vlad.
* CAL (cal = 1): S2 vmid-inp closed; valid = 0: S4 vmid-inn closed, S3 open (the open-loop op-amp
* integrates its offset); valid = 1: S3 closed, S4 open (follower reset to vmid + residual).
* All controls are VDD-level. s3on = calb OR valid closes S3; s3off = cal AND NOT valid = NOR(calb, valid)
* closes S4, so S4 is always the complement of S3.
* TG sizes: nmos 4u/0.45u, pmos 8u/0.4u. At slow (ss, 3.0 V, -40 C) and a 1.2 V signal both devices
* see Vgs ~1.8 / 1.2 V with body effect, R_on ~1-2 kOhm; the inputs are op-amp gates, so R_on only
* sets an RC of a few ns with the ~1 pF on inp/inn. Minimum L keeps the injected charge small
* (Cox W L ~ 15 fF a device), and the complementary pair cancels most of it. Off-leakage of a 4u/8u TG
* at 105 C ff is in the pA range, into a node held by the closed switch of a few kOhm: uV at most.
.subckt eu_calsw vlad vmid out inp inn cal calb valid vdd vss
* S1: vlad - inp, closed in RUN (gates calb / cal); vlad spans 0.03..2.4 V
xm1n vlad calb inp vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1p vlad cal inp vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* S2: vmid - inp, closed in CAL (gates cal / calb); vmid = 1.2 V
xm2n vmid cal inp vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2p vmid calb inp vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* S3: out - inn, closed when s3on = 1; out spans 0..vdd in CAL (open-loop rail)
xm3n out s3on inn vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3p out s3off inn vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* S4: vmid - inn, closed when s3off = 1
xm4n vmid s3off inn vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4p vmid s3on inn vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* s3off = NOR(calb, valid): series pmos 2x wide; each gate drives ~40 fF of TG gates plus wire
xm5p x5 calb vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6p s3off valid x5 vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5n s3off calb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6n s3off valid vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* s3on = NOT s3off
xm7p s3on s3off vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7n s3on s3off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wire loads: the signal nets run to the op-amp and the divider, the gate nets along the four TGs
xcw1 inp vss cparasitic c=10f
xcw2 inn vss cparasitic c=10f
xcw3 s3on vss cparasitic c=5f
xcw4 s3off vss cparasitic c=5f
xcw5 x5 vss cparasitic c=1f
.ends eu_calsw
