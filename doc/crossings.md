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
| ff_hot_1v14 | startup | startup_current | 26.0034 | uA | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | startup | startup_time | 92.5308 | ns | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_current | 15.7756 | uA | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_time | 191.584 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_current | 18.9631 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_time | 166.855 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_current | 25.1892 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_time | 45.6192 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_current | 16.083 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_time | 197.634 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_current | 21.2727 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_time | 178.993 | ns | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | stab | pm_opamp | 78.1849 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | pm_cmfb | 58.712 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | return_difference | 0.818209 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_opamp | 80.0334 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_cmfb | 66.3054 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | return_difference | 0.785868 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_opamp | 75.4098 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_cmfb | 58.541 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | return_difference | 0.801924 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_opamp | 74.9591 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_cmfb | 55.7982 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | return_difference | 0.814771 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_opamp | 79.9331 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_cmfb | 65.0709 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | return_difference | 0.782273 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_opamp | 81.6022 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_cmfb | 66.3808 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | return_difference | 0.798311 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole | 12.2178 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_stopband | 23.5475 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole | 7.82731 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_stopband | 25.2708 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_peak | 0.773067 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole | 12.3265 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_stopband | 23.4209 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole | 12.2759 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_stopband | 23.6211 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole | 7.88078 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_stopband | 25.3312 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_peak | 0.691367 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole | 7.4179 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_stopband | 25.9343 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_peak | 0.164939 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wakeup | 648.895 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cm | 6.03275 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cmfb_error | 10.8409 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_vcm | 4.8082 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_residual | 0.00959946 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wakeup | 560.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cm | 12.5498 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cmfb_error | 5.1411 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_vcm | 7.40873 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_residual | 0.0173748 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wakeup | 583.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cm | 6.5656 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cmfb_error | 1.18749 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_vcm | 5.37811 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_residual | 0.0137224 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wakeup | 466.295 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cm | 14.6909 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cmfb_error | 11.6982 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_vcm | 2.99268 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_residual | 0.00187103 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wakeup | 512.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cm | 9.44955 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cmfb_error | 5.41044 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_vcm | 4.03911 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_residual | 0.00375869 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wakeup | 465.821 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cm | 3.49354 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cmfb_error | 3.57289 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_vcm | 7.06643 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_residual | 0.00438233 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_range | 16.6269 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_monotonic | 0.518063 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_step | 0.563946 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_range | 16.5568 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_monotonic | 0.532583 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_step | 0.543018 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_range | 16.8312 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_monotonic | 0.533931 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_step | 0.561229 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_range | 16.8697 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_monotonic | 0.531353 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_step | 0.571773 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_range | 16.569 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_monotonic | 0.532827 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_step | 0.537336 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_range | 16.4569 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_monotonic | 0.521314 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_step | 0.54383 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3 | -56.6738 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3_stretch | -56.6738 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3 | -65.4808 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3_stretch | -65.4808 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3 | -66.8187 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3_stretch | -66.8187 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3 | -57.8007 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3_stretch | -57.8007 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3 | -65.0359 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3_stretch | -65.0359 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3 | -57.9919 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3_stretch | -57.9919 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | gm_corners | 4.07597 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | function_tt | 4.07597 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | full_conversion | 867.531 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | chain_settled | 0.0101961 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | gm_corners | 3.88215 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | function_tt | 3.88215 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | full_conversion | 867.723 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | chain_settled | 0.00622868 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | gm_corners | 4.54191 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | function_tt | 4.54191 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | full_conversion | 868.258 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | chain_settled | 0.00892321 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | gm_corners | 4.29187 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | function_tt | 4.29187 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | full_conversion | 868.258 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | chain_settled | 0.0123885 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | gm_corners | 3.78041 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | function_tt | 3.78041 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | full_conversion | 867.359 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | chain_settled | 0.0076662 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | gm_corners | 3.51993 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | function_tt | 3.51993 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | full_conversion | 867.359 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | chain_settled | 0.00822883 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | model | model_gm | 3.93844e-05 | dB | met on the schematic | model against the core extracted |
| ss_cold_1v26 | model | model_gm | -0.00469365 | dB | met on the schematic | model against the core extracted |
| ss_bcs_cold | model | model_gm | -0.00848714 | dB | met on the schematic | model against the core extracted |
| ss_bcs_hot | model | model_gm | -0.00357369 | dB | met on the schematic | model against the core extracted |
| ff_wcs_cold | model | model_gm | -0.00681698 | dB | met on the schematic | model against the core extracted |
| ff_wcs_hot | model | model_gm | -0.00305729 | dB | met on the schematic | model against the core extracted |

Each run printed these figures:

| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |
|---|---|---|---|---|---|
| ff_hot_1v14 | startup | met | iref_ua=26.003, settle_ns=92.531, vcm_v=0.34519, vbn_v=0.4856, vcn_vbn_v=0.22432, vbp_vcp_v=0.222 | 14 | `signoff sim signoff/txmod.toml startup --corner ff_hot --at vdd=1.14 -j 1 --out build/crossings/startup/ff_hot_1v14` |
| ss_cold_1v26 | startup | met | iref_ua=15.776, settle_ns=191.58, vcm_v=0.34259, vbn_v=0.51552, vcn_vbn_v=0.28679, vbp_vcp_v=0.29923 | 13 | `signoff sim signoff/txmod.toml startup --corner ss_cold --at vdd=1.26 -j 1 --out build/crossings/startup/ss_cold_1v26` |
| ss_bcs_cold | startup | met | iref_ua=18.963, settle_ns=166.85, vcm_v=0.34462, vbn_v=0.53733, vcn_vbn_v=0.28198, vbp_vcp_v=0.27966 | 13 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_cold -j 1 --out build/crossings/startup/ss_bcs_cold` |
| ss_bcs_hot | startup | met | iref_ua=25.189, settle_ns=45.619, vcm_v=0.35299, vbn_v=0.5814, vcn_vbn_v=0.26322, vbp_vcp_v=0.21907 | 14 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_hot -j 1 --out build/crossings/startup/ss_bcs_hot` |
| ff_wcs_cold | startup | met | iref_ua=16.083, settle_ns=197.63, vcm_v=0.34596, vbn_v=0.42043, vcn_vbn_v=0.23225, vbp_vcp_v=0.26968 | 17 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_cold -j 1 --out build/crossings/startup/ff_wcs_cold` |
| ff_wcs_hot | startup | met | iref_ua=21.273, settle_ns=178.99, vcm_v=0.34293, vbn_v=0.45078, vcn_vbn_v=0.21992, vbp_vcp_v=0.23805 | 13 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_hot -j 1 --out build/crossings/startup/ff_wcs_hot` |
| ff_hot_1v14 | stab | missed | pm_dm_deg=78.185, worst_dm_code=31, pm_cm_deg=58.712, worst_cm_code=31, return_dm_min=0.81821, return_dm_code=0, return_cm_min=0.74894, return_cm_code=31 | 136 | `signoff sim signoff/txmod.toml stab --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/stab/ff_hot_1v14` |
| ss_cold_1v26 | stab | missed | pm_dm_deg=80.033, worst_dm_code=31, pm_cm_deg=66.305, worst_cm_code=31, return_dm_min=0.78587, return_dm_code=0, return_cm_min=0.77447, return_cm_code=31 | 251 | `signoff sim signoff/txmod.toml stab --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/stab/ss_cold_1v26` |
| ss_bcs_cold | stab | missed | pm_dm_deg=75.41, worst_dm_code=31, pm_cm_deg=58.541, worst_cm_code=31, return_dm_min=0.80192, return_dm_code=0, return_cm_min=0.72901, return_cm_code=31 | 256 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_cold -j 1 --out build/crossings/stab/ss_bcs_cold` |
| ss_bcs_hot | stab | missed | pm_dm_deg=74.959, worst_dm_code=31, pm_cm_deg=55.798, worst_cm_code=31, return_dm_min=0.81477, return_dm_code=0, return_cm_min=0.72853, return_cm_code=31 | 160 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_hot -j 1 --out build/crossings/stab/ss_bcs_hot` |
| ff_wcs_cold | stab | missed | pm_dm_deg=79.933, worst_dm_code=31, pm_cm_deg=65.071, worst_cm_code=31, return_dm_min=0.78227, return_dm_code=0, return_cm_min=0.76488, return_cm_code=31 | 295 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_cold -j 1 --out build/crossings/stab/ff_wcs_cold` |
| ff_wcs_hot | stab | missed | pm_dm_deg=81.602, worst_dm_code=31, pm_cm_deg=66.381, worst_cm_code=31, return_dm_min=0.79831, return_dm_code=0, return_cm_min=0.79175, return_cm_code=31 | 130 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_hot -j 1 --out build/crossings/stab/ff_wcs_hot` |
| ff_hot_1v14 | pole | met | f3db_mhz=12.218, f3db_code31_mhz=10.706, f3db_code0_mhz=12.218, stop0_db=23.547, peak0_db=0 | 16 | `signoff sim signoff/txmod.toml pole --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/pole/ff_hot_1v14` |
| ss_cold_1v26 | pole | met | f3db_mhz=7.8273, f3db_code31_mhz=7.8273, f3db_code0_mhz=8.0511, stop0_db=25.271, peak0_db=0.77307 | 23 | `signoff sim signoff/txmod.toml pole --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/pole/ss_cold_1v26` |
| ss_bcs_cold | pole | met | f3db_mhz=12.326, f3db_code31_mhz=11.445, f3db_code0_mhz=12.326, stop0_db=23.421, peak0_db=0 | 20 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_cold -j 1 --out build/crossings/pole/ss_bcs_cold` |
| ss_bcs_hot | pole | met | f3db_mhz=12.276, f3db_code31_mhz=10.86, f3db_code0_mhz=12.276, stop0_db=23.621, peak0_db=0 | 16 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_hot -j 1 --out build/crossings/pole/ss_bcs_hot` |
| ff_wcs_cold | pole | met | f3db_mhz=7.8808, f3db_code31_mhz=7.8808, f3db_code0_mhz=8.0763, stop0_db=25.331, peak0_db=0.69137 | 17 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_cold -j 1 --out build/crossings/pole/ff_wcs_cold` |
| ff_wcs_hot | pole | met | f3db_mhz=7.4179, f3db_code31_mhz=7.4179, f3db_code0_mhz=7.9564, stop0_db=25.934, peak0_db=0.16494 | 14 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_hot -j 1 --out build/crossings/pole/ff_wcs_hot` |
| ff_hot_1v14 | wake | met | t_wake_ns=648.89, residual_lo_db=0.0095995, cm_end_v=0.35603, cm_error_mv=6.0328, cmfb_error_mv=10.841, vcm_error_mv=4.8082 | 48 | `signoff sim signoff/txmod.toml wake --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/wake/ff_hot_1v14` |
| ss_cold_1v26 | wake | met | t_wake_ns=560.64, residual_lo_db=0.017375, cm_end_v=0.33745, cm_error_mv=12.55, cmfb_error_mv=5.1411, vcm_error_mv=7.4087 | 49 | `signoff sim signoff/txmod.toml wake --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/wake/ss_cold_1v26` |
| ss_bcs_cold | wake | met | t_wake_ns=583.63, residual_lo_db=0.013722, cm_end_v=0.34343, cm_error_mv=6.5656, cmfb_error_mv=1.1875, vcm_error_mv=5.3781 | 50 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_cold -j 1 --out build/crossings/wake/ss_bcs_cold` |
| ss_bcs_hot | wake | met | t_wake_ns=466.3, residual_lo_db=0.001871, cm_end_v=0.36469, cm_error_mv=14.691, cmfb_error_mv=11.698, vcm_error_mv=2.9927 | 49 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_hot -j 1 --out build/crossings/wake/ss_bcs_hot` |
| ff_wcs_cold | wake | met | t_wake_ns=512.64, residual_lo_db=0.0037587, cm_end_v=0.34055, cm_error_mv=9.4496, cmfb_error_mv=5.4104, vcm_error_mv=4.0391 | 53 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_cold -j 1 --out build/crossings/wake/ff_wcs_cold` |
| ff_wcs_hot | wake | met | t_wake_ns=465.82, residual_lo_db=0.0043823, cm_end_v=0.34651, cm_error_mv=3.4935, cmfb_error_mv=3.5729, vcm_error_mv=7.0664 | 50 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_hot -j 1 --out build/crossings/wake/ff_wcs_hot` |
| ff_hot_1v14 | gain | met | range_db=16.627, min_step_db=0.51806, max_step_db=0.56395, g0_ms=0.39281, g31_ms=2.6639 | 202 | `signoff sim signoff/txmod.toml gain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/gain/ff_hot_1v14` |
| ss_cold_1v26 | gain | met | range_db=16.557, min_step_db=0.53258, max_step_db=0.54302, g0_ms=0.35062, g31_ms=2.3587 | 184 | `signoff sim signoff/txmod.toml gain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/gain/ss_cold_1v26` |
| ss_bcs_cold | gain | met | range_db=16.831, min_step_db=0.53393, max_step_db=0.56123, g0_ms=0.39353, g31_ms=2.7323 | 180 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_cold -j 1 --out build/crossings/gain/ss_bcs_cold` |
| ss_bcs_hot | gain | met | range_db=16.87, min_step_db=0.53135, max_step_db=0.57177, g0_ms=0.38068, g31_ms=2.6549 | 183 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_hot -j 1 --out build/crossings/gain/ss_bcs_hot` |
| ff_wcs_cold | gain | met | range_db=16.569, min_step_db=0.53283, max_step_db=0.53734, g0_ms=0.35851, g31_ms=2.4152 | 187 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_cold -j 1 --out build/crossings/gain/ff_wcs_cold` |
| ff_wcs_hot | gain | met | range_db=16.457, min_step_db=0.52131, max_step_db=0.54383, g0_ms=0.34328, g31_ms=2.2829 | 183 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_hot -j 1 --out build/crossings/gain/ff_wcs_hot` |
| ff_hot_1v14 | im3 | met | im3_code31_dbc=-69.651, im3_code0_dbc=-56.674, im3_dbc=-56.674, tone_error_db=0.035779 | 60 | `signoff sim signoff/txmod.toml im3 --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/im3/ff_hot_1v14` |
| ss_cold_1v26 | im3 | met | im3_code31_dbc=-65.481, im3_code0_dbc=-67.469, im3_dbc=-65.481, tone_error_db=0.010691 | 79 | `signoff sim signoff/txmod.toml im3 --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/im3/ss_cold_1v26` |
| ss_bcs_cold | im3 | met | im3_code31_dbc=-67.575, im3_code0_dbc=-66.819, im3_dbc=-66.819, tone_error_db=0.011527 | 73 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_cold -j 1 --out build/crossings/im3/ss_bcs_cold` |
| ss_bcs_hot | im3 | met | im3_code31_dbc=-67.706, im3_code0_dbc=-57.801, im3_dbc=-57.801, tone_error_db=0.031502 | 62 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_hot -j 1 --out build/crossings/im3/ss_bcs_hot` |
| ff_wcs_cold | im3 | met | im3_code31_dbc=-65.036, im3_code0_dbc=-67.773, im3_dbc=-65.036, tone_error_db=0.011178 | 60 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_cold -j 1 --out build/crossings/im3/ff_wcs_cold` |
| ff_wcs_hot | im3 | met | im3_code31_dbc=-67.472, im3_code0_dbc=-57.992, im3_dbc=-57.992, tone_error_db=0.030769 | 58 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_hot -j 1 --out build/crossings/im3/ff_wcs_hot` |
| ff_hot_1v14 | chain | met | gm_max_ms=4.076, drift_db=0.010196, gm_meter_ms=4.6739, t_full_ns=867.53, t_lo_en_ns=866.21 | 377 | `signoff sim signoff/txmod.toml chain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/chain/ff_hot_1v14` |
| ss_cold_1v26 | chain | met | gm_max_ms=3.8822, drift_db=0.0062287, gm_meter_ms=4.4553, t_full_ns=867.72, t_lo_en_ns=866.14 | 372 | `signoff sim signoff/txmod.toml chain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/chain/ss_cold_1v26` |
| ss_bcs_cold | chain | met | gm_max_ms=4.5419, drift_db=0.0089232, gm_meter_ms=5.2005, t_full_ns=868.26, t_lo_en_ns=866.57 | 369 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_cold -j 1 --out build/crossings/chain/ss_bcs_cold` |
| ss_bcs_hot | chain | met | gm_max_ms=4.2919, drift_db=0.012389, gm_meter_ms=4.9104, t_full_ns=868.26, t_lo_en_ns=866.69 | 337 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_hot -j 1 --out build/crossings/chain/ss_bcs_hot` |
| ff_wcs_cold | chain | met | gm_max_ms=3.7804, drift_db=0.0076662, gm_meter_ms=4.3422, t_full_ns=867.36, t_lo_en_ns=865.88 | 394 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_cold -j 1 --out build/crossings/chain/ff_wcs_cold` |
| ff_wcs_hot | chain | met | gm_max_ms=3.5199, drift_db=0.0082288, gm_meter_ms=4.0418, t_full_ns=867.36, t_lo_en_ns=865.95 | 404 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_hot -j 1 --out build/crossings/chain/ff_wcs_hot` |
| ff_hot_1v14 | model | met | gm_model_ms=4.0784, pole_mhz=10.706, eta=1.2024, g_shunt_us=551.12, k_mirror=2.049, feedback_ratio=0.33381, rf_rin=0.35182, pole_code0_mhz=12.218, cubic_code31=0.0093376, cubic_code0=0.05089, wake_delay_ns=0, wake_tau_ns=69.546, range_db=16.638, gm_chain_ms=4.0784, gm_error_db=3.9384e-05 | 291 | `signoff sim signoff/txmod.toml model --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/model/ff_hot_1v14` |
| ss_cold_1v26 | model | met | gm_model_ms=3.8707, pole_mhz=7.8273, eta=1.2889, g_shunt_us=472.91, k_mirror=2.048, feedback_ratio=0.35275, rf_rin=0.35178, pole_code0_mhz=8.0511, cubic_code31=0.016752, cubic_code0=0.01527, wake_delay_ns=49.063, wake_tau_ns=26.571, range_db=16.55, gm_chain_ms=3.8728, gm_error_db=-0.0046936 | 285 | `signoff sim signoff/txmod.toml model --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/model/ss_cold_1v26` |
| ss_bcs_cold | model | met | gm_model_ms=4.5317, pole_mhz=11.445, eta=1.3023, g_shunt_us=525.26, k_mirror=1.99, feedback_ratio=0.35018, rf_rin=0.35187, pole_code0_mhz=12.326, cubic_code31=0.012149, cubic_code0=0.015758, wake_delay_ns=60.337, wake_tau_ns=38.791, range_db=16.834, gm_chain_ms=4.5361, gm_error_db=-0.0084871 | 285 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_cold -j 1 --out build/crossings/model/ss_bcs_cold` |
| ss_bcs_hot | model | met | gm_model_ms=4.2981, pole_mhz=10.86, eta=1.2715, g_shunt_us=509.58, k_mirror=2.0058, feedback_ratio=0.34289, rf_rin=0.35182, pole_code0_mhz=12.276, cubic_code31=0.012427, cubic_code0=0.044604, wake_delay_ns=27.57, wake_tau_ns=30.212, range_db=16.88, gm_chain_ms=4.2998, gm_error_db=-0.0035737 | 278 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_hot -j 1 --out build/crossings/model/ss_bcs_hot` |
| ff_wcs_cold | model | met | gm_model_ms=3.7743, pole_mhz=7.8808, eta=1.2273, g_shunt_us=472.42, k_mirror=2.0961, feedback_ratio=0.35242, rf_rin=0.35178, pole_code0_mhz=8.0763, cubic_code31=0.017922, cubic_code0=0.014726, wake_delay_ns=31.579, wake_tau_ns=17.179, range_db=16.567, gm_chain_ms=3.7772, gm_error_db=-0.006817 | 281 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_cold -j 1 --out build/crossings/model/ff_wcs_cold` |
| ff_wcs_hot | model | met | gm_model_ms=3.5196, pole_mhz=7.4179, eta=1.2121, g_shunt_us=477.15, k_mirror=2.0905, feedback_ratio=0.33888, rf_rin=0.35174, pole_code0_mhz=7.9564, cubic_code31=-0.0032919, cubic_code0=0.045835, wake_delay_ns=4.5778, wake_tau_ns=39.543, range_db=16.46, gm_chain_ms=3.5208, gm_error_db=-0.0030573 | 261 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_hot -j 1 --out build/crossings/model/ff_wcs_hot` |

42 of 48 runs met every binding row. The runs took 119.4 minutes in all, added up one after the other.
