* txmod with tx_control acting in d_cosim, the bench LO driver, tank and DAC source resistance
* The LO driver takes its enable from lo_drive, so a bench can follow the sequencer's lo_en
* or hold the quad static.
.subckt tb_system vdd vdd_lo vss dacp dacn refclk rst_n en g0 g1 g2 g3 g4 lo_clk lo_clkb lo_drive lo_en ready
Rclk refclk clk 100
Xcontrol vdd vss clk rst_n en g0 g1 g2 g3 g4 bias_en cmfb_en lo_en ready th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30  tb_control
xdut vdd vdd_lo vss dacp dacn lo_clk lo_clkb lo_drive bias_en cmfb_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30  tb_txmod
.ends tb_system
