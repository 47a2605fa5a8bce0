euptrim pd: power-down from codes 255 and 4, its supply current and the wake
*==================================================================================================
* pd.sp  power-down current and wake
*==================================================================================================
* Timeline (the same numbers stand in euptrim_meas/post.py, PD_*): operating point at code 128,
* code 255 from 1 us, PD high from 10 to 26 us, code 255 again until 56 us, code 4 from 56 us, PD
* high from 61 to 77 us, code 4 until 107 us. The code and PDO move as the controller drives them
* (DL = D & ~PD). The trim word is the balanced one, on DC sources.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/trim_dc.inc

*---- supplies, VREF and IBIAS
* IBIAS is 10 uA with its compliance 0.5 V below VDD, so that the pin, open in power-down, rests
* near VDD and carries the macro's leakage alone. The other benches keep supplies.inc's ideal source,
* with which the loop bench's operating points converge at slow (design note 37).
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_s 0 2.4
rvref vref_s vref 10
vibs ibs 0 {vdd}
bib ibs ibias i = 10u * tanh(v(ibs, ibias) / 0.2)
rib ibs ibias 10meg
cib ibs ibias 1p

*---- DL and PDO, DVDD level, 2 ns edges through 200 Ohm
vd7 d7_s 0 pwl(0 {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vd6 d6_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vd5 d5_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vd4 d4_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vd3 d3_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vd2 d2_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 61u {dvdd} 61.002u 0
+ 77u 0 77.002u {dvdd})
vd1 d1_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vd0 d0_s 0 pwl(0 0 1u 0 1.002u {dvdd} 10u {dvdd} 10.002u 0 26u 0 26.002u {dvdd} 56u {dvdd} 56.002u 0)
vpd pd_s 0 pwl(0 0 10u 0 10.002u {dvdd} 26u {dvdd} 26.002u 0 61u 0 61.002u {dvdd} 77u {dvdd} 77.002u 0)
rd7 d7_s d7 200
rd6 d6_s d6 200
rd5 d5_s d5 200
rd4 d4_s d4 200
rd3 d3_s d3 200
rd2 d2_s d2 200
rd1 d1_s d1 200
rd0 d0_s d0 200
rpd pd_s pd 200

*---- RUN, CMPCLK low
vcal cal_s 0 {dvdd}
rcal cal_s cal 200
vcck cck_s 0 0
rcck cck_s cmpclk 200

*---- macro and load
xdut vdd 0 dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out pd euptrim
cl out 0 10p
rl out 0 10k
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(out) v(xdut.vlad) v(vref) v(dvdd) v(pd) i(vvdd) i(vvref) i(vibs)
.control
.include $ROOT/benches/common/balanced.ctl
tran 10n 107u
linearize
let idd = -i(vvdd)
let ivref = -i(vvref)
let iibias = -i(vibs)
let vlad = v(xdut.vlad)
wrdata pd.txt v(out) vlad v(vref) v(dvdd) v(pd) idd ivref iibias
.endc
.end
