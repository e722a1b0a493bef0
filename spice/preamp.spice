* norcab preamp: auto-zeroed five-transistor amplifier on dvdd with hv sampling switches

.subckt preamp dvdd avdd vss vbg ipre az azb out ref

* ipre diode, gm/ID 8 at 2 uA, L 5u
* same density as the load, so its gate is the auto-zero level of out
xmb1 ipre ipre vss vss sg13_lv_nmos w=1u l=5u ng=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* 1 pF as xcload on out, so xsbias and xsaz split their release charge alike
* with ipre bare, ninv takes more of the charge of xsbias and the decision offset is 0.2 mV
xcipre ipre vss cap_cmim w=25.8u l=25.8u

* tail bias folded onto dvdd, gm/ID 8 at 1 uA
xmb2 pb ipre vss vss sg13_lv_nmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* gm/ID 18 at 1 and 3 uA, L 2u, for a low vsd sat at 1.08 V
* fingers stay at 6 um or less because the lv pmos card loses current per width in one wide finger
xmb3 pb pb dvdd dvdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmt tail pb dvdd dvdd sg13_lv_pmos w=24u l=2u ng=4 as=7.2p ad=7.2p ps=48.6u pd=48.6u

* input pair, gm/ID 18 at 1.5 uA, L 2u for gm/gds 390
* pmos because the load can then run at gm/ID 8, where lv nmos gm/gds is 51
xm1 mir ninv tail tail sg13_lv_pmos w=10.8u l=2u ng=2 as=3.24p ad=3.24p ps=22.2u pd=22.2u
xm2 out inv tail tail sg13_lv_pmos w=10.8u l=2u ng=2 as=3.24p ad=3.24p ps=22.2u pd=22.2u

* load, gm/ID 8 at 1.5 uA, L 5u
xm3 mir mir vss vss sg13_lv_nmos w=0.75u l=5u as=0.225p ad=0.225p ps=2.1u pd=2.1u
xm4 out mir vss vss sg13_lv_nmos w=0.75u l=5u as=0.225p ad=0.225p ps=2.1u pd=2.1u

* auto-zero and sampling switches, minimum size
* both inputs are sampled, so leakage and charge injection of matched switches stay common mode
xsaz out az inv vss sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsbias ipre az ninv vss sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xsref out az ref vss sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* half-size dummies, one per switch side that floats after the release
xdaz inv azb inv vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdbias ninv azb ninv vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdref ref azb ref vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* out carries one side of both xsaz and xsref, so its dummy is full size
xdout out azb out vss sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* input and matched hold capacitor, 2 pF each
xcin inv vbg cap_cmim w=36.5u l=36.5u
xcbias ninv vss cap_cmim w=36.5u l=36.5u

* load and matched ref capacitor, 1 pF each
* out and ref must carry the same capacitance, or the latch kickback becomes an offset
xcload out vss cap_cmim w=25.8u l=25.8u
xcref ref vss cap_cmim w=25.8u l=25.8u

.ends preamp
