* norcab bias: cascode gates, driver sink and preamplifier tail from copies of g

.subckt bias avdd vss g vbg vcp vcn vnb ipre pre_en pre_enb

* copies of the mirror current, L 10u as ma and mb
xmpnb vnb g avdd avdd sg13_hv_pmos w=6.4u l=10u as=1p ad=1p ps=7u pd=7u
xmpcn vcn g avdd avdd sg13_hv_pmos w=8u l=10u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmppre pre g avdd avdd sg13_hv_pmos w=6.4u l=10u as=1p ad=1p ps=7u pd=7u

* vnb diode, gm/ID 6 at 2 uA, L 5u
xmnb vnb vnb vss vss sg13_hv_nmos w=2u l=5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
cwnb vnb vss 5f

* vcp: pmos diode at 2 uA, narrow so its vsg exceeds ma's by about 0.5 V
xmcp vcp vcp avdd avdd sg13_hv_pmos w=2.8u l=10u as=0.45p ad=0.45p ps=3.4u pd=3.4u
xmncp vcp vnb vss vss sg13_hv_nmos w=2u l=5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* vcn: diode above vbg, at 2.5 uA and a higher density than the collector cascodes,
* so the collectors sit about 0.1 V above vbg
xmncn vcn vcn vbg vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* preamplifier tail, switched by the level-shifted pre_en
xmspre ipre pre_enb pre avdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends bias
