*==================================================================================================
* eu_lsdown.sp  VDD to DVDD level shifter, inverting
*==================================================================================================
* Thick-oxide devices take the full VDD on their gates while the drains see only DVDD.
.subckt eu_lsdown in out dvdd vss
* |Vgs| only 1.08 V at slow and cold: three times the nmos width for balanced edges
xmp1 out in dvdd dvdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* full VDD on the gate: a small device pulls down fast
xmn1 out in vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_lsdown
