* euptrim bench supplies (static): VDD = {vdd}, DVDD = {dvdd}, VREF 2.4 V through 10 Ohm, and IBIAS
* 10 uA from its own supply with 10 MOhm || 1 pF across it. The VDD source is vvdd (its current is
* the IP's supply current).
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_s 0 2.4
rvref vref_s vref 10
vibs ibs 0 {vdd}
iib ibs ibias 10u
rib ibs ibias 10meg
cib ibs ibias 1p
