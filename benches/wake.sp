wake: enable to mirrored current within 0.5 dB, quad static, +200 mV DC
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_control.sp
.include $ROOT/benches/tb_system.sp
.param ten=110n
.include $ROOT/benches/tb_bench_sources.sp

* code 31 on the pins, quad static
Vgain gain_src 0 {vdd}
Rg0 gain_src g0 1k
Rg1 gain_src g1 1k
Rg2 gain_src g2 1k
Rg3 gain_src g3 1k
Rg4 gain_src g4 1k
Rloclk vdd_lo lo_clk 50
Rloclkb 0 lo_clkb 50
Rlodrive vdd_lo lo_drive 1k

* +200 mV differential on the 0.5 V DAC common mode
Vdacp dacp 0 0.6
Vdacn dacn 0 0.4

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_drive lo_en ready tb_system

.control
save en lo_en v.xsys.xdut.xtank.vrfp#branch v.xsys.xdut.xtank.vrfn#branch xsys.xdut.xcore.outp xsys.xdut.xcore.outn xsys.xdut.xcore.vcm
tran 1n 2.5u 0 2n
let iout = (i(v.xsys.xdut.xtank.vrfp) - i(v.xsys.xdut.xtank.vrfn))/2
let en = v(en)
let outp = v(xsys.xdut.xcore.outp)
let outn = v(xsys.xdut.xcore.outn)
let lo_en = v(lo_en)
let vcm = v(xsys.xdut.xcore.vcm)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.txt iout en outp outn lo_en vcm
.endc
.end
