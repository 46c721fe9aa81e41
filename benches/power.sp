power: supply power at code 31 with the LO running and no signal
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

* LO reference from 995 ns, the driver follows the sequencer's lo_en near 1001 ns
.param flo=5.5g tedge=15p
Vsq lo_src 0 pulse({vdd_lo} 0 {5475/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo} 170)
Rloclk lo_src lo_clk 50
Vsqb lo_srcb 0 pulse(0 {vdd_lo} {5475/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo} 170)
Rloclkb lo_srcb lo_clkb 50

Vdacp dacp 0 0.5
Vdacn dacn 0 0.5

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_en lo_en ready tb_system

.control
save lo_en vdd vdd#branch
* The LO edges set the step, and reltol 1e-3 halves the points of the LO burst.
option reltol=1e-3
tran 1p 1030n 0 1n
let lo_en = v(lo_en)
let isupply = -i(vdd)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.txt lo_en isupply vsupply
.endc
.end
