euptrim loop: the buffer's unity-gain loop gain by voltage injection in the S3 path, RUN
*==================================================================================================
* loop.sp  loop gain by voltage injection
*==================================================================================================
* The loop is opened for AC only, by a series source between eu_calsw's INN terminal and the
* op-amp's, where S3's on-resistance looking back is far below the op-amp's input impedance.
* cl is the load capacitance, in parallel with 10 kOhm.
.param cl=10p
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_sweep.inc
.include $ROOT/benches/common/trim_dc.inc

*---- RUN (CAL and CMPCLK low)
vcal cal_s 0 0
rcal cal_s cal 200
vcck cck_s 0 0
rcck cck_s cmpclk 200
vpd pd_s 0 0
rpd pd_s pd 200

*---- the macro, opened at INN
xmac vdd 0 dvdd vref ibias d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 cal cmpclk cmp out
+ inn_op inn_sw inp vlad vmid q qb pd euptrim_blocks
vinj inn_op inn_sw dc 0 ac 1
cl   out 0 {cl}
rl   out 0 10k
.nodeset v(q)=0 v(qb)={vdd}
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp

*---- inner nets of the op-amp
* A net is xop.gp in eu_core's schematic and xop_gp once extracted. The name that the netlist under
* test lacks is a lone node on 1 TOhm at exactly 0 V, so the sum of the two reads the one there.
rgp1 xmac.xcore.xop.gp    0 1e12
rgp2 xmac.xcore.xop_gp    0 1e12
rgn1 xmac.xcore.xop.gn    0 1e12
rgn2 xmac.xcore.xop_gn    0 1e12
rsw1 xmac.xcore.xop.nsw   0 1e12
rsw2 xmac.xcore.xop_nsw   0 1e12
rpt1 xmac.xcore.xop.ptail 0 1e12
rpt2 xmac.xcore.xop_ptail 0 1e12
bgp  cgp  0 v = v(xmac.xcore.xop.gp) + v(xmac.xcore.xop_gp)
bgn  cgn  0 v = v(xmac.xcore.xop.gn) + v(xmac.xcore.xop_gn)
bsw  csw  0 v = v(xmac.xcore.xop.nsw) + v(xmac.xcore.xop_nsw)
bpt  cpt  0 v = v(xmac.xcore.xop.ptail) + v(xmac.xcore.xop_ptail)
bvdd cvdd 0 v = v(vdd)
bout cout 0 v = v(out)
bvbp cvbp 0 v = v(xmac.vbp)

*---- bench copies of xmno, xmpo, xmnsd and xmpt
* Each sees its original's terminal voltages from the sources above and loads no net of the macro;
* its drain current, in the series source, estimates its original's (nominal device, no layout
* parasitics). Sizes as in ip/eu_opamp.sp.
vmno cout rno 0
xmno rno  cgn 0    0    sg13_hv_nmos w=10u l=1u
vmpo cout rpo 0
xmpo rpo  cgp cvdd cvdd sg13_hv_pmos w=20u l=0.5u
vmsd csw  rsd 0
xmsd rsd  csw 0    0    sg13_hv_nmos w=20u l=2u
vmpt cpt  rpt 0
xmpt rpt  cvbp cvdd cvdd sg13_hv_pmos w=80u l=2u

.control
set numdgt=10
* An operating point that gmin and source stepping miss falls back to a transient one. Its default
* (100 ns steps for 10 us) failed at slow and codes 208-240; 10 ns steps for 100 us settle OUT to
* within 0.03 mV of VLAD there. Source stepping stays on: it never converges at those codes, but
* without it the transient fallback failed at slow at codes 210, 240 and 252 (design note 38).
optran 1 1 1 10n 100u 0
.include $ROOT/benches/common/balanced.ctl
setplot const

*---- output stage's rest current: code 128, the 10 kOhm lifted
alter rl = 1e12
op
let irest = i(vmno)*1e6
let irest_p = -i(vmpo)*1e6
echo "irest_ua = $&irest"
echo "irest_p_ua = $&irest_p"
alter rl = 10k
setplot const

*---- the hand-over, by DC sweeps every 2 codes
* It runs from the last even code where the N pair carries under 1% of the tail to the first where
* it carries over 99%. A sweep, each point starting from the last, costs a fraction of separate
* operating points, each of which needs gmin stepping from scratch. The sweep stops at 230 and is
* taken again to 254 only if the hand-over has not ended by then: at slow, points above the
* hand-over fall back to transient operating points of 100 us each.
set firstv = 0
set lastv = 0
let pass = 0
while pass lt 2
  if pass = 0
    dc vcidx 120 230 2
  else
    dc vcidx 120 254 2
  end
  let shares = -i(vmsd)/i(vmpt)
  let scanned = v(cidx)
  let nscan = length(shares)
  let firstd = 0
  let lastd = 0
  let k = 0
  while k lt nscan
    let share = shares[k]
    set sharev = "$&share"
    if $sharev lt 0.01
      let firstd = scanned[k]
    end
    if $sharev gt 0.99
      let lastd = scanned[k]
      break
    end
    let k = k + 1
  end
  set firstv = "$&firstd"
  set lastv = "$&lastd"
  setplot const
  let pass = pass + 1
  if $lastv > 0
    let pass = 2
  end
end
let first = $firstv
let last = $lastv
if last eq 0
  echo "Error: the N pair carries under 99% of the tail at code 254"
end
if first eq 0
  echo "Error: the N pair carries over 1% of the tail at code 120"
end
echo "handover_first = $&first"
echo "handover_last = $&last"

*---- codes 2, 4, 8, 16, 128, 240, 252 and the hand-over's, in ascending order
let ncodes = 0
let codes = vector(128)
let code = 2
while code le 252
  let fixed = (code eq 2) + (code eq 4) + (code eq 8) + (code eq 16) + (code eq 128) + (code eq 240) + (code eq 252)
  let inside = (code ge first) * (code le last)
  if fixed + inside gt 0
    let codes[ncodes] = code
    let ncodes = ncodes + 1
  end
  let code = code + 2
end

*---- loop gain at each code
* Below code 16 (OUT under 150 mV) xmno leaves saturation and the output stage's gain falls, so the
* loop gain there is the output stage's and not the op-amp's gm over Cc: those codes give their own
* ugf_rail_hz and a0_rail_db, and ugf_hz and a0_db are the least from code 16 up.
let pm_min = 1000
let ugf_min = 1e12
let a0_min = 1000
let ugf_rail_min = 1e12
let a0_rail_min = 1000
let i = 0
while i lt ncodes
  let code = codes[i]
  alter vcidx dc = $&code
  ac dec 40 10 1g
  let t = -v(inn_sw)/v(inn_op)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  meas ac a0 find tdb at=10
  let pm = 180 + phu
  set pmv = "$&pm"
  set ugfv = "$&ugf"
  set a0v = "$&a0"
  set codev = "$&code"
  setplot const
  echo "code $codev: pm $pmv deg, ugf $ugfv Hz, a0 $a0v dB"
  if $pmv lt pm_min
    let pm_min = $pmv
  end
  if $codev ge 16
    if $ugfv lt ugf_min
      let ugf_min = $ugfv
    end
    if $a0v lt a0_min
      let a0_min = $a0v
    end
  else
    if $ugfv lt ugf_rail_min
      let ugf_rail_min = $ugfv
    end
    if $a0v lt a0_rail_min
      let a0_rail_min = $a0v
    end
  end
  let i = i + 1
end

echo "pm_deg = $&pm_min"
echo "ugf_hz = $&ugf_min"
echo "a0_db = $&a0_min"
echo "ugf_rail_hz = $&ugf_rail_min"
echo "a0_rail_db = $&a0_rail_min"
.endc
.end
