* txmod with its control lines held static, as a CMOS output would hold them
* Every th line follows thv, so the code is 31 with thv at vdd and 0 with thv at vss.
.subckt tb_static vdd vdd_lo vss dacp dacn thv
Rclk vdd_lo clk_in 50
Rlo vdd_lo lo_en 1k
Rbias vdd bias_en 1k
Rcmfb vdd cmfb_en 1k
Rth thv thl 1k
xdut vdd vdd_lo vss dacp dacn clk_in lo_en bias_en cmfb_en thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl thl  tb_txmod
.ends tb_static

* Start the operating point near the loop's working state. The output stage also has a
* valid state with the outputs at vdd and the input pair cut off, which a cold .op finds.
.nodeset v(xs.xdut.xcore.outp)=0.34 v(xs.xdut.xcore.outn)=0.34 v(xs.xdut.xcore.gp)=0.46 v(xs.xdut.xcore.gn)=0.46
+ v(xs.xdut.xcore.sump)=0.29 v(xs.xdut.xcore.sumn)=0.29 v(xs.xdut.xcore.cmc)=0.52
+ v(xs.xdut.xcore.xamp.f1)=0.32 v(xs.xdut.xcore.xamp.f2)=0.32 v(xs.xdut.xcore.xamp.tail)=0.80
+ v(xs.xdut.xcore.xamp.t1)=0.92 v(xs.xdut.xcore.xamp.t2)=0.92 v(xs.xdut.xcore.xcmfb.cm)=0.34
