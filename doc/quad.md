# Quad, bench LO driver and tank

## Quad

The quad (`cells/tx_quad.spice`) is four sg13_lv_nmos switches of w=100u l=0.13u ng=20. Each pair takes the current of one copy device (mp or mn) and steers it to rfp or rfn. With lop high, mp goes to rfp and mn to rfn. We sized the switches so that a 100 um device carries 2.5 mA at Vgs of about 0.71 V at ss, -20 C, 1.14 V, which puts the source at 0.43 V (0.39 V at the 4 mA peak). Even finger counts keep the drain on the inner diffusions. The LO lines and the outputs carry a 20 fF cparasitic wire load each.

| Port | Meaning |
|------|---------|
| mp, mn | sources, fed by the M5/M6 copies |
| lop, lon | LO gates, 0 to vdd_lo |
| rfp, rfn | drains, to the tank |
| vss | substrate |

## LO driver (bench only)

`benches/tb_lo_driver.sp` splits clk_in into a complement (one inverter) and a true phase (two inverters), with a weak cross-coupled pair between them. Two NAND gates with lo_en follow, then a predriver and the output stage on each side. With lo_en low both NANDs give a high output, so lop and lon both park high.

| Stage | NMOS | PMOS |
|-------|------|------|
| split (complement / true) | 12u / 6u + 12u | 28u / 14u + 28u |
| cross-coupled pair | 1.5u | 3.5u |
| NAND, clock input | 24u (with 64u lo_en device in series) | 48u (4u lo_en device in parallel) |
| predriver | 24u | 56u |
| output | 48u | 112u |

All devices are l=0.13u. At tt the edges at the quad gates are 23 to 27 ps (10 to 90%) and lop is high for 95 ps of the 182 ps period. The true path carries one inverter more than the complement, so lop leads lon by 25 to 30 ps at tt (about 35 ps at ss, -20 C). This skew is larger than we want (see `doc/failures/quad_lo_driver.md`).

## Tank (bench only)

`benches/tb_tank.sp` holds two uncoupled 0.45 nH coils from vdd, 250 Ohm and 0.862 pF across the two sides. The capacitor is 0.93 pF less 68 fF, which is half of the 136 fF that an .ac of the static quad shows on each drain at tt (wire load included). Zero-volt meters sit between the tank and each drain. A positive reading is current flowing from the tank into the quad drain. One level up they are read as `i(v.xtank.vrfp)` and `i(v.xtank.vrfn)` for an instance named xtank, which eta.sp uses.

## eta bench

`benches/eta.sp` feeds the quad from two w=300u l=1.3u copies, each gate driven through 1 kOhm. A secant search on the operating point (8 steps) sets the gates for 3.98 mA and 1.02 mA. The deck runs 30 ns of LO for that case and for the swapped case. After `linearize` on the 0.5 ps grid, it takes the 5.5 GHz phasor of (i_rfp - i_rfn)/2 over 20 to 30 ns and over 10 to 20 ns (55 periods each), using twice the mean of i*cos and i*sin. eta is the magnitude of the difference of the two phasors, divided by (4/pi) times half the difference of the mean copy currents (measured over the same window). The bench prints `eta`, `mp_v` (the mean voltage of the source that carries the larger current, the lower of the two) and `drift_db` (last window against the one before it).

| Corner | eta | mp_v (V) | drift_db | run time |
|--------|-----|----------|----------|----------|
| tt | 1.3227 | 0.435 | -8.6e-5 | 38 s |
| ss_cold | 0.7554 | 0.394 | 2.4e-4 | 49 s |
| ss_hot | 0.9518 | 0.392 | -1.8e-4 | 45 s |
| ff_cold | 1.2851 | 0.529 | -3.3e-5 | 41 s |
| ff_hot | 1.3026 | 0.551 | -2.6e-5 | 45 s |

Note that these eta figures are not yet trustworthy as a commutation efficiency. At tt the meter current leads the tank voltage by about 30 degrees, because the meters read the tank with its reduced capacitor and without the quad drain capacitance, so the magnitude holds a large reactive part. Even the in-phase part (tank voltage over 250 Ohm) is 1.11 to 1.14 times the ideal figure, with the bench driver and with ideal complementary LO sources alike. We suspect LO feedthrough through the switches' Cgd, which depends on the switch current and so does not cancel between the two cases. This needs to be resolved before the chain bench copies the method.
