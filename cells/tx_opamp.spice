* tx_opamp: PMOS-input folded cascode with the class-A output stage loads
* gp is the output on the inn side, so gp rises with inp and the loop through M3 and Rf closes negative.
* cmc steers part of the folded branches' top current. It falls when the output common mode rises.
.subckt tx_opamp vdd vss inp inn gp gn outp outn cmc vbn vbp vcn vcp en

* tail and input pair
XMT tail vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=20      $ 0.8 mA, 4 uA/um on vbp
XM1 f1 inp tail tail sg13_lv_pmos w=200u l=0.5u ng=40     $ 100 um2 for 0.5 mV input sigma, short and well on source for tail headroom
XM2 f2 inn tail tail sg13_lv_pmos w=200u l=0.5u ng=40     $ matches XM1

* folding sinks and cascodes
XMR1 nref vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2       $ 40 uA, two fingers of the vbp reference
XMR2 nref nref vss vss sg13_lv_nmos w=15u l=2u           $ diode, one finger of the sinks so the ratio holds
XMS1 f1 nref vss vss sg13_lv_nmos w=225u l=2u ng=15       $ 0.6 mA, fifteen copies of XMR2, 450 um2 for matching
XMS2 f2 nref vss vss sg13_lv_nmos w=225u l=2u ng=15       $ matches XMS1
XMC1 gn vcn f1 vss sg13_lv_nmos w=40u l=0.5u ng=4        $ 0.35 mA, keeps f1 about 0.2 V
XMC2 gp vcn f2 vss sg13_lv_nmos w=40u l=0.5u ng=4        $ matches XMC1

* top current sources, fixed part and common-mode part
XMP1 t1 vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=2         $ 0.09 mA fixed
XMP2 t2 vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=2         $ matches XMP1
XMQ1 t1 cmc vdd vdd sg13_lv_pmos w=35u l=1u ng=7         $ 0.14 mA steered, the top then matches sink less pair
XMQ2 t2 cmc vdd vdd sg13_lv_pmos w=35u l=1u ng=7         $ matches XMQ1
XMK1 gn vcp t1 vdd sg13_lv_pmos w=60u l=0.5u ng=6        $ cascode, 0.35 mA
XMK2 gp vcp t2 vdd sg13_lv_pmos w=60u l=0.5u ng=6        $ matches XMK1

* output stage loads, off while en is low
* The load gates are pulled to vdd in hold and ramp down to vbp through XRs1/XRs2 on release, so the
* 0.5 mA loads come in over about 100 ns and the first stage can bring gp up with them.
XMEi enb en vss vss sg13_lv_nmos w=1u l=0.13u            $ enable inverter
XMEp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ enable inverter
XMH1 lg1 en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ holds load 1 off
XMH2 lg2 en vdd vdd sg13_lv_pmos w=2u l=0.13u            $ holds load 2 off
XMTn1 vbp en r1 vss sg13_lv_nmos w=1u l=0.13u            $ pass gate to vbp, no current in hold
XMTp1 vbp enb r1 vdd sg13_lv_pmos w=2u l=0.13u           $ pass gate to vbp
XMTn2 vbp en r2 vss sg13_lv_nmos w=1u l=0.13u            $ pass gate to vbp
XMTp2 vbp enb r2 vdd sg13_lv_pmos w=2u l=0.13u           $ pass gate to vbp
XRs1 r1 lg1 vss rppd w=0.5u l=60u b=1                    $ about 60 kOhm, with the load gate about 100 ns
XRs2 r2 lg2 vss rppd w=0.5u l=60u b=1                    $ matches XRs1
XML1 u1 lg1 vdd vdd sg13_lv_pmos w=125u l=1u ng=10       $ 0.5 mA load of M3
XML2 u2 lg2 vdd vdd sg13_lv_pmos w=125u l=1u ng=10       $ matches XML1
XMLC1 outp vcp u1 vdd sg13_lv_pmos w=120u l=0.5u ng=10   $ cascode, keeps the load's gds out of Gsh
XMLC2 outn vcp u2 vdd sg13_lv_pmos w=120u l=0.5u ng=10   $ matches XMLC1

* Miller compensation with a nulling resistor
XRz1 outp z1 vss rppd w=2u l=7.6u                        $ 1 kOhm, puts the zero near 100 MHz for phase lead at code 0
XRz2 outn z2 vss rppd w=2u l=7.6u                        $ matches XRz1
XCc1 z1 gp cap_cmim w=36u l=36u                          $ 2 pF
XCc2 z2 gn cap_cmim w=36u l=36u                          $ matches XCc1

* wire loads
XWgp gp vss cparasitic c=30f
XWgn gn vss cparasitic c=30f
XWcmc cmc vss cparasitic c=20f
.ends tx_opamp
