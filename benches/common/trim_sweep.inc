*==================================================================================================
* trim_sweep.inc  trim pins for a DC sweep of the code
*==================================================================================================
* The swept source vtidx (volts = index) sets the pins: index 0-63 gives c = index with h = 0, 64 gives
* c = 63 with h = 1, and 65 the balanced code (c = 31, h = 1).
vtidx tidx 0 0
btc tc 0 v = v(tidx) < 63.5 ? v(tidx) : (v(tidx) < 64.5 ? 63 : 31)
bt6 t6_s 0 v = {dvdd}*(v(tidx) > 63.5 ? 1 : 0)
bt5 t5_s 0 v = {dvdd}*(floor((v(tc)+0.5)/32) - 2*floor((v(tc)+0.5)/64))
bt4 t4_s 0 v = {dvdd}*(floor((v(tc)+0.5)/16) - 2*floor((v(tc)+0.5)/32))
bt3 t3_s 0 v = {dvdd}*(floor((v(tc)+0.5)/8) - 2*floor((v(tc)+0.5)/16))
bt2 t2_s 0 v = {dvdd}*(floor((v(tc)+0.5)/4) - 2*floor((v(tc)+0.5)/8))
bt1 t1_s 0 v = {dvdd}*(floor((v(tc)+0.5)/2) - 2*floor((v(tc)+0.5)/4))
bt0 t0_s 0 v = {dvdd}*(floor(v(tc)+0.5) - 2*floor((v(tc)+0.5)/2))
rt6 t6_s t6 200
rt5 t5_s t5 200
rt4 t4_s t4 200
rt3 t3_s t3 200
rt2 t2_s t2 200
rt1 t1_s t1 200
rt0 t0_s t0 200
