*==================================================================================================
* supplies.inc  static supplies, VREF and IBIAS
*==================================================================================================
* vvdd's current is the macro's supply current
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_s 0 2.4
rvref vref_s vref 10
vibs ibs 0 {vdd}
iib ibs ibias 10u
rib ibs ibias 10meg
cib ibs ibias 1p
