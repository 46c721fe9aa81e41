* txmod with its control lines held static, as a CMOS output would hold them
* Every th line follows thv, so the code is 31 with thv at vdd and 0 with thv at vss.
.subckt tb_static vdd vdd_lo vss dacp dacn thv
Rclk vdd_lo clk_in 50
Rclkb vss clk_inb 50
Rlo vdd_lo lo_en 1k
Rbias vdd bias_en 1k
Rcmfb vdd cmfb_en 1k
Rth thv thl 1k
xdut vdd vdd_lo vss dacp dacn clk_in clk_inb lo_en bias_en cmfb_en thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl  tb_txmod
.ends tb_static
