offset: output offset current at code 31, quad static, against full-scale current
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_static.sp

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vth thv 0 {vdd}
Vdacp dacp 0 0.5
Vdacn dacn 0 0.5
xs vdd vdd_lo 0 dacp dacn thv tb_static

.control
save v.xs.xdut.xtank.vrfp#branch v.xs.xdut.xtank.vrfn#branch
set wr_singlescale
set wr_vecnames
option numdgt=12

* differential current at 0 V, then at +400 mV and -400 mV
op
let izero = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
set izero = "$&izero"
alter Vdacp dc = 0.7
alter Vdacn dc = 0.3
op
let ipos = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
set ipos = "$&ipos"
alter Vdacp dc = 0.3
alter Vdacn dc = 0.7
op
let ineg = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
let izero = $izero
let ipos = $ipos
wrdata offset.txt izero ipos ineg
.endc
.end
