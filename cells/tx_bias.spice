* tx_bias: beta-multiplier reference and bias lines for txmod
.subckt tx_bias vdd vss en vbn vbp vcn vcp vcm

* enable inverter
Xinv_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ near minimum, drives only the clamp gates
Xinv_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ near minimum, drives only the clamp gates

* beta multiplier
Xn1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u  $ vbn line, 10 uA/um
Xn2 vbp vbn nr vss sg13_lv_nmos w=8u l=1u  $ K=4 against Xn1
Xr_ref nr vss vss rppd w=2u l=57u b=0  $ sets 20 uA at tt
Xp1 vbn vbp vdd vdd sg13_lv_pmos w=5u l=1u  $ 1:1 with Xp2
Xp2 vbp vbp vdd vdd sg13_lv_pmos w=5u l=1u  $ vbp line, 4 uA/um

* start-up
* The pull-up stays on while enabled and is the only static start-up current (about 1 uA).
* A weaker one delays the kick and slows the vcp line past 300 ns in the slow corners.
Xsu_up su enb vdd vdd sg13_lv_pmos w=0.3u l=10u  $ weak pull-up
Xsu_dn su vbn vss vss sg13_lv_nmos w=1u l=0.5u  $ ends the kick once vbn is up
Xsu_off su enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds kick off when disabled
Xkick vbp su vss vss sg13_lv_nmos w=1u l=0.5u  $ pulls vbp down out of the zero state

* power-down clamps
Xpd_bn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u  $ short clamp, holds vbn at vss in power-down, idle otherwise
Xpd_bp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u  $ short clamp, holds vbp at vdd in power-down
Xpd_cn vcn enb vss vss sg13_lv_nmos w=1u l=0.13u  $ short clamp, holds vcn at vss in power-down
Xpd_cp vcp en vdd vdd sg13_lv_pmos w=2u l=0.13u  $ short clamp, holds vcp at vdd in power-down
Xpd_cm vcm enb vss vss sg13_lv_nmos w=1u l=0.13u  $ short clamp, holds vcm at vss in power-down

* vcn, Vgs multiplier
Xcn_src vcn vbp vdd vdd sg13_lv_pmos w=1.75u l=1u  $ 7 uA, slews the vcn load
Xcn_m vcn gcn vss vss sg13_lv_nmos w=1u l=1u  $ about 3.5 uA
Xcn_ra vcn gcn vss rppd w=0.5u l=195u b=0  $ ratio sets vcn-vbn
Xcn_rb gcn vss vss rppd w=0.5u l=200u b=0  $ about 3.5 uA

* vcp, Vsg multiplier
Xcp_src vcp vbn vss vss sg13_lv_nmos w=0.7u l=1u  $ 6 uA, slews the vcp load
Xcp_m vcp gcp vdd vdd sg13_lv_pmos w=4u l=1u  $ wide for gm, vcp settles faster
Xcp_rb vdd gcp vss rppd w=0.5u l=600u b=0  $ about 1.5 uA
Xcp_ra gcp vcp vss rppd w=0.5u l=510u b=0  $ ratio sets vbp-vcp

* vcm reference
* vcm mixes vdd with the Vgs of a low-density NMOS. The Vgs term is higher in the slow
* corners and makes up for their lower supply. This relies on slow silicon being paired with
* 1.14 V and fast with 1.26 V, as in the signoff corners.
Xx_src xv vbp vdd vdd sg13_lv_pmos w=1.25u l=2u  $ about 2.5 uA
Xx_d xv xv vss vss sg13_lv_nmos w=1u l=1u  $ 2.5 uA/um
Xsw_r1 r1t enb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ divider off when disabled
Xr1 r1t vref vss rppd w=1u l=1150u b=0  $ vdd weight
Xr2 xv vref vss rppd w=1u l=620u b=0  $ Vgs weight
Xr3 vref vss vss rppd w=1u l=458u b=0  $ ground weight

* vcm buffer
Xcm_tail tail vbp vdd vdd sg13_lv_pmos w=1u l=1u  $ 4 uA
Xcm_in1 o1a vcm tail tail sg13_lv_pmos w=8u l=2u  $ feedback input
Xcm_in2 o1 vref tail tail sg13_lv_pmos w=8u l=2u  $ reference input
Xcm_ld1 o1a o1a vss vss sg13_lv_nmos w=2u l=2u  $ long for first-stage gain
Xcm_ld2 o1 o1a vss vss sg13_lv_nmos w=2u l=2u  $ matches Xcm_ld1
Xcm_sink vcm o1 vss vss sg13_lv_nmos w=2u l=2u m=17  $ 17 units of Xcm_ld1 against 34 uA, small systematic offset
Xcm_src vcm vbp vdd vdd sg13_lv_pmos w=8.5u l=1u  $ 32 uA, 24 uA at ss_cold still covers a 20 uA load
Xcm_cc o1 cz cap_cmim w=18.3e-6 l=18.3e-6  $ 0.5 pF Miller
Xcm_rz cz vcm vss rppd w=1u l=40u b=0  $ zero moved into the left half-plane

* line wiring
Xw_bn vbn vss cparasitic c=20f
Xw_bp vbp vss cparasitic c=20f
Xw_cn vcn vss cparasitic c=20f
Xw_cp vcp vss cparasitic c=20f
Xw_cm vcm vss cparasitic c=20f
.ends tx_bias
