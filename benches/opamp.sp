opamp: gain-bandwidth of tx_opamp into a stand-in output stage
* M3 and M4 stand in for tx_mirror's output devices, each output sees 1 kOhm to 0.35 V, and an
* ideal common-mode loop drives cmc. Large inductors close the loop from each output back to
* its own input for DC only, so the AC run reads the open loop from inp-inn to outp-outn.
* The gain falls at 20 dB a decade from about 100 kHz until Rz and the follower flatten it near
* 100 MHz, so the gain-bandwidth is read at 10 MHz, where the filter pole sits.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bias lines, made as tx_bias makes them
Ibn vdd vbn 20u
Xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
Ibp vbp 0 20u
Xbp vbp vbp vdd vdd sg13_lv_pmos w=5u l=1u
Icp vcp 0 6u
Xcp vcp gcp vdd vdd sg13_lv_pmos w=4u l=1u
Rcpb vdd gcp 312k
Rcpa gcp vcp 265k

* no device in tx_opamp uses vcn
Vcn vcn 0 0.5

* output stage and loads
Xm3 outp gp 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
Xm4 outn gn 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
Vcm cm 0 0.35
Rlp outp cm 1k
Rln outn cm 1k
Bcmc cmc 0 V = v(vdd) - 0.5 - 20 * ((v(outp) + v(outn)) / 2 - 0.35)

* DC feedback, open above a few Hz
Lp outp inp 1e6
Ln outn inn 1e6
Cp drvp inp 1
Cn drvn inn 1
Vdp drvp 0 dc 0 ac 0.5
Vdn drvn 0 dc 0 ac -0.5

xdut vdd 0 inp inn gp gn outp outn cmc vbn vbp vcn vcp en tx_opamp

.control
save outp outn
ac dec 20 1k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1k
meas ac gain_10m find gain at=10meg
let gbw_mhz = 10 * 10 ^ (gain_10m / 20)
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
