euptrim dacmain: the whole DAC with its controller, from power-up through calibration to five codes
*==================================================================================================
* dacmain.sp  whole DAC with its controller, power-up to codes
*==================================================================================================
* Timeline (the same numbers stand in euptrim_meas/post.py, DACMAIN_*):
*   0-20 us VDD ramps up; RST_N low until 30 us; CLK 20 kHz, rising edges at 50.25, 100.25, ... us,
*   so the 9th edge after RST_N's release is at 450.25 us; code 128 during calibration, then 4, 64,
*   128, 192, 255, each held 30 us from 460 us. ripple (V p-p, default 0) adds a 1 MHz square on VDD
*   from 20 us to 450 us (reset through DONE).
* CLK starts high (first falling edge at 25 us plus strobe), so CMPCLK = CAL & ~CLK holds the StrongARM in
* precharge while VDD ramps: with CLK low there, its latch regenerating slowly near VDD = 1 V once
* stopped ngspice. CLK's rising edges sit 0.25 us after the ripple's edges, not on them: an edge of
* the ripple makes ngspice reject time steps, and the controller in d_cosim (which cannot step back)
* then saw a CLK edge twice. Both are simulator cases, not the circuit's (doc/design-notes.md).
* strobe moves CLK's falling edges alone (the StrongARM's strobe, CMPCLK = CAL & ~CLK): the middle
* of each falling edge sits strobe after the start of a ripple rising edge (0.01u: on that edge,
* 0.51u: on the falling one), rising edges unchanged. Swept by `make ripple-phase`: at fast a strobe
* on the ripple's rising edge (0.01u) left 0.29 mV after calibration against 0.06 mV at 0.25u (its
* last step decided the other way), so the default sits on that edge.
* Figures (post): done_cycles, trim_moves, offset_cal_mv, code_err_lsb, idd_ua, trim_word.
.param ripple=0
.param strobe=0.01u
* 1 fF from every node to ground, less than any drawn node holds: during the VDD ramp at slow the
* half-step stacks' inner nodes, which carry 0.1 fF in the extraction and no current until the
* trim gate line is up, jumped by 1.1 V in one step and stopped ngspice at 17.8 us (design note 41)
.option cshunt=1e-15
.model euptrim_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/euptrim_ctrl_cosim.vvp"]
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/rtl/euptrim_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: VDD ramp plus the ripple square (20 ns edges, 1 MHz); 0.5 Ohm source resistance
vvdd vdd_r 0 pwl(0 0 20u {vdd})
vrip vdd_p vdd_r pulse({-ripple/2} {ripple/2} {ripple > 0 ? 20u : 1} 20n 20n 480n 1u 430)
rvdd vdd_p vdd 0.5
vdvdd dvdd 0 {dvdd}
* VREF 2.4 V through 10 Ohm; IBIAS 10 uA from its own supply, 10 MOhm || 1 pF across it
vvref vref_s 0 2.4
rvref vref_s vref 10
vibs ibs 0 {vdd}
iib ibs ibias 10u
rib ibs ibias 10meg
cib ibs ibias 1p

* logic inputs at DVDD level, 2 ns edges, through 200 Ohm
vclk clk_s 0 pulse({dvdd} 0 {25u + strobe - 1n} 2n 2n {25.248u - strobe} 50u)
rclk clk_s clk 200
vrst rst_s 0 pwl(0 0 30u 0 30.002u {dvdd})
rrst rst_s rst_n 200
* code: 128 until 460 us, then 4, 64, 128, 192, 255 (30 us each)
vd7 d7_s 0 pwl(0 {dvdd} 460u {dvdd} 460.002u 0 520u 0 520.002u {dvdd})
vd6 d6_s 0 pwl(0 0 490u 0 490.002u {dvdd} 520u {dvdd} 520.002u 0 550u 0 550.002u {dvdd})
vd5 d5_s 0 pwl(0 0 580u 0 580.002u {dvdd})
vd4 d4_s 0 pwl(0 0 580u 0 580.002u {dvdd})
vd3 d3_s 0 pwl(0 0 580u 0 580.002u {dvdd})
vd2 d2_s 0 pwl(0 0 460u 0 460.002u {dvdd} 490u {dvdd} 490.002u 0 580u 0 580.002u {dvdd})
vd1 d1_s 0 pwl(0 0 580u 0 580.002u {dvdd})
vd0 d0_s 0 pwl(0 0 580u 0 580.002u {dvdd})
rd7 d7_s d7 200
rd6 d6_s d6 200
rd5 d5_s d5 200
rd4 d4_s d4 200
rd3 d3_s d3 200
rd2 d2_s d2 200
rd1 d1_s d1 200
rd0 d0_s d0 200
* power-down held low
vpd pd_s 0 0
rpd pd_s pd 200

* the IP: analog macro and its controller
xdut vdd 0 dvdd vref ibias dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal cmpclk cmp out pdo euptrim
xctrl clk rst_n cmp pd d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal cmpclk done pdo dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dvdd 0 euptrim_ctrl
* load: 10 pF || 10 kOhm; the logic outputs see a small pin load
cl out 0 10p
rl out 0 10k
cdone done 0 10f

.save v(clk) v(rst_n) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
.save v(out) v(xdut.vlad) v(vref) v(dvdd) i(vvdd)
.control
tran 0.1u 610u
linearize
let idd = -i(vvdd)
let vlad = v(xdut.vlad)
wrdata dacmain.txt v(clk) v(rst_n) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(out) vlad v(vref) v(dvdd) idd
.endc
.end
