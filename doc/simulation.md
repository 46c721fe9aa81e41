# Simulation notes

These are the checks we made of the simulator and the kit before trusting the benches, and the
settings the benches depend on.

## Checks made once

| Check | How it was run | Result |
|---|---|---|
| MOS junction capacitances are not zero | .op of tx_bias at tt in ngspice, outside signoff, with `show` | Xn1: cjs 0.81 fF, cjd 0.68 fF, with as/ad of 0.68 pm2 computed by the kit. Xp2: cjs 1.83 fF, cjd 1.46 fF |
| rppd makes thermal noise | .noise of a 40 kOhm rppd (w 1 um) into 1 fF at 1 MHz, res_typ, sparse solver, outside signoff | 25.68 nV/sqrt(Hz), against 25.75 nV/sqrt(Hz) for 4kTR at 27 C |
| The noise bench runs on the sparse solver | run.log of `signoff sim ... noise` | "Using SPARSE 1.3 as Direct Linear Solver" |
| reltol of 1e-3 in the chain bench | the chain bench at tt with reltol 1e-3 and 1e-4 | Gm 4.1327 mS and 4.1382 mS, 0.012 dB apart; the 1e-3 run has half the time points in the LO bursts |

## Settings

The [spice] options of the configuration are `method=gear reltol=1e-4 rshunt=1e10`. Gear and
the tight reltol keep the kit's MOS models out of 'timestep too small'. rshunt puts 10 GOhm from
every node to ground, without which the .op of the static benches did not converge at ss_cold
(see `doc/failures/sim_op_ss_cold.md`). At ss_cold and ss_hot the .op of the static benches still
ends in ngspice's transient fallback, which signoff notes. The pole bench fails if the output
common mode of that .op is more than 0.1 V from 0.35 V, so a stuck state would not pass unseen.

The chain and power benches set reltol to 1e-3 for their own run, because the LO edges set the
time step there and the run time halves. The model bench's own chain does the same but holds the
step to 2 ps, because with the step free to grow to 1 ns it read Gm 4% low
(`doc/failures/model_chain_step.md`).

The stab bench solves 128 operating points (four AC runs at each of 32 codes), and each one ends
in gmin stepping. It sets `klu noopiter`, changes its probe sources with `alter` instead of
re-parsing the deck, and drops its plots after every code, because with the extracted blocks the
saved plots once grew past 9 GB and ngspice was killed. At code 0 at tt the loop gains of the old and
the new deck agree to 4e-6, and one code takes 16 s instead of 45 s.

## Extracted blocks

tx_opamp, tx_cmfb, tx_mirror and tx_rl_array are simulated from their layouts. `make extracted`
runs `signoff extract` on each and then `tools/merge_fingers.py`, which gathers the fingers that
Magic writes as separate transistors back into the instances of the schematic (same gate, bulk,
length and channel ends, the widths adding up to the schematic's within 1%). Every capacitor of
the extraction is kept, and the junction areas and perimeters are summed net by net. A layout
device with no schematic counterpart stops the merge, except a shorted dummy. `signoff/txmod.toml`
points each drawn cell's `extracted` key at the merged netlist.

We merge because the per-finger netlists of the four blocks hold about 1,400 transistors against
111 merged, and the chain bench then ran past signoff's 30-minute limit at every corner. Merged, it takes
about 5 minutes at tt. The merge also keeps the mismatch of each schematic instance as one draw, as
the schematic has it, where the per-finger netlist would average the length error over every
finger. The two netlists give the same operating point (the mirrored DC current of the pole bench
at codes 0 and 31 agrees to 0.03% at ff_cold), but not exactly the same pole: at ff_cold, code 0
reads 12.73 MHz merged and 12.87 MHz per finger, with tx_opamp giving most of the difference. We have not isolated which part of the transistor model
treats one device of N fingers differently from N separate fingers.

## Command benches

The benches model, model_fit, logic and flow are commands. `model/bench.py` writes each deck of
`model/decks/` into its run folder behind the header and netlist that signoff gives it, with the
deck's own `$ROOT` includes written out, because ngspice does not expand `$ROOT` in an included
file (the d_cosim path of tb_control.sp then names a missing file and the logic never starts).
It fails on a non-zero exit of ngspice, on any line of its log that starts with "error", and on a
missing or unparsed figure. The logic and flow benches run once, with no_corners.

## Figures and where they come from

Every bench writes its vectors with `wrdata` into its run folder, and `benches/measure.py`
computes the figures from them. `tests/test_measure.py` holds its tests: signals with known
answers, unequal values in both orders where a worst is picked, and missing or garbled inputs.
