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
fresh clone of commit 7a92e40 with an empty HOME (five corners: tt is 27 C at 1.2 V, the others are
slow or fast at -20 C or 85 C and 1.14 V or 1.26 V), printed by `tools/corner_table.py`. That run
took 11 min 4 s on 8 cores with no other simulation on the machine. In that run tx_opamp, tx_cmfb,
tx_mirror and tx_rl_array come from their extracted layouts (Magic, capacitance, fingers merged per
schematic instance by `make extracted`), and tx_bias, tx_feedback and tx_quad from their schematics
("core extracted" in the table). The start-up rows hold tx_bias alone. The model rows set the model
fitted at each corner against a transistor chain of the same corner, and the logic and flow rows
run once, so their figure stands in the tt column. wake_mismatch is the slowest of eight seeded
mismatch samples at each corner, at code 0 with +400 mV. signoff prints every row of a mixed netlist
as "on the schematic". The run ends `SIGNOFF OPEN`: every locked row is met and all three planted
faults of the configuration are caught, and the one row that is not met is our own
return_difference, the smallest |1 + T| of the differential loop (0.78 to 0.81 against 0.92), which
stands in `signoff/pending` with its three attempts. Each drawn block's own configuration ends
`SIGNOFF PASS`. The Gm of every corner lies within 1 dB of tt (`tools/gm_spread.py`: +0.89 dB at
ff_cold). The crossings of the corners and the kit's skew corners are in `doc/crossings.md`. At the
six crossings return_difference is the only row missed. At the skew corners sf and fs the vcm
reference moves by 130 to 165 mV, so the common-mode rows miss and four benches stop on their
operating-point checks, which stands in `signoff/pending`. Full conversion arrives 868 ns after en at
every corner, inside the row's 1000 ns but not the 800 ns that the plan budgets, which also stands
in `signoff/pending`.

| Row | Unit | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain_range | dB | core extracted | 16.81 | 16.72 | 16.8 | 16.74 | 16.56 |
| gain_monotonic | dB | core extracted | 0.5342 | 0.5348 | 0.534 | 0.5328 | 0.5184 |
| gain_step | dB | core extracted | 0.5525 | 0.5439 | 0.5509 | 0.5476 | 0.5476 |
| pole | MHz | core extracted | 9.277 | 7.752 | 7.45 | 12.27 | 12.01 |
| im3 | dBc | core extracted | -66.1 | -65.52 | -61.2 | -66.9 | -56.09 |
| gm_corners | mS | core extracted | 4.013 | 3.821 | 3.627 | 4.446 | 4.127 |
| wakeup | ns | core extracted | 487.6 | 528.6 | 504.6 | 469.8 | 456.6 |
| offset | % | core extracted | 2.183 |  |  |  |  |
| power | mW | core extracted | 11.09 |  |  |  |  |
| im3_stretch | dBc | core extracted | -66.1 | -65.52 | -61.2 | -66.9 | -56.09 |
| noise_100mhz | dBc/Hz | core extracted | -154 | -154.2 | -153.6 | -154.4 | -153.7 |
| function_tt | mS | core extracted | 4.013 |  |  |  |  |
| pm_opamp | deg | core extracted | 77.33 | 79.55 | 78.7 | 75.8 | 78.43 |
| pm_cmfb | deg | core extracted | 62.24 | 66.54 | 65.93 | 57.67 | 58.92 |
| startup_current | uA | schematic | 19.74 | 14.71 | 19.53 | 20.63 | 27.53 |
| startup_time | ns | schematic | 179.4 | 195.8 | 160.7 | 174 | 132 |
| model_gm | dB | model, core extracted | -0.005174 | -0.002224 | 0.0009043 | -0.01219 | -0.002661 |
| logic_bench |  | RTL | 0 |  |  |  |  |
| logic_reset |  | RTL | 0 |  |  |  |  |
| flow_violations |  | routed layout | 0 |  |  |  |  |
| flow_setup | ns | routed layout | 18.15 |  |  |  |  |
| flow_hold | ns | routed layout | 0.1785 |  |  |  |  |
| pole_stopband | dB | core extracted | 24.88 | 25 | 25.52 | 23.28 | 23.46 |
| pole_peak | dB | core extracted | 0 | 0.9101 | 0.4283 | 0 | 0 |
| return_difference |  | core extracted | 0.7975 | 0.7819 | 0.7955 | 0.7982 | 0.8142 |
| wake_cm | mV | core extracted | 11.92 | 4.508 | 11.54 | 0.1348 | 9.588 |
| wake_cmfb_error | mV | core extracted | 1.541 | 3.118 | 4.397 | 4.123 | 7.692 |
| wake_vcm | mV | core extracted | 13.46 | 1.39 | 7.14 | 4.258 | 1.896 |
| wake_residual | dB | core extracted | 0.0003951 | 0.001516 | 0.001385 | 0.0001404 | 3.357e-05 |
| wake_mismatch | ns | core extracted | 528.6 | 661.4 | 664.9 | 508.6 | 556.6 |
| wake_mismatch_final | dB | core extracted | 6.966e-09 | 6.773e-09 | 7.647e-09 | 3.499e-09 | 4.113e-09 |
| full_conversion | ns | core extracted | 867.7 | 868.3 | 868.3 | 867.4 | 867.4 |
| chain_settled | dB | core extracted | 0.00868 | 0.009326 | 0.01001 | 0.00769 | 0.009316 |
| model_pole | MHz | model, core extracted | 9.277 | 7.752 | 7.45 | 11.69 | 10.84 |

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
| pole_stopband, pole_peak (our own) | at code 0, the worst level from 100 MHz to 1 GHz at least 13 dB below DC and at most 1 dB above the level at 100 MHz |
| return_difference (our own) | smallest \|1 + T\| of the differential loop over frequency at least 0.92, worst of 32 codes |
| wake_cm, wake_cmfb_error, wake_vcm (our own) | output common mode within 30 mV of 0.35 V, within 15 mV of vcm, and vcm within 15 mV of 0.35 V |
| wake_residual, full_conversion, chain_settled (our own) | mirrored current at lo_en within 0.05 dB of final; en to full conversion at most 1000 ns; at most 0.05 dB |
| wake_mismatch, wake_mismatch_final (our own) | wake-up at code 0 with +400 mV on eight seeded mismatch samples at every corner, every sample at most 1000 ns; drift of the mirrored current over the last 500 ns of each record at most 0.02 dB |
| model_pole (our own) | 7 to 13 MHz |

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
| `make crossings` | every bench with a binding row at the six crossings and the four skew corners, into `doc/crossings.md` (outside CI) |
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
