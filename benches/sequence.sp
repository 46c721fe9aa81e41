tx_control enable sequence through d_cosim

.include $ROOT/benches/tb_control.sp

* supply
Vdd vdd 0 {vdd}

* 40 MHz reference
Vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rclk clk_source clk 100

* reset release and enable
* en crosses mid-supply at 203 ns and 2203 ns, 2.9 ns after a clock edge.
Vrst rst_source 0 pwl(0 0 49.9n 0 50.1n {vdd})
Rrst rst_source rst_n 100
Ven en_source 0 pwl(0 0 202.9n 0 203.1n {vdd} 2202.9n {vdd} 2203.1n 0)
Ren en_source en 100

* gain code 31
Rg0 vdd g0 1k
Rg1 vdd g1 1k
Rg2 vdd g2 1k
Rg3 vdd g3 1k
Rg4 vdd g4 1k

Xcontrol vdd 0 clk rst_n en g0 g1 g2 g3 g4 bias_en cmfb_en lo_en ready
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18
+ th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 tb_control

* line loads
Xw_bias_en bias_en 0 cparasitic c=20f
Xw_cmfb_en cmfb_en 0 cparasitic c=20f
Xw_lo_en lo_en 0 cparasitic c=20f
Xw_ready ready 0 cparasitic c=20f
Xw_th0 th0 0 cparasitic c=20f
Xw_th1 th1 0 cparasitic c=20f
Xw_th2 th2 0 cparasitic c=20f
Xw_th3 th3 0 cparasitic c=20f
Xw_th4 th4 0 cparasitic c=20f
Xw_th5 th5 0 cparasitic c=20f
Xw_th6 th6 0 cparasitic c=20f
Xw_th7 th7 0 cparasitic c=20f
Xw_th8 th8 0 cparasitic c=20f
Xw_th9 th9 0 cparasitic c=20f
Xw_th10 th10 0 cparasitic c=20f
Xw_th11 th11 0 cparasitic c=20f
Xw_th12 th12 0 cparasitic c=20f
Xw_th13 th13 0 cparasitic c=20f
Xw_th14 th14 0 cparasitic c=20f
Xw_th15 th15 0 cparasitic c=20f
Xw_th16 th16 0 cparasitic c=20f
Xw_th17 th17 0 cparasitic c=20f
Xw_th18 th18 0 cparasitic c=20f
Xw_th19 th19 0 cparasitic c=20f
Xw_th20 th20 0 cparasitic c=20f
Xw_th21 th21 0 cparasitic c=20f
Xw_th22 th22 0 cparasitic c=20f
Xw_th23 th23 0 cparasitic c=20f
Xw_th24 th24 0 cparasitic c=20f
Xw_th25 th25 0 cparasitic c=20f
Xw_th26 th26 0 cparasitic c=20f
Xw_th27 th27 0 cparasitic c=20f
Xw_th28 th28 0 cparasitic c=20f
Xw_th29 th29 0 cparasitic c=20f
Xw_th30 th30 0 cparasitic c=20f

.control
* A 1 ns step limit keeps the run near 13 s. With 100 ps the figures move by less
* than 0.1 ns and the run takes five times as long.
tran 1n 3u
let half = mean(v(vdd)) / 2

* release
* The measures print to /dev/null, so only the figures below carry names. A measure that
* fails leaves its vector undefined, and the figure that uses it then voids the run.
meas tran en_to_bias trig v(en) val=$&half rise=1 targ v(bias_en) val=$&half rise=1 > /dev/null
meas tran en_to_cmfb trig v(en) val=$&half rise=1 targ v(cmfb_en) val=$&half rise=1 > /dev/null
meas tran en_to_lo trig v(en) val=$&half rise=1 targ v(lo_en) val=$&half rise=1 > /dev/null
meas tran en_to_ready trig v(en) val=$&half rise=1 targ v(ready) val=$&half rise=1 > /dev/null

* gain lines
let th_sum = 0 * v(th0)
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let th_sum = th_sum + (v(th$line) gt half)
end
meas tran th_high find th_sum at=2u > /dev/null

* drop
meas tran en_to_lo_drop trig v(en) val=$&half fall=1 targ v(lo_en) val=$&half fall=1 > /dev/null
meas tran en_to_cmfb_drop trig v(en) val=$&half fall=1 targ v(cmfb_en) val=$&half fall=1 > /dev/null
meas tran en_to_bias_drop trig v(en) val=$&half fall=1 targ v(bias_en) val=$&half fall=1 > /dev/null

let t_bias_ns = en_to_bias * 1e9
let t_cmfb_ns = en_to_cmfb * 1e9
let t_lo_ns = en_to_lo * 1e9
let t_ready_ns = en_to_ready * 1e9
let t_drop_lo_ns = en_to_lo_drop * 1e9
let t_drop_cmfb_ns = en_to_cmfb_drop * 1e9
let t_drop_bias_ns = en_to_bias_drop * 1e9
echo "t_bias_ns = $&t_bias_ns"
echo "t_cmfb_ns = $&t_cmfb_ns"
echo "t_lo_ns = $&t_lo_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "t_drop_lo_ns = $&t_drop_lo_ns"
echo "t_drop_cmfb_ns = $&t_drop_cmfb_ns"
echo "t_drop_bias_ns = $&t_drop_bias_ns"
echo "th_high = $&th_high"
.endc

.end
