*==================================================================================================
* eu_lspd.sp  power-down level shifter, DVDD to VDD, defaulting to power-down
*==================================================================================================
* eu_lsup with a weak pull-up on xh and a keeper on xl: while DVDD is absent the latch comes up, and
* returns, with out (pdh) high and outb (pdbh) low, whatever the VDD ramp or a DVDD glitch left.
.subckt eu_lspd in out outb dvdd vdd vss
*---- input inverter on DVDD
* lv devices, near minimum: about 10 fF of load
xmi1 inb in vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi2 inb in dvdd dvdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
*---- pull-downs
* only 1.08 V of gate drive at slow and cold (Vth about 0.75 V): wide, minimum L
xmn1 xl in  vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn2 xh inb vss vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
*---- cross-coupled loads
* W/L 0.6/1.5: the pull-downs win by more than 10x at sf, -40 C, 3.6 V
xmp1 xl xh vdd vdd sg13_hv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 xh xl vdd vdd sg13_hv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
*---- power-down default
* Weak pull-up on xh: a 0.3u/10u diode under a 0.3u/10u device gated by DVDD. With DVDD at 0 V it
* lifts xh with 0.15 uA (slow, VDD 3.0 V), against nA of leakage in xmn2; in RUN xmn2 holds xh
* low with 243 uA (slow, VDD 3.6 V, DVDD 1.08 V) while the pull-up draws 0.11 uA at most (fast,
* VDD 3.6 V, DVDD 1.08 V), the diode's drop and the gate at DVDD keeping it that small.
xmw1 xh dvdd w1 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmw2 w1 w1   vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Keeper: once xh rises, xmp1 is off and nothing else would pull xl low with DVDD absent, so out
* would stay low. Off in RUN, so it draws nothing there.
xmk  xl xh   vss vss sg13_hv_nmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
*---- output inverters
* one a side, so the latch nodes stay equally loaded; 2u/4u give 2-3 ns edges into 100 fF
xmn3 out  xl vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 out  xl vdd vdd sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 outb xh vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 outb xh vdd vdd sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends eu_lspd
