chain: conversion Gm at code 31, woken by the sequencer, LO fundamental at +-200 mV DC
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_control.sp
.include $ROOT/benches/tb_system.sp
.param ten=100n
.include $ROOT/benches/tb_bench_sources.sp

* code 31 on the pins
Vgain gain_src 0 {vdd}
Rg0 gain_src g0 1k
Rg1 gain_src g1 1k
Rg2 gain_src g2 1k
Rg3 gain_src g3 1k
Rg4 gain_src g4 1k

* LO at 5.5 GHz with 15 ps edges, in two bursts around each input case
* lo_en rises near 1001 ns. Both bursts start on a whole number of LO periods from t = 0
* (995.45 ns and 1300 ns), so the two cases share one LO phase. Between the bursts the reference
* is held high, which keeps the quad static while the input steps.
.param flo=5.5g tedge=15p
Vlohigh lo_high 0 {vdd_lo}
Vburst1 lo_b1 lo_high pulse(0 {-vdd_lo} {5475/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo} 207)
Vburst2 lo_src lo_b1 pulse(0 {-vdd_lo} {7150/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo} 171)
Rloclk lo_src lo_clk 50
Vburst1b lo_b1b 0 pulse(0 {vdd_lo} {5475/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo} 207)
Vburst2b lo_srcb lo_b1b pulse(0 {vdd_lo} {7150/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo} 171)
Rloclkb lo_srcb lo_clkb 50

* +200 mV, then -200 mV from 1060 ns, while the quad is static, on the 0.5 V DAC common mode
Vdacp dacp 0 pwl(0 0.6 1060n 0.6 1061n 0.4)
Vdacn dacn 0 pwl(0 0.4 1060n 0.4 1061n 0.6)

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_en lo_en ready tb_system

.control
save lo_en v.xsys.xdut.xtank.vrfp#branch v.xsys.xdut.xtank.vrfn#branch xsys.xdut.rfp xsys.xdut.rfn
* The LO edges set the step. reltol 1e-3 halves the points of the LO bursts, and Gm moved by
* 0.012 dB against 1e-4 at tt.
option reltol=1e-3
tran 1p 1331n 0 1n
let idiff = (i(v.xsys.xdut.xtank.vrfp) - i(v.xsys.xdut.xtank.vrfn))/2
let vtank = v(xsys.xdut.rfp) - v(xsys.xdut.rfn)
let lo_en = v(lo_en)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.txt idiff vtank lo_en
.endc
.end
