middiv: eu_middiv taps and VREF current, VREF 2.4 V through 10 Ohm, in run and in power-down
*==================================================================================================
* middiv.sp  divider taps, VREF current and the power-down switch
*==================================================================================================
vvdd vdd 0 {vdd}
vref vrefs 0 2.4
rref vrefs vref 10
* pdbh from eu_lspd, through 200 Ohm
vpd pdbh_s 0 {vdd}
rpd pdbh_s pdbh 200
xdiv vref vmid vtrim vsw pdbh 0 eu_middiv

*---- next stages: gates only (replica pair on vmid and vtrim, current switch on vsw)
xlm vdd vmid  vdd vdd sg13_hv_pmos w=10u  l=4u
xlt vdd vtrim vdd vdd sg13_hv_pmos w=10u  l=4u
xls vdd vsw   vdd vdd sg13_hv_pmos w=160u l=2u ng=4

* the switch's drop is some 70 uV, so the node tolerance is tightened
.option method=gear reltol=1e-4 vntol=1e-9
.control
set num_threads=1

*---- run: pdbh at VDD
op
let vmid_ratio = v(vmid) / v(vref)
let dv_mv = (v(vmid) - v(vtrim)) * 1000
let dv_ratio = (v(vmid) - v(vtrim)) / v(vref) * 120
let vsw_ratio = v(vsw) / v(vref)
let iref = -i(vref) * 1e6
let ron = v(xdiv.foot) / -i(vref)
echo "vmid = $&v(vmid)"
echo "vtrim = $&v(vtrim)"
echo "vsw = $&v(vsw)"
echo "vmid_ratio = $&vmid_ratio"
echo "dv_mv = $&dv_mv"
echo "dv_ratio = $&dv_ratio"
echo "vsw_ratio = $&vsw_ratio"
echo "i_ua = $&iref"
echo "ron_ohm = $&ron"

*---- power-down: pdbh low
alter vpd dc=0
op
let ipd = -i(vref) * 1e6
let vmid_pd = v(vmid) / v(vref)
echo "ipd_ua = $&ipd"
echo "vmid_pd_ratio = $&vmid_pd"
.endc
.end
