*==================================================================================================
* eu_middiv.sp  VREF divider for VMID, VTRIM and VSW
*==================================================================================================
* 120 equal rppd units (2u/14u, about 1.9 kOhm with heads), each its own instance, so the ratios hold
* whatever the head resistance and the corner: vref-vsw 29, vsw-vmid 31, vmid-vtrim 1, vtrim-foot 59.
* About 230 kOhm in all, 10 uA from 2.4 V. vtrim sits VREF/120 (20 mV) below vmid and sets the trim
* step. vsw is 91/120 VREF (1.82 V): at 0.75 VREF the N pair carried 1.009% of the tail at VMID (ss,
* 3.0 V, 105 C, wcs), 0.70% at 1.82 V, and the P tail still saturates at the hand-over's end (ss, 3.0 V,
* -40 C).
.subckt eu_middiv vref vmid vtrim vsw pdbh vss
*---- vref to vsw, 29 units
xr001 vref a1  vss rppd w=2u l=14u
xr002 a1   a2  vss rppd w=2u l=14u
xr003 a2   a3  vss rppd w=2u l=14u
xr004 a3   a4  vss rppd w=2u l=14u
xr005 a4   a5  vss rppd w=2u l=14u
xr006 a5   a6  vss rppd w=2u l=14u
xr007 a6   a7  vss rppd w=2u l=14u
xr008 a7   a8  vss rppd w=2u l=14u
xr009 a8   a9  vss rppd w=2u l=14u
xr010 a9   a10 vss rppd w=2u l=14u
xr011 a10  a11 vss rppd w=2u l=14u
xr012 a11  a12 vss rppd w=2u l=14u
xr013 a12  a13 vss rppd w=2u l=14u
xr014 a13  a14 vss rppd w=2u l=14u
xr015 a14  a15 vss rppd w=2u l=14u
xr016 a15  a16 vss rppd w=2u l=14u
xr017 a16  a17 vss rppd w=2u l=14u
xr018 a17  a18 vss rppd w=2u l=14u
xr019 a18  a19 vss rppd w=2u l=14u
xr020 a19  a20 vss rppd w=2u l=14u
xr021 a20  a21 vss rppd w=2u l=14u
xr022 a21  a22 vss rppd w=2u l=14u
xr023 a22  a23 vss rppd w=2u l=14u
xr024 a23  a24 vss rppd w=2u l=14u
xr025 a24  a25 vss rppd w=2u l=14u
xr026 a25  a26 vss rppd w=2u l=14u
xr027 a26  a27 vss rppd w=2u l=14u
xr028 a27  a28 vss rppd w=2u l=14u
xr029 a28  vsw vss rppd w=2u l=14u
*---- vsw to vmid, 31 units
xr030 vsw  b0  vss rppd w=2u l=14u
xr031 b0  b1   vss rppd w=2u l=14u
xr032 b1  b2   vss rppd w=2u l=14u
xr033 b2  b3   vss rppd w=2u l=14u
xr034 b3  b4   vss rppd w=2u l=14u
xr035 b4  b5   vss rppd w=2u l=14u
xr036 b5  b6   vss rppd w=2u l=14u
xr037 b6  b7   vss rppd w=2u l=14u
xr038 b7  b8   vss rppd w=2u l=14u
xr039 b8  b9   vss rppd w=2u l=14u
xr040 b9  b10  vss rppd w=2u l=14u
xr041 b10 b11  vss rppd w=2u l=14u
xr042 b11 b12  vss rppd w=2u l=14u
xr043 b12 b13  vss rppd w=2u l=14u
xr044 b13 b14  vss rppd w=2u l=14u
xr045 b14 b15  vss rppd w=2u l=14u
xr046 b15 b16  vss rppd w=2u l=14u
xr047 b16 b17  vss rppd w=2u l=14u
xr048 b17 b18  vss rppd w=2u l=14u
xr049 b18 b19  vss rppd w=2u l=14u
xr050 b19 b20  vss rppd w=2u l=14u
xr051 b20 b21  vss rppd w=2u l=14u
xr052 b21 b22  vss rppd w=2u l=14u
xr053 b22 b23  vss rppd w=2u l=14u
xr054 b23 b24  vss rppd w=2u l=14u
xr055 b24 b25  vss rppd w=2u l=14u
xr056 b25 b26  vss rppd w=2u l=14u
xr057 b26 b27  vss rppd w=2u l=14u
xr058 b27 b28  vss rppd w=2u l=14u
xr059 b28 b29  vss rppd w=2u l=14u
xr060 b29 vmid vss rppd w=2u l=14u
*---- vmid to vtrim, 1 unit
xr061 vmid vtrim vss rppd w=2u l=14u
*---- vtrim to vss, 59 units
xr062 vtrim c1  vss rppd w=2u l=14u
xr063 c1    c2  vss rppd w=2u l=14u
xr064 c2    c3  vss rppd w=2u l=14u
xr065 c3    c4  vss rppd w=2u l=14u
xr066 c4    c5  vss rppd w=2u l=14u
xr067 c5    c6  vss rppd w=2u l=14u
xr068 c6    c7  vss rppd w=2u l=14u
xr069 c7    c8  vss rppd w=2u l=14u
xr070 c8    c9  vss rppd w=2u l=14u
xr071 c9    c10 vss rppd w=2u l=14u
xr072 c10   c11 vss rppd w=2u l=14u
xr073 c11   c12 vss rppd w=2u l=14u
xr074 c12   c13 vss rppd w=2u l=14u
xr075 c13   c14 vss rppd w=2u l=14u
xr076 c14   c15 vss rppd w=2u l=14u
xr077 c15   c16 vss rppd w=2u l=14u
xr078 c16   c17 vss rppd w=2u l=14u
xr079 c17   c18 vss rppd w=2u l=14u
xr080 c18   c19 vss rppd w=2u l=14u
xr081 c19   c20 vss rppd w=2u l=14u
xr082 c20   c21 vss rppd w=2u l=14u
xr083 c21   c22 vss rppd w=2u l=14u
xr084 c22   c23 vss rppd w=2u l=14u
xr085 c23   c24 vss rppd w=2u l=14u
xr086 c24   c25 vss rppd w=2u l=14u
xr087 c25   c26 vss rppd w=2u l=14u
xr088 c26   c27 vss rppd w=2u l=14u
xr089 c27   c28 vss rppd w=2u l=14u
xr090 c28   c29 vss rppd w=2u l=14u
xr091 c29   c30 vss rppd w=2u l=14u
xr092 c30   c31 vss rppd w=2u l=14u
xr093 c31   c32 vss rppd w=2u l=14u
xr094 c32   c33 vss rppd w=2u l=14u
xr095 c33   c34 vss rppd w=2u l=14u
xr096 c34   c35 vss rppd w=2u l=14u
xr097 c35   c36 vss rppd w=2u l=14u
xr098 c36   c37 vss rppd w=2u l=14u
xr099 c37   c38 vss rppd w=2u l=14u
xr100 c38   c39 vss rppd w=2u l=14u
xr101 c39   c40 vss rppd w=2u l=14u
xr102 c40   c41 vss rppd w=2u l=14u
xr103 c41   c42 vss rppd w=2u l=14u
xr104 c42   c43 vss rppd w=2u l=14u
xr105 c43   c44 vss rppd w=2u l=14u
xr106 c44   c45 vss rppd w=2u l=14u
xr107 c45   c46 vss rppd w=2u l=14u
xr108 c46   c47 vss rppd w=2u l=14u
xr109 c47   c48 vss rppd w=2u l=14u
xr110 c48   c49 vss rppd w=2u l=14u
xr111 c49   c50 vss rppd w=2u l=14u
xr112 c50   c51 vss rppd w=2u l=14u
xr113 c51   c52 vss rppd w=2u l=14u
xr114 c52   c53 vss rppd w=2u l=14u
xr115 c53   c54 vss rppd w=2u l=14u
xr116 c54   c55 vss rppd w=2u l=14u
xr117 c55   c56 vss rppd w=2u l=14u
xr118 c56   c57 vss rppd w=2u l=14u
xr119 c57   c58 vss rppd w=2u l=14u
xr120 c58   foot vss rppd w=2u l=14u
*---- power-down switch at the foot
* VMID moves 5.2 uV per ohm of R_on, so 200u/0.45u: 6.1 Ohm at slow, 7.9 Ohm at fast (hot). In
* power-down it opens, VMID, VTRIM and VSW rise to VREF, and VREF carries its leakage only.
xmsw foot pdbh vss vss sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
*---- kickback capacitors
* 3 pF on vmid against the comparator's kickback: 57 kOhm Thevenin, tau 0.17 us, 0.1 mV in 1.5 us.
* vtrim gets the same, so that a disturbance on VREF moves both alike and their difference holds.
xcm vmid  vss cap_cmim w=45u l=45u
xct vtrim vss cap_cmim w=45u l=45u
.ends
