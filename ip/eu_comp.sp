*==================================================================================================
* eu_comp.sp  StrongARM comparator with SR latch and valid
*==================================================================================================
* clk high evaluates, clk low precharges every node to vdd with no static current. The SR latch
* holds q through precharge, and valid rises once one StrongARM output has fallen.
.subckt eu_comp inp inn clk q qb valid vdd vss
*---- tail
* 4u/0.45u at Vgs = vdd: a few hundred uA for a few ns. Two fingers with t between them, so that
* the tail is as symmetric about the pair's axis as the pair
xmt t clk vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
*---- input pair
* 2u/1u. Each strobe draws the pair's gate charge from both inputs, and the difference between
* their source impedances turns it into an offset that grows with W L: behind OUT's 10 pF and
* VMID's 57 kOhm and 3 pF about 2 mV at 6u/1u and 0.8 mV here. sigma(Vth) = 7 mV um / sqrt(2) =
* 4.9 mV a device, 7 mV a pair: 21 mV at 3 sigma against the 23 mV that the integration gain of
* 470 allows.
xm1 x1 inp t vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 x2 inn t vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
*---- output buffers
* Two inverters a side, so that o1 and o2 each carry one gate whatever the SR latch holds. A latch
* on o1 and o2 themselves loads the side that holds q low with a triode nmos, and the comparator
* then repeats its last decision up to 20-40 mV. The first inverter is skewed (pmos 1u/0.8u
* against nmos 2u/0.45u, threshold near 1.1 V): an output must fall past the common-mode droop of
* both before it switches.
xm11 s1  o1 vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 s1  o1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm13 s2  o2 vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 s2  o2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm15 o1d s1 vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm16 o1d s1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17 o2d s2 vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm18 o2d s2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
*---- SR latch
* NANDs: q = NAND(o1d, qb), qb = NAND(o2d, q). o1 falls first when inp > inn, so q = 1.
xm19 q   o1d vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm20 q   qb  vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm21 q   o1d y1  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm22 y1  qb  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm23 qb  o2d vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm24 qb  q   vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm25 qb  o2d y2  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm26 y2  q   vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
*---- valid
* decided = NAND(o1d, o2d), sized like the latch's NANDs
xm27 dec o1d vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm28 dec o2d vdd vdd sg13_hv_pmos w=1u l=0.8u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm29 dec o1d y3  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm30 y3  o2d vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* valid = AND(clk, dec) = NOT NAND(clk, dec); the inverter drives eu_calsw's NOR (~10 fF + wire)
xm31 vn    clk vdd vdd sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm32 vn    dec vdd vdd sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm33 vn    clk y4  vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm34 y4    dec vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm35 valid vn  vdd vdd sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm36 valid vn  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_comp
