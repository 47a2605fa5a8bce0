*==================================================================================================
* eu_calsw.sp  calibration switches S1 to S4 of the buffer
*==================================================================================================
* The controls are VDD level. S4 is driven by the complement of S3's control, so the two never
* close together. S2 to S4 are transmission gates of 4u/0.45u and 8u/0.4u: R_on is 1-2 kOhm at
* slow and 1.2 V, an RC of a few ns with the op-amp's gates, and minimum L keeps the injected charge
* near 15 fF a device, mostly cancelled by the complementary pair.
.subckt eu_calsw vlad vmid out inp inn cal calb valid vdd vss
*---- S1, vlad to inp, closed in RUN
* In series with the ladder's output, so it takes the ladder's switch budget, R_on <= 0.1% of 2R
* (60 Ohm at slow). 32 times S2 to S4 with their nmos:pmos ratio, which keeps R_on flat across the
* range: 42 Ohm worst at slow over 0.03-2.4 V. 8u fingers, inp on the end strips.
xm1n vlad calb inp vss sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
xm1p vlad cal  inp vdd sg13_hv_pmos w=256u l=0.4u  ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
*---- S2, vmid to inp, closed in CAL
xm2n vmid cal  inp vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xm2p vmid calb inp vdd sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
*---- S3, out to inn
xm3n out s3on  inn vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xm3p out s3off inn vdd sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
*---- S4, vmid to inn
xm4n vmid s3off inn vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xm4p vmid s3on  inn vdd sg13_hv_pmos w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
*---- s3off = NOR(calb, valid)
* series pmos twice as wide; each output drives about 40 fF of gates plus wire
xm5p x5    calb  vdd vdd sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6p s3off valid x5  vdd sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5n s3off calb  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6n s3off valid vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
*---- s3on = NOT s3off
xm7p s3on s3off vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7n s3on s3off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_calsw
