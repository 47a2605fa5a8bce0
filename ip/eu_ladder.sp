*==================================================================================================
* eu_ladder.sp  8-bit R-2R voltage ladder in rppd
*==================================================================================================
* Every 2R leg is two units in series, each its own instance, so every unit draws its own mismatch.
* A leg goes to vref through a pmos in its own n-well tied to vref (|Vgs| = vref at every corner, no
* body effect) or to vss through an nmos, both gated by db_k.
.subckt eu_ladder vref db0 db1 db2 db3 db4 db5 db6 db7 vlad vdd vss
*---- bit 0
* vref side: 152u, so R_on stays under 0.1% of 2R at ss, 3.0 V, 105 C
xmp0 s0 db0 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
* vss side: R_on equal to the vref side at tt
xmn0 s0 db0 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
* unit R: 27.4 kOhm at tt
xr0a s0 m0 vss rppd w=2u l=212u
xr0b m0 n0 vss rppd w=2u l=212u
*---- bit 1
xmp1 s1 db1 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn1 s1 db1 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr1a s1 m1 vss rppd w=2u l=212u
xr1b m1 n1 vss rppd w=2u l=212u
xr1s n0 n1 vss rppd w=2u l=212u
*---- bit 2
xmp2 s2 db2 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn2 s2 db2 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr2a s2 m2 vss rppd w=2u l=212u
xr2b m2 n2 vss rppd w=2u l=212u
xr2s n1 n2 vss rppd w=2u l=212u
*---- bit 3
xmp3 s3 db3 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn3 s3 db3 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr3a s3 m3 vss rppd w=2u l=212u
xr3b m3 n3 vss rppd w=2u l=212u
xr3s n2 n3 vss rppd w=2u l=212u
*---- bit 4
xmp4 s4 db4 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn4 s4 db4 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr4a s4 m4 vss rppd w=2u l=212u
xr4b m4 n4 vss rppd w=2u l=212u
xr4s n3 n4 vss rppd w=2u l=212u
*---- bit 5
xmp5 s5 db5 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn5 s5 db5 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr5a s5 m5 vss rppd w=2u l=212u
xr5b m5 n5 vss rppd w=2u l=212u
xr5s n4 n5 vss rppd w=2u l=212u
*---- bit 6
xmp6 s6 db6 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn6 s6 db6 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr6a s6 m6 vss rppd w=2u l=212u
xr6b m6 n6 vss rppd w=2u l=212u
xr6s n5 n6 vss rppd w=2u l=212u
*---- bit 7
xmp7 s7 db7 vref vref sg13_hv_pmos w=152u l=0.4u  ng=8 as=34.58p ad=28.88p ps=193.64u pd=155.04u
xmn7 s7 db7 vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=2 as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xr7a s7 m7   vss rppd w=2u l=212u
xr7b m7 vlad vss rppd w=2u l=212u
xr7s n6 vlad vss rppd w=2u l=212u
*---- termination leg, vss-side dummy always on
xmnt st vdd vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xrta st mt vss rppd w=2u l=212u
xrtb mt n0 vss rppd w=2u l=212u
.ends eu_ladder
