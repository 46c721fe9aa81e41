# Quad, bench LO driver and tank

## Quad

The quad (`cells/tx_quad.spice`) is four sg13_lv_nmos switches of w=100u l=0.13u ng=20. Each pair takes the current of one copy device (mp or mn) and steers it to rfp or rfn. With lop high, mp goes to rfp and mn to rfn. We sized the switches so that a 100 um device carries 2.5 mA at Vgs of about 0.71 V at ss, -20 C, 1.14 V, which puts the source at 0.43 V (0.39 V at the 4 mA peak), in a .op of the switch alone run in ngspice outside signoff. The copies now run at 2.0 mA each, which leaves more room. Even finger counts keep the drain on the inner diffusions. The LO lines and the outputs carry a 20 fF cparasitic wire load each.

| Port | Meaning |
|------|---------|
| mp, mn | sources, fed by the M5/M6 copies |
| lop, lon | LO gates, 0 to vdd_lo |
| rfp, rfn | drains, to the tank |
| vss | substrate |

## LO driver (bench only)

`benches/tb_lo_driver.sp` is one NAND stage per phase. The bench source gives both phases,
each through 50 Ohm, with 15 ps edges. lop is the NAND of lo_en with clk_inb, and lon the NAND of
lo_en with clk_in, so lop follows clk_in and lon follows clk_inb while lo_en is high, and both
park high while it is low. Each NAND has a stacked 128/0.13 um pull-down and a 160/0.13 um
pull-up on its clock input, and a small 8 um PMOS on lo_en that holds the output high when
parked. Quad static (lop high, lon low) is clk_in held high and clk_inb held low.

An earlier chain of inverters at fanout 2 lost its swing at ss_cold (see
`doc/failures/quad_lo_driver.md`). In a copy of the eta bench with the gates probed (signoff sim, schematic), the gates swing from about -0.1 V to 1.27 V at
tt and to 1.29 V at ss_cold, because the bench source drives the stage directly.

## Tank (bench only)

`benches/tb_tank.sp` holds two uncoupled 0.45 nH coils from vdd, 250 Ohm and 0.862 pF across the two sides. The capacitor is 0.93 pF less 68 fF, which is half of the 136 fF that an .ac of the static quad (ngspice outside signoff, tt) shows on each drain, wire load included. Zero-volt meters sit between the tank and each drain. A positive reading is current flowing from the tank into the quad drain. One level up they are read as `i(v.xtank.vrfp)` and `i(v.xtank.vrfn)` for an instance named xtank, which eta.sp uses.

## eta bench

`benches/eta.sp` feeds the quad from two w=300u l=1.3u copies, each gate driven through 1 kOhm.
A secant search on the operating point (8 steps) sets the gates for 3.98 mA and 1.02 mA. The deck
runs 30 ns of LO for that case and for the swapped case and writes the vectors, and
`benches/measure.py eta` takes the 5.5 GHz phasor of the tank's differential voltage over 20 to
30 ns and over 10 to 20 ns (55 periods each). eta is the magnitude of the difference of the two
phasors over 250 Ohm, divided by (4/pi) times half the difference of the mean copy currents. The
bench prints `eta`, `mp_v` (the lower of the two mean source voltages) and `drift_db`.

| Corner | eta | mp_v (V) |
|--------|-----|----------|
| tt | 1.22 | 0.401 |
| ss_cold | 1.31 | 0.294 |

Figures from `signoff sim signoff/txmod.toml eta --corner tt` and `--corner ss_cold` on the
schematic with the NAND driver. eta above 1 is not a commutation efficiency in the usual sense,
and we have not isolated its cause. The source nodes mp and mn swing by about 0.3 V peak to peak
at tt as the LO switches, and a likely cause is that the copies' output conductance turns this
ripple into a current that depends on the copy current and that the quad mixes to the
fundamental. We read eta here only
to place RL(31), which the chain bench sets directly.
