# txmod datasheet

txmod is the I-channel transmit modulator of a 5 to 6 GHz WLAN transceiver in IHP SG13G2. A
400 mV peak differential baseband input is filtered by one pole at 10 MHz, scaled by a 5-bit gain
code and delivered as a 5.5 GHz current into a 250 Ohm tank. It wakes from power-down to full
conversion gain in under 1 us. All figures below are from the schematic (no layout is drawn yet).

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

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_range | dB | 17.88 | 17.97 | 17.93 | 17.81 | 17.37 |
| gain_monotonic | dB | 0.5478 | 0.5534 | 0.5451 | 0.5479 | 0.515 |
| gain_step | dB | 0.6321 | 0.6378 | 0.6467 | 0.6214 | 0.6248 |
| pole | MHz | 9.679 | 8.178 | 7.769 | 12.26 | 11.5 |
| im3 | dBc | -56.96 | -60.84 | -53.29 | -58.74 | -46.67 |
| gm_corners | mS | 4.156 | 3.936 | 3.706 | 4.613 | 4.117 |
| wakeup | ns | 447.6 | 503.3 | 514.6 | 427.1 | 539.6 |
| offset | % | 2.564 |  |  |  |  |
| power | mW | 8.026 |  |  |  |  |
| im3_stretch | dBc | -56.96 | -60.84 | -53.29 | -58.74 | -46.67 |
| noise_100mhz | dBc/Hz | -151 | -150.4 | -150.8 | -151.4 | -151.3 |
| function_tt | mS | 4.156 |  |  |  |  |
| pm_opamp | deg | 71.49 | 70.35 | 72.62 | 69.82 | 69.77 |
| pm_cmfb | deg | 65.9 | 72.14 | 71.38 | 62 | 59.91 |
| startup_current | uA | 19.74 | 14.71 | 19.53 | 20.63 | 27.53 |
| startup_time | ns | 174 | 189.5 | 155.8 | 168.3 | 128.3 |
| pole_codes | MHz | 86.53 | 87.66 | 73.18 | 101.8 | 84.13 |
| wake_cm | mV | 4.479 | 2.029 | 6.843 | 8.644 | 2.769 |
| chain_settled | dB | 0.005165 | 0.0006557 | 0.003943 | 0.006766 | 0.01292 |

The table is printed by `tools/corner_table.py` from the values of a `signoff run signoff/txmod.toml` of all five
corners on the schematic.
offset is three sigma of 50 seeded mismatch samples at tt, and power is at tt only, as the
specification asks. pole_codes, wake_cm and chain_settled are our own rows. noise_100mhz is an
estimate from .noise of the baseband path, because ngspice has no periodic noise analysis.

## Typical operating point at tt

Read from a .op of the static bench fixture (benches/tb_static.sp) at tt on the schematic, and from the startup and gain benches of `make typical`.

| Item | Value |
|---|---|
| Reference current | 20 uA |
| Opamp input pair | 0.75 mA |
| Output stage | 0.4 mA a side |
| Mirror copies (K = 5) | 2.0 mA a side into the quad |
| Output common mode | 0.35 V |
| RL at code 31 / code 0 | 1.1 kOhm / 68 kOhm |
| Output-node shunt Gsh | about 230 uS a side (gain bench), 265 uS assumed in the RL table |
