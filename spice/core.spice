* norcab core: Brokaw cell, swapped cascoded PMOS mirror, start-up branch

.subckt core avdd vss vbg x g da db vcp vcn swap swapb

* hbt pair: 128 units of q1 split 64 + 64 around 16 of q2, each its own nx=1 instance,
* since the kit draws 10% of emitter area per instance whatever its size; 16 units of q2
* leave about 2.8 mV of ptat tilt per sigma (doc/notes/hbt_array.md)
* r1 and r2: 12 and 45 rsil units of 448 ohm, r2/r1 = 3.75 from the core ratio study
* at this array; one instance per unit for the same reason (1.2% of sheet per instance)
* begin of units typed out by scripts/core_array.py
* q1 side a
xq1a1 c1 vbg e1 vss npn13G2
xq1a2 c1 vbg e1 vss npn13G2
xq1a3 c1 vbg e1 vss npn13G2
xq1a4 c1 vbg e1 vss npn13G2
xq1a5 c1 vbg e1 vss npn13G2
xq1a6 c1 vbg e1 vss npn13G2
xq1a7 c1 vbg e1 vss npn13G2
xq1a8 c1 vbg e1 vss npn13G2
xq1a9 c1 vbg e1 vss npn13G2
xq1a10 c1 vbg e1 vss npn13G2
xq1a11 c1 vbg e1 vss npn13G2
xq1a12 c1 vbg e1 vss npn13G2
xq1a13 c1 vbg e1 vss npn13G2
xq1a14 c1 vbg e1 vss npn13G2
xq1a15 c1 vbg e1 vss npn13G2
xq1a16 c1 vbg e1 vss npn13G2
xq1a17 c1 vbg e1 vss npn13G2
xq1a18 c1 vbg e1 vss npn13G2
xq1a19 c1 vbg e1 vss npn13G2
xq1a20 c1 vbg e1 vss npn13G2
xq1a21 c1 vbg e1 vss npn13G2
xq1a22 c1 vbg e1 vss npn13G2
xq1a23 c1 vbg e1 vss npn13G2
xq1a24 c1 vbg e1 vss npn13G2
xq1a25 c1 vbg e1 vss npn13G2
xq1a26 c1 vbg e1 vss npn13G2
xq1a27 c1 vbg e1 vss npn13G2
xq1a28 c1 vbg e1 vss npn13G2
xq1a29 c1 vbg e1 vss npn13G2
xq1a30 c1 vbg e1 vss npn13G2
xq1a31 c1 vbg e1 vss npn13G2
xq1a32 c1 vbg e1 vss npn13G2
xq1a33 c1 vbg e1 vss npn13G2
xq1a34 c1 vbg e1 vss npn13G2
xq1a35 c1 vbg e1 vss npn13G2
xq1a36 c1 vbg e1 vss npn13G2
xq1a37 c1 vbg e1 vss npn13G2
xq1a38 c1 vbg e1 vss npn13G2
xq1a39 c1 vbg e1 vss npn13G2
xq1a40 c1 vbg e1 vss npn13G2
xq1a41 c1 vbg e1 vss npn13G2
xq1a42 c1 vbg e1 vss npn13G2
xq1a43 c1 vbg e1 vss npn13G2
xq1a44 c1 vbg e1 vss npn13G2
xq1a45 c1 vbg e1 vss npn13G2
xq1a46 c1 vbg e1 vss npn13G2
xq1a47 c1 vbg e1 vss npn13G2
xq1a48 c1 vbg e1 vss npn13G2
xq1a49 c1 vbg e1 vss npn13G2
xq1a50 c1 vbg e1 vss npn13G2
xq1a51 c1 vbg e1 vss npn13G2
xq1a52 c1 vbg e1 vss npn13G2
xq1a53 c1 vbg e1 vss npn13G2
xq1a54 c1 vbg e1 vss npn13G2
xq1a55 c1 vbg e1 vss npn13G2
xq1a56 c1 vbg e1 vss npn13G2
xq1a57 c1 vbg e1 vss npn13G2
xq1a58 c1 vbg e1 vss npn13G2
xq1a59 c1 vbg e1 vss npn13G2
xq1a60 c1 vbg e1 vss npn13G2
xq1a61 c1 vbg e1 vss npn13G2
xq1a62 c1 vbg e1 vss npn13G2
xq1a63 c1 vbg e1 vss npn13G2
xq1a64 c1 vbg e1 vss npn13G2
* q2 in the middle
xq2_1 c2 vbg e vss npn13G2
xq2_2 c2 vbg e vss npn13G2
xq2_3 c2 vbg e vss npn13G2
xq2_4 c2 vbg e vss npn13G2
xq2_5 c2 vbg e vss npn13G2
xq2_6 c2 vbg e vss npn13G2
xq2_7 c2 vbg e vss npn13G2
xq2_8 c2 vbg e vss npn13G2
xq2_9 c2 vbg e vss npn13G2
xq2_10 c2 vbg e vss npn13G2
xq2_11 c2 vbg e vss npn13G2
xq2_12 c2 vbg e vss npn13G2
xq2_13 c2 vbg e vss npn13G2
xq2_14 c2 vbg e vss npn13G2
xq2_15 c2 vbg e vss npn13G2
xq2_16 c2 vbg e vss npn13G2
* q1 side b
xq1b1 c1 vbg e1 vss npn13G2
xq1b2 c1 vbg e1 vss npn13G2
xq1b3 c1 vbg e1 vss npn13G2
xq1b4 c1 vbg e1 vss npn13G2
xq1b5 c1 vbg e1 vss npn13G2
xq1b6 c1 vbg e1 vss npn13G2
xq1b7 c1 vbg e1 vss npn13G2
xq1b8 c1 vbg e1 vss npn13G2
xq1b9 c1 vbg e1 vss npn13G2
xq1b10 c1 vbg e1 vss npn13G2
xq1b11 c1 vbg e1 vss npn13G2
xq1b12 c1 vbg e1 vss npn13G2
xq1b13 c1 vbg e1 vss npn13G2
xq1b14 c1 vbg e1 vss npn13G2
xq1b15 c1 vbg e1 vss npn13G2
xq1b16 c1 vbg e1 vss npn13G2
xq1b17 c1 vbg e1 vss npn13G2
xq1b18 c1 vbg e1 vss npn13G2
xq1b19 c1 vbg e1 vss npn13G2
xq1b20 c1 vbg e1 vss npn13G2
xq1b21 c1 vbg e1 vss npn13G2
xq1b22 c1 vbg e1 vss npn13G2
xq1b23 c1 vbg e1 vss npn13G2
xq1b24 c1 vbg e1 vss npn13G2
xq1b25 c1 vbg e1 vss npn13G2
xq1b26 c1 vbg e1 vss npn13G2
xq1b27 c1 vbg e1 vss npn13G2
xq1b28 c1 vbg e1 vss npn13G2
xq1b29 c1 vbg e1 vss npn13G2
xq1b30 c1 vbg e1 vss npn13G2
xq1b31 c1 vbg e1 vss npn13G2
xq1b32 c1 vbg e1 vss npn13G2
xq1b33 c1 vbg e1 vss npn13G2
xq1b34 c1 vbg e1 vss npn13G2
xq1b35 c1 vbg e1 vss npn13G2
xq1b36 c1 vbg e1 vss npn13G2
xq1b37 c1 vbg e1 vss npn13G2
xq1b38 c1 vbg e1 vss npn13G2
xq1b39 c1 vbg e1 vss npn13G2
xq1b40 c1 vbg e1 vss npn13G2
xq1b41 c1 vbg e1 vss npn13G2
xq1b42 c1 vbg e1 vss npn13G2
xq1b43 c1 vbg e1 vss npn13G2
xq1b44 c1 vbg e1 vss npn13G2
xq1b45 c1 vbg e1 vss npn13G2
xq1b46 c1 vbg e1 vss npn13G2
xq1b47 c1 vbg e1 vss npn13G2
xq1b48 c1 vbg e1 vss npn13G2
xq1b49 c1 vbg e1 vss npn13G2
xq1b50 c1 vbg e1 vss npn13G2
xq1b51 c1 vbg e1 vss npn13G2
xq1b52 c1 vbg e1 vss npn13G2
xq1b53 c1 vbg e1 vss npn13G2
xq1b54 c1 vbg e1 vss npn13G2
xq1b55 c1 vbg e1 vss npn13G2
xq1b56 c1 vbg e1 vss npn13G2
xq1b57 c1 vbg e1 vss npn13G2
xq1b58 c1 vbg e1 vss npn13G2
xq1b59 c1 vbg e1 vss npn13G2
xq1b60 c1 vbg e1 vss npn13G2
xq1b61 c1 vbg e1 vss npn13G2
xq1b62 c1 vbg e1 vss npn13G2
xq1b63 c1 vbg e1 vss npn13G2
xq1b64 c1 vbg e1 vss npn13G2
* r1
xr1_1 e1 r1_1 vss rsil w=1u l=64u
xr1_2 r1_1 r1_2 vss rsil w=1u l=64u
xr1_3 r1_2 r1_3 vss rsil w=1u l=64u
xr1_4 r1_3 r1_4 vss rsil w=1u l=64u
xr1_5 r1_4 r1_5 vss rsil w=1u l=64u
xr1_6 r1_5 r1_6 vss rsil w=1u l=64u
xr1_7 r1_6 r1_7 vss rsil w=1u l=64u
xr1_8 r1_7 r1_8 vss rsil w=1u l=64u
xr1_9 r1_8 r1_9 vss rsil w=1u l=64u
xr1_10 r1_9 r1_10 vss rsil w=1u l=64u
xr1_11 r1_10 r1_11 vss rsil w=1u l=64u
xr1_12 r1_11 e vss rsil w=1u l=64u
* r2
xr2_1 e r2_1 vss rsil w=1u l=64u
xr2_2 r2_1 r2_2 vss rsil w=1u l=64u
xr2_3 r2_2 r2_3 vss rsil w=1u l=64u
xr2_4 r2_3 r2_4 vss rsil w=1u l=64u
xr2_5 r2_4 r2_5 vss rsil w=1u l=64u
xr2_6 r2_5 r2_6 vss rsil w=1u l=64u
xr2_7 r2_6 r2_7 vss rsil w=1u l=64u
xr2_8 r2_7 r2_8 vss rsil w=1u l=64u
xr2_9 r2_8 r2_9 vss rsil w=1u l=64u
xr2_10 r2_9 r2_10 vss rsil w=1u l=64u
xr2_11 r2_10 r2_11 vss rsil w=1u l=64u
xr2_12 r2_11 r2_12 vss rsil w=1u l=64u
xr2_13 r2_12 r2_13 vss rsil w=1u l=64u
xr2_14 r2_13 r2_14 vss rsil w=1u l=64u
xr2_15 r2_14 r2_15 vss rsil w=1u l=64u
xr2_16 r2_15 r2_16 vss rsil w=1u l=64u
xr2_17 r2_16 r2_17 vss rsil w=1u l=64u
xr2_18 r2_17 r2_18 vss rsil w=1u l=64u
xr2_19 r2_18 r2_19 vss rsil w=1u l=64u
xr2_20 r2_19 r2_20 vss rsil w=1u l=64u
xr2_21 r2_20 r2_21 vss rsil w=1u l=64u
xr2_22 r2_21 r2_22 vss rsil w=1u l=64u
xr2_23 r2_22 r2_23 vss rsil w=1u l=64u
xr2_24 r2_23 r2_24 vss rsil w=1u l=64u
xr2_25 r2_24 r2_25 vss rsil w=1u l=64u
xr2_26 r2_25 r2_26 vss rsil w=1u l=64u
xr2_27 r2_26 r2_27 vss rsil w=1u l=64u
xr2_28 r2_27 r2_28 vss rsil w=1u l=64u
xr2_29 r2_28 r2_29 vss rsil w=1u l=64u
xr2_30 r2_29 r2_30 vss rsil w=1u l=64u
xr2_31 r2_30 r2_31 vss rsil w=1u l=64u
xr2_32 r2_31 r2_32 vss rsil w=1u l=64u
xr2_33 r2_32 r2_33 vss rsil w=1u l=64u
xr2_34 r2_33 r2_34 vss rsil w=1u l=64u
xr2_35 r2_34 r2_35 vss rsil w=1u l=64u
xr2_36 r2_35 r2_36 vss rsil w=1u l=64u
xr2_37 r2_36 r2_37 vss rsil w=1u l=64u
xr2_38 r2_37 r2_38 vss rsil w=1u l=64u
xr2_39 r2_38 r2_39 vss rsil w=1u l=64u
xr2_40 r2_39 r2_40 vss rsil w=1u l=64u
xr2_41 r2_40 r2_41 vss rsil w=1u l=64u
xr2_42 r2_41 r2_42 vss rsil w=1u l=64u
xr2_43 r2_42 r2_43 vss rsil w=1u l=64u
xr2_44 r2_43 r2_44 vss rsil w=1u l=64u
xr2_45 r2_44 vss vss rsil w=1u l=64u
* end of units

* collector cascodes, gm/ID 12 at 10 uA, L 1u
* collectors sit near vbg + 0.1 V, under the hbt's bvceo
xmn1 x vcn c1 vss sg13_hv_nmos w=11u l=1u ng=2 as=1.65p ad=1.65p ps=12.2u pd=12.2u
xmn2 g vcn c2 vss sg13_hv_nmos w=11u l=1u ng=2 as=1.65p ad=1.65p ps=12.2u pd=12.2u

* mirror ma, mb: gm/ID 4 at 10 uA, L 10u, W*L 320 um^2 for 0.15% ratio sigma
xma da g avdd avdd sg13_hv_pmos w=32u l=10u ng=4 as=4.8p ad=4.8p ps=40u pd=40u
xmb db g avdd avdd sg13_hv_pmos w=32u l=10u ng=4 as=4.8p ad=4.8p ps=40u pd=40u

* pmos cascodes, gm/ID 9 at 10 uA, L 0.5u, small so pa and pb carry little charge across a swap
xmca pa vcp da avdd sg13_hv_pmos w=16u l=0.5u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmcb pb vcp db avdd sg13_hv_pmos w=16u l=0.5u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* swap switches after the cascodes, so their resistance stays out of the ratio
* state a (swap low): side a feeds the q1 side x, side b the diode side g
xsa1 x gsw pa avdd sg13_hv_pmos w=9u l=0.5u as=1.35p ad=1.35p ps=18.6u pd=18.6u
xsb1 g gsw pb avdd sg13_hv_pmos w=9u l=0.5u as=1.35p ad=1.35p ps=18.6u pd=18.6u
xsa2 g gswb pa avdd sg13_hv_pmos w=9u l=0.5u as=1.35p ad=1.35p ps=18.6u pd=18.6u
xsb2 x gswb pb avdd sg13_hv_pmos w=9u l=0.5u as=1.35p ad=1.35p ps=18.6u pd=18.6u

* dummy on x, off with xsa1 at the swap to state b. the switches leave x about 20 fC short
* there, which lifted vbg for 0.6 us into the decision. 5u nulls the residue at the strobe,
* and l as the switches keeps its charge in step with theirs over the corners
xdummy x gsw x avdd sg13_hv_pmos w=5u l=0.5u as=0.75p ad=0.75p ps=10.6u pd=10.6u

* break before make: the level shifter falls faster than it rises, which turned all four
* switches on together and shorted x to g at each swap. gate drivers that rise fast and
* fall slowly open the conducting pair first
xisw nsw swap vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xipsw nsw swap avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdsw gsw nsw vss vss sg13_hv_nmos w=0.3u l=3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdpsw gsw nsw avdd avdd sg13_hv_pmos w=4u l=0.45u as=0.6p ad=0.6p ps=8.6u pd=8.6u
xiswb nswb swapb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xipswb nswb swapb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdswb gswb nswb vss vss sg13_hv_nmos w=0.3u l=3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdpswb gswb nswb avdd avdd sg13_hv_pmos w=4u l=0.45u as=0.6p ad=0.6p ps=8.6u pd=8.6u

* start-up sense: hv inverter on vbg with a weak always-on pull-up
xmpu st vss avdd avdd sg13_hv_pmos w=0.5u l=60u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsen st vbg vss vss sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* injectors: pull x down to turn the driver on, and draw from g so the bias copies
* (vcn, vcp, vnb) get current from a settled zero-current state
xminj x st vss vss sg13_hv_nmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xming g st vss vss sg13_hv_nmos w=0.3u l=40u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* latch guard: with vbg within a threshold of avdd, both hbts saturate under
* railed collector cascodes, and that state holds x low by itself. mhi then
* lets ok fall and mxup lifts x, which turns the driver off
xmhi ok vbg avdd avdd sg13_hv_pmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpd ok vbg vss vss sg13_hv_nmos w=0.5u l=60u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmxup x ok avdd avdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* x floor near vcn - vgs: while vbg climbs, q1 would otherwise pull x to ground through
* mn1, saturate, and x would then snap 2.3 V up through cc onto vbg. off by 0.4 V in operation
xmclamp avdd vcn x vss sg13_hv_nmos w=40u l=1u ng=4 as=6p ad=6p ps=46u pd=46u

* second floor two pmos thresholds below avdd, which binds at the fast corner; 0.45 V
* below conduction there in operation
xmd1 n1 n1 avdd avdd sg13_hv_pmos w=4u l=1u as=0.6p ad=0.6p ps=8.6u pd=8.6u
xmd2 x x n1 avdd sg13_hv_pmos w=4u l=1u as=0.6p ad=0.6p ps=8.6u pd=8.6u


.ends core
