chain: conversion Gm at code 31, woken by the sequencer, LO fundamental at +-200 mV DC
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_control.sp
.include $ROOT/benches/tb_system.sp
.param ten=110n
.include $ROOT/benches/tb_bench_sources.sp

* code 31 on the pins
Vgain gain_src 0 {vdd}
Rg0 gain_src g0 1k
Rg1 gain_src g1 1k
Rg2 gain_src g2 1k
Rg3 gain_src g3 1k
Rg4 gain_src g4 1k

* LO at 5.5 GHz with 15 ps edges, in two bursts around each input case
* Every burst starts on a whole number of LO periods from t = 0, so the two cases share one LO
* phase. The first starts 25 periods before the expected lo_en. Between the bursts the reference
* is held high, which keeps the quad static while the input steps.
.param flo=5.5g tedge=15p
.param burst1_start={(nint(tlo*flo) - 25)/flo} burst1_periods=229
.param burst1_stop={burst1_start + burst1_periods/flo}
.param input_step={burst1_stop + 150/flo}
.param burst2_start={input_step + 1320/flo} burst2_periods=171
.param burst2_stop={burst2_start + burst2_periods/flo}
Vlohigh lo_high 0 {vdd_lo}
Vburst1 lo_b1 lo_high pulse(0 {-vdd_lo} {burst1_start} {tedge} {tedge} {0.5/flo-tedge} {1/flo} {burst1_periods})
Vburst2 lo_src lo_b1 pulse(0 {-vdd_lo} {burst2_start} {tedge} {tedge} {0.5/flo-tedge} {1/flo} {burst2_periods})
Rloclk lo_src lo_clk 50
Vburst1b lo_b1b 0 pulse(0 {vdd_lo} {burst1_start} {tedge} {tedge} {0.5/flo-tedge} {1/flo} {burst1_periods})
Vburst2b lo_srcb lo_b1b pulse(0 {vdd_lo} {burst2_start} {tedge} {tedge} {0.5/flo-tedge} {1/flo} {burst2_periods})
Rloclkb lo_srcb lo_clkb 50

* +200 mV, then -200 mV between the bursts, on the 0.5 V DAC common mode
Vdacp dacp 0 pwl(0 0.6 {input_step} 0.6 {input_step+1n} 0.4)
Vdacn dacn 0 pwl(0 0.4 {input_step} 0.4 {input_step+1n} 0.6)

* burst times for the measurement
.csparam lo_hz={flo}
.csparam burst1_start={burst1_start}
.csparam burst1_stop={burst1_stop}
.csparam input_step={input_step}
.csparam burst2_start={burst2_start}
.csparam burst2_stop={burst2_stop}

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_en lo_en ready tb_system

.control
save en lo_en v.xsys.xdut.xtank.vrfp#branch v.xsys.xdut.xtank.vrfn#branch xsys.xdut.rfp xsys.xdut.rfn
* The LO edges set the step. reltol 1e-3 halves the points of the LO bursts, and Gm moved by
* 0.012 dB against 1e-4 at tt.
option reltol=1e-3
let run_end = const.burst2_stop
tran 1p $&run_end 0 1n
let idiff = (i(v.xsys.xdut.xtank.vrfp) - i(v.xsys.xdut.xtank.vrfn))/2
let vtank = v(xsys.xdut.rfp) - v(xsys.xdut.rfn)
let lo_en = v(lo_en)
let en = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.txt idiff vtank lo_en en
setplot new
let lo_hz = const.lo_hz
let burst1_start = const.burst1_start
let burst1_stop = const.burst1_stop
let input_step = const.input_step
let burst2_start = const.burst2_start
let burst2_stop = const.burst2_stop
wrdata chain_times.txt lo_hz burst1_start burst1_stop input_step burst2_start burst2_stop
.endc
.end
