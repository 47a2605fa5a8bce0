* The euptrim macro with TRIM, CAL and CMPCLK on a DC source at DVDD level through 200 Ohm, for benches
* that step the pins with `alter` between operating points or hold them through a small-signal run.
* Start: CAL = 1, CMPCLK = 0 (valid = 0: open loop in CAL), TRIM c = 32, h = 0 (bit 5 on
* trial, as after reset). Load: 10 pF || 10 kOhm on OUT.
vt6 t6_s 0 0
vt5 t5_s 0 {dvdd}
vt4 t4_s 0 0
vt3 t3_s 0 0
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 0
rt6 t6_s t6 200
rt5 t5_s t5 200
rt4 t4_s t4 200
rt3 t3_s t3 200
rt2 t2_s t2 200
rt1 t1_s t1 200
rt0 t0_s t0 200
vcal cal_s 0 {dvdd}
rcal cal_s cal 200
vcck cck_s 0 0
rcck cck_s cmpclk 200
xdut vdd 0 dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out euptrim
cl out 0 10p
rl out 0 10k
