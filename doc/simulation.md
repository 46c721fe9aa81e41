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
(see `doc/failures/sim_op_ss_cold.md`). Even with rshunt, the .op of the static benches at ss_cold
failed gmin and source stepping and ended in ngspice's transient fallback, and so did code 29 of the
stab bench at ss_cold. These benches therefore set nodesets on every named net of the core (the
block pins, and the labelled nets inside tx_opamp, tx_cmfb and tx_bias) at their tt values. A
nodeset on a net that a new layout no longer names is ignored with a warning. With the nodesets,
the noise bench converges in plain Newton iterations at tt, ss_cold, ss_hot, ff_cold and ff_hot,
as do the 50 samples of the offset bench at tt (41 s for all of them instead of 135 s). The stab
bench still needs gmin stepping, but every code ends there at tt and ss_cold, and an .op of every
code does at the other three corners.

A stuck operating point can still look like a result, so the noise, offset, im3 and stab benches
write the output common mode of xcore (outp and outn) at every operating point beside their data,
and `measure.py` fails the bench when the mean of the two is more than 0.1 V from 0.35 V. The pole
deck makes the same check itself.

The chain and power benches set reltol to 1e-3 for their own run, because the LO edges set the
time step there and the run time halves. The model bench's own chain does the same but holds the
step to 2 ps, because with the step free to grow to 1 ns it read Gm 4% low
(`doc/failures/model_chain_step.md`).

The stab bench solves 160 operating points (an .op for the common-mode check and four AC runs at
each of 32 codes), and each one ends in gmin stepping. It sets `klu noopiter`, changes its probe
sources with `alter` instead of re-parsing the deck, and drops its plots after every code, because with the extracted blocks the
saved plots once grew past 9 GB and ngspice was killed. At code 0 at tt the loop gains of the old and
the new deck agree to 4e-6, and one code takes 16 s instead of 45 s.

## Sequencer timing in the system benches

The chain, power, wake and gain benches run tx_control in d_cosim from `tb_bench_sources.sp`. en
rises at ten (110 ns), between two edges of the 40 MHz reference, and the first edge after it
(125 ns) samples it. lo_en follows 34 periods later (two synchroniser flops, bias_en, CMFB_CYCLES of
12 and LO_CYCLES of 20 in `rtl/tx_sequencer.sv`). The file holds this instant as `tlo`, 975 ns
today, and the measured lo_en crosses mid-supply about 1.3 ns after it. When the sequencer's counts
change, `tlo` must change with them. en used to rise at 100 ns, on an edge, where the bridge and the
logic decided the race and a run in which the edge missed en would have raised lo_en 25 ns late.

The chain and power decks place their LO bursts from `tlo`, on whole LO periods from t = 0, so both
input cases of the chain share one LO phase.

| Instant | Chain | Power |
|---|---|---|
| first burst starts | 25 LO periods before tlo | 25 LO periods before tlo |
| first burst ends | 229 periods later (tlo + 37.1 ns) | 194 periods later (tlo + 30.7 ns), end of run |
| input steps to -200 mV | 150 periods after the first burst | |
| second burst starts | 1320 periods (240 ns) after the step | |
| second burst ends, end of run | 171 periods later | |

Each deck writes these times into `chain_times.txt` or `power_times.txt`, and `measure.py` reads
its windows from them. The windows end 2 ns before their burst, because the driver and the tank lag
the source. Gm is read in two 10 ns windows at the end of each chain burst, and power in the last 20
LO periods of the burst. A bench fails when the measured lo_en rises before its first burst, or less
than 10 ns (chain) or 20 ns (power) before its first window.

`chain.t_full_ns` is the time from the en crossing to full conversion. We read the LO fundamental of
the tank current in windows of one LO period from the start of the first burst, up to the end of the
last +200 mV Gm window, whose amplitude is the final value. t_full is the end of the last window
outside 0.5 dB of that value. Before lo_en the static quad gives no fundamental, so those windows
always count as outside.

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

Besides the operating-point check above, these checks fail a bench whose stage is dead or stuck,
where the figure alone could still pass:

| Bench | Fails when |
|---|---|
| im3 | either tone, at either code, is more than 1 dB off the small-signal current that an .ac of the same deck gives at 2 and 2.5 MHz (ac magnitudes of 0.1 V on the tone sources, one tone at a time) |
| wake | the mirrored current exceeds 5% of its final value in the 10 ns before en rises |
| gain | a code's gain has the wrong sign. +100 mV on dacp gives a positive (i_rfp - i_rfn)/2 at tt, and every code must give that sign |
| chain, power | lo_en does not rise where the LO bursts need it (see above) |
| stab | a loop has no unity crossing, or is below one at the lowest frequency |

The stab bench reads the phase margin at every unity crossing of |T|, falling or rising, with the
phase unwrapped from 100 kHz. pm_dm_deg and pm_cm_deg are the worst over crossings and codes, and
return_dm_min and return_cm_min the smallest |1 + T| over the whole sweep and the 32 codes. The
new figures, with the rows of our own that hold them:

| Figure | Unit | Meaning | Row |
|---|---|---|---|
| stab.return_dm_min, stab.return_cm_min | | smallest return difference \|1 + T\| of each loop, worst code | return_difference (differential loop, at least 0.92) |
| stab.return_dm_code, stab.return_cm_code | | code where it occurs | |
| pole.peak0_db | dB | highest level from 100 MHz to 1 GHz at code 0, less the level at 100 MHz (0 when the response keeps falling) | pole_peak (at most 1 dB) |
| wake.residual_lo_db | dB | \|20 log10\| of the mirrored current at lo_en against its end-of-run value | wake_residual (at most 0.05 dB) |
| wake.t_fine_ns | ns | en to the mirrored current within 0.05 dB of its end-of-run value | |
| wake.end_drift_db | dB | \|20 log10\| of the mean of the last 100 ns against the mean of the 100 ns that end 500 ns earlier, which shows that the end of the run is final | wake_mismatch_final (at most 0.02 dB) |
| wake.cmfb_error_mv | mV | output common mode against vcm at the end of the run | wake_cmfb_error (at most 15 mV) |
| wake.vcm_error_mv | mV | vcm against 0.35 V at the end of the run | wake_vcm (at most 15 mV) |
| chain.t_full_ns | ns | en to full conversion, as above | full_conversion (at most 1000 ns) |
| chain.t_lo_en_ns | ns | en to lo_en | |
| im3.tone_error_db | dB | largest tone error against the .ac, both tones and codes | |

pole.stop0_db is the smallest attenuation below the DC level from 100 MHz to 1 GHz at code 0, so a
peak above 100 MHz counts against it.
