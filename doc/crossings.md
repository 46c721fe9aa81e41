# Crossing runs

The five locked corners move transistors, passives, temperature and supply together, with slow
transistors always beside wcs passives at 1.14 V and fast ones beside bcs passives at 1.26 V.
The crossings pair them the other way round. Every bench that carries a binding row is run once at
each crossing before the corners count as closed. The runs are made outside CI by `make crossings`
(tools/crossings.py), one `signoff sim` a bench and crossing, each in its own folder under
build/crossings/, and this file is written from what they print.

| Crossing | Transistors | Resistors, capacitors, HBT | Temperature (C) | vdd and vdd_lo (V) | Configuration |
|---|---|---|---|---|---|
| ff_hot_1v14 | ff | bcs | 85 | 1.14 | signoff/txmod.toml |
| ss_cold_1v26 | ss | wcs | -20 | 1.26 | signoff/txmod.toml |
| ss_bcs_cold | ss | bcs | -20 | 1.14 | signoff/side/crossings.toml |
| ss_bcs_hot | ss | bcs | 85 | 1.14 | signoff/side/crossings.toml |
| ff_wcs_cold | ff | wcs | -20 | 1.26 | signoff/side/crossings.toml |
| ff_wcs_hot | ff | wcs | 85 | 1.26 | signoff/side/crossings.toml |

The supply crossings run a locked corner with `--at`, and set vdd_lo as well as vdd, because the LO
driver would otherwise stay on the corner's own supply. The passive crossings are corners of the
side configuration signoff/side/crossings.toml, which includes signoff/txmod.toml and is kept out of
signoff/ so that CI does not run it.

## Results

This is a trial run on the pole bench only.
The startup, stab, wake, gain, im3 and chain benches were not run, so the crossings are not closed.

| Crossing | Bench | Row | Figure | Unit | Status | Netlist |
|---|---|---|---|---|---|---|
| ff_hot_1v14 | pole | pole | 11.0599 | MHz | met on the schematic | schematic |
| ff_hot_1v14 | pole | pole_codes | 12.8677 | MHz | met on the schematic | schematic |
| ss_cold_1v26 | pole | pole | 8.06753 | MHz | met on the schematic | schematic |
| ss_cold_1v26 | pole | pole_codes | 8.06753 | MHz | met on the schematic | schematic |
| ss_bcs_cold | pole | pole | 12.0001 | MHz | met on the schematic | schematic |
| ss_bcs_cold | pole | pole_codes | 12.9187 | MHz | met on the schematic | schematic |
| ss_bcs_hot | pole | pole | 11.2021 | MHz | met on the schematic | schematic |
| ss_bcs_hot | pole | pole_codes | 12.915 | MHz | met on the schematic | schematic |
| ff_wcs_cold | pole | pole | 8.03067 | MHz | met on the schematic | schematic |
| ff_wcs_cold | pole | pole_codes | 8.03067 | MHz | met on the schematic | schematic |
| ff_wcs_hot | pole | pole | 7.61642 | MHz | met on the schematic | schematic |
| ff_wcs_hot | pole | pole_codes | 7.61642 | MHz | met on the schematic | schematic |

Each run printed these figures:

| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |
|---|---|---|---|---|---|
| ff_hot_1v14 | pole | met | f3db_mhz=11.06, f3db_code0_mhz=12.868, f3db_far_mhz=12.868 | 3 | `signoff sim signoff/txmod.toml pole --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/pole/ff_hot_1v14` |
| ss_cold_1v26 | pole | met | f3db_mhz=8.0675, f3db_code0_mhz=8.4545, f3db_far_mhz=8.0675 | 25 | `signoff sim signoff/txmod.toml pole --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/pole/ss_cold_1v26` |
| ss_bcs_cold | pole | met | f3db_mhz=12, f3db_code0_mhz=12.919, f3db_far_mhz=12.919 | 22 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_cold -j 1 --out build/crossings/pole/ss_bcs_cold` |
| ss_bcs_hot | pole | met | f3db_mhz=11.202, f3db_code0_mhz=12.915, f3db_far_mhz=12.915 | 29 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_hot -j 1 --out build/crossings/pole/ss_bcs_hot` |
| ff_wcs_cold | pole | met | f3db_mhz=8.0307, f3db_code0_mhz=8.4663, f3db_far_mhz=8.0307 | 6 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_cold -j 1 --out build/crossings/pole/ff_wcs_cold` |
| ff_wcs_hot | pole | met | f3db_mhz=7.6164, f3db_code0_mhz=8.359, f3db_far_mhz=7.6164 | 5 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_hot -j 1 --out build/crossings/pole/ff_wcs_hot` |

6 of 6 runs met every binding row. The runs took 1.5 minutes in all, added up one after the other.
