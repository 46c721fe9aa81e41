* tx_opamp: PMOS-input folded cascode with the class-A output stage loads
* gp is the output on the inn side, so gp rises with inp and the loop through M3 and Rf closes negative.
* cmc steers part of the folded branches' top current. It falls when the output common mode rises.
.subckt tx_opamp vdd vss inp inn gp gn outp outn cmc vbn vbp vcn vcp en

* tail and input pair
* The tail runs at a fifth of the vbp density from its own diode, so it saturates near 0.1 V and
* leaves the pair room for the common mode to rise at ss_cold.
* Each side of the pair is four separate instances, because the kit draws its 2 nm length error
* per instance and at l 0.5 um that error would dominate the input offset.
XMTs tb vbn vss vss sg13_lv_nmos w=2u l=1u               $ 20 uA, one vbn reference finger
XMTd tb tb vdd vdd sg13_lv_pmos w=25u l=1u ng=5          $ diode at 0.8 uA/um
XMT tail tb vdd vdd sg13_lv_pmos w=1200u l=1u ng=240     $ 0.96 mA, 240 fingers of XMTd's 5 um
XM1a f1 inp tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ a quarter of the inp side, 100 um2 in all
XM1b f1 inp tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ as XM1a
XM1c f1 inp tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ as XM1a
XM1d f1 inp tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ as XM1a
XM2a f2 inn tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ matches XM1a
XM2b f2 inn tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ matches XM1a
XM2c f2 inn tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ matches XM1a
XM2d f2 inn tail tail sg13_lv_pmos w=50u l=0.5u ng=10     $ matches XM1a

* folding sinks and cascodes
* Each sink is two parts, and both references are cascoded like the sinks, so their ratios hold
* with this kit's low output resistance. The tracking part copies a tenth-size replica of the tail and pair, so
* it always takes exactly the pair's current, whatever the input common mode does to the tail.
* The fixed part takes the branch current that the top sources deliver. A pair starved by a high
* common mode then no longer pulls gp/gn down, which removes the stuck state with the outputs at
* vdd, and the tail's output conductance no longer closes a common-mode loop of its own.
* vcl holds the folding nodes at 0.17 to 0.24 V over the corners, so the sinks stay out of triode
* and the cascodes' threshold mismatch does not reach the output.
* The replica path must follow the tail quickly. The tail current moves with the input common
* mode, which follows the output common mode through Rf, and a replica that lags turns this into
* positive feedback in the common-mode loop. A twentieth-size replica left 29 degrees at
* ss_bcs_hot and let the outputs swing from rail to rail during wake-up.
XMTr rtail tb vdd vdd sg13_lv_pmos w=120u l=1u ng=24       $ tail replica, a tenth of XMT
XMA1 ntr inp rtail rtail sg13_lv_pmos w=20u l=0.5u ng=4     $ a tenth of the inp side, same density as the pair
XMA2 ntr inn rtail rtail sg13_lv_pmos w=20u l=0.5u ng=4     $ a tenth of the inn side
XMAc ntr vcl xa vss sg13_lv_nmos w=30u l=0.5u ng=4         $ cascode at XMC1's density, holds XMAd at the sinks' drain voltage
XMAd xa ntr vss vss sg13_lv_nmos w=60u l=2u ng=6           $ a fifth of a tracking sink, 96 uA, fast enough for the common-mode loop at ss_bcs_hot
XMR1 nref vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2         $ 40 uA, two fingers of the vbp reference
XMRc nref vcl xr vss sg13_lv_nmos w=12u l=0.5u             $ cascode, as XMAc
XMR2 xr nref vss vss sg13_lv_nmos w=30u l=2u ng=3          $ a fifth of a fixed sink, 40 uA
XMS1 f1 ntr vss vss sg13_lv_nmos w=300u l=2u ng=30         $ tracking part, 0.48 mA, 600 um2 for matching
XMS2 f2 ntr vss vss sg13_lv_nmos w=300u l=2u ng=30         $ matches XMS1
XMF1 f1 nref vss vss sg13_lv_nmos w=150u l=2u ng=15        $ fixed part, 0.2 mA, 300 um2
XMF2 f2 nref vss vss sg13_lv_nmos w=150u l=2u ng=15        $ matches XMF1
XMCs vcl vbp vdd vdd sg13_lv_pmos w=5u l=1u               $ 20 uA, one vbp reference finger
XMCd vcl vcl vss vss sg13_lv_nmos w=1u l=0.8u              $ long diode, lifts vcl over the cascodes' Vgs by the sinks' Vdsat
XMC1 gn vcl f1 vss sg13_lv_nmos w=60u l=0.5u ng=6          $ cascode, 0.2 mA
XMC2 gp vcl f2 vss sg13_lv_nmos w=60u l=0.5u ng=6          $ matches XMC1

* top current sources, fixed part and common-mode part
* XMQ carries half of the branch, so the CMFB can pull the top current down by 0.1 mA while the
* output stage comes up. With a 13% share the outputs swung to the supply and back at release.
XMP1 t1 vbp vdd vdd sg13_lv_pmos w=25u l=1u ng=5         $ 0.1 mA fixed, 5 um fingers as on vbp
XMP2 t2 vbp vdd vdd sg13_lv_pmos w=25u l=1u ng=5         $ matches XMP1
XMQ1 t1 cmc vdd vdd sg13_lv_pmos w=25.5u l=1u ng=5       $ 0.1 mA steered, 2.55 times the cmfb diode, sized from a .op over the corners
XMQ2 t2 cmc vdd vdd sg13_lv_pmos w=25.5u l=1u ng=5       $ matches XMQ1
XMK1 gn vcp t1 vdd sg13_lv_pmos w=150u l=0.5u ng=15      $ cascode, 0.19 mA, wide so the top sources keep 0.35 V at ff_hot
XMK2 gp vcp t2 vdd sg13_lv_pmos w=150u l=0.5u ng=15      $ matches XMK1

* output stage loads, off while en is low
* The loads take their gate from a local diode, not from vbp, so the charge of their large gates
* does not upset the other vbp copies at release. Both loads hang on one gate node and see the same
* gate voltage all through the release. In hold the node is pulled to vdd. On release it joins the
* diode, whose 100 uA sink takes the gate charge down, so the loads come in over about 50 ns.
XMEi enb en vss vss sg13_lv_nmos w=1u l=0.13u            $ enable inverter
XMEp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ enable inverter
XMLs lb vbn vss vss sg13_lv_nmos w=10u l=1u ng=2         $ 100 uA, five vbn reference fingers
XMLd lb lb vdd vdd sg13_lv_pmos w=50u l=2u ng=10         $ load diode, a tenth of XML1
XMH lg en vdd vdd sg13_lv_pmos w=4u l=0.13u              $ holds both loads off
XMTn lb en r1 vss sg13_lv_nmos w=8u l=0.13u ng=2         $ pass gate, wide since lb near mid-supply leaves it 0.1 V of overdrive at ss_cold
XMTp lb enb r1 vdd sg13_lv_pmos w=4u l=0.13u             $ pass gate, conducts while lg is still high
XRs r1 lg vss rppd w=2u l=4.6u b=1                        $ about 1.5 kOhm, softens the charge step onto lb
XML1 u1 lg vdd vdd sg13_lv_pmos w=500u l=2u ng=100       $ 1.0 mA load of M3, l 2 um because its mismatch is copied twice
XML2 u2 lg vdd vdd sg13_lv_pmos w=500u l=2u ng=100       $ matches XML1
XMLC1 outp vcp u1 vdd sg13_lv_pmos w=300u l=0.5u ng=25   $ cascode, keeps the load's gds out of Gsh
XMLC2 outn vcp u2 vdd sg13_lv_pmos w=300u l=0.5u ng=25   $ matches XMLC1

* Miller compensation from a follower of each output
* The follower carries the Miller current, so none of it passes through M3 and the mirrored
* current keeps the pole at every code. Each follower sits in its own n-well with the bulk on
* its source, which keeps its Vsg near 0.58 V at ss_cold.
XMOb ob vbn vss vss sg13_lv_nmos w=2u l=1u               $ 20 uA into the follower bias diode
XMOd ob ob vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4         $ low-density diode, leaves the source near 0.1 V of Vdsat
XMOs1 fo1 ob vdd vdd sg13_lv_pmos w=350u l=0.5u ng=70    $ 0.35 mA follower source, 17.5 diodes
XMOs2 fo2 ob vdd vdd sg13_lv_pmos w=350u l=0.5u ng=70    $ matches XMOs1
XMO1 vss outp fo1 fo1 sg13_lv_pmos w=200u l=0.2u ng=20   $ follower, gm 4.9 to 6.5 mS, above the first stage's 4.3 to 5.8 mS at every corner
XMO2 vss outn fo2 fo2 sg13_lv_pmos w=200u l=0.2u ng=20   $ matches XMO1
XRz1 fo1 z1 vss rppd w=7u l=0.5u                          $ about 20 Ohm, low so the Miller path stays near gm_f above its zero and code 0 does not peak
XRz2 fo2 z2 vss rppd w=7u l=0.5u                          $ matches XRz1
XCc1 z1 gp cap_cmim w=57.74u l=57.74u                    $ 5 pF Miller capacitor, sets the common-mode loop's margin (58 deg at ss, bcs passives, 85 C)
XCc2 z2 gn cap_cmim w=57.74u l=57.74u                    $ matches XCc1
.ends tx_opamp
