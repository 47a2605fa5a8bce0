* eu_lsdown: VDD-level (0..3.6 V) input to DVDD-level (1.08-1.32 V) output, out = NOT in.
* Thick-oxide devices: the gate sees the full VDD, the drains only DVDD. Drives one kit standard-cell
* input (~3 fF) plus wire. Zero static current once the input is at a rail.
.subckt eu_lsdown in out dvdd vss
* pmos: |Vgs| is only 1.08 V at slow (|Vth| ~0.7 V cold), so 3x the nmos width for a balanced edge
xmp1 out in dvdd dvdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* nmos: gate driven by the full VDD, so a small device pulls down fast
xmn1 out in vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_lsdown
