gain: conversion gain at every code through tx_control, quad static, +-100 mV at each code
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_control.sp
.include $ROOT/benches/tb_system.sp
.param ten=110n
.include $ROOT/benches/tb_bench_sources.sp

* quad static
Rloclk vdd_lo lo_clk 50
Rloclkb 0 lo_clkb 50
Rlodrive vdd_lo lo_drive 1k

* gain pins step 0 to 31, one code every 400 ns from 1100 ns, through 1 kOhm each
Vg0 g0_src 0 pwl(0 0 1500n {0*vdd} 1501n {1*vdd} 1900n {1*vdd} 1901n {0*vdd} 2300n {0*vdd} 2301n {1*vdd} 2700n {1*vdd} 2701n {0*vdd} 3100n {0*vdd} 3101n {1*vdd} 3500n {1*vdd} 3501n {0*vdd} 3900n {0*vdd} 3901n {1*vdd} 4300n {1*vdd} 4301n {0*vdd} 4700n {0*vdd} 4701n {1*vdd} 5100n {1*vdd} 5101n {0*vdd} 5500n {0*vdd} 5501n {1*vdd} 5900n {1*vdd} 5901n {0*vdd} 6300n {0*vdd} 6301n {1*vdd} 6700n {1*vdd} 6701n {0*vdd} 7100n {0*vdd} 7101n {1*vdd} 7500n {1*vdd} 7501n {0*vdd} 7900n {0*vdd} 7901n {1*vdd} 8300n {1*vdd} 8301n {0*vdd} 8700n {0*vdd} 8701n {1*vdd} 9100n {1*vdd} 9101n {0*vdd} 9500n {0*vdd} 9501n {1*vdd} 9900n {1*vdd} 9901n {0*vdd} 10300n {0*vdd} 10301n {1*vdd} 10700n {1*vdd} 10701n {0*vdd} 11100n {0*vdd} 11101n {1*vdd} 11500n {1*vdd} 11501n {0*vdd} 11900n {0*vdd} 11901n {1*vdd} 12300n {1*vdd} 12301n {0*vdd} 12700n {0*vdd} 12701n {1*vdd} 13100n {1*vdd} 13101n {0*vdd} 13500n {0*vdd} 13501n {1*vdd})
Rg0 g0_src g0 1k
Vg1 g1_src 0 pwl(0 0 1900n {0*vdd} 1901n {1*vdd} 2700n {1*vdd} 2701n {0*vdd} 3500n {0*vdd} 3501n {1*vdd} 4300n {1*vdd} 4301n {0*vdd} 5100n {0*vdd} 5101n {1*vdd} 5900n {1*vdd} 5901n {0*vdd} 6700n {0*vdd} 6701n {1*vdd} 7500n {1*vdd} 7501n {0*vdd} 8300n {0*vdd} 8301n {1*vdd} 9100n {1*vdd} 9101n {0*vdd} 9900n {0*vdd} 9901n {1*vdd} 10700n {1*vdd} 10701n {0*vdd} 11500n {0*vdd} 11501n {1*vdd} 12300n {1*vdd} 12301n {0*vdd} 13100n {0*vdd} 13101n {1*vdd})
Rg1 g1_src g1 1k
Vg2 g2_src 0 pwl(0 0 2700n {0*vdd} 2701n {1*vdd} 4300n {1*vdd} 4301n {0*vdd} 5900n {0*vdd} 5901n {1*vdd} 7500n {1*vdd} 7501n {0*vdd} 9100n {0*vdd} 9101n {1*vdd} 10700n {1*vdd} 10701n {0*vdd} 12300n {0*vdd} 12301n {1*vdd})
Rg2 g2_src g2 1k
Vg3 g3_src 0 pwl(0 0 4300n {0*vdd} 4301n {1*vdd} 7500n {1*vdd} 7501n {0*vdd} 10700n {0*vdd} 10701n {1*vdd})
Rg3 g3_src g3 1k
Vg4 g4_src 0 pwl(0 0 7500n {0*vdd} 7501n {1*vdd})
Rg4 g4_src g4 1k

* +-100 mV differential on the 0.5 V DAC common mode
Vdacp dacp 0 pwl(0 0.55 1300n 0.55 1301n 0.45 1500n 0.45 1501n 0.55 1700n 0.55 1701n 0.45 1900n 0.45 1901n 0.55 2100n 0.55 2101n 0.45 2300n 0.45 2301n 0.55 2500n 0.55 2501n 0.45 2700n 0.45 2701n 0.55 2900n 0.55 2901n 0.45 3100n 0.45 3101n 0.55 3300n 0.55 3301n 0.45 3500n 0.45 3501n 0.55 3700n 0.55 3701n 0.45 3900n 0.45 3901n 0.55 4100n 0.55 4101n 0.45 4300n 0.45 4301n 0.55 4500n 0.55 4501n 0.45 4700n 0.45 4701n 0.55 4900n 0.55 4901n 0.45 5100n 0.45 5101n 0.55 5300n 0.55 5301n 0.45 5500n 0.45 5501n 0.55 5700n 0.55 5701n 0.45 5900n 0.45 5901n 0.55 6100n 0.55 6101n 0.45 6300n 0.45 6301n 0.55 6500n 0.55 6501n 0.45 6700n 0.45 6701n 0.55 6900n 0.55 6901n 0.45 7100n 0.45 7101n 0.55 7300n 0.55 7301n 0.45 7500n 0.45 7501n 0.55 7700n 0.55 7701n 0.45 7900n 0.45 7901n 0.55 8100n 0.55 8101n 0.45 8300n 0.45 8301n 0.55 8500n 0.55 8501n 0.45 8700n 0.45 8701n 0.55 8900n 0.55 8901n 0.45 9100n 0.45 9101n 0.55 9300n 0.55 9301n 0.45 9500n 0.45 9501n 0.55 9700n 0.55 9701n 0.45 9900n 0.45 9901n 0.55 10100n 0.55 10101n 0.45 10300n 0.45 10301n 0.55 10500n 0.55 10501n 0.45 10700n 0.45 10701n 0.55 10900n 0.55 10901n 0.45 11100n 0.45 11101n 0.55 11300n 0.55 11301n 0.45 11500n 0.45 11501n 0.55 11700n 0.55 11701n 0.45 11900n 0.45 11901n 0.55 12100n 0.55 12101n 0.45 12300n 0.45 12301n 0.55 12500n 0.55 12501n 0.45 12700n 0.45 12701n 0.55 12900n 0.55 12901n 0.45 13100n 0.45 13101n 0.55 13300n 0.55 13301n 0.45 13500n 0.45 13501n 0.55 13700n 0.55 13701n 0.45 13900n 0.45 13901n 0.55)
Vdacn dacn 0 pwl(0 0.45 1300n 0.45 1301n 0.55 1500n 0.55 1501n 0.45 1700n 0.45 1701n 0.55 1900n 0.55 1901n 0.45 2100n 0.45 2101n 0.55 2300n 0.55 2301n 0.45 2500n 0.45 2501n 0.55 2700n 0.55 2701n 0.45 2900n 0.45 2901n 0.55 3100n 0.55 3101n 0.45 3300n 0.45 3301n 0.55 3500n 0.55 3501n 0.45 3700n 0.45 3701n 0.55 3900n 0.55 3901n 0.45 4100n 0.45 4101n 0.55 4300n 0.55 4301n 0.45 4500n 0.45 4501n 0.55 4700n 0.55 4701n 0.45 4900n 0.45 4901n 0.55 5100n 0.55 5101n 0.45 5300n 0.45 5301n 0.55 5500n 0.55 5501n 0.45 5700n 0.45 5701n 0.55 5900n 0.55 5901n 0.45 6100n 0.45 6101n 0.55 6300n 0.55 6301n 0.45 6500n 0.45 6501n 0.55 6700n 0.55 6701n 0.45 6900n 0.45 6901n 0.55 7100n 0.55 7101n 0.45 7300n 0.45 7301n 0.55 7500n 0.55 7501n 0.45 7700n 0.45 7701n 0.55 7900n 0.55 7901n 0.45 8100n 0.45 8101n 0.55 8300n 0.55 8301n 0.45 8500n 0.45 8501n 0.55 8700n 0.55 8701n 0.45 8900n 0.45 8901n 0.55 9100n 0.55 9101n 0.45 9300n 0.45 9301n 0.55 9500n 0.55 9501n 0.45 9700n 0.45 9701n 0.55 9900n 0.55 9901n 0.45 10100n 0.45 10101n 0.55 10300n 0.55 10301n 0.45 10500n 0.45 10501n 0.55 10700n 0.55 10701n 0.45 10900n 0.45 10901n 0.55 11100n 0.55 11101n 0.45 11300n 0.45 11301n 0.55 11500n 0.55 11501n 0.45 11700n 0.45 11701n 0.55 11900n 0.55 11901n 0.45 12100n 0.45 12101n 0.55 12300n 0.55 12301n 0.45 12500n 0.45 12501n 0.55 12700n 0.55 12701n 0.45 12900n 0.45 12901n 0.55 13100n 0.55 13101n 0.45 13300n 0.45 13301n 0.55 13500n 0.55 13501n 0.45 13700n 0.45 13701n 0.55 13900n 0.55 13901n 0.45)

xsys vdd vdd_lo 0 dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_drive lo_en ready tb_system

.control
save v.xsys.xdut.xtank.vrfp#branch v.xsys.xdut.xtank.vrfn#branch
tran 1n 13900n 0 2n
let iout = (i(v.xsys.xdut.xtank.vrfp) - i(v.xsys.xdut.xtank.vrfn))/2
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata gain.txt iout
.endc
.end
