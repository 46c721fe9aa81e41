* tx_cmfb: continuous-time common-mode feedback with the output-stage hold
.subckt tx_cmfb vdd vss en outp outn vcm cmc gp gn vbn

* common-mode sense
XRsp outp cm vss rppd w=0.5u l=100u b=9                $ 517 kOhm in ten legs, keeps Gsh small
XRsn outn cm vss rppd w=0.5u l=100u b=9                $ matches XRsp
XCsp outp cm cap_cmim w=8u l=8u                         $ 0.1 pF, feeds the common mode past the sense pole
XCsn outn cm cap_cmim w=8u l=8u                         $ matches XCsp

* local PMOS bias from vbn
XMB1 pb vbn vss vss sg13_lv_nmos w=4u l=1u              $ 40 uA reference leg
XMB2 pb pb vdd vdd sg13_lv_pmos w=10u l=1u              $ diode, 4 uA/um
XMT tail pb vdd vdd sg13_lv_pmos w=10u l=1u             $ 40 uA tail

* error amplifier, PMOS pair for a 0.35 V input
XMA da cm tail vdd sg13_lv_pmos w=40u l=1u ng=8         $ sense side, weak inversion for gm
XMB db vcm tail vdd sg13_lv_pmos w=40u l=1u ng=8        $ reference side
XMDA da da vss vss sg13_lv_nmos w=2u l=1u               $ diode load
XMDB db db vss vss sg13_lv_nmos w=2u l=1u               $ diode load

* output, the difference of the two sides on a fixed share
* cmc carries XMS plus 1.5 times the difference of the two sides, so at balance its diode current is
* set by the reference alone and not by the tail, which loses headroom at ss and 1.14 V.
XMO cmc db vss vss sg13_lv_nmos w=3u l=1u               $ 1.5x the db side, the common-mode loop rings with more at ss, bcs passives, 85 C
XMO2 dm da vss vss sg13_lv_nmos w=3u l=1u               $ 1.5x the da side
XMD2 dm dm vdd vdd sg13_lv_pmos w=10u l=1u ng=2         $ diode, 3 uA/um
XMI cmc dm vdd vdd sg13_lv_pmos w=10u l=1u ng=2         $ returns the da side to cmc
XMS cmc vbn vss vss sg13_lv_nmos w=4u l=1u              $ fixed share, 40 uA, two vbn units
XMC cmc cmc vdd vdd sg13_lv_pmos w=10u l=1u ng=2        $ cmc diode, 40 uA at balance sets XMQ1/XMQ2 to 0.1 mA each

* hold while en is low
XMEi enb en vss vss sg13_lv_nmos w=1u l=0.13u           $ enable inverter
XMEp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u           $ enable inverter
XMGp gp enb vss vss sg13_lv_nmos w=4u l=0.13u           $ holds M3 off
XMGn gn enb vss vss sg13_lv_nmos w=4u l=0.13u           $ holds M4 off
XMHp outp enb vcm vss sg13_lv_nmos w=4u l=0.13u         $ clamps outp to vcm
XMHn outn enb vcm vss sg13_lv_nmos w=4u l=0.13u         $ clamps outn to vcm
.ends tx_cmfb
