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
* The line carries about 5 pF of cascode gates in tx_opamp. It must come down from vdd within the
* CMFB wait and take back the charge that the load cascodes throw onto it when the outputs jump at
* release, so the multiplier runs at five times the current its value needs. Xcp_ri gives the line
* back the impedance of a 6 uA branch above a few MHz, which the common-mode loop's margin needs.
Xcp_src vcpg vbn vss vss sg13_lv_nmos w=3.5u l=1u ng=5  $ 30 uA, slews the vcp load
Xcp_m vcpg gcp vdd vdd sg13_lv_pmos w=20u l=1u ng=5  $ wide for gm, same density as a 6 uA branch
Xcp_rb vdd gcp vss rppd w=0.5u l=120u b=0  $ about 8 uA
Xcp_ra gcp vcpg vss rppd w=0.5u l=102u b=0  $ ratio sets vbp-vcp
Xcp_ri vcpg vcp vss rppd w=0.5u l=54u b=0  $ about 30 kOhm, with the line about 150 ns

* vcm reference
* The buffer holds the tap f at Vsg(Xr_p) - Vgs(Xr_n) and vcm at 3.3 times f. Both thresholds
* move together with process, and the density ratio of the two diodes cancels the drift of
* their difference with temperature. Xr_n's current also flows in Xr_f1, and Xr_s adds a matching
* term on the reference side. Both currents come from the same source units, so the two terms
* cancel at every corner.
Xr_ps x vbp vdd vdd sg13_lv_pmos w=1u l=4u m=3  $ 3 source units, about 3.4 uA
Xr_s x xd vss rppd w=1u l=34u b=0  $ 3.3 times its drop offsets Xr_n's current in Xr_f1
Xr_p vss vss xd xd sg13_lv_pmos w=8u l=0.3u m=2  $ 0.06 uA per square, short to track Xr_n over process
Xr_ns u vbp vdd vdd sg13_lv_pmos w=1u l=4u  $ 1 source unit, about 1.1 uA
Xr_n u u f vss sg13_lv_nmos w=1u l=1u m=5  $ 0.23 uA per square, five units for matching
Xr_f1 vcm f vss rppd w=1u l=300u b=0  $ about 2.8 uA from vcm
Xr_f2 f vss vss rppd w=1u l=128.6u b=0  $ gain 3.33, vcm trimmed 6 mV above the centre of the corners, which IM3 at ff_hot needs
Xr_cf vcm u cap_cmim w=11.5e-6 l=11.5e-6  $ 0.2 pF, cancels the pole of Xr_n and the tap on the input gate

* vcm buffer
Xcm_tail tail vbp vdd vdd sg13_lv_pmos w=1u l=1u  $ 4 uA
Xcm_in1 o1a u tail tail sg13_lv_pmos w=48u l=2u  $ wide for weak inversion, the gain of 3.3 eats loop gain
Xcm_in2 o1 x tail tail sg13_lv_pmos w=48u l=2u  $ matches Xcm_in1
Xcm_ld1 o1a o1a vss vss sg13_lv_nmos w=2u l=4u  $ long for first-stage gain
Xcm_ld2 o1 o1a vss vss sg13_lv_nmos w=2u l=4u  $ matches Xcm_ld1
Xcm_sink vcm o1 vss vss sg13_lv_nmos w=2u l=4u m=17  $ 17 units of Xcm_ld1 against 33 uA, small systematic offset
Xcm_src vcm vbp vdd vdd sg13_lv_pmos w=9.5u l=1u  $ 36 uA, 27 uA at ss_cold keeps the 20 uA step under 5 mV
Xcm_cc o1 cz cap_cmim w=18.3e-6 l=18.3e-6  $ 0.5 pF Miller
Xcm_rz cz vcm vss rppd w=1u l=40u b=0  $ zero moved into the left half-plane

* line wiring
Xw_bn vbn vss cparasitic c=20f
Xw_bp vbp vss cparasitic c=20f
Xw_cn vcn vss cparasitic c=20f
Xw_cp vcp vss cparasitic c=20f
Xw_cm vcm vss cparasitic c=20f
.ends tx_bias
