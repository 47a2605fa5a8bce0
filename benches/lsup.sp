euptrim lsup: eu_lsup's delay and static current into the heaviest load it drives
*==================================================================================================
* lsup.sp  level shifter delay into its heaviest load
*==================================================================================================
* outb drives a ladder leg's switch gates (about 0.2 pF) and out the trim switches (0.1 pF). The
* case with fast pmos (process sf) runs outside CI by `make lsup-sf`.
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* input: DVDD-high PWL, 2 ns edges, through 200 Ohm
vin ins 0 pwl(0 0 100n 0 102n {dvdd} 400n {dvdd} 402n 0)
rin ins in 200
xdut in out outb dvdd vdd 0 eu_lsup
cl1 out 0 100f
cl2 outb 0 200f
xcw1 out 0 cparasitic c=10f
xcw2 outb 0 cparasitic c=10f
.csparam vddc={vdd}
.csparam dvddc={dvdd}
.control
set num_threads=1
tran 0.1n 700n
let vh = dvddc/2
let vo = vddc/2
meas tran tr when v(in)=vh rise=1
meas tran to_r when v(out)=vo rise=1
meas tran tob_f when v(outb)=vo fall=1
meas tran tf when v(in)=vh fall=1
meas tran to_f when v(out)=vo fall=1
meas tran tob_r when v(outb)=vo rise=1
meas tran ivh avg i(vvdd) from=300n to=390n
meas tran ivl avg i(vvdd) from=600n to=690n
meas tran idh avg i(vdvdd) from=300n to=390n
meas tran idl avg i(vdvdd) from=600n to=690n
let tpd = max(max(to_r - tr, tob_f - tr), max(to_f - tf, tob_r - tf))*1e9
let ist = max(abs(ivh)+abs(idh), abs(ivl)+abs(idl))*1e9
echo "tpd_ns = $&tpd"
echo "i_static_na = $&ist"
.endc
.end
