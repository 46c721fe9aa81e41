model chain: transistor conversion Gm at code 31, enables held high, LO running from 1 ns
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp

.param flo=5.5g tedge=15p
Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}

* static control lines as a CMOS output holds them
Rlo vdd_lo lo_en 1k
Rbias vdd bias_en 1k
Rcmfb vdd cmfb_en 1k
Rth vdd thl 1k

* LO held with lop high until 1 ns, so the operating point is the static quad's
Vclk clk_src 0 pulse({vdd_lo} 0 1n {tedge} {tedge} {0.5/flo-tedge} {1/flo})
Rclk clk_src clk_in 50
Vclkb clkb_src 0 pulse(0 {vdd_lo} 1n {tedge} {tedge} {0.5/flo-tedge} {1/flo})
Rclkb clkb_src clk_inb 50

Vdacp dacp 0 0.6
Vdacn dacn 0 0.4

xdut vdd vdd_lo 0 dacp dacn clk_in clk_inb lo_en bias_en cmfb_en thl thl thl thl thl thl thl
+ thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl tb_txmod

.control
save xdut.rfp xdut.rfn
set wr_singlescale
set wr_vecnames
option numdgt=12
* reltol 1e-3 keeps the run short. With the step free to grow to 1 ns it read Gm 4% low at tt,
* so the step is held to 2 ps, which agrees with reltol 1e-4 within 0.1%.
option reltol=1e-3
* case 1 at +200 mV, case 2 at -200 mV
foreach case 1 2
  if $case = 2
    alter vdacp dc = 0.4
    alter vdacn dc = 0.6
  end
  tran 1p 21n 0 2p
  let vtank = v(xdut.rfp) - v(xdut.rfn)
  wrdata chain_case{$case}.txt vtank
  destroy
end
.endc
.end
