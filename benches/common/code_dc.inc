*==================================================================================================
* code_dc.inc  code pins on DC sources, code 128
*==================================================================================================
vd7 d7_s 0 {dvdd}
vd6 d6_s 0 0
vd5 d5_s 0 0
vd4 d4_s 0 0
vd3 d3_s 0 0
vd2 d2_s 0 0
vd1 d1_s 0 0
vd0 d0_s 0 0
rd7 d7_s d7 200
rd6 d6_s d6 200
rd5 d5_s d5 200
rd4 d4_s d4 200
rd3 d3_s d3 200
rd2 d2_s d2 200
rd1 d1_s d1 200
rd0 d0_s d0 200
