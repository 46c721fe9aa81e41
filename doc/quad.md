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

`benches/eta.sp` feeds the quad from copies built as in tx_mirror, two separate w=300u l=1.3u
ng=30 units a side (M5a and M5b on mp, M6a and M6b on mn), with each side's gates driven through
1 kOhm. The currents are those that the chain's quad carries at +200 mV and code 31 at the same
corner. The deck first solves the operating point of the whole core there with its quad static, as
the offset bench does, and reads them from the tank meters, because with lop high mp reaches rfp
and mn reaches rfn. Then it drops the core from the circuit (`alterparam core=0` and `reset`), and a
secant search on the operating point (6 steps, quad static) sets the gates for those currents. The
deck runs 30 ns of LO for that case and for the swapped case and writes the vectors, and
`benches/measure.py eta` takes the 5.5 GHz phasor of the tank's differential voltage over 20 to
30 ns and over 10 to 20 ns (55 periods each).

The tank meters carry the drain currents of the mirror units. In a .op of the core with the
schematic mirror at tt (`signoff sim --schematic`), the two agree to 6 digits. The extracted mirror
renumbers its devices, so the bench cannot read the units themselves.

eta is the magnitude of the difference of the two phasors over 250 Ohm, divided by (4/pi) times
half the difference of the two cases' mean of i(vmp) - i(vmn) over the same window. The current
into the 250 Ohm, taken from the tank voltage, is also what the chain bench calls conversion Gm. A
DC current I_mp - I_mn commutated by a square wave into a tank that is resistive at 5.5 GHz gives
(4/pi)(I_mp - I_mn)/2 in each case, so ideal commutation reads exactly 1. Note that the currents
are the means while the LO runs, not the values that the search set. The bench prints `eta`,
`mp_v` (the lower of the two mean source voltages) and `drift_db`.

| Corner | I_mp (mA) | I_mn (mA) | eta | mp_v (V) |
|--------|-----------|-----------|-----|----------|
| tt | 2.760 | 1.754 | 1.264 | 0.482 |
| ss_cold | 2.187 | 1.279 | 1.348 | 0.397 |
| ff_hot | 3.539 | 2.450 | 1.188 | 0.575 |

Figures from `signoff sim signoff/txmod.toml eta --corner tt` (and `--corner ss_cold`,
`--corner ff_hot`), with the core's operating point on the extracted opamp, CMFB, mirror and RL
array, and the quad on its schematic with the NAND driver. The earlier form of the bench, one
300 um copy a side at 3.98 mA and 1.02 mA with the tank's resistor in one piece, read 1.222,
1.306 and 1.163 at the same corners.

### Why eta reads above 1

The excess comes from the capacitance on the source nodes mp and mn acting together with the slow
gate edges of the bench LO driver. The NAND stage turns the source's 15 ps edges into 35 to 50 ps
(10 to 90%) with rounded corners, and lop and lon cross at 0.56 V, a little below mid-swing. While
both switches of a pair are only partly on, the source node falls and its capacitance supplies part
of the copy current. At tt the node swings by 0.31 V peak to peak on the 3.98 mA side and by 0.17 V
on the 1.02 mA side. The switch that has just turned on returns that charge as the node recovers
over the next 40 ps or so. Some of the commutated current is thereby moved from the LO crossing to
just after it, which raises its fundamental above that of a square wave with the same mean. The dip
is deeper on the node that carries more current, so the two nodes do not cancel, and the added
part grows with I_mp - I_mn and survives the difference of the two cases.

The runs below each change one thing in a copy of the earlier `benches/eta.sp` (one 300 um copy a
side at 3.98 mA and 1.02 mA), run in ngspice outside signoff at tt. Ideal gate drive is a pulse
source on each of lop and lon in place of the NAND stage, 0 V to vdd_lo with linear edges and the
crossing at mid-swing. Ideal copies are DC current sources in place of xm5 and xm6.

| Change | Gate edge, 10 to 90% | eta |
|---|---|---|
| none | 35 to 50 ps | 1.222 |
| ideal gate drive, 5 ps edges | 4 ps | 1.005 |
| ideal gate drive, 15 ps edges | 12 ps | 1.050 |
| ideal gate drive, 30 ps edges | 24 ps | 1.141 |
| ideal gate drive, 45 ps edges | 36 ps | 1.218 |
| ideal gate drive, 15 ps edges, both gates low for 10 ps at each crossing | 12 ps | 1.136 |
| ideal gate drive, 15 ps edges, both gates high for 10 ps at each crossing | 12 ps | 1.013 |
| 200 fF more on mp and on mn | 35 to 50 ps | 1.288 |
| 400 fF more on mp and on mn | 35 to 50 ps | 1.312 |
| ideal copies | 35 to 50 ps | 1.056 |
| ideal copies, 100, 200, 400 and 800 fF on mp and on mn | 35 to 50 ps | 1.176, 1.248, 1.301, 1.327 |
| ideal copies, 400 fF, ideal gate drive with 5 ps edges | 4 ps | 1.008 |
| ideal copies, ideal gate drive with 45 ps edges | 36 ps | 1.026 |
| ideal copies, 400 fF, ideal gate drive with 45 ps edges | 36 ps | 1.286 |

Capacitance does nothing with fast edges, and slow edges do little without capacitance. The ideal
drive with the NAND's levels (-0.11 V to 1.27 V) reads 1.054 against 1.050, so the swing plays no
part. The copy device acts much like 200 fF with its output resistance: ideal copies with 200 fF
and 1.26 kOhm (1/gds of xm5 at 3.2 mA) read 1.224. The output conductance on its own lowers eta a
little (1.038 with 1.26 kOhm alone, against 1.056), so the source ripple that it turns into current
is not the cause. At ss_cold the pattern is the same: the bench reads 1.306, ideal gate drive with
5 ps edges 1.008, and ideal copies 1.074.

`make eta_study` repeats the key rows at tt with `benches/eta_study.sp`, which switches the gates
between the NAND stage and an ideal source and adds capacitance on mp and mn. It takes about
2 minutes on one core, prints the table below from `benches/measure.py eta` and fails if a run
fails.

| Study | eta | mp_v (V) |
|---|---|---|
| bench | 1.222 | 0.401 |
| source_200f | 1.287 | 0.422 |
| ideal_5ps | 1.005 | 0.489 |
| ideal_5ps_source_200f | 1.007 | 0.490 |
| ideal_45ps | 1.217 | 0.386 |

### What the bench and the measurement add

These checks were made on the earlier form of the bench, and each moves eta by less than 1%.

- With the quad replaced by four ideal switches, 136 fF on each drain, ideal copies and 15 ps gate
  edges, eta reads 0.9996. The formula and the tank tuning give 1 for a square wave.
- Zero-volt meters on the switch sources in a copy of the quad give the commutated current before
  the drains. Its fundamental gives 1.227 at tt against 1.222 from the tank voltage. Everything on
  the drain side (LO feedthrough through the gate-drain capacitance, drain capacitance, tank tuning
  and loading) moves eta by -0.4%.
- An .ac of the tank with the static quad (lop at vdd_lo, lon at 0, copies at 3.98 mA and 1.02 mA)
  gives 242.7 Ohm at -0.7 degrees at 5.5 GHz, with resonance at 5.496 GHz. With both gates high it
  gives 202 Ohm. The quad only loads the tank, which makes eta read low, never high.
- A 60 ns run measured over 50 to 60 ns reads 1.222, as does a run with a 0.25 ps step. The two
  windows of the bench differ by 0.0007 dB. The third harmonic of the tank voltage is 41 dB down
  and does not enter a phasor taken over whole periods.
- The tank's common mode is undamped. The two uncoupled 0.45 nH coils ring with the drain
  capacitance near 20 GHz, and at tt the drains' common mode swings by 0.67 V peak to peak, mostly
  at 4 f_LO. Splitting the 250 Ohm into two halves with the midpoint on vdd damps it to 0.25 V and
  leaves the differential load as it was. eta then reads 1.214.

### eta in the model

eta above 1 belongs to the quad, the capacitance on its source nodes and the LO edges, and the chain
bench shows the same excess. The model should therefore take eta from a transistor run and not
limit it to 1. It should not take the present figure unchanged, for three reasons.

1. The architecture's Gm formula multiplies eta by the copy current of a static run. The bench
   divides by the mean of I_mp - I_mn while the LO runs, which at tt is 2.7% below the static
   current (0.979 mA against 1.006 mA for half the difference of the two cases), because the mean
   source voltage drops and the copies have finite output resistance. Referred to the static
   current, the same runs give 1.230 at tt, 1.307 at ss_cold and 1.161 at ff_hot.
2. The earlier bench's copies (one 300 um device at 2.5 mA, plus and minus 1.48 mA) differed from
   tx_mirror. The bench now has the mirror's units and the chain's currents, and reads 1.264 at tt.
3. The drawn mirror adds about 100 fF of wiring on each of mp and mn. With that added as well, eta
   reads 1.294 at tt (1.264 referred to the static current).

The chain itself gives 4.056 mS at tt (`signoff sim signoff/txmod.toml chain --corner tt`). The
offset bench gives a full-scale current of 1.0187 mA with the quad static
(`signoff sim signoff/txmod.toml offset --corner tt --samples 0`), which is half of I_mp - I_mn at
+400 mV, so I_mp - I_mn is 1.019 mA at the chain's +200 mV. Ideal commutation would give
(4/pi) x 1.019 mA / 0.4 V = 3.243 mS, and the chain reads 1.251 times that. The last run of the list
above reads 1% higher. The earlier bench's 1.222 lay 0.20 dB below, and its static-referred 1.180
lay 0.51 dB below, which is the whole of the model's 0.5 dB window. The present bench's
static-referred 1.230 lies 0.15 dB below. Note that the chain figure was taken with the tank's
resistor in one piece. The model should take eta referred to the static copy current, from the eta
bench once its source-node wiring is also that of the chain, or from the ratio of the chain's Gm to
the static current as above.

### Not run

- Corners other than tt, ss_cold and ff_hot, and mismatch.
- The extracted tx_mirror inside the eta bench. The 100 fF is a lumped estimate of its wiring on
  mp and mn (107 fF each in the extracted netlist), all put to ground, including the 28 fF between
  mp and mn.
- The chain at ss_cold, so the chain's own eta is known at tt only.
- Any LO driver other than the bench's NAND stage. tx_core has no driver of its own, and another
  driver will give another eta, as the edge rows above show.
