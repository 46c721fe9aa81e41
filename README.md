# txmod

txmod is the I-channel transmit modulator of a 5 to 6 GHz WLAN transceiver in IHP SG13G2. One
feedback stage sets the baseband pole, steps the gain over about 16.7 dB and drives an active
current-commutating mixer, in place of the usual filter, VGA and mixer transconductor in series.
A folded-cascode opamp closes its loop through Rf and Cf, so its output voltage carries a single
pole at 10 MHz. The class-A output devices M3/M4 (1.0 mA each) deliver that voltage into a bridge
of rppd resistors RL under a 5-bit code, and their current is copied twice by M5/M6 into a
double-balanced NMOS quad. The conversion Gm therefore tracks 1/RL. The Miller capacitors of the
opamp hang on PMOS followers of the outputs, so the current that M3 carries, and M5 copies, keeps
the pole at every code. A beta-multiplier bias and a small sequencer wake the whole stage from
power-down to full conversion gain in under 1 us.

```
 bbp/bbn ──► tx_feedback ──► tx_opamp ──gp/gn──► tx_mirror ──mp/mn──► tx_quad ──rfp/rfn──► tank (bench)
 (DAC,50Ω)   Rin Rf‖Cf Roff   folded cascode     M3/M4 ─► outp/outn    M5/M6 (×2)   ▲ lop/lon
                  ▲            PMOS input          │                      ▲           │
                  └──── outp/outn ◄────────────────┴─► tx_rl_array ◄─ th[30:0]       LO driver (bench)
                                   tx_cmfb (outp/outn ─► cmc)          ▲             ▲ lo_en
 en, clk, rst_n, gain[4:0] ──► tx_control (SystemVerilog) ── bias_en, cmfb_en, th[30:0], lo_en, ready
                               tx_bias (beta multiplier, start-up, power-down) ──► every block
```

Every analog block is a hand-written SPICE subcircuit in `cells/` on the kit's sg13_lv devices,
rppd and cap_cmim. `tx_core` wires them. tx_opamp, tx_cmfb, tx_mirror and tx_rl_array are drawn
by one KLayout script each in `layout/`, from the kit's parametric cells, and are simulated from
their extracted layouts. tx_bias, tx_feedback and tx_quad stay schematics with estimated wire
loads. The logic is in `rtl/` and runs inside the ngspice benches through d_cosim with Icarus. It
also has its own Icarus testbench and reset test, and is routed by the stock OpenROAD flow
(`flow/`). The benches are plain ngspice decks in `benches/`, and `benches/measure.py` turns the
vectors they write into figures. `model/tx_model.sv` is a real-number model of the whole macro,
whose parameters the model bench fits from block runs at each corner (`doc/model.md`).

## Results

Every figure below comes from the `signoff run signoff/txmod.toml` of one `bash .ci/run` on a
fresh clone of commit 11e04fa (five corners: tt is 27 C at 1.2 V, the others are slow or fast at
-20 C or 85 C and 1.14 V or 1.26 V), printed by `tools/corner_table.py`. In that run tx_opamp,
tx_cmfb, tx_mirror and tx_rl_array come from their extracted layouts (Magic, capacitance, fingers
merged per schematic instance by `make extracted`), and tx_bias, tx_feedback and tx_quad from
their schematics ("core extracted" in the table). The start-up rows hold tx_bias alone. The model
rows set the model fitted at each corner against a transistor chain of the same corner, and the
logic and flow rows run once, so their figure stands in the tt column. signoff prints every row of
a mixed netlist as "on the schematic". The run ends `SIGNOFF PASS`, with all three planted faults
of the configuration caught, and each drawn block's own configuration also ends `SIGNOFF PASS`.
The Gm of every corner lies within 1 dB of tt (`tools/gm_spread.py`: -0.96 dB at ss_hot). The
crossings of the corners are in `doc/crossings.md`, where one own row, wake_cm at slow
transistors with bcs passives and 85 C, is still missed and listed in `signoff/pending`.

| Row | Unit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain_range | dB | core extracted | 16.75 | 16.74 | 16.79 | 16.69 | 16.57 |
| gain_monotonic | dB | core extracted | 0.5334 | 0.5343 | 0.5331 | 0.5322 | 0.5184 |
| gain_step | dB | core extracted | 0.5546 | 0.5621 | 0.5633 | 0.5478 | 0.5552 |
| pole | MHz | core extracted | 9.525 | 7.896 | 7.632 | 12.77 | 12.61 |
| im3 | dBc | core extracted | -64.64 | -68.49 | -61.7 | -66.38 | -56.73 |
| gm_corners | mS | core extracted | 4.072 | 3.841 | 3.646 | 4.496 | 4.151 |
| wakeup | ns | core extracted | 435.1 | 595.6 | 489.6 | 454.1 | 475.1 |
| offset | % | core extracted | -2.806 |  |  |  |  |
| power | mW | core extracted | 10.9 |  |  |  |  |
| im3_stretch | dBc | core extracted | -64.64 | -68.49 | -61.7 | -66.38 | -56.73 |
| noise_100mhz | dBc/Hz | core extracted | -153 | -153.1 | -152.6 | -153.3 | -152.7 |
| function_tt | mS | core extracted | 4.072 |  |  |  |  |
| pm_opamp | deg | core extracted | 89.7 | 93.09 | 91.8 | 87.26 | 88.9 |
| pm_cmfb | deg | core extracted | 71.12 | 75.3 | 74.27 | 66.79 | 67.41 |
| startup_current | uA | schematic | 19.74 | 14.71 | 19.53 | 20.63 | 27.53 |
| startup_time | ns | schematic | 174 | 188.5 | 155.6 | 167.6 | 127.8 |
| model_gm | dB | model, core extracted | -0.002211 | -0.02288 | -0.009014 | -0.01057 | -0.004931 |
| logic_bench |  | RTL | 0 |  |  |  |  |
| logic_reset |  | RTL | 0 |  |  |  |  |
| flow_violations |  | routed layout | 0 |  |  |  |  |
| flow_setup | ns | routed layout | 18.13 |  |  |  |  |
| flow_hold | ns | routed layout | 0.1986 |  |  |  |  |
| pole_stopband | dB | core extracted | 19.63 | 20.34 | 20.14 | 18.57 | 18.49 |
| wake_cm | mV | core extracted | 2.429 | 0.1052 | 15.37 | 9.635 | 12.52 |
| chain_settled | dB | core extracted | 0.007271 | 0.001589 | 0.007306 | 0.006537 | 0.008648 |
| model_pole | MHz | model, core extracted | 9.525 | 7.896 | 7.632 | 12.08 | 11.4 |

| Row | Limit |
|---|---|
| gain_range, gain_monotonic, gain_step | at least 15 dB, at least 0 dB, at most 1 dB |
| pole | 7 to 13 MHz at codes 0 and 31, the one furthest from 10 MHz |
| im3 (im3_stretch) | at most -45 dBc (-55 dBc) |
| gm_corners, function_tt | 3.178 to 5.036 mS, 3.776 to 4.237 mS at tt |
| wakeup | at most 1000 ns |
| offset | within 3.162% at three sigma, 50 samples at tt |
| power | at most 12 mW at tt |
| noise_100mhz (stretch) | at most -145 dBc/Hz, an estimate from .noise |
| pm_opamp, pm_cmfb | at least 55 deg, at least 45 deg, worst of 32 codes |
| startup_current, startup_time | at least 5 uA, at most 500 ns |
| model_gm | model within 0.5 dB of the transistor chain, Gm at code 31 |
| logic_bench, logic_reset | no failure, no unknown output after reset |
| flow_violations, flow_setup, flow_hold | no violation after routing, slack at least 0 ns at slow and fast with 5% derate |
| pole_stopband, wake_cm, chain_settled, model_pole (our own) | at least 13 dB at 100 MHz, code 0; within 30 mV of 0.35 V; at most 0.05 dB; 7 to 13 MHz |

![gain against code](doc/plots/gain_code.png) ![mirrored current against frequency](doc/plots/pole.png)

The curves come from `make typical` at tt with the core extracted, drawn by `make plots`
(`tools/plot_curves.py`).

| tx_opamp | tx_rl_array |
|---|---|
| ![tx_opamp](doc/plots/tx_opamp.png) | ![tx_rl_array](doc/plots/tx_rl_array.png) |
| tx_mirror | tx_cmfb |
| ![tx_mirror](doc/plots/tx_mirror.png) | ![tx_cmfb](doc/plots/tx_cmfb.png) |

The layouts are drawn by `make layout_plots` from the GDS that `make layout` writes. Their
arrangement is described in `layout/README.md`.

## Use

Two commands do all the set-up on a fresh machine with the chip tools (ngspice 45, Icarus,
KLayout, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME`, the ihp-sg13g2 kit under
`$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make typical` | builds the logic, draws and extracts the four drawn blocks, runs every bench of the whole circuit at tt and prints the table |
| `make test` | builds the logic and runs the tests of the measurements and tools |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | runs every script in `layout/` into `build/layout/CELL.gds` |
| `make extracted` | extracts the drawn blocks with `signoff extract` and merges each schematic device's fingers (`tools/merge_fingers.py`) into `build/extracted/` |
| `make layout_plots`, `make plots` | layout pictures and main curves in `doc/plots/` |
| `make crossings` | every bench with a binding row at the six crossings, into `doc/crossings.md` (outside CI) |
| `make eta_study` | the runs behind the explanation of eta in `doc/quad.md` (outside CI) |
| `make rl_array` | writes `cells/tx_rl_array.spice` from `tools/gen_rl_array.py` |
| `make logic`, `make flow` | the logic bench and reset test, and the stock OpenROAD flow of tx_control into `build/flow` |
| `make model_params` | fits the model at tt and writes `model/tx_model_params_tt.sv`, the package that the logic bench uses |
| `make model_records` | the model's upconverted two-tone and 32-code sweep at every corner beside the transistor runs, into `doc/model_records.md` (outside CI) |

`bash .ci/run` is what CI runs: it installs the Python packages, builds the logic, draws and
extracts the layouts, runs `make test`, then `signoff run` on each configuration in `signoff/`,
checks the Gm of every corner against tt of the same run (`tools/gm_spread.py`) and prints
`signoff/pending`.

## Sign-off

`signoff` is a required tool. It runs the benches at the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) and with 50 seeded mismatch samples where the specification asks, and holds each
figure to the limits in `signoff/txmod.limits.toml`, which is an exact copy of the locked file.
`signoff/txmod.toml` adds the cells, benches, our own rows and the planted faults. Each drawn
block also has its own configuration of kind analog (`signoff/tx_opamp.toml`, `tx_cmfb.toml`,
`tx_mirror.toml`, `tx_rl_array.toml`), which checks DRC and LVS and holds one row on the block
alone. The planted layout fault sits in `signoff/tx_rl_array.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Everything not yet met or not yet built is listed in
`signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `tx_core` |
| `layout/` | one KLayout script a drawn block |
| `rtl/` | tx_sequencer, tx_gain_decoder, tx_control |
| `model/` | real-number model `tx_model.sv`, its testbench, the fit (`fit.py`), the model bench (`bench.py`) and the block decks it runs |
| `flow/` | ORFS configuration, SDC and script of tx_control |
| `benches/` | ngspice decks, bench-only parts (`tb_*`), `measure.py` |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests of the measurements, the fit and the model, their cases, planted faults |
| `tools/` | generator of the RL table, finger merge of the extractions, Gm spread check, crossings runner, generator of the probed core of the stab bench, table printers, plots |
| `doc/` | design notes, design review, notes on design failures |
