#!/usr/bin/env bash
#==================================================================================================
# ipd_dvdd.sh  command bench ipd_dvdd: routed controller's DVDD leakage in PD
#==================================================================================================
# The routed controller's CDL, with the kit's standard-cell SPICE at the corner's process,
# temperature and DVDD, calibrates at 5 MHz to DONE on a fixed comparator pattern, then PD rises
# with CLK stopped low and D at code 255. The DVDD current is averaged from 1 us to 3 us after
# PD rises. The trim word, DONE, DL and PDO are read back, so that a netlist that does not
# calibrate or power down yields no figure.
set -euo pipefail

fail() { echo "ipd_dvdd: $*" >&2; exit 1; }

: "${SIGNOFF_DIR:?run by signoff}" "${SIGNOFF_HEADER:?run by signoff}" "${SIGNOFF_DVDD:?no dvdd}"
root=$(pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

#---- routed controller, built once for every bench that asks
make -s routed >&2 || fail "the routed controller was not built"
cdl=$root/build/flow/euptrim_ctrl.cdl
[[ -s $cdl ]] || fail "no $cdl"

#---- CDL with node names that ngspice reads
# Buses keep their index (d[3] -> d_3, step\[1\] -> step_1), and '$' in instance names, which
# ngspice may read as a comment, becomes '_'.
cd "$SIGNOFF_DIR"
sed -e 's/\\//g' -e 's/\[\([0-9]*\)\]/_\1/g' -e 's/\$/_/g' "$cdl" > ctrl.spice
ports=$(awk '/^\.SUBCKT euptrim_ctrl / {on = 1; for (i = 3; i <= NF; i++) printf "%s ", $i; next}
             on && /^\+/ {sub(/^\+/, ""); print; next}
             on {exit}' ctrl.spice | tr -s ' \n' ' ')
for port in clk rst_n cmp pd d_0 d_7 trim_0 trim_6 cal cmpclk done pdo dl_0 dl_7 VDD VSS; do
  [[ " $ports " == *" $port "* ]] || fail "the CDL has no port $port"
done
nodes=$(sed -e 's/\bVDD\b/dvdd/' -e 's/\bVSS\b/0/' -e 's/\bd_[0-7]\b/d/g' <<< "$ports")

#---- comparator pattern and its trim word
# The n-th rising edge (n = 3 to 9, at 0.1 + 0.2 n us) decides b5 to b0, then h, on cmp, which
# changes 100 ns before it, as CLK falls.
decisions=(1 0 1 1 0 1 0)
cmp_pwl="0 0"
previous=0
for k in "${!decisions[@]}"; do
  level=$([[ ${decisions[k]} == 1 ]] && echo "{dvdd}" || echo 0)
  at=$(( 200 * (k + 3) ))
  cmp_pwl+=" ${at}n $previous $(( at + 2 ))n $level"
  previous=$level
done
expect=$(( decisions[6] << 6 | decisions[0] << 5 | decisions[1] << 4 | decisions[2] << 3
           | decisions[3] << 2 | decisions[4] << 1 | decisions[5] ))

#---- read-back lines
# TRIM before PD (2.5 us) and in it (5.5 us), DL and PDO in PD, as logic levels.
half=$(awk -v v="$SIGNOFF_DVDD" 'BEGIN {print v / 2}')
reads=""
word_run="0"
word_pd="0"
dl_high="0"
for bit in 0 1 2 3 4 5 6; do
  reads+="meas tran trim${bit}_run find v(trim_$bit) at=2.5u"$'\n'
  reads+="meas tran trim${bit}_pd find v(trim_$bit) at=5.5u"$'\n'
  word_run+=" + (trim${bit}_run gt $half) * $(( 1 << bit ))"
  word_pd+=" + (trim${bit}_pd gt $half) * $(( 1 << bit ))"
done
for bit in 0 1 2 3 4 5 6 7; do
  reads+="meas tran dl${bit}_pd find v(dl_$bit) at=5.5u"$'\n'
  dl_high+=" + (dl${bit}_pd gt $half)"
done

cat > ipd_dvdd.sp <<EOF
euptrim ipd_dvdd: the routed controller's DVDD current in power-down
.include $SIGNOFF_HEADER
.include $cells
.include ctrl.spice

vdvdd dvdd 0 {dvdd}

* RST_N released at 0.2 us; CLK 5 MHz, rising edges at 0.3 us to 2.3 us, then stopped low;
* PD rises at 2.6 us
vrst rst_n 0 pwl(0 0 0.2u 0 0.202u {dvdd})
vclk clk 0 pulse(0 {dvdd} 0.299u 2n 2n 98n 200n 11)
vcmp cmp 0 pwl($cmp_pwl)
vpd pd 0 pwl(0 0 2.6u 0 2.602u {dvdd})
vd d 0 {dvdd}

xctrl $nodes euptrim_ctrl
.save i(vdvdd) v(done) v(cal) v(pdo) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4) v(trim_5)
.save v(trim_6) v(dl_0) v(dl_1) v(dl_2) v(dl_3) v(dl_4) v(dl_5) v(dl_6) v(dl_7)

* Every node gets 1 fF to ground, less than its routed wire holds: without it, the cells' SPICE
* alone stopped on 'timestep too small' at CLK edges at fast.
.option cshunt=1e-15

.control
tran 2n 5.6u 0 50n
meas tran idvdd avg i(vdvdd) from=3.6u to=5.6u
meas tran idvdd_early avg i(vdvdd) from=3.6u to=4.6u
meas tran idvdd_late avg i(vdvdd) from=4.6u to=5.6u
${reads}meas tran done_run find v(done) at=2.5u
meas tran cal_run find v(cal) at=2.5u
meas tran done_pd find v(done) at=5.5u
meas tran pdo_pd find v(pdo) at=5.5u
let word_run = $word_run
let word_pd = $word_pd
let dl_high = $dl_high
echo "check \$&word_run \$&word_pd \$&done_run \$&cal_run \$&done_pd \$&dl_high \$&pdo_pd"
let ipd = -idvdd * 1e6
let ipd_early = -idvdd_early * 1e6
let ipd_late = -idvdd_late * 1e6
echo "settle \$&ipd_early \$&ipd_late"
echo "figure ipd_dvdd_ua \$&ipd"
.endc
.end
EOF

#---- simulation
ngspice -b ipd_dvdd.sp > ipd_dvdd.log 2>&1 || { tail -n 20 ipd_dvdd.log >&2; fail "ngspice failed"; }
errors='^(error|.*fatal)|failed!|no such vector'
if grep -qiE "$errors" ipd_dvdd.log; then
  grep -iE "$errors" ipd_dvdd.log >&2
  fail "ngspice reported an error, log in $SIGNOFF_DIR/ipd_dvdd.log"
fi

#---- function
read -r run pd done cal done_pd dl pdo \
  < <(awk '$1 == "check" {print $2, $3, $4, $5, $6, $7, $8}' ipd_dvdd.log) \
  || fail "no read-back line in ipd_dvdd.log"
awk -v run="$run" -v pd="$pd" -v e="$expect" -v done="$done" -v cal="$cal" -v done_pd="$done_pd" \
    -v dl="$dl" -v pdo="$pdo" -v half="$half" \
    'BEGIN { exit !(run == e && pd == e && done > half && cal < half && done_pd > half &&
                    dl == 0 && pdo > half) }' \
  || fail "the netlist did not calibrate or power down: trim $run before PD and $pd in it" \
          "(expected $expect), DONE $done V, CAL $cal V, DONE in PD $done_pd V, $dl DL high," \
          "PDO $pdo V"
echo "ipd_dvdd: trim $run, DONE $done V, CAL $cal V before PD; trim $pd, DONE $done_pd V," \
     "$dl DL high, PDO $pdo V in PD" >&2

#---- figure
# The two halves of the window must agree within 5% or 10 nA, or the current was still settling.
# Cold, a few nodes that CLK leaves floating settle over milliseconds, but on nanoamperes.
read -r early late < <(awk '$1 == "settle" {print $2, $3}' ipd_dvdd.log) \
  || fail "no settling line in ipd_dvdd.log"
awk -v a="$early" -v b="$late" \
    'BEGIN { d = a > b ? a - b : b - a; exit !(a > 0 && b > 0 && (d <= 0.05 * b || d <= 0.01)) }' \
  || fail "DVDD current not settled in PD: $early uA, then $late uA"
echo "ipd_dvdd: $early uA in the window's first half, $late uA in its second" >&2

ipd=$(awk '$1 == "figure" && $2 == "ipd_dvdd_ua" {print $3}' ipd_dvdd.log)
[[ $ipd =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure in ipd_dvdd.log"
echo "ipd_dvdd_ua = $ipd"
