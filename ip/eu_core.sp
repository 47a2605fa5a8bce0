*==================================================================================================
* eu_core.sp  buffer op-amp with its offset trim (drawn block)
*==================================================================================================
.subckt eu_core inp inn out vsw vmid vtrim t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 h hb
+ cal calb itref ibias vbp vbpc vbnc pdh pdbh vdd vss

*---- op-amp
xop inp inn out tl tr dump vsw vdd vss ibias vbp vbpc vbnc pdh pdbh eu_opamp

*---- trim networks
* they sink their currents out of the folding nodes: out of tl lowers OUT, out of tr raises it
xm2m irm t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 tl tr dump vdd vss eu_m2m
xhs irh h hb cal calb tl tr dump vdd vss eu_halfstep

*---- gm replica
xtr vmid vtrim itref irm irh pdbh vdd vss eu_trimref
.ends eu_core
