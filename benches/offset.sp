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

.include $ROOT/benches/tb_static_nodeset.sp

.control
save v.xs.xdut.xtank.vrfp#branch v.xs.xdut.xtank.vrfn#branch xs.xdut.xcore.outp xs.xdut.xcore.outn
set wr_singlescale
set wr_vecnames
option numdgt=12

* differential current and output common mode at 0 V, then at +400 mV and -400 mV
op
let izero = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
let outp_zero = v(xs.xdut.xcore.outp)
let outn_zero = v(xs.xdut.xcore.outn)
set zero = $curplot
alter Vdacp dc = 0.7
alter Vdacn dc = 0.3
op
let ipos = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
let outp_pos = v(xs.xdut.xcore.outp)
let outn_pos = v(xs.xdut.xcore.outn)
set pos = $curplot
alter Vdacp dc = 0.3
alter Vdacn dc = 0.7
op
let ineg = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
let outp_neg = v(xs.xdut.xcore.outp)
let outn_neg = v(xs.xdut.xcore.outn)
let izero = {$zero}.izero
let outp_zero = {$zero}.outp_zero
let outn_zero = {$zero}.outn_zero
let ipos = {$pos}.ipos
let outp_pos = {$pos}.outp_pos
let outn_pos = {$pos}.outn_pos
wrdata offset.txt izero ipos ineg outp_zero outn_zero outp_pos outn_pos outp_neg outn_neg
.endc
.end
