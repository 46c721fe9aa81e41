# txmod datasheet

txmod is the I-channel transmit modulator of a 5 to 6 GHz WLAN transceiver in IHP SG13G2. A
400 mV peak differential baseband input is filtered by one pole at 10 MHz, scaled by a 5-bit gain
code over 16.7 dB and delivered as a 5.5 GHz current into a 250 Ohm tank. One feedback stage does
all three: a folded-cascode opamp with Rf and Cf sets the pole, its class-A output devices drive a
bridge of rppd resistors RL under the gain code, and their current is copied twice into a
double-balanced quad. It wakes from power-down to full conversion gain in under 1 us, under a small
sequencer clocked from the 40 MHz reference.

```
 bbp/bbn ──► tx_feedback ──► tx_opamp ──gp/gn──► tx_mirror ──mp/mn──► tx_quad ──rfp/rfn──► tank
 (DAC,50Ω)   Rin Rf‖Cf Roff   folded cascode     M3/M4 ─► outp/outn    M5/M6 (×2)   ▲ lop/lon
                  ▲            PMOS input          │                      ▲           │
                  └──── outp/outn ◄────────────────┴─► tx_rl_array ◄─ th[30:0]       LO driver
                                   tx_cmfb (outp/outn ─► cmc)          ▲             ▲ lo_en
 en, clk, rst_n, gain[4:0] ──► tx_control ── bias_en, cmfb_en, th[30:0], lo_en, ready
                               tx_bias (beta multiplier, start-up, power-down) ──► every block
```

The opamp, CMFB, mirror and RL array are drawn from the kit's parametric cells, and every analog
figure below is simulated with those four blocks extracted from their layouts and the bias,
feedback network and quad as schematics. `model/tx_model.sv` is the real-number model of the
whole macro (`doc/model.md`).

## Pins of tx_core

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| bbp, bbn | in | baseband from the DAC, 0.50 V common mode, 400 mV peak differential full scale |
| lop, lon | in | LO from the LO driver, rail to rail on the LO supply, parked high while lo_en is low |
| rfp, rfn | out | quad drains, into a tank centre-tapped to vdd |
| bias_en | in | bias and reference on |
| cmfb_en | in | output stage on, output clamp released |
| th[30:0] | in | thermometer gain code, th[k] high when the code is above k |

## Pins of tx_control

| Pin | Direction | Function |
|---|---|---|
| clk | in | 40 MHz reference clock |
| rst_n | in | asynchronous reset, active low |
| en | in | modulator enable, asynchronous to clk |
| gain[4:0] | in | gain code 0 to 31, asynchronous to clk |
| bias_en, cmfb_en | out | to tx_core |
| lo_en | out | to the LO source, which parks both phases high while it is low |
| ready | out | full conversion gain, equal to lo_en |
| th[30:0] | out | to tx_core |

After en rises, bias_en follows in 50 to 75 ns, cmfb_en 300 ns later and lo_en with ready 500 ns
after that. On en low they drop in the reverse order, one a clock. A new gain code reaches th 75
to 100 ns after the pins, and only once two successive samples agree. `doc/control.md` has the
details.

## Operating conditions

| Item | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -20 to 85 C |
| Reference clock of tx_control | 40 MHz |
| LO | 5.5 GHz, rail-to-rail phases |
| Load | differential tank of 250 Ohm, Q 8, centre-tapped to vdd |

## Performance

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

The table is printed by `tools/corner_table.py` from the values of the `signoff run
signoff/txmod.toml` in one `bash .ci/run` on a fresh clone of commit 7a92e40, which ended
`SIGNOFF OPEN` with every locked row met and our own row return_difference missed (listed in
signoff/pending). The analog rows hold the core with the opamp, CMFB, mirror and RL array extracted
from their layouts ("core extracted"), and the start-up rows hold tx_bias alone, a schematic.
model_gm is the model fitted at each corner against a transistor chain at code 31 of the same
corner, and model_pole is the model's fitted pole. The logic rows come from Icarus on the RTL and
the flow rows from the routed tx_control, each run once, so their figure stands in the tt column.
offset is three sigma of 50 seeded mismatch samples at tt, and power is at tt only, as the
specification asks. wakeup runs at code 31 with +200 mV, and wake_mismatch is the slowest of eight
seeded mismatch samples at each corner at code 0 with +400 mV, the hardest case. pole is the code
(0 or 31) furthest from 10 MHz. pole_stopband, pole_peak, return_difference, wake_cm,
wake_cmfb_error, wake_vcm, wake_residual, wake_mismatch, wake_mismatch_final, full_conversion,
chain_settled and model_pole are our own rows. noise_100mhz is an estimate from .noise of the
baseband path, because ngspice has no periodic noise analysis.

## Curves

![gain against code](plots/gain_code.png) ![mirrored current against frequency](plots/pole.png)

![wake-up](plots/wake.png) ![two-tone of the model](plots/model_twotone.png)

The gain, pole and wake-up curves come from `make typical` at tt with the core extracted, drawn
by `make plots` (`tools/plot_curves.py`). The two-tone spectrum comes from the model fitted at tt,
upconverted by its LO, drawn by `make model_records` (`tools/model_records.py`). Its third-order
products sit at -69.8 dBc, where the im3 bench reads -69.3 dBc on the transistors at code 31.

## Model

The model carries the RL table with its shunt conductance, K and the closed-loop ratio, eta, one
pole, a cubic term and the wake-up time constant. Each corner's parameters are fitted by the model
bench from block runs at that corner. One `make model_records` run gave:

| Corner | Gm at code 31, model (mS) | Transistor chain (mS) | Error (dB) | Range, model / transistors (dB) |
|---|---|---|---|---|
| tt | 4.074 | 4.075 | -0.002 | 16.75 / 16.75 |
| ss_cold | 3.821 | 3.831 | -0.023 | 16.77 / 16.74 |
| ss_hot | 3.651 | 3.654 | -0.009 | 16.81 / 16.79 |
| ff_cold | 4.495 | 4.500 | -0.011 | 16.69 / 16.69 |
| ff_hot | 4.152 | 4.154 | -0.005 | 16.58 / 16.57 |

![static gain of the model and the transistors](plots/model_sweep.png)

The model holds one pole, fitted at code 31, so at code 0 it reads 0.4 to 1.2 MHz under the
transistors. The two-tone and the code sweep of every corner are in `doc/model_records.md`.

## Layout

| tx_opamp (150 x 135 um) | tx_rl_array (146 x 74 um) |
|---|---|
| ![tx_opamp](plots/tx_opamp.png) | ![tx_rl_array](plots/tx_rl_array.png) |
| tx_mirror (187 x 31 um) | tx_cmfb (105 x 54 um) |
| ![tx_mirror](plots/tx_mirror.png) | ![tx_cmfb](plots/tx_cmfb.png) |

The four drawn blocks take 0.043 mm² together, by their bounding boxes in the GDS of
`make layout`. `layout/README.md` describes their arrangement. tx_control is routed by the stock
flow (`make flow`) in its own block.

## Typical operating point at tt

Read from a .op of the pole bench (benches/tb_static.sp) at tt on the schematic, and from the
startup bench.

| Item | Value |
|---|---|
| Reference current | 20 uA |
| Opamp tail | 0.96 mA |
| Output stage (M3/M4) | 1.05 mA a side |
| Compensation followers | 0.35 mA a side |
| Mirror copies (K = 2) | about 2.1 mA a side into the quad |
| Output common mode | 0.362 V, with vcm at 0.363 V (wake bench, core extracted) |
| RL at code 31 / code 0 | 302 Ohm / 3.64 kOhm (the table of tools/gen_rl_array.py at tt) |
| Output-node shunt Gsh | 488 uS a side at tt, 427 uS at ss_hot (pole bench, codes 0 and 31) |
