*==================================================================================================
* eu_comp.sp  StrongARM comparator with SR latch and valid
*==================================================================================================
* clk high evaluates, clk low precharges every node to vdd with no static current. The SR latch
* holds q through precharge, and valid rises once one StrongARM output has fallen.
.subckt eu_comp inp inn clk q qb valid vdd vss
*---- tail
* 4u/0.45u at Vgs = vdd: a few hundred uA for a few ns
xmt t clk vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
*---- input pair
* 6u/1u, sigma(Vth) = 7 mV um / sqrt(6) = 2.9 mV a device, ~4 mV pair (< 20 mV at 3 sigma
* with the latch); L = 1u and moderate W keep Cgd, and so the kickback into vmid, at ~2 fF
xm1 x1 inp t vss sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2 x2 inn t vss sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
*---- latch
* near minimum, so the regeneration nodes o1 and o2 stay small; the input pair sets the offset
xm3 o1 o2 x1  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 o2 o1 x2  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 o1 o2 vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 o2 o1 vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
*---- precharge
* the inner nodes x1 and x2 too, so that no decision remembers the last. Minimum size: the whole
* low half of CLK is there to precharge
xm7  o1 clk vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8  o2 clk vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9  x1 clk vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 x2 clk vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
*---- SR latch
* NANDs: q = NAND(o1, qb), qb = NAND(o2, q). o1 falls first when inp > inn, so q = 1.
* The NANDs are skewed (pmos 1u/0.8u against nmos 2u/0.45u in series): an input must fall to ~1 V,
* past the common-mode droop of the outputs, before it sets the latch.
xm11 q  o1 vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 q  qb vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 q  o1 y1  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 y1 qb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm15 qb o2 vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm16 qb q  vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17 qb o2 y2  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm18 y2 q  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
*---- valid
* decided = NAND(o1, o2), skewed like the latch so that each output carries the same two gate loads
xm19 dec o1 vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm20 dec o2 vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm21 dec o1 y3  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm22 y3  o2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* valid = AND(clk, dec) = NOT NAND(clk, dec); the inverter drives eu_calsw's NOR (~10 fF + wire)
xm23 vn    clk vdd vdd sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm24 vn    dec vdd vdd sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm25 vn    clk y4  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm26 y4    dec vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm27 valid vn  vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm28 valid vn  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
*---- wire loads
xcw1 o1    vss cparasitic c=2f
xcw2 o2    vss cparasitic c=2f
xcw3 x1    vss cparasitic c=1f
xcw4 x2    vss cparasitic c=1f
xcw5 q     vss cparasitic c=10f
xcw6 qb    vss cparasitic c=10f
xcw7 valid vss cparasitic c=10f
.ends eu_comp
