eu_lsup delay and static current: DVDD-level PWL in, 100 fF on each output
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* input: DVDD-high PWL, 2 ns edges, through 200 Ohm
vin ins 0 pwl(0 0 100n 0 102n {dvdd} 400n {dvdd} 402n 0)
rin ins in 200
xdut in out outb dvdd vdd 0 eu_lsup
cl1 out 0 100f
cl2 outb 0 100f
xcw1 out 0 cparasitic c=10f
xcw2 outb 0 cparasitic c=10f
.option method=gear reltol=1e-4
* the supplies, visible to .control
.csparam vddc={vdd}
.csparam dvddc={dvdd}
.control
set num_threads=1
tran 0.1n 700n
let vh = dvddc/2
let vo = vddc/2
meas tran tr when v(in)=vh rise=1
meas tran to_r when v(out)=vo rise=1
meas tran tf when v(in)=vh fall=1
meas tran to_f when v(out)=vo fall=1
meas tran tob_f when v(outb)=vo fall=1
meas tran tob_r when v(outb)=vo rise=1
* static current in both states, VDD and DVDD supplies of the cell
meas tran ivh avg i(vvdd) from=300n to=390n
meas tran ivl avg i(vvdd) from=600n to=690n
meas tran idh avg i(vdvdd) from=300n to=390n
meas tran idl avg i(vdvdd) from=600n to=690n
let tpd_r = (to_r - tr)*1e9
let tpd_f = (to_f - tf)*1e9
let tpdb_f = (tob_f - tr)*1e9
let tpdb_r = (tob_r - tf)*1e9
let ist = max(abs(ivh)+abs(idh), abs(ivl)+abs(idl))*1e9
echo "tpd_rise_ns = $&tpd_r"
echo "tpd_fall_ns = $&tpd_f"
echo "tpdb_fall_ns = $&tpdb_f"
echo "tpdb_rise_ns = $&tpdb_r"
echo "i_static_na = $&ist"
.endc
.end
