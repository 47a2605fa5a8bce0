* eu_ladder: 8-bit R-2R voltage ladder in rppd, vlad = code/256 * vref (d7 = MSB).
* Unit R: rppd w=2u l=212u, about 27.4 kOhm at tt (129.2 Ohm/um plus ~40 Ohm of heads, measured);
* every 2R leg is two units in series and every unit is its own instance, so each draws its own
* mismatch. A leg goes to vref or to vss by its switch: d_k = vdd -> vref, db_k = vdd -> vss.
* Switches: one device a side. The vref side is a pmos in its own n-well tied to vref (no body effect,
* |Vgs| = vref = 2.4 V at every corner); an nmos beside it would see Vgs <= 1.2 V at a 2.4 V source
* with Vsb = 2.4 V and add nothing but charge. The vss side is an nmos (Vgs = vdd). Both are gated by
* db_k (low: pmos on; high: nmos on), so d_k is not needed by the leg; it stays a port for the
* complementary driver's load balance. R_on of each side at most 0.1% of 2R at every corner and crossing,
* the vref side sized to equal the vss side at tt so that a leg's resistance does not depend on its bit.
* 152u and 40u, not 136u and 36u: slow and hot (ss, 3.0 V, 105 C) put the vref side at 1009 ppm of 2R.
* The termination leg has the vss-side nmos as a dummy, always on, so it matches the legs.
.subckt eu_ladder vref d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vlad vdd vss
* bit 0: leg (switch node s0, two units via m0) into n0
xmp0 s0 db0 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn0 s0 db0 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr0a s0 m0 vss rppd w=2u l=212u
xr0b m0 n0 vss rppd w=2u l=212u
* bit 1: leg (switch node s1, two units via m1) into n1, series unit from n0
xmp1 s1 db1 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn1 s1 db1 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr1a s1 m1 vss rppd w=2u l=212u
xr1b m1 n1 vss rppd w=2u l=212u
xr1s n0 n1 vss rppd w=2u l=212u
* bit 2: leg (switch node s2, two units via m2) into n2, series unit from n1
xmp2 s2 db2 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn2 s2 db2 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr2a s2 m2 vss rppd w=2u l=212u
xr2b m2 n2 vss rppd w=2u l=212u
xr2s n1 n2 vss rppd w=2u l=212u
* bit 3: leg (switch node s3, two units via m3) into n3, series unit from n2
xmp3 s3 db3 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn3 s3 db3 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr3a s3 m3 vss rppd w=2u l=212u
xr3b m3 n3 vss rppd w=2u l=212u
xr3s n2 n3 vss rppd w=2u l=212u
* bit 4: leg (switch node s4, two units via m4) into n4, series unit from n3
xmp4 s4 db4 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn4 s4 db4 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr4a s4 m4 vss rppd w=2u l=212u
xr4b m4 n4 vss rppd w=2u l=212u
xr4s n3 n4 vss rppd w=2u l=212u
* bit 5: leg (switch node s5, two units via m5) into n5, series unit from n4
xmp5 s5 db5 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn5 s5 db5 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr5a s5 m5 vss rppd w=2u l=212u
xr5b m5 n5 vss rppd w=2u l=212u
xr5s n4 n5 vss rppd w=2u l=212u
* bit 6: leg (switch node s6, two units via m6) into n6, series unit from n5
xmp6 s6 db6 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn6 s6 db6 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr6a s6 m6 vss rppd w=2u l=212u
xr6b m6 n6 vss rppd w=2u l=212u
xr6s n5 n6 vss rppd w=2u l=212u
* bit 7: leg (switch node s7, two units via m7) into vlad, series unit from n6
xmp7 s7 db7 vref vref sg13_hv_pmos w=152u l=0.4u ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn7 s7 db7 vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xr7a s7 m7 vss rppd w=2u l=212u
xr7b m7 vlad vss rppd w=2u l=212u
xr7s n6 vlad vss rppd w=2u l=212u
* termination leg: 2R to vss through a dummy of the vss-side switch, always on
xmnt st vdd vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xrta st mt vss rppd w=2u l=212u
xrtb mt n0 vss rppd w=2u l=212u
* wire loads: ladder nodes and switch nodes ~5 fF each; vlad leaves the block (10 fF)
xcwn0 n0 vss cparasitic c=5f
xcwn1 n1 vss cparasitic c=5f
xcwn2 n2 vss cparasitic c=5f
xcwn3 n3 vss cparasitic c=5f
xcwn4 n4 vss cparasitic c=5f
xcwn5 n5 vss cparasitic c=5f
xcwn6 n6 vss cparasitic c=5f
xcws0 s0 vss cparasitic c=5f
xcws1 s1 vss cparasitic c=5f
xcws2 s2 vss cparasitic c=5f
xcws3 s3 vss cparasitic c=5f
xcws4 s4 vss cparasitic c=5f
xcws5 s5 vss cparasitic c=5f
xcws6 s6 vss cparasitic c=5f
xcws7 s7 vss cparasitic c=5f
xcwv vlad vss cparasitic c=10f
xcwr vref vss cparasitic c=10f
.ends eu_ladder
