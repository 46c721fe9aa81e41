* Bench reference clock, reset, enable and gain pins for tb_system
* 40 MHz reference with 200 ps edges, reset released at 50 ns, en rising at {ten}.
Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vref refclk 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
Ren en_src en 1k

* expected lo_en: the first reference edge after en samples it, then 2 + CMFB_CYCLES + LO_CYCLES = 34 periods
* of 25 ns follow. ten must sit between edges (110 ns), because en on an edge races the sampling flop.
.param tlo={25n*(floor(ten/25n) + 1) + (2 + 12 + 20)*25n}
