* norcab driver: common-source hv pmos output with miller compensation

.subckt driver avdd vss x vbg vnb

* output device, gm/ID 15 at 10 uA, L 1u, keeps the output pole above 2 MHz on 10 pF
xmo vbg x sl avdd sg13_hv_pmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* current limit of about 16 uA (1.6 times the sink) on the output device, mirrored from vnb;
* 16 rather than 20 um slows the end of start-up enough to meet the overshoot rows.
* without it the output can pull vbg to avdd - 1 V while avdd ramps, where
* both hbts saturate under railed collector cascodes and the core latches there
xmlim sl glim avdd avdd sg13_hv_pmos w=16u l=2u ng=2 as=2.4p ad=2.4p ps=19u pd=19u
xmgl glim glim avdd avdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmngl glim vnb vss vss sg13_hv_nmos w=1u l=5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* gate clamp: when the limit device drops more than a pmos threshold, mcl lifts x, so x waits
* near the gate voltage of the limit instead of 1 V lower and has less to swing onto vbg through
* cc at the end of start-up. off by about 0.6 V in operation, where sl sits within 0.1 V of avdd.
* 4u/1u: sources the 10 uA that the core pulls from x with little more than a threshold of vsg
xmcl x sl avdd avdd sg13_hv_pmos w=4u l=1u as=0.6p ad=0.6p ps=8.6u pd=8.6u

* sink, 5 times the vnb diode of the bias block (gm/ID 6, L 5u)
xmsink vbg vnb vss vss sg13_hv_nmos w=10u l=5u ng=2 as=1.5p ad=1.5p ps=11u pd=11u

* miller cc 5.8 pF; rz 62 kohm puts its zero near the 0.55 MHz crossing
xcc x cz cap_cmim w=62u l=62u
xrz cz vbg vss rppd w=1u l=240u

* wire loads until drawn
cwx x vss 10f
cwo vbg vss 40f

.ends driver
