* tx_opamp: PMOS-input folded cascode with the class-A output stage loads
* gp is the output on the inn side, so gp rises with inp and the loop through M3 and Rf closes negative.
* cmc steers part of the folded branches' top current. It falls when the output common mode rises.
.subckt tx_opamp vdd vss inp inn gp gn outp outn cmc vbn vbp vcn vcp en

* tail and input pair
* The tail runs at a fifth of the vbp density from its own diode, so it saturates near 0.1 V and
* leaves the pair room for the common mode to rise at ss_cold.
XMTs tb vbn vss vss sg13_lv_nmos w=2u l=1u               $ 20 uA, one vbn reference finger
XMTd tb tb vdd vdd sg13_lv_pmos w=25u l=1u ng=5          $ diode at 0.8 uA/um
XMT tail tb vdd vdd sg13_lv_pmos w=940u l=1u ng=188      $ 0.75 mA, 188 fingers of XMTd's 5 um
XM1 f1 inp tail tail sg13_lv_pmos w=200u l=0.5u ng=40     $ 100 um2 for 0.5 mV input sigma, short and well on source for tail headroom
XM2 f2 inn tail tail sg13_lv_pmos w=200u l=0.5u ng=40     $ matches XM1

* folding sinks and cascodes
* Each sink is two parts, and both references are cascoded like the sinks, so their ratios hold
* with this kit's low output resistance. The tracking part copies a tenth-size replica of the tail and pair, so
* it always takes exactly the pair's current, whatever the input common mode does to the tail.
* The fixed part takes the branch current that the top sources deliver. A pair starved by a high
* common mode then no longer pulls gp/gn down, which removes the stuck state with the outputs at
* vdd, and the tail's output conductance no longer closes a common-mode loop of its own.
XMTr rtail tb vdd vdd sg13_lv_pmos w=95u l=1u ng=19        $ tail replica, a tenth of XMT
XMA1 ntr inp rtail rtail sg13_lv_pmos w=10u l=0.5u ng=2     $ a twentieth of XM1
XMA2 ntr inn rtail rtail sg13_lv_pmos w=10u l=0.5u ng=2     $ a twentieth of XM2
XMAc ntr vcl xa vss sg13_lv_nmos w=15u l=0.5u             $ cascode, holds XMAd at the sinks' drain voltage
XMAd xa ntr vss vss sg13_lv_nmos w=15u l=2u                $ one sink finger at 75 uA
XMR1 nref vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2         $ 40 uA, two fingers of the vbp reference
XMRc nref vcl xr vss sg13_lv_nmos w=8u l=0.5u              $ cascode, as XMAc
XMR2 xr nref vss vss sg13_lv_nmos w=15u l=2u               $ one sink finger at 40 uA
XMS1 f1 ntr vss vss sg13_lv_nmos w=75u l=2u ng=5           $ tracking part, 0.38 mA, five copies of XMAd
XMS2 f2 ntr vss vss sg13_lv_nmos w=75u l=2u ng=5           $ matches XMS1
XMF1 f1 nref vss vss sg13_lv_nmos w=75u l=2u ng=5          $ fixed part, 0.2 mA, five copies of XMR2
XMF2 f2 nref vss vss sg13_lv_nmos w=75u l=2u ng=5          $ matches XMF1
XMCs vcl vbp vdd vdd sg13_lv_pmos w=5u l=1u               $ 20 uA, one vbp reference finger
XMCd vcl vcl vss vss sg13_lv_nmos w=1u l=0.5u              $ diode at four times the cascode density
XMC1 gn vcl f1 vss sg13_lv_nmos w=40u l=0.5u ng=4          $ cascode, 0.2 mA
XMC2 gp vcl f2 vss sg13_lv_nmos w=40u l=0.5u ng=4          $ matches XMC1

* top current sources, fixed part and common-mode part
XMP1 t1 vbp vdd vdd sg13_lv_pmos w=25u l=1u ng=5         $ 0.1 mA fixed, 5 um fingers as on vbp
XMP2 t2 vbp vdd vdd sg13_lv_pmos w=25u l=1u ng=5         $ matches XMP1
XMQ1 t1 cmc vdd vdd sg13_lv_pmos w=22.5u l=1u ng=5        $ 0.09 mA steered, sized from a .op so the CMFB sits near balance
XMQ2 t2 cmc vdd vdd sg13_lv_pmos w=22.5u l=1u ng=5        $ matches XMQ1
XMK1 gn vcp t1 vdd sg13_lv_pmos w=60u l=0.5u ng=6        $ cascode, 0.17 mA
XMK2 gp vcp t2 vdd sg13_lv_pmos w=60u l=0.5u ng=6        $ matches XMK1

* output stage loads, off while en is low
* The loads take their gate from a local diode, not from vbp, so the charge of their large gates
* does not upset the other vbp copies at release. The gates are pulled to vdd in hold and ramp
* down through XRs1/XRs2 on release, so the loads come in over about 50 ns.
XMEi enb en vss vss sg13_lv_nmos w=1u l=0.13u            $ enable inverter
XMEp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ enable inverter
XMLs lb vbn vss vss sg13_lv_nmos w=4u l=1u               $ 40 uA, two vbn reference fingers
XMLd lb lb vdd vdd sg13_lv_pmos w=20u l=2u ng=4          $ load diode, a tenth of XML1
XMH1 lg1 en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ holds load 1 off
XMH2 lg2 en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ holds load 2 off
XMTn1 lb en r1 vss sg13_lv_nmos w=1u l=0.13u             $ pass gate to the load diode, no current in hold
XMTp1 lb enb r1 vdd sg13_lv_pmos w=2u l=0.13u            $ pass gate to the load diode
XMTn2 lb en r2 vss sg13_lv_nmos w=1u l=0.13u             $ pass gate to the load diode
XMTp2 lb enb r2 vdd sg13_lv_pmos w=2u l=0.13u            $ pass gate to the load diode
XRs1 r1 lg1 vss rppd w=0.5u l=14.5u b=1                  $ about 15 kOhm, with the load gate about 50 ns
XRs2 r2 lg2 vss rppd w=0.5u l=14.5u b=1                  $ matches XRs1
XML1 u1 lg1 vdd vdd sg13_lv_pmos w=200u l=2u ng=40       $ 0.4 mA load of M3, l 2 um because its mismatch is copied five times
XML2 u2 lg2 vdd vdd sg13_lv_pmos w=200u l=2u ng=40       $ matches XML1
XMLC1 outp vcp u1 vdd sg13_lv_pmos w=120u l=0.5u ng=10   $ cascode, keeps the load's gds out of Gsh
XMLC2 outn vcp u2 vdd sg13_lv_pmos w=120u l=0.5u ng=10   $ matches XMLC1

* Miller compensation with a nulling resistor
XRz1 outp z1 vss rppd w=2u l=7.6u                        $ 1 kOhm, best margin at code 0 between 0.3 and 2 kOhm
XRz2 outn z2 vss rppd w=2u l=7.6u                        $ matches XRz1
XCc1 z1 gp cap_cmim w=44.7u l=44.7u                      $ 3 pF, sized for the margin at code 0 where the output stage gain is highest
XCc2 z2 gn cap_cmim w=44.7u l=44.7u                      $ matches XCc1

* wire loads
XWgp gp vss cparasitic c=30f
XWgn gn vss cparasitic c=30f
XWcmc cmc vss cparasitic c=20f
.ends tx_opamp
