# txmod datasheet

txmod is the I-channel transmit modulator of a 5 to 6 GHz WLAN transceiver in IHP SG13G2. A
400 mV peak differential baseband input is filtered by one pole at 10 MHz, scaled by a 5-bit gain
code and delivered as a 5.5 GHz current into a 250 Ohm tank. It wakes from power-down to full
conversion gain in under 1 us. The opamp, CMFB, mirror and RL array are drawn, and every figure
below is simulated with those four blocks extracted from their layouts and the bias, feedback
network and quad as schematics.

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

tx_control drives bias_en, cmfb_en and th[30:0], and gives lo_en and ready to the LO source and
the host. Its pins are in `doc/control.md`.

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
| pole_stopband | dB | core extracted | 19.63 | 20.34 | 20.14 | 18.57 | 18.49 |
| wake_cm | mV | core extracted | 2.429 | 0.1052 | 15.37 | 9.635 | 12.52 |
| chain_settled | dB | core extracted | 0.007271 | 0.001589 | 0.007306 | 0.006537 | 0.008648 |

The table is printed by `tools/corner_table.py` from the values of a `signoff run signoff/txmod.toml`
of all five corners with the core extracted (the start-up rows hold tx_bias alone, a schematic).
offset is three sigma of 50 seeded mismatch samples at tt, and power is at tt only, as the
specification asks. pole is the code (0 or 31) furthest from 10 MHz. pole_stopband, wake_cm and
chain_settled are our own rows. noise_100mhz is an
estimate from .noise of the baseband path, because ngspice has no periodic noise analysis.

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
| Output common mode | 0.35 V |
| RL at code 31 / code 0 | 302 Ohm / 3.64 kOhm (the table of tools/gen_rl_array.py at tt) |
| Output-node shunt Gsh | 488 uS a side at tt, 427 uS at ss_hot (pole bench, codes 0 and 31) |
