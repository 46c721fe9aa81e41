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
| ff_hot_1v14 | startup | startup_current | 26.0036 | uA | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | startup | startup_time | 89.7981 | ns | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_current | 15.7756 | uA | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_time | 185.913 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_current | 18.963 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_time | 162.591 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_current | 25.1892 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_time | 45.7512 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_current | 16.083 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_time | 191.311 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_current | 21.2727 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_time | 174.493 | ns | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | stab | pm_opamp | 88.6962 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | pm_cmfb | 66.6287 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_opamp | 93.6092 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_cmfb | 75.2402 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_opamp | 87.4283 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_cmfb | 66.8551 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_opamp | 86.7484 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_cmfb | 61.0387 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_opamp | 93.0285 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_cmfb | 74.4419 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_opamp | 93.5223 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_cmfb | 74.9056 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole | 12.647 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_stopband | 18.508 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole | 7.96547 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_stopband | 20.4211 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole | 12.7187 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_stopband | 18.4166 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole | 12.7027 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_stopband | 18.2584 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole | 8.02995 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_stopband | 20.5962 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole | 7.68469 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_stopband | 20.4103 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wakeup | 491.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cm |  |  | not measured | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wakeup | 522.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cm | 15.7064 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wakeup | 548.85 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cm | 13.7942 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wakeup | 768.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cm | 51.8869 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wakeup | 475.505 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cm | 19.6538 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wakeup | 485.905 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cm | 7.26625 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_range | 16.596 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_monotonic | 0.517737 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_step | 0.56091 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_range | 16.6563 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_monotonic | 0.533577 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_step | 0.548606 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_range | 16.8931 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_monotonic | 0.534502 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_step | 0.565112 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_range | 16.9873 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_monotonic | 0.532446 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_step | 0.581873 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_range | 16.5227 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_monotonic | 0.531161 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_step | 0.533734 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_range | 16.4323 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_monotonic | 0.520516 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_step | 0.541629 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3 | -55.4194 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3_stretch | -55.4194 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3 | -68.7827 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3_stretch | -68.7827 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3 | -67.8841 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3_stretch | -67.8841 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3 | -62.599 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3_stretch | -62.599 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3 | -66.5285 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3_stretch | -66.5285 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3 | -57.3081 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3_stretch | -57.3081 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | gm_corners | 4.12109 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | function_tt | 4.12109 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | chain_settled | 0.0090778 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | gm_corners | 3.86775 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | function_tt | 3.86775 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | chain_settled | 0.00501757 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | gm_corners | 4.51609 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | function_tt | 4.51609 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | chain_settled | 0.00857435 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | gm_corners | 4.2559 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | function_tt | 4.2559 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | chain_settled | 0.0117887 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | gm_corners | 3.82063 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | function_tt | 3.82063 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | chain_settled | 0.00560514 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | gm_corners | 3.55155 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | function_tt | 3.55155 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | chain_settled | 0.00681372 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | model | model_gm | -0.000284891 | dB | met on the schematic | model against the core extracted |
| ss_cold_1v26 | model | model_gm | -0.00475427 | dB | met on the schematic | model against the core extracted |
| ss_bcs_cold | model | model_gm | -0.0268108 | dB | met on the schematic | model against the core extracted |
| ss_bcs_hot | model | model_gm | -0.0129363 | dB | met on the schematic | model against the core extracted |
| ff_wcs_cold | model | model_gm | -0.00206676 | dB | met on the schematic | model against the core extracted |
| ff_wcs_hot | model | model_gm | 0.00466356 | dB | met on the schematic | model against the core extracted |

Each run printed these figures:

| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |
|---|---|---|---|---|---|
| ff_hot_1v14 | startup | met | iref_ua=26.004, settle_ns=89.798, vcm_v=0.32434, vbn_v=0.48561, vcn_vbn_v=0.22432, vbp_vcp_v=0.222 | 10 | `signoff sim signoff/txmod.toml startup --corner ff_hot --at vdd=1.14 -j 1 --out build/crossings/startup/ff_hot_1v14` |
| ss_cold_1v26 | startup | met | iref_ua=15.776, settle_ns=185.91, vcm_v=0.37865, vbn_v=0.51552, vcn_vbn_v=0.28679, vbp_vcp_v=0.29923 | 10 | `signoff sim signoff/txmod.toml startup --corner ss_cold --at vdd=1.26 -j 1 --out build/crossings/startup/ss_cold_1v26` |
| ss_bcs_cold | startup | met | iref_ua=18.963, settle_ns=162.59, vcm_v=0.3588, vbn_v=0.53733, vcn_vbn_v=0.28198, vbp_vcp_v=0.27966 | 8 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_cold -j 1 --out build/crossings/startup/ss_bcs_cold` |
| ss_bcs_hot | startup | met | iref_ua=25.189, settle_ns=45.751, vcm_v=0.35389, vbn_v=0.5814, vcn_vbn_v=0.26322, vbp_vcp_v=0.21907 | 11 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_hot -j 1 --out build/crossings/startup/ss_bcs_hot` |
| ff_wcs_cold | startup | met | iref_ua=16.083, settle_ns=191.31, vcm_v=0.34861, vbn_v=0.42043, vcn_vbn_v=0.23225, vbp_vcp_v=0.26968 | 11 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_cold -j 1 --out build/crossings/startup/ff_wcs_cold` |
| ff_wcs_hot | startup | met | iref_ua=21.273, settle_ns=174.49, vcm_v=0.34151, vbn_v=0.45078, vcn_vbn_v=0.21992, vbp_vcp_v=0.23805 | 12 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_hot -j 1 --out build/crossings/startup/ff_wcs_hot` |
| ff_hot_1v14 | stab | met | pm_dm_deg=88.696, pm_cm_deg=66.629, worst_dm_code=31, worst_cm_code=31 | 110 | `signoff sim signoff/txmod.toml stab --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/stab/ff_hot_1v14` |
| ss_cold_1v26 | stab | met | pm_dm_deg=93.609, pm_cm_deg=75.24, worst_dm_code=31, worst_cm_code=31 | 207 | `signoff sim signoff/txmod.toml stab --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/stab/ss_cold_1v26` |
| ss_bcs_cold | stab | met | pm_dm_deg=87.428, pm_cm_deg=66.855, worst_dm_code=31, worst_cm_code=31 | 531 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_cold -j 1 --out build/crossings/stab/ss_bcs_cold` |
| ss_bcs_hot | stab | met | pm_dm_deg=86.748, pm_cm_deg=61.039, worst_dm_code=31, worst_cm_code=31 | 102 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_hot -j 1 --out build/crossings/stab/ss_bcs_hot` |
| ff_wcs_cold | stab | met | pm_dm_deg=93.028, pm_cm_deg=74.442, worst_dm_code=31, worst_cm_code=31 | 141 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_cold -j 1 --out build/crossings/stab/ff_wcs_cold` |
| ff_wcs_hot | stab | met | pm_dm_deg=93.522, pm_cm_deg=74.906, worst_dm_code=31, worst_cm_code=31 | 134 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_hot -j 1 --out build/crossings/stab/ff_wcs_hot` |
| ff_hot_1v14 | pole | met | f3db_mhz=12.647, f3db_code31_mhz=11.279, f3db_code0_mhz=12.647, stop0_db=18.508 | 16 | `signoff sim signoff/txmod.toml pole --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/pole/ff_hot_1v14` |
| ss_cold_1v26 | pole | met | f3db_mhz=7.9655, f3db_code31_mhz=7.9655, f3db_code0_mhz=8.3373, stop0_db=20.421 | 21 | `signoff sim signoff/txmod.toml pole --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/pole/ss_cold_1v26` |
| ss_bcs_cold | pole | met | f3db_mhz=12.719, f3db_code31_mhz=11.829, f3db_code0_mhz=12.719, stop0_db=18.417 | 15 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_cold -j 1 --out build/crossings/pole/ss_bcs_cold` |
| ss_bcs_hot | pole | met | f3db_mhz=12.703, f3db_code31_mhz=11.334, f3db_code0_mhz=12.703, stop0_db=18.258 | 14 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_hot -j 1 --out build/crossings/pole/ss_bcs_hot` |
| ff_wcs_cold | pole | met | f3db_mhz=8.0299, f3db_code31_mhz=8.0299, f3db_code0_mhz=8.3693, stop0_db=20.596 | 13 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_cold -j 1 --out build/crossings/pole/ff_wcs_cold` |
| ff_wcs_hot | pole | met | f3db_mhz=7.6847, f3db_code31_mhz=7.6847, f3db_code0_mhz=8.2535, stop0_db=20.41 | 15 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_hot -j 1 --out build/crossings/pole/ff_wcs_hot` |
| ff_hot_1v14 | wake | met | t_wake_ns=491.63, cm_end_v=0.34906, cm_error_mv=0.93584 | 33 | `signoff sim signoff/txmod.toml wake --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/wake/ff_hot_1v14` |
| ss_cold_1v26 | wake | met | t_wake_ns=522.64, cm_end_v=0.36571, cm_error_mv=15.706 | 34 | `signoff sim signoff/txmod.toml wake --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/wake/ss_cold_1v26` |
| ss_bcs_cold | wake | met | t_wake_ns=548.85, cm_end_v=0.36379, cm_error_mv=13.794 | 34 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_cold -j 1 --out build/crossings/wake/ss_bcs_cold` |
| ss_bcs_hot | wake | missed | t_wake_ns=768.63, cm_end_v=0.40189, cm_error_mv=51.887 | 31 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_hot -j 1 --out build/crossings/wake/ss_bcs_hot` |
| ff_wcs_cold | wake | met | t_wake_ns=475.5, cm_end_v=0.33035, cm_error_mv=19.654 | 30 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_cold -j 1 --out build/crossings/wake/ff_wcs_cold` |
| ff_wcs_hot | wake | met | t_wake_ns=485.9, cm_end_v=0.34273, cm_error_mv=7.2663 | 31 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_hot -j 1 --out build/crossings/wake/ff_wcs_hot` |
| ff_hot_1v14 | gain | met | range_db=16.596, min_step_db=0.51774, max_step_db=0.56091, g0_ms=0.39513, g31_ms=2.6701 | 201 | `signoff sim signoff/txmod.toml gain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/gain/ff_hot_1v14` |
| ss_cold_1v26 | gain | met | range_db=16.656, min_step_db=0.53358, max_step_db=0.54861, g0_ms=0.34255, g31_ms=2.331 | 210 | `signoff sim signoff/txmod.toml gain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/gain/ss_cold_1v26` |
| ss_bcs_cold | gain | met | range_db=16.893, min_step_db=0.5345, max_step_db=0.56511, g0_ms=0.38725, g31_ms=2.708 | 232 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_cold -j 1 --out build/crossings/gain/ss_bcs_cold` |
| ss_bcs_hot | gain | met | range_db=16.987, min_step_db=0.53245, max_step_db=0.58187, g0_ms=0.37025, g31_ms=2.6173 | 231 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_hot -j 1 --out build/crossings/gain/ss_bcs_hot` |
| ff_wcs_cold | gain | met | range_db=16.523, min_step_db=0.53116, max_step_db=0.53373, g0_ms=0.36164, g31_ms=2.4233 | 240 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_cold -j 1 --out build/crossings/gain/ff_wcs_cold` |
| ff_wcs_hot | gain | met | range_db=16.432, min_step_db=0.52052, max_step_db=0.54163, g0_ms=0.34438, g31_ms=2.2838 | 243 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_hot -j 1 --out build/crossings/gain/ff_wcs_hot` |
| ff_hot_1v14 | im3 | met | im3_code31_dbc=-64.582, im3_code0_dbc=-55.419, im3_dbc=-55.419 | 78 | `signoff sim signoff/txmod.toml im3 --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/im3/ff_hot_1v14` |
| ss_cold_1v26 | im3 | met | im3_code31_dbc=-69.268, im3_code0_dbc=-68.783, im3_dbc=-68.783 | 72 | `signoff sim signoff/txmod.toml im3 --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/im3/ss_cold_1v26` |
| ss_bcs_cold | im3 | met | im3_code31_dbc=-72.385, im3_code0_dbc=-67.884, im3_dbc=-67.884 | 70 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_cold -j 1 --out build/crossings/im3/ss_bcs_cold` |
| ss_bcs_hot | im3 | met | im3_code31_dbc=-85.098, im3_code0_dbc=-62.599, im3_dbc=-62.599 | 69 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_hot -j 1 --out build/crossings/im3/ss_bcs_hot` |
| ff_wcs_cold | im3 | met | im3_code31_dbc=-66.528, im3_code0_dbc=-67.244, im3_dbc=-66.528 | 66 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_cold -j 1 --out build/crossings/im3/ff_wcs_cold` |
| ff_wcs_hot | im3 | met | im3_code31_dbc=-69.001, im3_code0_dbc=-57.308, im3_dbc=-57.308 | 67 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_hot -j 1 --out build/crossings/im3/ff_wcs_hot` |
| ff_hot_1v14 | chain | met | gm_max_ms=4.1211, drift_db=0.0090778, gm_meter_ms=4.7411 | 404 | `signoff sim signoff/txmod.toml chain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/chain/ff_hot_1v14` |
| ss_cold_1v26 | chain | met | gm_max_ms=3.8678, drift_db=0.0050176, gm_meter_ms=4.4382 | 359 | `signoff sim signoff/txmod.toml chain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/chain/ss_cold_1v26` |
| ss_bcs_cold | chain | met | gm_max_ms=4.5161, drift_db=0.0085743, gm_meter_ms=5.1768 | 313 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_cold -j 1 --out build/crossings/chain/ss_bcs_cold` |
| ss_bcs_hot | chain | met | gm_max_ms=4.2559, drift_db=0.011789, gm_meter_ms=4.8749 | 310 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_hot -j 1 --out build/crossings/chain/ss_bcs_hot` |
| ff_wcs_cold | chain | met | gm_max_ms=3.8206, drift_db=0.0056051, gm_meter_ms=4.3939 | 372 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_cold -j 1 --out build/crossings/chain/ff_wcs_cold` |
| ff_wcs_hot | chain | met | gm_max_ms=3.5516, drift_db=0.0068137, gm_meter_ms=4.0869 | 401 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_hot -j 1 --out build/crossings/chain/ff_wcs_hot` |
| ff_hot_1v14 | model | met | gm_model_ms=4.1263, pole_mhz=11.279, eta=1.2131, g_shunt_us=555.81, k_mirror=2.049, feedback_ratio=0.33441, rf_rin=0.35182, pole_code0_mhz=12.647, cubic_code31=0.020221, cubic_code0=0.058647, wake_delay_ns=0, wake_tau_ns=51.347, range_db=16.608, gm_chain_ms=4.1264, gm_error_db=-0.00028489 | 193 | `signoff sim signoff/txmod.toml model --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/model/ff_hot_1v14` |
| ss_cold_1v26 | model | met | gm_model_ms=3.8623, pole_mhz=7.9655, eta=1.3007, g_shunt_us=459.01, k_mirror=2.048, feedback_ratio=0.3496, rf_rin=0.35178, pole_code0_mhz=8.3373, cubic_code31=0.011497, cubic_code0=0.0131, wake_delay_ns=33.697, wake_tau_ns=34.465, range_db=16.657, gm_chain_ms=3.8644, gm_error_db=-0.0047543 | 225 | `signoff sim signoff/txmod.toml model --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/model/ss_cold_1v26` |
| ss_bcs_cold | model | met | gm_model_ms=4.4982, pole_mhz=11.829, eta=1.3044, g_shunt_us=515.66, k_mirror=1.99, feedback_ratio=0.34753, rf_rin=0.35187, pole_code0_mhz=12.719, cubic_code31=0.0073999, cubic_code0=0.013901, wake_delay_ns=25.884, wake_tau_ns=55.181, range_db=16.897, gm_chain_ms=4.5121, gm_error_db=-0.026811 | 247 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_cold -j 1 --out build/crossings/model/ss_bcs_cold` |
| ss_bcs_hot | model | met | gm_model_ms=4.2641, pole_mhz=11.334, eta=1.2801, g_shunt_us=492.01, k_mirror=2.0058, feedback_ratio=0.33887, rf_rin=0.35182, pole_code0_mhz=12.703, cubic_code31=-0.0017666, cubic_code0=0.025424, wake_delay_ns=4.1197, wake_tau_ns=120.33, range_db=16.999, gm_chain_ms=4.2704, gm_error_db=-0.012936 | 228 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_hot -j 1 --out build/crossings/model/ss_bcs_hot` |
| ff_wcs_cold | model | met | gm_model_ms=3.8241, pole_mhz=8.0299, eta=1.2386, g_shunt_us=477.83, k_mirror=2.0961, feedback_ratio=0.35354, rf_rin=0.35178, pole_code0_mhz=8.3693, cubic_code31=0.016294, cubic_code0=0.015624, wake_delay_ns=18.012, wake_tau_ns=23.938, range_db=16.526, gm_chain_ms=3.825, gm_error_db=-0.0020668 | 215 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_cold -j 1 --out build/crossings/model/ff_wcs_cold` |
| ff_wcs_hot | model | met | gm_model_ms=3.5595, pole_mhz=7.6847, eta=1.2235, g_shunt_us=479.41, k_mirror=2.0905, feedback_ratio=0.33919, rf_rin=0.35174, pole_code0_mhz=8.2535, cubic_code31=0.012508, cubic_code0=0.04937, wake_delay_ns=0, wake_tau_ns=48.808, range_db=16.442, gm_chain_ms=3.5575, gm_error_db=0.0046636 | 211 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_hot -j 1 --out build/crossings/model/ff_wcs_hot` |

47 of 48 runs met every binding row. The runs took 113.9 minutes in all, added up one after the other.
