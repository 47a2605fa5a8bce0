euptrim lspd: eu_lspd's default with DVDD absent, its delay and its static current in run
*==================================================================================================
* lspd.sp  power-down shifter default, delay and run current
*==================================================================================================
* outb (pdbh) drives the divider's 200u switch and the bias and op-amp clamps (about 0.5 pF), out
* (pdh) the clamps alone (0.2 pF).
vvdd vdd 0 pwl(0 0 20u {vdd})

*---- DVDD: absent through the VDD ramp, a 2 us glitch at 40 us, present from 60 us
vdvdd dvdd 0 pwl(0 0 40u 0 40.1u {dvdd} 42u {dvdd} 42.1u 0 60u 0 60.1u {dvdd})

*---- PD from the controller: low while DVDD is absent, a pulse at 65 us; 2 ns edges, 200 Ohm
vin ins 0 pwl(0 0 65u 0 65.002u {dvdd} 65.4u {dvdd} 65.402u 0)
rin ins in 200

xdut in out outb dvdd vdd 0 eu_lspd
cl1 out 0 200f
cl2 outb 0 500f
xcw1 out 0 cparasitic c=10f
xcw2 outb 0 cparasitic c=10f
.csparam vddc={vdd}
.csparam dvddc={dvdd}

.control
set num_threads=1
tran 0.1n 66u 0 20n

*---- default: out at VDD and outb at VSS after the ramp (30 us) and after the glitch (55 us)
meas tran out_ramp find v(out) at=30u
meas tran outb_ramp find v(outb) at=30u
meas tran out_glitch find v(out) at=41.9u
meas tran out_after find v(out) at=55u
meas tran outb_after find v(outb) at=55u
let err_ramp = max(vddc - out_ramp, abs(outb_ramp))
let err_after = max(vddc - out_after, abs(outb_after))
let default_err = max(err_ramp, err_after) / vddc

*---- run: PD low, DVDD present
meas tran ivdd avg i(vvdd) from=62u to=64u
meas tran idvdd avg i(vdvdd) from=62u to=64u
let i_run = (abs(ivdd) + abs(idvdd))*1e6

*---- delay of either edge of the PD pulse
let vh = dvddc/2
let vo = vddc/2
meas tran tr when v(in)=vh rise=1 td=64u
meas tran to_r when v(out)=vo rise=1 td=64u
meas tran tob_f when v(outb)=vo fall=1 td=64u
meas tran tf when v(in)=vh fall=1 td=64u
meas tran to_f when v(out)=vo fall=1 td=65.1u
meas tran tob_r when v(outb)=vo rise=1 td=65.1u
let tpd = max(max(to_r - tr, tob_f - tr), max(to_f - tf, tob_r - tf))*1e9

echo "default_err_ratio = $&default_err"
echo "out_glitch_v = $&out_glitch"
echo "i_run_ua = $&i_run"
echo "tpd_ns = $&tpd"
.endc
.end
