trimnet_gm: gm of one P-pair side (hv pmos 40u/4u, 20 uA, gate 1.2 V, drain 0.5 V), bulk at source and at vdd
*==================================================================================================
* trimnet_gm.sp  gm of one P-pair side
*==================================================================================================
vdd vdd 0 {vdd}
vg g 0 1.2
vd d 0 0.5
* bulk tied to source, tail from a 20 uA source
itail vdd s1 20u
xp1 d g s1 s1 sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* bulk at vdd
itail2 vdd s2 20u
xp2 d g s2 vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* the same devices with source held by a voltage source, for gm = dId/dVg
vs3 vdd s3 0
vs4 vdd s4 0
vg3 g3 0 1.2
xp3 d g3 s3 s3 sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xp4 d g3 s4 vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.control
op
let d1 = v(vdd) - v(s1)
let d2 = v(vdd) - v(s2)
set vsa = $&v(s1)
set vsb = $&v(s2)
alter vs3 dc = $&d1
alter vs4 dc = $&d2
alter vg3 dc = 1.2005
op
set ia3 = $&i(vs3)
set ia4 = $&i(vs4)
alter vg3 dc = 1.1995
op
let gm_src = (i(vs3) - $ia3) / 1m * 1e6
let gm_vdd = (i(vs4) - $ia4) / 1m * 1e6
echo "vs_bulk_src = $vsa"
echo "vs_bulk_vdd = $vsb"
echo "gm_src_us = $&gm_src"
echo "gm_vdd_us = $&gm_vdd"
.endc
.end
