middiv_dc: eu_middiv taps and VREF current, VREF 2.4 V through 10 Ohm
*==================================================================================================
* trimnet_middiv_dc.sp  divider taps and VREF current
*==================================================================================================
vref vrefs 0 2.4
rref vrefs vref 10
xdiv vref vmid vtrim vsw 0 eu_middiv
.control
op
let dv = (v(vmid) - v(vtrim)) * 1000
let iref = -i(vref) * 1e6
echo "vmid = $&v(vmid)"
echo "vtrim = $&v(vtrim)"
echo "vsw = $&v(vsw)"
echo "dv_mv = $&dv"
echo "i_ua = $&iref"
.endc
.end
