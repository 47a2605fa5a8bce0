*==================================================================================================
* trim_dc.inc  trim pins on DC sources (c 32, h 0)
*==================================================================================================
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
