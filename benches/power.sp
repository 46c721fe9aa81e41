power: supply power at code 31 with the LO running and no signal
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

* LO reference from 25 periods before the expected lo_en, the driver follows the sequencer's lo_en
.param flo=5.5g tedge=15p
.param burst_start={(nint(tlo*flo) - 25)/flo} burst_periods=194
.param burst_stop={burst_start + burst_periods/flo}
Vsq lo_src 0 pulse({vdd_lo} 0 {burst_start} {tedge} {tedge} {0.5/flo-tedge} {1/flo} {burst_periods})
Rloclk lo_src lo_clk 50
Vsqb lo_srcb 0 pulse(0 {vdd_lo} {burst_start} {tedge} {tedge} {0.5/flo-tedge} {1/flo} {burst_periods})
Rloclkb lo_srcb lo_clkb 50

* burst times for the measurement
.csparam lo_hz={flo}
.csparam burst_start={burst_start}
.csparam burst_stop={burst_stop}

Vdacp dacp 0 0.5
Vdacn dacn 0 0.5

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_en lo_en ready tb_system

.control
save lo_en vdd vdd#branch
* The LO edges set the step, and reltol 1e-3 halves the points of the LO burst.
option reltol=1e-3
let run_end = const.burst_stop
tran 1p $&run_end 0 1n
let lo_en = v(lo_en)
let isupply = -i(vdd)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.txt lo_en isupply vsupply
setplot new
let lo_hz = const.lo_hz
let burst_start = const.burst_start
let burst_stop = const.burst_stop
wrdata power_times.txt lo_hz burst_start burst_stop
.endc
.end
