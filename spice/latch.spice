* norcab latch: pmos-input strongarm and nand sr latch, q = 1 when inp > inn

.subckt latch dvdd vss inp inn clk q

* clock inverter
xmclkn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmclkp clkb clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* tail, on while clk is high
* about 6 uA at 1.2 V (L 2u table), so the input pair integrates in weak inversion
xmtail tail clkb dvdd dvdd sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input pair, pmos because the preamp output sits between 0.40 and 0.51 V
* gm/ID about 23 at 3 uA each (L 1u table), 32 um^2 each for 0.55 mV sigma of pair offset
* the high gm/ID gives a large difference on p1 and p2 before regeneration, so the cross-coupled
* pairs and reset switches add less offset at the input
xmin1 p1 inp tail dvdd sg13_lv_pmos w=32u l=1u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u
xmin2 p2 inn tail dvdd sg13_lv_pmos w=32u l=1u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u

* cross-coupled pair, on rises when inp > inn
* short devices, so the pmos pair decides before op and on reach the nmos threshold
* with longer ones the nmos pair decided, and its mismatch reached the input nearly in full
* 4 and 2 um wide for 3.0 and 7.6 mV sigma per device, which the input pair divides by 8 or more
xmxp1 op on p1 dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmxp2 on op p2 dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmxn1 op on vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmxn2 on op vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* reset to ground while clk is low
xmr1 op clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr2 on clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr3 p1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmr4 p2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output inverters
* op and on each see one equal inverter, because the sr latch gates alone load them by its state
xmbufpn opb op vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbufpp opb op dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbufnn onb on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbufnp onb on dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* nand sr latch, set by onb low, holds while both are high
xmq1 q onb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmq2 q qb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmq3 q onb qm vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmq4 qm qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmqb1 qb opb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmqb2 qb q dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmqb3 qb opb qbm vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmqb4 qbm q vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends latch
