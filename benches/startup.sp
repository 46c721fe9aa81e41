startup: tx_bias reference after a supply ramp and after power-down release
.include $ROOT/benches/tb_bias_load.sp

* supply ramp, en follows vdd, then 2 us of power-down
.param tramp=10u
.param tdown=12u
.param tup=14u
.param tstop=15u
.param tedge=100p

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbias vdd vdd_bias 0
ven en_src 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+tedge} 0 {tup} 0 {tup+tedge} {vdd})
ren en_src en 1k

xbias vdd_bias 0 en vbn vbp vcn vcp vcm tx_bias
xload vdd 0 vbn vbp vcn vcp vcm tb_bias_load

* vcm sources 20 uA for 400 ns before power-down
iload vcm 0 pwl(0 0 11.2u 0 {11.2u+tedge} 20u 11.6u 20u {11.6u+tedge} 0)

* reference meter, a w=2u l=1u copy on vbn with its drain held at vdd/2
vmeter meter 0 pwl(0 0 {tramp} {vdd/2})
xmeter meter vbn 0 0 sg13_lv_nmos w=2u l=1u

.tran 0.5n {tstop} 0 1n

.control
run
let iref = -i(vmeter)
* times of the .param lines above
let t_down = 12u
let t_up = 14u
let t_final = 14.995u
let t_before = t_down - 50n
let t_tail = t_final - 100n

* measures go to /dev/null so that only the figures below carry names.
* ton_ramp and ton_en fail when the reference never starts, and the lines using them then void the run.
meas tran vdd_end find v(vdd) at=$&t_final > /dev/null
let en_mid = vdd_end/2
meas tran ton_ramp when iref=5u rise=1 to=$&t_down > /dev/null
meas tran ton_en when iref=5u rise=1 from=$&t_up > /dev/null
meas tran iramp find iref at=$&t_before > /dev/null
meas tran iend find iref at=$&t_final > /dev/null
meas tran ten when v(en)=$&en_mid rise=1 from=$&t_up > /dev/null

* settling, last exit from a 5% band around the final value
let dev = abs(iref - iend)/iend
meas tran tset when dev=0.05 cross=last from=$&ton_en > /dev/null
let settle = (tset - ten)*1e9

let ilow = iramp + 0*ton_ramp
if iend < iramp
  let ilow = iend
end
let iref_ua = ilow*1e6
echo "iref_ua = $&iref_ua"
echo "settle_ns = $&settle"

meas tran vcm_end find v(vcm) at=$&t_final > /dev/null
meas tran vbn_end find v(vbn) at=$&t_final > /dev/null
meas tran vcn_end find v(vcn) at=$&t_final > /dev/null
meas tran vbp_end find v(vbp) at=$&t_final > /dev/null
meas tran vcp_end find v(vcp) at=$&t_final > /dev/null
let vcn_vbn = vcn_end - vbn_end
let vbp_vcp = vbp_end - vcp_end
echo "vcm_v = $&vcm_end"
echo "vbn_v = $&vbn_end"
echo "vcn_vbn_v = $&vcn_vbn"
echo "vbp_vcp_v = $&vbp_vcp"

* record lines, without figure names
meas tran vcm_pre find v(vcm) at=11.15u > /dev/null
meas tran vcm_load find v(vcm) at=11.55u > /dev/null
let vcm_step_mv = (vcm_load - vcm_pre)*1e3
meas tran ibias avg i(vbias) from=$&t_tail to=$&t_final > /dev/null
let ibias_ua = ibias*1e6
echo "record: vcm moves $&vcm_step_mv mV under a 20 uA load"
echo "record: tx_bias draws $&ibias_ua uA"
foreach line vbn vbp vcn vcp vcm
  meas tran line_end find v($line) at=$&t_final > /dev/null
  meas tran line_off find v($line) at=$&t_up > /dev/null
  let line_dev = abs(v($line) - line_end)
  let line_band = 0.05*abs(line_end - line_off)
  meas tran line_set when line_dev=$&line_band cross=last from=$&t_up > /dev/null
  let line_ns = (line_set - ten)*1e9
  echo "record: $line settles within 5% of its swing in $&line_ns ns"
end
.endc
.end
