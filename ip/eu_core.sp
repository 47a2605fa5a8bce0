* eu_core: the buffer op-amp with its offset trim, the block that is drawn as one layout.
* eu_trimref replicates the op-amp's P input pair (VMID against VTRIM) and sets the trim current
* reference, so the trim step s = 2 I_u / gm_p is a ratio times dV = VMID - VTRIM. eu_m2m and
* eu_halfstep sink their currents out of the folding nodes tl and tr (out of tl lowers OUT).
* t0..t5 (tb0..tb5) are the M-2M code bits, h (hb) the half step, all VDD-level from level shifters.
.subckt eu_core inp inn out vsw vmid vtrim t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 h hb
+ itref ibias vbp vbpc vbnc vdd vss
xop inp inn out tl tr dump vsw vdd vss ibias vbp vbpc vbnc eu_opamp
xm2m irm t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 tl tr dump vdd vss eu_m2m
xhs irh h hb tl tr dump vdd vss eu_halfstep
xtr vmid vtrim itref irm irh vdd vss eu_trimref
.ends eu_core
