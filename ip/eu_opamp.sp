* eu_opamp: rail-to-rail buffer op-amp. Complementary input pairs with a current switch (P pair alone
* below vsw, N pair above), folded-cascode summing circuit with a floating current source, floating
* class-AB (Monticelli) push-pull output, cascoded (indirect) Miller compensation to the folding nodes.
* inp, inn   inputs (0 .. vdd-0.6 V)
* out        output, into 10 pF || 10 kOhm
* tl, tr     NMOS folding nodes fed by the P pair's drains (inn side -> tl, inp side -> tr), about 0.5 V.
*            Current sunk out of tl lowers OUT, sunk out of tr raises OUT (trim networks, 0..5 uA in all)
* dump       held within ~50 mV of tl/tr by an NMOS follower, supplies 0..3 uA to the trim networks
* vsw        current-switch gate, 1.8 V (0.75 VREF, from eu_middiv)
* ibias vbp vbpc vbnc  bias nets from eu_bias (ibias: the IBIAS diode's gate, NMOS mirror bias)
.subckt eu_opamp inp inn out tl tr dump vsw vdd vss ibias vbp vbpc vbnc
*
* ---- P input pair: fixed interface with the trim replica. Each side W=40u L=4u as 4 separate
* instances of 10u/4u (own mismatch draws, common centroid later); 20 uA a side at vcm 1.2 V:
* gm 0.10 mS a side (gm/ID 5 /V), sigma(Vos) = 4.5/sqrt(160) = 0.36 mV. Bulk to the tail (own n-well).
xmpa1 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpa2 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpa3 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpa4 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb1 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb2 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb3 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb4 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* P tail: 4 eu_bias units (40 uA); W/L 80/2 keeps Vdsat about 0.2 V so the pair works up to vsw+0.15 at vdd 3.0 V
xmpt ptail vbp vdd vdd sg13_hv_pmos w=80u l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u
* current switch: W/L 160/2, four times the pair's total W/L: a low Vov clamps the tail node, so the
* hand-over is short (1% -> 99% over 0.7 V). With vsw = 1.8 V (0.75 VREF) the N pair carries < 1% of
* the tail at vcm 1.2 V at ff 105 C (0.75%), and the hand-over ends (99.5% at vcm 2.0 V) with the P tail
* still saturated (Vsd 0.27 V) at ss 3.0 V -40 C.
xmsw nsw vsw ptail ptail sg13_hv_pmos w=160u l=2u as=54.4p ad=54.4p ps=320.7u pd=320.7u
* N tail: 1:1 mirror of the switch current (40 uA when the P pair is off)
xmnsd nsw nsw vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmnt ntail nsw vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* ---- N input pair: W/L 22/7 per side (2 x 11u/7u, W*L 154 um^2): gm 0.107 mS at 20 uA, gm_n/gm_p 1.07
xmna1 pr inp ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmna2 pr inp ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmnb1 pl inn ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmnb2 pl inn ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
*
* ---- folded-cascode summing circuit
* top sources, 40 uA each (4 units): the branch keeps 20 uA when the N pair takes 20 uA a side.
* 4 fingers of 50u/5u a side (W/L 40 as before, Vov about 0.2 V in the 0.35 V below vdd), drawn ABAB:
* the area (1000 um^2 a side) holds their current error to about 0.8 mV at the input
xmp1a pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp1b pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp1c pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp1d pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2a pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2b pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2c pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2d pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
* PMOS cascodes, W/L 40/1, bulk at the source (own n-well): no body effect, Vsg about 1.05 V
xmp3 na vbpc pl pl sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmp4 gp vbpc pr pr sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* bottom mirror (60 uA a side at vcm 1.2 V), gate at the left cascode's drain (low-voltage cascode mirror).
* Its current error, referred through gm_p, was the main part of the untrimmed offset (3.1 mV of 4.2 at
* 60/3). 4 fingers of 12u/8u a side (W/L 6, drawn ABAB): Vov about 0.33 V halves gm/I against W/L 20
* and the area doubles, so its share falls to about 1.3 mV; the gate area stays small enough that the
* mirror pole at nb sits well above the UGF. Vdsat 0.33 V below tl, tr at 0.45-0.55 V
xmn1a tl nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn1b tl nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn1c tl nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn1d tl nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn2a tr nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn2b tr nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn2c tr nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmn2d tr nb vss vss sg13_hv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* NMOS cascodes, gate at vbnc, hold tl and tr at about 0.5 V
xmn3 nb vbnc tl vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmn4 gn vbnc tr vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* floating current source in the left branch: copies the class-AB pair so both branches see the same drop
xmfp nb vabp na vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfn na vabn nb vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- floating class-AB control (Monticelli): 20 uA in each device at rest
xmabp gn vabp gp vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmabn gp vabn gn vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* class-AB bias: translinear loops vdd-Vsg(mpo)-Vsg(mabp) = vabp and Vgs(mno)+Vgs(mabn) = vabn
* set the output's rest current at 5x the 10 uA in the replica stacks (replicas are 1/5 of mpo, mno
* and 1/2 of mabp, mabn at 10 uA)
xmsn vabn vbp vdd vdd sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmabnr vabn vabn nabn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnor nabn nabn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp vabp ibias vss vss sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmabpr vabp vabp nabp vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpor nabp nabp vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- output stage, 40-50 uA at rest (vcm 1.2 V, no load; 70-90 uA with the N pair on, as the branch
* current halves). MPO W/L 20/0.5 sources 280 uA into 10 kOhm at out 2.4 V with vdd 3.0 V, and is
* narrow enough that gp stays 0.24 V below pr (MP4 saturated) at rest at ff 105 C
xmpo out gp vdd vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmno out gn vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* ---- cascoded (indirect) Miller compensation, out to the folding nodes: UGF = gm/(2 pi (cm1+cm2)).
* 40 x 40 um each (2.4 pF): UGF about 3.2 MHz, a margin of 64 degrees over the mirror pole at nb
xcm1 out pr cap_cmim w=40u l=40u
xcm2 out tr cap_cmim w=40u l=40u
* ---- dump: NMOS follower at the cascodes' gate and current density (5 uA + trim) tracks tl, tr
xmnd vdd vbnc dump vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnds dump ibias vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends eu_opamp
