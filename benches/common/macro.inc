*==================================================================================================
* macro.inc  the macro with CAL, CMPCLK and PD on DC sources
*==================================================================================================
vcal cal_s 0 {dvdd}
rcal cal_s cal 200
vcck cck_s 0 0
rcck cck_s cmpclk 200
vpd pd_s 0 0
rpd pd_s pd 200
xdut vdd 0 dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out pd euptrim
cl out 0 10p
rl out 0 10k
* the comparator's SR latch is bistable with CMPCLK low: give the operating point a defined start
* (q low), so that no solution has to be found at its metastable point
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
