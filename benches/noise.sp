noise: output noise at 100 MHz of the baseband path, quad static, code 31, against full scale
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_static.sp

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vth thv 0 {vdd}
Vdacp dacp 0 dc 0.5 ac 0.5
Vdacn dacn 0 dc 0.5 ac -0.5
xs vdd vdd_lo 0 dacp dacn thv tb_static

* differential tank current as a voltage, (i_rfp - i_rfn)/2 at 1 V/A
Hp np 0 v.xs.xdut.xtank.vrfp 0.5
Hn nn 0 v.xs.xdut.xtank.vrfn 0.5
.option sparse

* Every named net of the core at its tt working point. Without them the .op at ss_cold failed gmin
* and source stepping and ended in the transient fallback.
.include $ROOT/benches/tb_static_nodeset.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point
op
let outp = v(xs.xdut.xcore.outp)
let outn = v(xs.xdut.xcore.outn)
set point = $curplot

* low-frequency gain gives the full-scale current at 400 mV
ac lin 1 100k 100k
let full = abs(v(np) - v(nn))*0.4
set gain = $curplot
noise v(np,nn) Vdacp lin 1 100meg 100meg
setplot noise1
let onoise = onoise_spectrum
let full = {$gain}.full
let outp = {$point}.outp
let outn = {$point}.outn
wrdata noise.txt onoise full outp outn
.endc
.end
