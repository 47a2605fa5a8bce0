trimnet_dc: eu_trimref + eu_m2m + eu_halfstep, folding nodes held at vterm through 1 kOhm
*==================================================================================================
* trimnet_dc.sp  trim network currents at DC
*==================================================================================================
.param vterm=0.5 doff=0
vdd vdd 0 {vdd}
* VREF through 10 Ohm into the divider
vref vrefs 0 2.4
rref vrefs vref 10
xdiv vref vmid vtrim vsw vdd 0 eu_middiv
* replica tail: 10 uA from vdd (eu_bias's PMOS output), 10 MOhm across it
itref vdd itref 10u
ritref vdd itref 10meg
xref vmid vtrim itref irm irh vdd vdd 0 eu_trimref
xm2m irm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 tl tr dump vdd 0 eu_m2m
xhs irh h hb cal calb tl tr dump vdd 0 eu_halfstep
* folding nodes and dump: bench sources through 1 kOhm (the op-amp's job); dump may be offset by doff
vtl vtls 0 {vterm}
rtl vtls tl 1k
vtr vtrs 0 {vterm}
rtr vtrs tr 1k
vdm vdms 0 {vterm+doff}
rdm vdms dump 1k
* trim word from VDD-level sources (level shifters) through 200 Ohm
vb0 b0s 0 0
rb0 b0s b0 200
vb1 b1s 0 0
rb1 b1s b1 200
vb2 b2s 0 0
rb2 b2s b2 200
vb3 b3s 0 0
rb3 b3s b3 200
vb4 b4s 0 0
rb4 b4s b4 200
vb5 b5s 0 0
rb5 b5s b5 200
vbb0 bb0s 0 {vdd}
rbb0 bb0s bb0 200
vbb1 bb1s 0 {vdd}
rbb1 bb1s bb1 200
vbb2 bb2s 0 {vdd}
rbb2 bb2s bb2 200
vbb3 bb3s 0 {vdd}
rbb3 bb3s bb3 200
vbb4 bb4s 0 {vdd}
rbb4 bb4s bb4 200
vbb5 bb5s 0 {vdd}
rbb5 bb5s bb5 200
vh hs 0 0
rh hs h 200
vhb hbs 0 {vdd}
rhb hbs hb 200
* quarter step to dump (CAL) until its own measure at the end
vcal cals 0 {vdd}
rcal cals cal 200
vcalb calbs 0 0
rcalb calbs calb 200
* gm_p: one side of the op-amp's P pair alone (40u/4u, bulk on source, gate 1.2 V, drain 0.5 V),
* first from a 20 uA source, then with its source held at that voltage and the gate moved +-0.5 mV
igm vdd sg 20u
xpg dg gg sg sg sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
vgg gg 0 1.2
vdg dg 0 0.5
vsh vdd sh 0
vgh gh 0 1.2
xph dg gh sh sh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vsd = v(vdd) - v(sg)
set vddv = $&v(vdd)
alter vsh dc = $&vsd
alter vgh dc = 1.2005
op
set ia = $&i(vsh)
alter vgh dc = 1.1995
op
let gmv = i(vsh) - $ia
let gmv = gmv / 1m
set gm = $&gmv
* ---- codes 0..63 with h = 0: Id = I(tl) - I(tr), neighbour steps
set c = 0
set smax = 0
set smin = 1
while $c < 64
  let k0 = $c - 2*floor($c/2)
  let k1 = floor($c/2) - 2*floor($c/4)
  let k2 = floor($c/4) - 2*floor($c/8)
  let k3 = floor($c/8) - 2*floor($c/16)
  let k4 = floor($c/16) - 2*floor($c/32)
  let k5 = floor($c/32)
  let u0 = k0*$vddv
  let u1 = k1*$vddv
  let u2 = k2*$vddv
  let u3 = k3*$vddv
  let u4 = k4*$vddv
  let u5 = k5*$vddv
  let w0 = (1-k0)*$vddv
  let w1 = (1-k1)*$vddv
  let w2 = (1-k2)*$vddv
  let w3 = (1-k3)*$vddv
  let w4 = (1-k4)*$vddv
  let w5 = (1-k5)*$vddv
  alter vb0 dc = $&u0
  alter vb1 dc = $&u1
  alter vb2 dc = $&u2
  alter vb3 dc = $&u3
  alter vb4 dc = $&u4
  alter vb5 dc = $&u5
  alter vbb0 dc = $&w0
  alter vbb1 dc = $&w1
  alter vbb2 dc = $&w2
  alter vbb3 dc = $&w3
  alter vbb4 dc = $&w4
  alter vbb5 dc = $&w5
  op
  let itl = -i(vtl)
  let itr = -i(vtr)
  let idf = itl - itr
  if $c = 0
    set itl0 = $&itl
    set itr0 = $&itr
    set id0 = $&idf
    set irm0 = $&v(irm)
  end
  if $c = 31
    set id31 = $&idf
  end
  if $c = 63
    set id63 = $&idf
  end
  if $c > 0
    let st = idf - $idp
    if st > $smax
      set smax = $&st
    end
    if st < $smin
      set smin = $&st
    end
  end
  echo "trace code $c idf $&idf"
  set idp = $&idf
  let cc = $c + 1
  set c = $&cc
end
* ---- h = 1 at codes 63 and 31 (balanced)
alter vh dc = $vddv
alter vhb dc = 0
op
let itl63h = -i(vtl)
let itr63h = -i(vtr)
set itl63 = $&itl63h
set itr63 = $&itr63h
let id63h = itl63h - itr63h
set id63h = $&id63h
let uu = 0
alter vb5 dc = 0
alter vbb5 dc = $vddv
op
let itlb = -i(vtl)
let itrb = -i(vtr)
let idump = -i(vdm)
let iub = (itlb - itrb)
* figures
let iu = ($id63h - $id0) / 127
let i_u_na = iu * 1e9
let s_mv = 2 * iu / $gm * 1000
let gm_p_us = $gm * 1e6
let itl_c31h1_na = itlb * 1e9
let itr_c31h1_na = itrb * 1e9
let bal_err_lsb = iub / (2*iu)
let itl_c0h0_na = $itl0 * 1e9
let itr_c0h0_na = $itr0 * 1e9
let itl_c63h1_na = $itl63 * 1e9
let itr_c63h1_na = $itr63 * 1e9
let step_max_mv = $smax / $gm * 1000
let step_min_mv = $smin / $gm * 1000
let dnl_max_lsb = $smax / (2*iu) - 1
let dnl_min_lsb = $smin / (2*iu) - 1
let span_neg_mv = (iub - $id0) / $gm * 1000
let span_pos_mv = ($id63h - iub) / $gm * 1000
let half_mv = ($id63h - $id63) / $gm * 1000
let idump_c31h1_na = idump * 1e9
let v_gate_line = $irm0
echo "gm_p_us = $&gm_p_us"
echo "i_u_na = $&i_u_na"
echo "s_mv = $&s_mv"
echo "itl_c31h1_na = $&itl_c31h1_na"
echo "itr_c31h1_na = $&itr_c31h1_na"
echo "bal_err_lsb = $&bal_err_lsb"
echo "itl_c0h0_na = $&itl_c0h0_na"
echo "itr_c0h0_na = $&itr_c0h0_na"
echo "itl_c63h1_na = $&itl_c63h1_na"
echo "itr_c63h1_na = $&itr_c63h1_na"
echo "idump_c31h1_na = $&idump_c31h1_na"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "span_neg_mv = $&span_neg_mv"
echo "span_pos_mv = $&span_pos_mv"
echo "half_mv = $&half_mv"
echo "v_gate_line = $&v_gate_line"
* ---- quarter step into tl (RUN), at the balanced code
set iubv = $&iub
alter vcal dc = 0
alter vcalb dc = $vddv
op
let quarter_mv = ((-i(vtl)) - (-i(vtr)) - $iubv) / $gm * 1000
echo "quarter_mv = $&quarter_mv"
.endc
.end
