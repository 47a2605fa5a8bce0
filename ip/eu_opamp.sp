*==================================================================================================
* eu_opamp.sp  rail-to-rail folded-cascode buffer op-amp
*==================================================================================================
.subckt eu_opamp inp inn out tl tr dump vsw vdd vss ibias vbp vbpc vbnc pdh pdbh

*---- P input pair
* 4 fingers of 10u/4u a side, each its own instance (own mismatch draw, drawn as a common centroid).
* 20 uA a side at vcm 1.2 V: gm 0.10 mS a side, sigma(Vos) 0.36 mV. Bulk at the tail (own n-well).
* Its size and density are fixed by the trim replica in eu_trimref.
xmpa1 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpa2 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpa3 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpa4 tr inp ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb1 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb2 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb3 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb4 tl inn ptail ptail sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

*---- P tail and current switch
* tail W/L 80/2 (4 bias units, 40 uA): Vdsat about 0.2 V, so the pair works up to vsw + 0.15 V at 3.0 V.
* Switch W/L 160/2, four times the pair's: its low Vov clamps the tail node, so the hand-over is short
* (1% to 99% over 0.7 V). With vsw at 1.82 V the N pair carries under 1% of the tail at vcm 1.2 V (ss
* and ff, 105 C: 0.70%), and the hand-over ends with the tail saturated (ss, 3.0 V, -40 C).
xmpt ptail vbp vdd   vdd   sg13_hv_pmos w=80u  l=2u as=27.2p ad=27.2p ps=160.7u pd=160.7u
xmsw nsw   vsw ptail ptail sg13_hv_pmos w=160u l=2u as=54.4p ad=54.4p ps=320.7u pd=320.7u

*---- N tail
* 1:1 mirror at the P tail's L: above the hand-over the N pair takes the whole switched tail
xmnsd nsw   nsw vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmnt  ntail nsw vss vss sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

*---- N input pair
* 2 x 11u/7u a side (W*L 154 um^2): gm 0.107 mS at 20 uA, gm_n/gm_p 1.07
xmna1 pr inp ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmna2 pr inp ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmnb1 pl inn ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmnb2 pl inn ntail vss sg13_hv_nmos w=11u l=7u as=3.74p ad=3.74p ps=22.68u pd=22.68u

*---- top sources
* 40 uA a side, so the branch keeps 20 uA when the N pair takes 20 uA. 4 fingers of 50u/5u a side
* (W/L 40, Vov about 0.2 V in the 0.35 V below vdd), drawn ABBA ABBA. The area, 1000 um^2 a side, holds
* their share of the untrimmed offset to about 0.8 mV.
xmp1a pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp1b pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp1c pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp1d pl vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2a pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2b pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2c pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u
xmp2d pr vbp vdd vdd sg13_hv_pmos w=50u l=5u as=17p ad=17p ps=100.7u pd=100.7u

*---- PMOS cascodes
* bulk at the source (own n-well): no body effect, Vsg about 1.05 V. 40u/1u: short and wide for a
* high pole at pr, where xcm1 enters
xmp3 na vbpc pl pl sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmp4 gp vbpc pr pr sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

*---- folding mirror
* Low-voltage cascode mirror, 60 uA a side, gate at the left cascode's drain. Its current error,
* through gm_p, was the main part of the untrimmed offset (about 3 of 4.2 mV rms at 60/3). 4 fingers
* of 9u/6u a side (W/L 6), drawn ABBA ABBA: Vov about 0.33 V halves gm/I against W/L 20. The gate
* area at nb sets the pole that bounds the phase margin at fast, so it is kept at 216 um^2 a side:
* 12u/8u fingers (384 um^2) left 8 degrees less, and the smaller area raises this mirror's share of
* the untrimmed offset by 1.33 times (about 1.7 mV from 1.3). Vdsat 0.33 V below tl, tr at 0.45-0.55 V.
xmn1a tl nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn1b tl nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn1c tl nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn1d tl nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn2a tr nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn2b tr nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn2c tr nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn2d tr nb vss vss sg13_hv_nmos w=9u l=6u as=3.06p ad=3.06p ps=18.68u pd=18.68u

*---- NMOS cascodes
* gate at vbnc, holding tl and tr at about 0.5 V; 40u/1u like the PMOS cascodes, for the pole
* at tr, where xcm2 enters
xmn3 nb vbnc tl vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmn4 gn vbnc tr vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

*---- floating current source
* a copy of the class-AB pair in the left branch, so both branches see the same drop
xmfp nb vabp na vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfn na vabn nb vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

*---- class-AB control
* Monticelli floating pair, 20 uA in each device at rest
xmabp gn vabp gp vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmabn gp vabn gn vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

*---- class-AB bias
* Translinear loops vdd - Vsg(mpo) - Vsg(mabp) = vabp and Vgs(mno) + Vgs(mabn) = vabn set the output's
* rest current at 5 times the 20 uA of the replica stacks: xmpor and xmnor are 1/5 of mpo and mno,
* xmabpr and xmabnr equal mabp and mabn at their 20 uA. A stack current that moves without the
* device it copies leaves the loop unbalanced by a Vgs, and the rest current then follows Vth.
xmsn   vabn vbp   vdd  vdd sg13_hv_pmos w=40u l=2u   as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmabnr vabn vabn  nabn vss sg13_hv_nmos w=4u  l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmnor  nabn nabn  vss  vss sg13_hv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmsp   vabp ibias vss  vss sg13_hv_nmos w=32u l=4u   as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmabpr vabp vabp  nabp vdd sg13_hv_pmos w=8u  l=1u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpor  nabp nabp  vdd  vdd sg13_hv_pmos w=4u  l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

*---- output stage
* 93-109 uA at rest (code 128, no load; the loop bench's irest_ua at slow and fast). MPO W/L 20/0.5
* sources 280 uA into 10 kOhm at 2.4 V with vdd 3.0 V, and is narrow enough that gp stays below pr
* by more than mp4's Vdsat at rest.
xmpo out gp vdd vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmno out gn vss vss sg13_hv_nmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u

*---- Miller compensation
* Cascoded (indirect), out to the folding nodes: UGF = gm / (2 pi (cm1 + cm2)). 33 x 33 um each
* (1.63 pF, 3.27 pF in all) for at least 3 MHz at slow and 105 C; the phase margin at fast, lowest
* in the hand-over where the total gm peaks, bounds them from below.
xcm1 out pr cap_cmim w=33u l=33u
xcm2 out tr cap_cmim w=33u l=33u

*---- gate damping of the output PMOS
* out -> xcm1 -> pr -> xmp4 -> gp -> xmpo is a local loop that the main loop's compensation leaves
* fast: it rang at 80-95 MHz with xmpo sourcing 240 uA (note 11 of the design notes). The series RC
* (RC 4.5 ns) damps it; a capacitor alone slows the main loop more for the same damping.
xrgp gp  gps vss rppd w=0.5u l=29u
xcgp gps vdd cap_cmim w=14u l=14u

*---- dump follower
* NMOS follower at the cascodes' gate and current density (5 uA plus trim): tracks tl and tr
xmnd  vdd  vbnc  dump vss sg13_hv_nmos w=5u l=1u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmnds dump ibias vss  vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

*---- power-down clamps
* With the bias gates clamped, every stage is off but the class-AB pair, whose gates rest on
* unbiased diode stacks: xmabp conducted from a clamped gp to a clamped gn (9.3 uA at slow). So
* vabp and vabn are clamped with gp and gn, and every device of the output stage is off.
* Minimum size: off in RUN, each adds under 1 fF of junction to its node and leaks at most about
* 50 pA (fast, 105 C); the loop's phase margin moved by under 0.1 deg.
xmcgp  gp   pdbh vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcabp vabp pdbh vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcgn  gn   pdh  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcabn vabn pdh  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* OUT to VSS through a few kOhm: it holds an unloaded OUT low, and OUT with its 10 pF load falls
* within 1 us
xmcout out  pdh  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends eu_opamp
