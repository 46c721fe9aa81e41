cmfb: common-mode gain of tx_cmfb from outp/outn to cmc
* vcm is the 0.35 V reference and vbn comes from a 10 uA/um diode as in tx_bias. outp and outn
* move together over 0.35 V +- 10 mV, and gain is the slope of cmc at balance.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm vcm 0 0.35
Vout oc 0 0.35
Rop oc outp 10
Ron oc outn 10
Vgp gp 0 0.4
Vgn gn 0 0.4

Ibn vdd vbn 20u
Xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u

xdut vdd 0 en outp outn vcm cmc gp gn vbn tx_cmfb

.control
save outp outn cmc
dc vout 0.34 0.36 1m
meas dc cmc_low find v(cmc) at=0.34
meas dc cmc_mid find v(cmc) at=0.35
meas dc cmc_high find v(cmc) at=0.36
let gain = (cmc_high - cmc_low) / 0.02
echo "cmc_v = $&cmc_mid"
echo "gain = $&gain"
.endc
.end
