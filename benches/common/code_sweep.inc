*==================================================================================================
* code_sweep.inc  code pins for a DC sweep of the code
*==================================================================================================
* The swept source vcidx (volts = code, default 128) sets the pins through 200 Ohm, so one DC sweep
* steps the code and each point starts from the last.
vcidx cidx 0 128
bd7 d7_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/128) - 2*floor((v(cidx)+0.5)/256))
bd6 d6_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/64) - 2*floor((v(cidx)+0.5)/128))
bd5 d5_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/32) - 2*floor((v(cidx)+0.5)/64))
bd4 d4_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/16) - 2*floor((v(cidx)+0.5)/32))
bd3 d3_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/8) - 2*floor((v(cidx)+0.5)/16))
bd2 d2_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/4) - 2*floor((v(cidx)+0.5)/8))
bd1 d1_s 0 v = {dvdd}*(floor((v(cidx)+0.5)/2) - 2*floor((v(cidx)+0.5)/4))
bd0 d0_s 0 v = {dvdd}*(floor(v(cidx)+0.5) - 2*floor((v(cidx)+0.5)/2))
rd7 d7_s d7 200
rd6 d6_s d6 200
rd5 d5_s d5 200
rd4 d4_s d4 200
rd3 d3_s d3 200
rd2 d2_s d2 200
rd1 d1_s d1 200
rd0 d0_s d0 200
