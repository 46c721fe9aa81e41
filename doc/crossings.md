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

| Crossing | Bench | Row | Figure | Unit | Status | Netlist |
|---|---|---|---|---|---|---|
| ff_hot_1v14 | startup | startup_current | 26.0036 | uA | met on the schematic | schematic |
| ff_hot_1v14 | startup | startup_time | 89.7981 | ns | met on the schematic | schematic |
| ss_cold_1v26 | startup | startup_current | 15.7756 | uA | met on the schematic | schematic |
| ss_cold_1v26 | startup | startup_time | 185.913 | ns | met on the schematic | schematic |
| ss_bcs_cold | startup | startup_current | 18.963 | uA | met on the schematic | schematic |
| ss_bcs_cold | startup | startup_time | 162.591 | ns | met on the schematic | schematic |
| ss_bcs_hot | startup | startup_current | 25.1892 | uA | met on the schematic | schematic |
| ss_bcs_hot | startup | startup_time | 45.7512 | ns | met on the schematic | schematic |
| ff_wcs_cold | startup | startup_current | 16.083 | uA | met on the schematic | schematic |
| ff_wcs_cold | startup | startup_time | 191.311 | ns | met on the schematic | schematic |
| ff_wcs_hot | startup | startup_current | 21.2727 | uA | met on the schematic | schematic |
| ff_wcs_hot | startup | startup_time | 174.493 | ns | met on the schematic | schematic |
| ff_hot_1v14 | stab | pm_opamp | 89.3044 | deg | met on the schematic | schematic |
| ff_hot_1v14 | stab | pm_cmfb | 52.0769 | deg | met on the schematic | schematic |
| ss_cold_1v26 | stab | pm_opamp | 94.1443 | deg | met on the schematic | schematic |
| ss_cold_1v26 | stab | pm_cmfb | 64.1683 | deg | met on the schematic | schematic |
| ss_bcs_cold | stab | pm_opamp | 88.1128 | deg | met on the schematic | schematic |
| ss_bcs_cold | stab | pm_cmfb | 51.2069 | deg | met on the schematic | schematic |
| ss_bcs_hot | stab | pm_opamp | 87.4278 | deg | met on the schematic | schematic |
| ss_bcs_hot | stab | pm_cmfb | 32.6253 | deg | missed on the schematic | schematic |
| ff_wcs_cold | stab | pm_opamp | 93.5617 | deg | met on the schematic | schematic |
| ff_wcs_cold | stab | pm_cmfb | 63.791 | deg | met on the schematic | schematic |
| ff_wcs_hot | stab | pm_opamp | 94.0156 | deg | met on the schematic | schematic |
| ff_wcs_hot | stab | pm_cmfb | 64.4734 | deg | met on the schematic | schematic |
| ff_hot_1v14 | pole | pole | 12.6085 | MHz | met on the schematic | schematic |
| ff_hot_1v14 | pole | pole_stopband | 18.4119 | dB | met on the schematic | schematic |
| ss_cold_1v26 | pole | pole | 7.93843 | MHz | met on the schematic | schematic |
| ss_cold_1v26 | pole | pole_stopband | 20.3447 | dB | met on the schematic | schematic |
| ss_bcs_cold | pole | pole | 12.6798 | MHz | met on the schematic | schematic |
| ss_bcs_cold | pole | pole_stopband | 18.3279 | dB | met on the schematic | schematic |
| ss_bcs_hot | pole | pole | 12.663 | MHz | met on the schematic | schematic |
| ss_bcs_hot | pole | pole_stopband | 18.1653 | dB | met on the schematic | schematic |
| ff_wcs_cold | pole | pole | 8.00194 | MHz | met on the schematic | schematic |
| ff_wcs_cold | pole | pole_stopband | 20.5172 | dB | met on the schematic | schematic |
| ff_wcs_hot | pole | pole | 7.66222 | MHz | met on the schematic | schematic |
| ff_wcs_hot | pole | pole_stopband | 20.3294 | dB | met on the schematic | schematic |
| ff_hot_1v14 | wake | wakeup | 477.895 | ns | met on the schematic | schematic |
| ff_hot_1v14 | wake | wake_cm | 0.955475 | mV | met on the schematic | schematic |
| ss_cold_1v26 | wake | wakeup | 525.121 | ns | met on the schematic | schematic |
| ss_cold_1v26 | wake | wake_cm | 15.7038 | mV | met on the schematic | schematic |
| ss_bcs_cold | wake | wakeup | 548.334 | ns | met on the schematic | schematic |
| ss_bcs_cold | wake | wake_cm | 13.7914 | mV | met on the schematic | schematic |
| ss_bcs_hot | wake | wakeup | 2398.19 | ns | missed on the schematic | schematic |
| ss_bcs_hot | wake | wake_cm | 63.8066 | mV | missed on the schematic | schematic |
| ff_wcs_cold | wake | wakeup | 476.305 | ns | met on the schematic | schematic |
| ff_wcs_cold | wake | wake_cm | 19.6608 | mV | met on the schematic | schematic |
| ff_wcs_hot | wake | wakeup | 483.905 | ns | met on the schematic | schematic |
| ff_wcs_hot | wake | wake_cm | 7.28249 | mV | met on the schematic | schematic |
| ff_hot_1v14 | gain | gain_range | 16.5961 | dB | met on the schematic | schematic |
| ff_hot_1v14 | gain | gain_monotonic | 0.517734 | dB | met on the schematic | schematic |
| ff_hot_1v14 | gain | gain_step | 0.561157 | dB | met on the schematic | schematic |
| ss_cold_1v26 | gain | gain_range | 16.6561 | dB | met on the schematic | schematic |
| ss_cold_1v26 | gain | gain_monotonic | 0.533565 | dB | met on the schematic | schematic |
| ss_cold_1v26 | gain | gain_step | 0.548573 | dB | met on the schematic | schematic |
| ss_bcs_cold | gain | gain_range | 16.8942 | dB | met on the schematic | schematic |
| ss_bcs_cold | gain | gain_monotonic | 0.534499 | dB | met on the schematic | schematic |
| ss_bcs_cold | gain | gain_step | 0.566285 | dB | met on the schematic | schematic |
| ss_bcs_hot | gain | gain_range | 0.678368 | dB | missed on the schematic | schematic |
| ss_bcs_hot | gain | gain_monotonic | -24.8375 | dB | missed on the schematic | schematic |
| ss_bcs_hot | gain | gain_step | 24.1641 | dB | missed on the schematic | schematic |
| ff_wcs_cold | gain | gain_range | 16.5225 | dB | met on the schematic | schematic |
| ff_wcs_cold | gain | gain_monotonic | 0.531157 | dB | met on the schematic | schematic |
| ff_wcs_cold | gain | gain_step | 0.533729 | dB | met on the schematic | schematic |
| ff_wcs_hot | gain | gain_range | 16.432 | dB | met on the schematic | schematic |
| ff_wcs_hot | gain | gain_monotonic | 0.520497 | dB | met on the schematic | schematic |
| ff_wcs_hot | gain | gain_step | 0.541574 | dB | met on the schematic | schematic |
| ff_hot_1v14 | im3 | im3 | -55.4029 | dBc | met on the schematic | schematic |
| ff_hot_1v14 | im3 | im3_stretch | -55.4029 | dBc | met on the schematic (stretch) | schematic |
| ss_cold_1v26 | im3 | im3 | -68.7736 | dBc | met on the schematic | schematic |
| ss_cold_1v26 | im3 | im3_stretch | -68.7736 | dBc | met on the schematic (stretch) | schematic |
| ss_bcs_cold | im3 | im3 | -67.8642 | dBc | met on the schematic | schematic |
| ss_bcs_cold | im3 | im3_stretch | -67.8642 | dBc | met on the schematic (stretch) | schematic |
| ss_bcs_hot | im3 | im3 | -62.5404 | dBc | met on the schematic | schematic |
| ss_bcs_hot | im3 | im3_stretch | -62.5404 | dBc | met on the schematic (stretch) | schematic |
| ff_wcs_cold | im3 | im3 | -66.8238 | dBc | met on the schematic | schematic |
| ff_wcs_cold | im3 | im3_stretch | -66.8238 | dBc | met on the schematic (stretch) | schematic |
| ff_wcs_hot | im3 | im3 | -57.2976 | dBc | met on the schematic | schematic |
| ff_wcs_hot | im3 | im3_stretch | -57.2976 | dBc | met on the schematic (stretch) | schematic |
| ff_hot_1v14 | chain | gm_corners | 4.12049 | mS | met on the schematic | schematic |
| ff_hot_1v14 | chain | function_tt | 4.12049 | mS | met on the schematic | schematic |
| ff_hot_1v14 | chain | chain_settled | 0.00906183 | dB | met on the schematic | schematic |
| ss_cold_1v26 | chain | gm_corners | 3.86762 | mS | met on the schematic | schematic |
| ss_cold_1v26 | chain | function_tt | 3.86762 | mS | met on the schematic | schematic |
| ss_cold_1v26 | chain | chain_settled | 0.00484498 | dB | met on the schematic | schematic |
| ss_bcs_cold | chain | gm_corners | 4.51551 | mS | met on the schematic | schematic |
| ss_bcs_cold | chain | function_tt | 4.51551 | mS | missed on the schematic | schematic |
| ss_bcs_cold | chain | chain_settled | 0.00904784 | dB | met on the schematic | schematic |
| ss_bcs_hot | chain | gm_corners | 1.53394 | mS | missed on the schematic | schematic |
| ss_bcs_hot | chain | function_tt | 1.53394 | mS | missed on the schematic | schematic |
| ss_bcs_hot | chain | chain_settled | 3.36664 | dB | missed on the schematic | schematic |
| ff_wcs_cold | chain | gm_corners | 3.82054 | mS | met on the schematic | schematic |
| ff_wcs_cold | chain | function_tt | 3.82054 | mS | met on the schematic | schematic |
| ff_wcs_cold | chain | chain_settled | 0.00589885 | dB | met on the schematic | schematic |
| ff_wcs_hot | chain | gm_corners | 3.55139 | mS | met on the schematic | schematic |
| ff_wcs_hot | chain | function_tt | 3.55139 | mS | missed on the schematic | schematic |
| ff_wcs_hot | chain | chain_settled | 0.00686818 | dB | met on the schematic | schematic |

Each run printed these figures:

| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |
|---|---|---|---|---|---|
| ff_hot_1v14 | startup | met | iref_ua=26.004, settle_ns=89.798, vcm_v=0.32434, vbn_v=0.48561, vcn_vbn_v=0.22432, vbp_vcp_v=0.222 | 12 | `signoff sim signoff/txmod.toml startup --corner ff_hot --at vdd=1.14 -j 1 --out build/crossings/startup/ff_hot_1v14` |
| ss_cold_1v26 | startup | met | iref_ua=15.776, settle_ns=185.91, vcm_v=0.37865, vbn_v=0.51552, vcn_vbn_v=0.28679, vbp_vcp_v=0.29923 | 12 | `signoff sim signoff/txmod.toml startup --corner ss_cold --at vdd=1.26 -j 1 --out build/crossings/startup/ss_cold_1v26` |
| ss_bcs_cold | startup | met | iref_ua=18.963, settle_ns=162.59, vcm_v=0.3588, vbn_v=0.53733, vcn_vbn_v=0.28198, vbp_vcp_v=0.27966 | 12 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_cold -j 1 --out build/crossings/startup/ss_bcs_cold` |
| ss_bcs_hot | startup | met | iref_ua=25.189, settle_ns=45.751, vcm_v=0.35389, vbn_v=0.5814, vcn_vbn_v=0.26322, vbp_vcp_v=0.21907 | 12 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_hot -j 1 --out build/crossings/startup/ss_bcs_hot` |
| ff_wcs_cold | startup | met | iref_ua=16.083, settle_ns=191.31, vcm_v=0.34861, vbn_v=0.42043, vcn_vbn_v=0.23225, vbp_vcp_v=0.26968 | 12 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_cold -j 1 --out build/crossings/startup/ff_wcs_cold` |
| ff_wcs_hot | startup | met | iref_ua=21.273, settle_ns=174.49, vcm_v=0.34151, vbn_v=0.45078, vcn_vbn_v=0.21992, vbp_vcp_v=0.23805 | 12 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_hot -j 1 --out build/crossings/startup/ff_wcs_hot` |
| ff_hot_1v14 | stab | met | pm_dm_deg=89.304, pm_cm_deg=52.077, worst_dm_code=31, worst_cm_code=31 | 98 | `signoff sim signoff/txmod.toml stab --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/stab/ff_hot_1v14` |
| ss_cold_1v26 | stab | met | pm_dm_deg=94.144, pm_cm_deg=64.168, worst_dm_code=31, worst_cm_code=31 | 188 | `signoff sim signoff/txmod.toml stab --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/stab/ss_cold_1v26` |
| ss_bcs_cold | stab | met | pm_dm_deg=88.113, pm_cm_deg=51.207, worst_dm_code=31, worst_cm_code=31 | 575 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_cold -j 1 --out build/crossings/stab/ss_bcs_cold` |
| ss_bcs_hot | stab | missed | pm_dm_deg=87.428, pm_cm_deg=32.625, worst_dm_code=31, worst_cm_code=31 | 105 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_hot -j 1 --out build/crossings/stab/ss_bcs_hot` |
| ff_wcs_cold | stab | met | pm_dm_deg=93.562, pm_cm_deg=63.791, worst_dm_code=31, worst_cm_code=31 | 139 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_cold -j 1 --out build/crossings/stab/ff_wcs_cold` |
| ff_wcs_hot | stab | met | pm_dm_deg=94.016, pm_cm_deg=64.473, worst_dm_code=31, worst_cm_code=31 | 145 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_hot -j 1 --out build/crossings/stab/ff_wcs_hot` |
| ff_hot_1v14 | pole | met | f3db_mhz=12.608, f3db_code31_mhz=11.241, f3db_code0_mhz=12.608, stop0_db=18.412 | 13 | `signoff sim signoff/txmod.toml pole --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/pole/ff_hot_1v14` |
| ss_cold_1v26 | pole | met | f3db_mhz=7.9384, f3db_code31_mhz=7.9384, f3db_code0_mhz=8.3192, stop0_db=20.345 | 14 | `signoff sim signoff/txmod.toml pole --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/pole/ss_cold_1v26` |
| ss_bcs_cold | pole | met | f3db_mhz=12.68, f3db_code31_mhz=11.778, f3db_code0_mhz=12.68, stop0_db=18.328 | 31 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_cold -j 1 --out build/crossings/pole/ss_bcs_cold` |
| ss_bcs_hot | pole | met | f3db_mhz=12.663, f3db_code31_mhz=11.288, f3db_code0_mhz=12.663, stop0_db=18.165 | 14 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_hot -j 1 --out build/crossings/pole/ss_bcs_hot` |
| ff_wcs_cold | pole | met | f3db_mhz=8.0019, f3db_code31_mhz=8.0019, f3db_code0_mhz=8.3504, stop0_db=20.517 | 15 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_cold -j 1 --out build/crossings/pole/ff_wcs_cold` |
| ff_wcs_hot | pole | met | f3db_mhz=7.6622, f3db_code31_mhz=7.6622, f3db_code0_mhz=8.2345, stop0_db=20.329 | 15 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_hot -j 1 --out build/crossings/pole/ff_wcs_hot` |
| ff_hot_1v14 | wake | met | t_wake_ns=477.89, cm_end_v=0.34904, cm_error_mv=0.95547 | 36 | `signoff sim signoff/txmod.toml wake --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/wake/ff_hot_1v14` |
| ss_cold_1v26 | wake | met | t_wake_ns=525.12, cm_end_v=0.3657, cm_error_mv=15.704 | 37 | `signoff sim signoff/txmod.toml wake --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/wake/ss_cold_1v26` |
| ss_bcs_cold | wake | met | t_wake_ns=548.33, cm_end_v=0.36379, cm_error_mv=13.791 | 38 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_cold -j 1 --out build/crossings/wake/ss_bcs_cold` |
| ss_bcs_hot | wake | missed | t_wake_ns=2398.2, cm_end_v=0.28619, cm_error_mv=63.807 | 48 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_hot -j 1 --out build/crossings/wake/ss_bcs_hot` |
| ff_wcs_cold | wake | met | t_wake_ns=476.31, cm_end_v=0.33034, cm_error_mv=19.661 | 34 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_cold -j 1 --out build/crossings/wake/ff_wcs_cold` |
| ff_wcs_hot | wake | met | t_wake_ns=483.9, cm_end_v=0.34272, cm_error_mv=7.2825 | 27 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_hot -j 1 --out build/crossings/wake/ff_wcs_hot` |
| ff_hot_1v14 | gain | met | range_db=16.596, min_step_db=0.51773, max_step_db=0.56116, g0_ms=0.39512, g31_ms=2.6702 | 97 | `signoff sim signoff/txmod.toml gain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/gain/ff_hot_1v14` |
| ss_cold_1v26 | gain | met | range_db=16.656, min_step_db=0.53356, max_step_db=0.54857, g0_ms=0.34255, g31_ms=2.331 | 102 | `signoff sim signoff/txmod.toml gain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/gain/ss_cold_1v26` |
| ss_bcs_cold | gain | met | range_db=16.894, min_step_db=0.5345, max_step_db=0.56629, g0_ms=0.3872, g31_ms=2.708 | 98 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_cold -j 1 --out build/crossings/gain/ss_bcs_cold` |
| ss_bcs_hot | gain | missed | range_db=0.67837, min_step_db=-24.837, max_step_db=24.164, g0_ms=11.519, g31_ms=12.454 | 147 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_hot -j 1 --out build/crossings/gain/ss_bcs_hot` |
| ff_wcs_cold | gain | met | range_db=16.523, min_step_db=0.53116, max_step_db=0.53373, g0_ms=0.36164, g31_ms=2.4233 | 91 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_cold -j 1 --out build/crossings/gain/ff_wcs_cold` |
| ff_wcs_hot | gain | met | range_db=16.432, min_step_db=0.5205, max_step_db=0.54157, g0_ms=0.34438, g31_ms=2.2837 | 79 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_hot -j 1 --out build/crossings/gain/ff_wcs_hot` |
| ff_hot_1v14 | im3 | met | im3_code31_dbc=-64.746, im3_code0_dbc=-55.403, im3_dbc=-55.403 | 33 | `signoff sim signoff/txmod.toml im3 --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/im3/ff_hot_1v14` |
| ss_cold_1v26 | im3 | met | im3_code31_dbc=-69.649, im3_code0_dbc=-68.774, im3_dbc=-68.774 | 29 | `signoff sim signoff/txmod.toml im3 --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/im3/ss_cold_1v26` |
| ss_bcs_cold | im3 | met | im3_code31_dbc=-73.107, im3_code0_dbc=-67.864, im3_dbc=-67.864 | 36 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_cold -j 1 --out build/crossings/im3/ss_bcs_cold` |
| ss_bcs_hot | im3 | met | im3_code31_dbc=-79.615, im3_code0_dbc=-62.54, im3_dbc=-62.54 | 31 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_hot -j 1 --out build/crossings/im3/ss_bcs_hot` |
| ff_wcs_cold | im3 | met | im3_code31_dbc=-66.824, im3_code0_dbc=-67.238, im3_dbc=-66.824 | 29 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_cold -j 1 --out build/crossings/im3/ff_wcs_cold` |
| ff_wcs_hot | im3 | met | im3_code31_dbc=-69.256, im3_code0_dbc=-57.298, im3_dbc=-57.298 | 30 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_hot -j 1 --out build/crossings/im3/ff_wcs_hot` |
| ff_hot_1v14 | chain | met | gm_max_ms=4.1205, drift_db=0.0090618, gm_meter_ms=4.7406 | 363 | `signoff sim signoff/txmod.toml chain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/chain/ff_hot_1v14` |
| ss_cold_1v26 | chain | met | gm_max_ms=3.8676, drift_db=0.004845, gm_meter_ms=4.4381 | 339 | `signoff sim signoff/txmod.toml chain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/chain/ss_cold_1v26` |
| ss_bcs_cold | chain | missed | gm_max_ms=4.5155, drift_db=0.0090478, gm_meter_ms=5.1762 | 285 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_cold -j 1 --out build/crossings/chain/ss_bcs_cold` |
| ss_bcs_hot | chain | missed | gm_max_ms=1.5339, drift_db=3.3666, gm_meter_ms=1.776 | 408 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_hot -j 1 --out build/crossings/chain/ss_bcs_hot` |
| ff_wcs_cold | chain | met | gm_max_ms=3.8205, drift_db=0.0058988, gm_meter_ms=4.3941 | 368 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_cold -j 1 --out build/crossings/chain/ff_wcs_cold` |
| ff_wcs_hot | chain | missed | gm_max_ms=3.5514, drift_db=0.0068682, gm_meter_ms=4.0864 | 362 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_hot -j 1 --out build/crossings/chain/ff_wcs_hot` |

36 of 42 runs met every binding row. The runs took 76.2 minutes in all, added up one after the other.
