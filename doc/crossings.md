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
| ff_hot_1v14 | startup | startup_time | 92.3234 | ns | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_current | 15.7756 | uA | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_time | 191.815 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_current | 18.9631 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_time | 167.39 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_current | 25.1892 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_time | 45.5953 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_current | 16.083 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_time | 197.627 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_current | 21.2726 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_time | 178.832 | ns | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | stab | pm_opamp | 78.2028 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | pm_cmfb | 58.607 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | return_difference | 0.817859 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_opamp | 80.0406 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_cmfb | 66.267 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | return_difference | 0.785566 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_opamp | 75.4177 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_cmfb | 58.4475 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | return_difference | 0.801595 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_opamp | 74.9654 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_cmfb | 55.3976 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | return_difference | 0.81443 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_opamp | 79.9408 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_cmfb | 65.0334 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | return_difference | 0.781947 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_opamp | 81.6206 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_cmfb | 66.3311 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | return_difference | 0.797924 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole | 12.2236 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_stopband | 23.5134 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole | 7.82759 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_stopband | 25.228 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_peak | 0.787652 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole | 12.3288 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_stopband | 23.3956 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole | 12.2825 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_stopband | 23.5867 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole | 7.88107 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_stopband | 25.2883 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_peak | 0.706177 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole | 7.41784 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_stopband | 25.8801 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_peak | 0.181356 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wakeup | 642.895 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cm | 12.3058 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cmfb_error | 10.8028 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_vcm | 1.503 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_residual | 0.00940236 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wakeup | 560.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cm | 6.68996 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cmfb_error | 5.14659 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_vcm | 1.54336 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_residual | 0.0172275 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wakeup | 583.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cm | 0.672288 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cmfb_error | 1.19546 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_vcm | 0.523169 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_residual | 0.0135842 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wakeup | 466.295 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cm | 21.0742 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cmfb_error | 11.7077 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_vcm | 9.36651 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_residual | 0.00173706 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wakeup | 512.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cm | 3.50894 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cmfb_error | 5.41545 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_vcm | 1.90651 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_residual | 0.00373406 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wakeup | 466.305 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cm | 2.72308 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cmfb_error | 3.53852 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_vcm | 0.815443 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_residual | 0.00425238 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_range | 16.654 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_monotonic | 0.518312 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_step | 0.566158 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_range | 16.5795 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_monotonic | 0.53307 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_step | 0.544568 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_range | 16.8501 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_monotonic | 0.534137 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_step | 0.562599 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_range | 16.8933 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_monotonic | 0.531589 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_step | 0.57374 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_range | 16.5924 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_monotonic | 0.533083 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_step | 0.53901 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_range | 16.4864 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_monotonic | 0.521595 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_step | 0.546046 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3 | -57.8029 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3_stretch | -57.8029 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3 | -65.7102 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3_stretch | -65.7102 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3 | -67.159 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3_stretch | -67.159 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3 | -58.8454 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3_stretch | -58.8454 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3 | -65.2366 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3_stretch | -65.2366 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3 | -59.1652 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3_stretch | -59.1652 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | gm_corners | 4.06712 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | function_tt | 4.06712 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | full_conversion | 867.531 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | chain_settled | 0.0100709 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | gm_corners | 3.87344 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | function_tt | 3.87344 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | full_conversion | 867.723 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | chain_settled | 0.00593652 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | gm_corners | 4.53155 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | function_tt | 4.53155 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | full_conversion | 868.258 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | chain_settled | 0.00888563 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | gm_corners | 4.28225 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | function_tt | 4.28225 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | full_conversion | 868.258 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | chain_settled | 0.0125611 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | gm_corners | 3.77194 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | function_tt | 3.77194 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | full_conversion | 867.359 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | chain_settled | 0.00646302 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | gm_corners | 3.51226 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | function_tt | 3.51226 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | full_conversion | 867.177 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | chain_settled | 0.0083014 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | model | model_gm | -0.00545554 | dB | met on the schematic | model against the core extracted |
| ss_cold_1v26 | model | model_gm | -0.00462855 | dB | met on the schematic | model against the core extracted |
| ss_bcs_cold | model | model_gm | -0.0085637 | dB | met on the schematic | model against the core extracted |
| ss_bcs_hot | model | model_gm | -0.00365419 | dB | met on the schematic | model against the core extracted |
| ff_wcs_cold | model | model_gm | -0.00687939 | dB | met on the schematic | model against the core extracted |
| ff_wcs_hot | model | model_gm | -0.00559576 | dB | met on the schematic | model against the core extracted |

Each run printed these figures:

| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |
|---|---|---|---|---|---|
| ff_hot_1v14 | startup | met | iref_ua=26.003, settle_ns=92.323, vcm_v=0.3515, vbn_v=0.4856, vcn_vbn_v=0.22432, vbp_vcp_v=0.222 | 18 | `signoff sim signoff/txmod.toml startup --corner ff_hot --at vdd=1.14 -j 1 --out build/crossings/startup/ff_hot_1v14` |
| ss_cold_1v26 | startup | met | iref_ua=15.776, settle_ns=191.81, vcm_v=0.34846, vbn_v=0.51552, vcn_vbn_v=0.28679, vbp_vcp_v=0.29923 | 18 | `signoff sim signoff/txmod.toml startup --corner ss_cold --at vdd=1.26 -j 1 --out build/crossings/startup/ss_cold_1v26` |
| ss_bcs_cold | startup | met | iref_ua=18.963, settle_ns=167.39, vcm_v=0.35052, vbn_v=0.53733, vcn_vbn_v=0.28198, vbp_vcp_v=0.27966 | 17 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_cold -j 1 --out build/crossings/startup/ss_bcs_cold` |
| ss_bcs_hot | startup | met | iref_ua=25.189, settle_ns=45.595, vcm_v=0.35937, vbn_v=0.5814, vcn_vbn_v=0.26322, vbp_vcp_v=0.21907 | 16 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_hot -j 1 --out build/crossings/startup/ss_bcs_hot` |
| ff_wcs_cold | startup | met | iref_ua=16.083, settle_ns=197.63, vcm_v=0.35191, vbn_v=0.42043, vcn_vbn_v=0.23225, vbp_vcp_v=0.26968 | 17 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_cold -j 1 --out build/crossings/startup/ff_wcs_cold` |
| ff_wcs_hot | startup | met | iref_ua=21.273, settle_ns=178.83, vcm_v=0.34918, vbn_v=0.45078, vcn_vbn_v=0.21992, vbp_vcp_v=0.23805 | 19 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_hot -j 1 --out build/crossings/startup/ff_wcs_hot` |
| ff_hot_1v14 | stab | missed | pm_dm_deg=78.203, worst_dm_code=31, pm_cm_deg=58.607, worst_cm_code=31, return_dm_min=0.81786, return_dm_code=0, return_cm_min=0.74801, return_cm_code=31 | 115 | `signoff sim signoff/txmod.toml stab --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/stab/ff_hot_1v14` |
| ss_cold_1v26 | stab | missed | pm_dm_deg=80.041, worst_dm_code=31, pm_cm_deg=66.267, worst_cm_code=31, return_dm_min=0.78557, return_dm_code=0, return_cm_min=0.7742, return_cm_code=31 | 197 | `signoff sim signoff/txmod.toml stab --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/stab/ss_cold_1v26` |
| ss_bcs_cold | stab | missed | pm_dm_deg=75.418, worst_dm_code=31, pm_cm_deg=58.447, worst_cm_code=31, return_dm_min=0.80159, return_dm_code=0, return_cm_min=0.72828, return_cm_code=31 | 231 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_cold -j 1 --out build/crossings/stab/ss_bcs_cold` |
| ss_bcs_hot | stab | missed | pm_dm_deg=74.965, worst_dm_code=31, pm_cm_deg=55.398, worst_cm_code=31, return_dm_min=0.81443, return_dm_code=0, return_cm_min=0.72481, return_cm_code=31 | 150 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_hot -j 1 --out build/crossings/stab/ss_bcs_hot` |
| ff_wcs_cold | stab | missed | pm_dm_deg=79.941, worst_dm_code=31, pm_cm_deg=65.033, worst_cm_code=31, return_dm_min=0.78195, return_dm_code=0, return_cm_min=0.76461, return_cm_code=31 | 293 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_cold -j 1 --out build/crossings/stab/ff_wcs_cold` |
| ff_wcs_hot | stab | missed | pm_dm_deg=81.621, worst_dm_code=31, pm_cm_deg=66.331, worst_cm_code=31, return_dm_min=0.79792, return_dm_code=0, return_cm_min=0.79136, return_cm_code=31 | 116 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_hot -j 1 --out build/crossings/stab/ff_wcs_hot` |
| ff_hot_1v14 | pole | met | f3db_mhz=12.224, f3db_code31_mhz=10.707, f3db_code0_mhz=12.224, stop0_db=23.513, peak0_db=0 | 17 | `signoff sim signoff/txmod.toml pole --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/pole/ff_hot_1v14` |
| ss_cold_1v26 | pole | met | f3db_mhz=7.8276, f3db_code31_mhz=7.8276, f3db_code0_mhz=8.0518, stop0_db=25.228, peak0_db=0.78765 | 25 | `signoff sim signoff/txmod.toml pole --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/pole/ss_cold_1v26` |
| ss_bcs_cold | pole | met | f3db_mhz=12.329, f3db_code31_mhz=11.447, f3db_code0_mhz=12.329, stop0_db=23.396, peak0_db=0 | 23 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_cold -j 1 --out build/crossings/pole/ss_bcs_cold` |
| ss_bcs_hot | pole | met | f3db_mhz=12.283, f3db_code31_mhz=10.862, f3db_code0_mhz=12.283, stop0_db=23.587, peak0_db=0 | 16 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_hot -j 1 --out build/crossings/pole/ss_bcs_hot` |
| ff_wcs_cold | pole | met | f3db_mhz=7.8811, f3db_code31_mhz=7.8811, f3db_code0_mhz=8.0772, stop0_db=25.288, peak0_db=0.70618 | 18 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_cold -j 1 --out build/crossings/pole/ff_wcs_cold` |
| ff_wcs_hot | pole | met | f3db_mhz=7.4178, f3db_code31_mhz=7.4178, f3db_code0_mhz=7.9582, stop0_db=25.88, peak0_db=0.18136 | 17 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_hot -j 1 --out build/crossings/pole/ff_wcs_hot` |
| ff_hot_1v14 | wake | met | t_wake_ns=642.89, residual_lo_db=0.0094024, cm_end_v=0.36231, cm_error_mv=12.306, cmfb_error_mv=10.803, vcm_error_mv=1.503 | 51 | `signoff sim signoff/txmod.toml wake --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/wake/ff_hot_1v14` |
| ss_cold_1v26 | wake | met | t_wake_ns=560.64, residual_lo_db=0.017227, cm_end_v=0.34331, cm_error_mv=6.69, cmfb_error_mv=5.1466, vcm_error_mv=1.5434 | 46 | `signoff sim signoff/txmod.toml wake --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/wake/ss_cold_1v26` |
| ss_bcs_cold | wake | met | t_wake_ns=583.63, residual_lo_db=0.013584, cm_end_v=0.34933, cm_error_mv=0.67229, cmfb_error_mv=1.1955, vcm_error_mv=0.52317 | 54 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_cold -j 1 --out build/crossings/wake/ss_bcs_cold` |
| ss_bcs_hot | wake | met | t_wake_ns=466.3, residual_lo_db=0.0017371, cm_end_v=0.37107, cm_error_mv=21.074, cmfb_error_mv=11.708, vcm_error_mv=9.3665 | 48 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_hot -j 1 --out build/crossings/wake/ss_bcs_hot` |
| ff_wcs_cold | wake | met | t_wake_ns=512.64, residual_lo_db=0.0037341, cm_end_v=0.34649, cm_error_mv=3.5089, cmfb_error_mv=5.4154, vcm_error_mv=1.9065 | 48 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_cold -j 1 --out build/crossings/wake/ff_wcs_cold` |
| ff_wcs_hot | wake | met | t_wake_ns=466.31, residual_lo_db=0.0042524, cm_end_v=0.35272, cm_error_mv=2.7231, cmfb_error_mv=3.5385, vcm_error_mv=0.81544 | 45 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_hot -j 1 --out build/crossings/wake/ff_wcs_hot` |
| ff_hot_1v14 | gain | met | range_db=16.654, min_step_db=0.51831, max_step_db=0.56616, g0_ms=0.39069, g31_ms=2.6578 | 212 | `signoff sim signoff/txmod.toml gain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/gain/ff_hot_1v14` |
| ss_cold_1v26 | gain | met | range_db=16.579, min_step_db=0.53307, max_step_db=0.54457, g0_ms=0.34889, g31_ms=2.3532 | 191 | `signoff sim signoff/txmod.toml gain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/gain/ss_cold_1v26` |
| ss_bcs_cold | gain | met | range_db=16.85, min_step_db=0.53414, max_step_db=0.5626, g0_ms=0.39167, g31_ms=2.7254 | 199 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_cold -j 1 --out build/crossings/gain/ss_bcs_cold` |
| ss_bcs_hot | gain | met | range_db=16.893, min_step_db=0.53159, max_step_db=0.57374, g0_ms=0.37871, g31_ms=2.6484 | 194 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_hot -j 1 --out build/crossings/gain/ss_bcs_hot` |
| ff_wcs_cold | gain | met | range_db=16.592, min_step_db=0.53308, max_step_db=0.53901, g0_ms=0.35672, g31_ms=2.4096 | 201 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_cold -j 1 --out build/crossings/gain/ff_wcs_cold` |
| ff_wcs_hot | gain | met | range_db=16.486, min_step_db=0.5216, max_step_db=0.54605, g0_ms=0.34134, g31_ms=2.2777 | 211 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_hot -j 1 --out build/crossings/gain/ff_wcs_hot` |
| ff_hot_1v14 | im3 | met | im3_code31_dbc=-69.585, im3_code0_dbc=-57.803, im3_dbc=-57.803, tone_error_db=0.031594 | 101 | `signoff sim signoff/txmod.toml im3 --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/im3/ff_hot_1v14` |
| ss_cold_1v26 | im3 | met | im3_code31_dbc=-65.71, im3_code0_dbc=-67.783, im3_dbc=-65.71, tone_error_db=0.010323 | 97 | `signoff sim signoff/txmod.toml im3 --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/im3/ss_cold_1v26` |
| ss_bcs_cold | im3 | met | im3_code31_dbc=-67.918, im3_code0_dbc=-67.159, im3_dbc=-67.159, tone_error_db=0.011102 | 100 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_cold -j 1 --out build/crossings/im3/ss_bcs_cold` |
| ss_bcs_hot | im3 | met | im3_code31_dbc=-69.013, im3_code0_dbc=-58.845, im3_dbc=-58.845, tone_error_db=0.028104 | 83 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_hot -j 1 --out build/crossings/im3/ss_bcs_hot` |
| ff_wcs_cold | im3 | met | im3_code31_dbc=-65.237, im3_code0_dbc=-68.054, im3_dbc=-65.237, tone_error_db=0.010795 | 84 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_cold -j 1 --out build/crossings/im3/ff_wcs_cold` |
| ff_wcs_hot | im3 | met | im3_code31_dbc=-67.072, im3_code0_dbc=-59.165, im3_dbc=-59.165, tone_error_db=0.026989 | 91 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_hot -j 1 --out build/crossings/im3/ff_wcs_hot` |
| ff_hot_1v14 | chain | met | gm_max_ms=4.0671, drift_db=0.010071, gm_meter_ms=4.6638, t_full_ns=867.53, t_lo_en_ns=866.21 | 498 | `signoff sim signoff/txmod.toml chain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/chain/ff_hot_1v14` |
| ss_cold_1v26 | chain | met | gm_max_ms=3.8734, drift_db=0.0059365, gm_meter_ms=4.445, t_full_ns=867.72, t_lo_en_ns=866.14 | 502 | `signoff sim signoff/txmod.toml chain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/chain/ss_cold_1v26` |
| ss_bcs_cold | chain | met | gm_max_ms=4.5316, drift_db=0.0088856, gm_meter_ms=5.1872, t_full_ns=868.26, t_lo_en_ns=866.57 | 481 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_cold -j 1 --out build/crossings/chain/ss_bcs_cold` |
| ss_bcs_hot | chain | met | gm_max_ms=4.2823, drift_db=0.012561, gm_meter_ms=4.8988, t_full_ns=868.26, t_lo_en_ns=866.69 | 455 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_hot -j 1 --out build/crossings/chain/ss_bcs_hot` |
| ff_wcs_cold | chain | met | gm_max_ms=3.7719, drift_db=0.006463, gm_meter_ms=4.3342, t_full_ns=867.36, t_lo_en_ns=865.88 | 515 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_cold -j 1 --out build/crossings/chain/ff_wcs_cold` |
| ff_wcs_hot | chain | met | gm_max_ms=3.5123, drift_db=0.0083014, gm_meter_ms=4.0329, t_full_ns=867.18, t_lo_en_ns=865.95 | 509 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_hot -j 1 --out build/crossings/chain/ff_wcs_hot` |
| ff_hot_1v14 | model | met | gm_model_ms=4.067, pole_mhz=10.707, eta=1.2027, g_shunt_us=546.92, k_mirror=2.049, feedback_ratio=0.33323, rf_rin=0.35182, pole_code0_mhz=12.224, cubic_code31=-0.0087883, cubic_code0=0.044656, wake_delay_ns=0, wake_tau_ns=68.929, range_db=16.665, gm_chain_ms=4.0696, gm_error_db=-0.0054555 | 339 | `signoff sim signoff/txmod.toml model --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/model/ff_hot_1v14` |
| ss_cold_1v26 | model | met | gm_model_ms=3.8623, pole_mhz=7.8276, eta=1.2891, g_shunt_us=469.93, k_mirror=2.048, feedback_ratio=0.35209, rf_rin=0.35178, pole_code0_mhz=8.0518, cubic_code31=0.016212, cubic_code0=0.014727, wake_delay_ns=49.289, wake_tau_ns=26.537, range_db=16.573, gm_chain_ms=3.8644, gm_error_db=-0.0046286 | 249 | `signoff sim signoff/txmod.toml model --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/model/ss_cold_1v26` |
| ss_bcs_cold | model | met | gm_model_ms=4.5209, pole_mhz=11.447, eta=1.3025, g_shunt_us=522.37, k_mirror=1.99, feedback_ratio=0.34942, rf_rin=0.35187, pole_code0_mhz=12.329, cubic_code31=0.011543, cubic_code0=0.01515, wake_delay_ns=60.48, wake_tau_ns=38.772, range_db=16.853, gm_chain_ms=4.5254, gm_error_db=-0.0085637 | 221 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_cold -j 1 --out build/crossings/model/ss_bcs_cold` |
| ss_bcs_hot | model | met | gm_model_ms=4.288, pole_mhz=10.862, eta=1.2718, g_shunt_us=506.05, k_mirror=2.0058, feedback_ratio=0.34221, rf_rin=0.35182, pole_code0_mhz=12.283, cubic_code31=0.0099126, cubic_code0=0.039516, wake_delay_ns=28.166, wake_tau_ns=29.948, range_db=16.904, gm_chain_ms=4.2898, gm_error_db=-0.0036542 | 211 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_hot -j 1 --out build/crossings/model/ss_bcs_hot` |
| ff_wcs_cold | model | met | gm_model_ms=3.7661, pole_mhz=7.8811, eta=1.2275, g_shunt_us=469.35, k_mirror=2.0961, feedback_ratio=0.35178, rf_rin=0.35178, pole_code0_mhz=8.0772, cubic_code31=0.017426, cubic_code0=0.014257, wake_delay_ns=31.859, wake_tau_ns=17.095, range_db=16.59, gm_chain_ms=3.7691, gm_error_db=-0.0068794 | 213 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_cold -j 1 --out build/crossings/model/ff_wcs_cold` |
| ff_wcs_hot | model | met | gm_model_ms=3.5109, pole_mhz=7.4178, eta=1.2123, g_shunt_us=473.3, k_mirror=2.0905, feedback_ratio=0.33832, rf_rin=0.35174, pole_code0_mhz=7.9582, cubic_code31=-0.012579, cubic_code0=0.040039, wake_delay_ns=4.5874, wake_tau_ns=39.712, range_db=16.489, gm_chain_ms=3.5132, gm_error_db=-0.0055958 | 210 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_hot -j 1 --out build/crossings/model/ff_wcs_hot` |

42 of 48 runs met every binding row. The runs took 129.7 minutes in all, added up one after the other.
