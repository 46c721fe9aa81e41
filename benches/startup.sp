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
let en = v(en)
let vdd = v(vdd)
let vcm = v(vcm)
let vbn = v(vbn)
let vcn = v(vcn)
let vbp = v(vbp)
let vcp = v(vcp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt iref en vdd vcm vbn vcn vbp vcp

* record lines, without figure names
let t_final = 14.995u
let t_tail = t_final - 100n
meas tran vcm_pre find v(vcm) at=11.15u > /dev/null
meas tran vcm_load find v(vcm) at=11.55u > /dev/null
let vcm_step_mv = (vcm_load - vcm_pre)*1e3
meas tran ibias avg i(vbias) from=$&t_tail to=$&t_final > /dev/null
let ibias_ua = ibias*1e6
echo "record: vcm moves $&vcm_step_mv mV under a 20 uA load"
echo "record: tx_bias draws $&ibias_ua uA"
.endc
.end
