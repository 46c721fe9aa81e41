wake: enable to mirrored current within 0.5 dB, quad static, DC input
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_control.sp
.include $ROOT/benches/tb_system.sp
.param ten=110n
.param code=31 vin=0.2 tstop=2.5u
.csparam tstop={tstop}
.include $ROOT/benches/tb_bench_sources.sp

* gain code on the pins, quad static
Vg0 g0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vg1 g1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vg2 g2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vg3 g3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vg4 g4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Rg0 g0_src g0 1k
Rg1 g1_src g1 1k
Rg2 g2_src g2 1k
Rg3 g3_src g3 1k
Rg4 g4_src g4 1k
Rloclk vdd_lo lo_clk 50
Rloclkb 0 lo_clkb 50
Rlodrive vdd_lo lo_drive 1k

* differential DC on the 0.5 V DAC common mode
Vdacp dacp 0 {0.5 + vin/2}
Vdacn dacn 0 {0.5 - vin/2}

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_drive lo_en ready tb_system

.control
save en lo_en v.xsys.xdut.xtank.vrfp#branch v.xsys.xdut.xtank.vrfn#branch xsys.xdut.xcore.outp xsys.xdut.xcore.outn xsys.xdut.xcore.vcm
tran 1n $&tstop 0 2n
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
