*==================================================================================================
* euptrim.sp  analog macro of the DAC, instances only
*==================================================================================================
.subckt euptrim vdd vss dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out
+ pd
* inn joins the op-amp's INN and S3/S4's side of it, which the loop benches open apart
xblocks vdd vss dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out
+ inn inn inp vlad vmid q qb pd euptrim_blocks
.ends euptrim

*==================================================================================================
* every block of the macro, with the op-amp's INN (inn) and eu_calsw's INN (inn_sw) apart
*==================================================================================================
* inp, vlad, vmid, q and qb are ports only so that they keep their names in euptrim, where the
* benches probe them.
.subckt euptrim_blocks vdd vss dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal
+ cmpclk cmp out inn inn_sw inp vlad vmid q qb pd

*---- level shifters, DVDD to VDD
xlsd0  d0     dh0  dn0   dvdd vdd vss eu_lsup
xlsd1  d1     dh1  dn1   dvdd vdd vss eu_lsup
xlsd2  d2     dh2  dn2   dvdd vdd vss eu_lsup
xlsd3  d3     dh3  dn3   dvdd vdd vss eu_lsup
xlsd4  d4     dh4  dn4   dvdd vdd vss eu_lsup
xlsd5  d5     dh5  dn5   dvdd vdd vss eu_lsup
xlsd6  d6     dh6  dn6   dvdd vdd vss eu_lsup
xlsd7  d7     dh7  dn7   dvdd vdd vss eu_lsup
xlst0  t0     th0  tn0   dvdd vdd vss eu_lsup
xlst1  t1     th1  tn1   dvdd vdd vss eu_lsup
xlst2  t2     th2  tn2   dvdd vdd vss eu_lsup
xlst3  t3     th3  tn3   dvdd vdd vss eu_lsup
xlst4  t4     th4  tn4   dvdd vdd vss eu_lsup
xlst5  t5     th5  tn5   dvdd vdd vss eu_lsup
xlst6  t6     th6  tn6   dvdd vdd vss eu_lsup
xlscal cal    calh calbh dvdd vdd vss eu_lsup
xlsclk cmpclk clkh clkbh dvdd vdd vss eu_lsup
* power-down: its latch comes up in power-down while DVDD is absent
xlspd  pd     pdh  pdbh  dvdd vdd vss eu_lspd

*---- ladder, divider, bias
xlad  vref  dn0  dn1   dn2  dn3   dn4       dn5 dn6     dn7 vlad vdd vss eu_ladder
xdiv  vref  vmid vtrim vsw  pdbh  vss  eu_middiv
xbias ibias vbn  vbp   vbpc vbnc  itref pdh pdbh vdd vss eu_bias

*---- buffer with its trim
xcore inp inn out vsw vmid vtrim th0 th1 th2 th3 th4 th5 tn0 tn1 tn2 tn3 tn4 tn5 th6 tn6
+ calh calbh itref vbn vbp vbpc vbnc pdh pdbh vdd vss eu_core

*---- calibration switches and comparator
* the down-shifter inverts qb back to CMP = q
xsw   vlad vmid out  inp inn_sw    calh  calbh valid vdd     vss eu_calsw
xcmp  out  vmid clkh q   qb        valid vdd   vss   eu_comp
xlsdn qb   cmp  dvdd vss eu_lsdown

*---- wire loads between blocks
xcw1  vlad  vss cparasitic c=20f
xcw2  vmid  vss cparasitic c=40f
xcw3  vtrim vss cparasitic c=20f
xcw4  vsw   vss cparasitic c=20f
xcw5  inp   vss cparasitic c=15f
xcw6  inn   vss cparasitic c=15f
xcw7  out   vss cparasitic c=40f
xcw8  valid vss cparasitic c=10f
xcw9  vbp   vss cparasitic c=20f
xcw10 vbpc  vss cparasitic c=20f
xcw11 vbnc  vss cparasitic c=20f
xcw12 itref vss cparasitic c=10f
xcw13 calh  vss cparasitic c=15f
xcw14 calbh vss cparasitic c=15f
xcw15 clkh  vss cparasitic c=10f
xcw16 vbn   vss cparasitic c=20f
xcw17 pdh   vss cparasitic c=20f
xcw18 pdbh  vss cparasitic c=20f
.ends euptrim_blocks
