# Crossing runs

The five locked corners move transistors, passives, temperature and supply together, with slow
transistors always beside wcs passives at 1.14 V and fast ones beside bcs passives at 1.26 V.
The crossings pair them the other way round, and the kit's skew corners (sf is slow NMOS with fast
PMOS, fs the reverse) move the two device types apart. Every bench that carries a binding row is run
once at each crossing before the corners count as closed. The runs are made outside CI by `make crossings`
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
| sf_tt | sf | typical | 27 | 1.2 | signoff/side/crossings.toml |
| sf_wcs_cold | sf | wcs | -20 | 1.14 | signoff/side/crossings.toml |
| fs_tt | fs | typical | 27 | 1.2 | signoff/side/crossings.toml |
| fs_bcs_hot | fs | bcs | 85 | 1.14 | signoff/side/crossings.toml |

The supply crossings run a locked corner with `--at`, and set vdd_lo as well as vdd, because the LO
driver would otherwise stay on the corner's own supply. The passive and skew crossings are corners of
the side configuration signoff/side/crossings.toml, which includes signoff/txmod.toml and is kept out
of signoff/ so that CI does not run it. Rows with mismatch samples run their samples at every crossing.

## Results

| Crossing | Bench | Row | Figure | Unit | Status | Netlist |
|---|---|---|---|---|---|---|
| ff_hot_1v14 | startup | startup_current | 26.0033 | uA | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | startup | startup_time | 93.0858 | ns | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_current | 15.7756 | uA | met on the schematic | schematic (tx_bias) |
| ss_cold_1v26 | startup | startup_time | 192.291 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_current | 18.9631 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_cold | startup | startup_time | 167.897 | ns | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_current | 25.1892 | uA | met on the schematic | schematic (tx_bias) |
| ss_bcs_hot | startup | startup_time | 46.6982 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_current | 16.083 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_cold | startup | startup_time | 199.043 | ns | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_current | 21.2726 | uA | met on the schematic | schematic (tx_bias) |
| ff_wcs_hot | startup | startup_time | 180.218 | ns | met on the schematic | schematic (tx_bias) |
| sf_tt | startup | startup_current | 20.0317 | uA | met on the schematic | schematic (tx_bias) |
| sf_tt | startup | startup_time | 178.762 | ns | met on the schematic | schematic (tx_bias) |
| sf_wcs_cold | startup | startup_current | 15.1509 | uA | met on the schematic | schematic (tx_bias) |
| sf_wcs_cold | startup | startup_time | 197.59 | ns | met on the schematic | schematic (tx_bias) |
| fs_tt | startup | startup_current | 19.4324 | uA | met on the schematic | schematic (tx_bias) |
| fs_tt | startup | startup_time | 179.786 | ns | met on the schematic | schematic (tx_bias) |
| fs_bcs_hot | startup | startup_current | 25.2497 | uA | met on the schematic | schematic (tx_bias) |
| fs_bcs_hot | startup | startup_time | 77.4811 | ns | met on the schematic | schematic (tx_bias) |
| ff_hot_1v14 | stab | pm_opamp | 78.1956 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | pm_cmfb | 58.3742 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | stab | return_difference | 0.817511 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_opamp | 80.0411 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | pm_cmfb | 66.2733 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | stab | return_difference | 0.785574 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_opamp | 75.419 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | pm_cmfb | 58.4238 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | stab | return_difference | 0.801383 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_opamp | 74.9694 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | pm_cmfb | 55.5128 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | stab | return_difference | 0.814211 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_opamp | 79.9393 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | pm_cmfb | 65.016 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | stab | return_difference | 0.781939 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_opamp | 81.6151 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | pm_cmfb | 66.0985 | deg | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | stab | return_difference | 0.797993 |  | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | stab | pm_opamp |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.218 V, operating point off; see build/crossings/stab/sf_tt/spec/stab/sf_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | stab | pm_cmfb |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.218 V, operating point off; see build/crossings/stab/sf_tt/spec/stab/sf_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | stab | return_difference |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.218 V, operating point off; see build/crossings/stab/sf_tt/spec/stab/sf_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | stab | pm_opamp |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.208 V, operating point off; see build/crossings/stab/sf_wcs_cold/spec/stab/sf_wcs_cold/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | stab | pm_cmfb |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.208 V, operating point off; see build/crossings/stab/sf_wcs_cold/spec/stab/sf_wcs_cold/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | stab | return_difference |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.208 V, operating point off; see build/crossings/stab/sf_wcs_cold/spec/stab/sf_wcs_cold/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | stab | pm_opamp |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.501 V, operating point off; see build/crossings/stab/fs_tt/spec/stab/fs_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | stab | pm_cmfb |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.501 V, operating point off; see build/crossings/stab/fs_tt/spec/stab/fs_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | stab | return_difference |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.501 V, operating point off; see build/crossings/stab/fs_tt/spec/stab/fs_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | stab | pm_opamp |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.514 V, operating point off; see build/crossings/stab/fs_bcs_hot/spec/stab/fs_bcs_hot/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | stab | pm_cmfb |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.514 V, operating point off; see build/crossings/stab/fs_bcs_hot/spec/stab/fs_bcs_hot/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | stab | return_difference |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, the post of bench stab exited with 1: measure stab: code 0: output common mode 0.514 V, operating point off; see build/crossings/stab/fs_bcs_hot/spec/stab/fs_bcs_hot/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole | 12.0131 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_stopband | 23.4834 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole | 7.82557 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_stopband | 25.2187 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | pole | pole_peak | 0.789035 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole | 12.2421 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_stopband | 23.3886 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole | 12.0636 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_stopband | 23.5543 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | pole | pole_peak | 0.0 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole | 7.8778 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_stopband | 25.2765 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | pole | pole_peak | 0.709486 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole | 7.40976 | MHz | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_stopband | 25.8532 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | pole | pole_peak | 0.185351 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | pole | pole |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, ngspice: exit code 1; see build/crossings/pole/sf_tt/spec/pole/sf_tt/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | pole | pole_stopband |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, ngspice: exit code 1; see build/crossings/pole/sf_tt/spec/pole/sf_tt/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | pole | pole_peak |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, ngspice: exit code 1; see build/crossings/pole/sf_tt/spec/pole/sf_tt/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | pole | pole |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, ngspice: exit code 1; see build/crossings/pole/sf_wcs_cold/spec/pole/sf_wcs_cold/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | pole | pole_stopband |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, ngspice: exit code 1; see build/crossings/pole/sf_wcs_cold/spec/pole/sf_wcs_cold/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | pole | pole_peak |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, ngspice: exit code 1; see build/crossings/pole/sf_wcs_cold/spec/pole/sf_wcs_cold/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | pole | pole |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, ngspice: exit code 1; see build/crossings/pole/fs_tt/spec/pole/fs_tt/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | pole | pole_stopband |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, ngspice: exit code 1; see build/crossings/pole/fs_tt/spec/pole/fs_tt/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | pole | pole_peak |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, ngspice: exit code 1; see build/crossings/pole/fs_tt/spec/pole/fs_tt/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | pole | pole |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, ngspice: exit code 1; see build/crossings/pole/fs_bcs_hot/spec/pole/fs_bcs_hot/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | pole | pole_stopband |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, ngspice: exit code 1; see build/crossings/pole/fs_bcs_hot/spec/pole/fs_bcs_hot/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | pole | pole_peak |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, ngspice: exit code 1; see build/crossings/pole/fs_bcs_hot/spec/pole/fs_bcs_hot/run.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wakeup | 610.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cm | 12.3002 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_cmfb_error | 10.7972 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_vcm | 1.50298 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_residual | 3.02079e-05 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_mismatch | 552.835 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | wake | wake_mismatch_final | 1.4549e-09 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wakeup | 508.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cm | 6.6957 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_cmfb_error | 5.15233 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_vcm | 1.54336 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_residual | 0.00102585 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_mismatch | 544.137 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | wake | wake_mismatch_final | 6.86727e-10 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wakeup | 494.3 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cm | 0.67984 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_cmfb_error | 1.20301 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_vcm | 0.523168 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_residual | 0.000226167 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_mismatch | 675.743 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | wake | wake_mismatch_final | 1.89221e-09 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wakeup | 708.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cm | 21.0615 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_cmfb_error | 11.695 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_vcm | 9.36651 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_residual | 0.00222814 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_mismatch | 681.058 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | wake | wake_mismatch_final | 1.689e-09 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wakeup | 492.905 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cm | 3.51421 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_cmfb_error | 5.42072 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_vcm | 1.90651 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_residual | 0.000758913 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_mismatch | 525.137 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | wake | wake_mismatch_final | 4.29518e-09 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wakeup | 483.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cm | 2.71988 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_cmfb_error | 3.53534 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_vcm | 0.815459 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_residual | 0.000732242 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_mismatch | 531.637 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | wake | wake_mismatch_final | 5.81126e-09 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wakeup | 479.632 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wake_cm | 132.497 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wake_cmfb_error | 1.52885 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wake_vcm | 130.968 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wake_residual | 0.00111008 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wake_mismatch | 567.9 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | wake | wake_mismatch_final | 9.43366e-10 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wakeup | 508.627 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wake_cm | 142.012 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wake_cmfb_error | 3.62566 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wake_vcm | 138.386 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wake_residual | 0.00158571 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wake_mismatch | 594.127 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | wake | wake_mismatch_final | 1.35682e-08 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wakeup | 569.375 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wake_cm | 151.343 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wake_cmfb_error | 1.41713 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wake_vcm | 152.76 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wake_residual | 0.000506101 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wake_mismatch | 540.148 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | wake | wake_mismatch_final | 3.56637e-10 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wakeup | 617.127 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wake_cm | 163.473 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wake_cmfb_error | 12.8267 | mV | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wake_vcm | 150.646 | mV | missed on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wake_residual | 2.77149e-05 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wake_mismatch | 597.561 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | wake | wake_mismatch_final | 2.0496e-09 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_range | 16.6623 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_monotonic | 0.51854 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | gain | gain_step | 0.556074 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_range | 16.5781 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_monotonic | 0.533191 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | gain | gain_step | 0.535438 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_range | 16.8531 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_monotonic | 0.534257 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | gain | gain_step | 0.555417 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_range | 16.9026 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_monotonic | 0.531834 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | gain | gain_step | 0.561955 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_range | 16.595 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_monotonic | 0.533162 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | gain | gain_step | 0.536177 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_range | 16.4925 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_monotonic | 0.521773 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | gain | gain_step | 0.538499 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | gain | gain_range | 15.5897 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | gain | gain_monotonic | 0.469767 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | gain | gain_step | 0.520692 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | gain | gain_range | 15.968 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | gain | gain_monotonic | 0.492766 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | gain | gain_step | 0.526252 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | gain | gain_range | 17.2796 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | gain | gain_monotonic | 0.538536 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | gain | gain_step | 0.587015 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | gain | gain_range | 17.1081 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | gain | gain_monotonic | 0.52613 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | gain | gain_step | 0.585087 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3 | -57.9099 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | im3 | im3_stretch | -57.9099 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3 | -65.7023 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | im3 | im3_stretch | -65.7023 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3 | -67.263 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | im3 | im3_stretch | -67.263 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3 | -59.0212 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | im3 | im3_stretch | -59.0212 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3 | -65.239 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | im3 | im3_stretch | -65.239 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3 | -59.1755 | dBc | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | im3 | im3_stretch | -59.1755 | dBc | met on the schematic (stretch) | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | im3 | im3 |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.218 V, operating point off; see build/crossings/im3/sf_tt/spec/im3/sf_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | im3 | im3_stretch |  |  | not measured (stretch): 1 of 1 runs gave no value: at sf_tt, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.218 V, operating point off; see build/crossings/im3/sf_tt/spec/im3/sf_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | im3 | im3 |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.208 V, operating point off; see build/crossings/im3/sf_wcs_cold/spec/im3/sf_wcs_cold/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | im3 | im3_stretch |  |  | not measured (stretch): 1 of 1 runs gave no value: at sf_wcs_cold, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.208 V, operating point off; see build/crossings/im3/sf_wcs_cold/spec/im3/sf_wcs_cold/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | im3 | im3 |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.501 V, operating point off; see build/crossings/im3/fs_tt/spec/im3/fs_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | im3 | im3_stretch |  |  | not measured (stretch): 1 of 1 runs gave no value: at fs_tt, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.501 V, operating point off; see build/crossings/im3/fs_tt/spec/im3/fs_tt/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | im3 | im3 |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.514 V, operating point off; see build/crossings/im3/fs_bcs_hot/spec/im3/fs_bcs_hot/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | im3 | im3_stretch |  |  | not measured (stretch): 1 of 1 runs gave no value: at fs_bcs_hot, the post of bench im3 exited with 1: measure im3: code 31: output common mode 0.514 V, operating point off; see build/crossings/im3/fs_bcs_hot/spec/im3/fs_bcs_hot/post.log | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | gm_corners | 4.06741 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | function_tt | 4.06741 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | full_conversion | 867.531 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | chain | chain_settled | 0.00976418 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | gm_corners | 3.86006 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | function_tt | 3.86006 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | full_conversion | 867.723 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_cold_1v26 | chain | chain_settled | 0.0077833 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | gm_corners | 4.51875 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | function_tt | 4.51875 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | full_conversion | 868.258 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_cold | chain | chain_settled | 0.0108061 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | gm_corners | 4.27884 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | function_tt | 4.27884 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | full_conversion | 868.258 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ss_bcs_hot | chain | chain_settled | 0.0131161 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | gm_corners | 3.7697 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | function_tt | 3.7697 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | full_conversion | 867.359 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_cold | chain | chain_settled | 0.00696958 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | gm_corners | 3.51104 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | function_tt | 3.51104 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | full_conversion | 867.177 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_wcs_hot | chain | chain_settled | 0.00786005 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | chain | gm_corners | 4.25172 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | chain | function_tt | 4.25172 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | chain | full_conversion | 867.536 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_tt | chain | chain_settled | 0.0177335 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | chain | gm_corners | 3.91604 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | chain | function_tt | 3.91604 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | chain | full_conversion | 867.713 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| sf_wcs_cold | chain | chain_settled | 0.00943584 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | chain | gm_corners | 3.93824 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | chain | function_tt | 3.93824 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | chain | full_conversion | 867.718 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_tt | chain | chain_settled | 0.010423 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | chain | gm_corners | 4.07631 | mS | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | chain | function_tt | 4.07631 | mS | not judged, a row of the typical corner alone | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | chain | full_conversion | 867.895 | ns | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| fs_bcs_hot | chain | chain_settled | 0.0102823 | dB | met on the schematic | core extracted, tx_bias, tx_feedback and tx_quad schematic |
| ff_hot_1v14 | model | model_gm | -0.0054593 | dB | met on the schematic | model against the core extracted |
| ss_cold_1v26 | model | model_gm | -0.00472589 | dB | met on the schematic | model against the core extracted |
| ss_bcs_cold | model | model_gm | -0.00856013 | dB | met on the schematic | model against the core extracted |
| ss_bcs_hot | model | model_gm | -0.00353828 | dB | met on the schematic | model against the core extracted |
| ff_wcs_cold | model | model_gm | -0.0069055 | dB | met on the schematic | model against the core extracted |
| ff_wcs_hot | model | model_gm | -0.00555603 | dB | met on the schematic | model against the core extracted |
| sf_tt | model | model_gm |  |  | not measured: 1 of 1 runs gave no value: at sf_tt, the command of bench model exited with 1: model bench: deck core: ngspice exited 1, see build/crossings/model/sf_tt/spec/model/sf_tt/core.log; see build/crossings/model/sf_tt/spec/model/sf_tt/command.log | model against the core extracted |
| sf_wcs_cold | model | model_gm |  |  | not measured: 1 of 1 runs gave no value: at sf_wcs_cold, the command of bench model exited with 1: model bench: deck core: ngspice exited 1, see build/crossings/model/sf_wcs_cold/spec/model/sf_wcs_cold/core.log; see build/crossings/model/sf_wcs_cold/spec/model/sf_wcs_cold/command.log | model against the core extracted |
| fs_tt | model | model_gm |  |  | not measured: 1 of 1 runs gave no value: at fs_tt, the command of bench model exited with 1: model bench: deck core: ngspice exited 1, see build/crossings/model/fs_tt/spec/model/fs_tt/core.log; see build/crossings/model/fs_tt/spec/model/fs_tt/command.log | model against the core extracted |
| fs_bcs_hot | model | model_gm |  |  | not measured: 1 of 1 runs gave no value: at fs_bcs_hot, the command of bench model exited with 1: model bench: deck core: ngspice exited 1, see build/crossings/model/fs_bcs_hot/spec/model/fs_bcs_hot/core.log; see build/crossings/model/fs_bcs_hot/spec/model/fs_bcs_hot/command.log | model against the core extracted |

Each run printed these figures:

| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |
|---|---|---|---|---|---|
| ff_hot_1v14 | startup | met | iref_ua=26.003, settle_ns=93.086, vcm_v=0.3515, vbn_v=0.4856, vcn_vbn_v=0.22432, vbp_vcp_v=0.22218 | 8 | `signoff sim signoff/txmod.toml startup --corner ff_hot --at vdd=1.14 -j 1 --out build/crossings/startup/ff_hot_1v14` |
| ss_cold_1v26 | startup | met | iref_ua=15.776, settle_ns=192.29, vcm_v=0.34846, vbn_v=0.51552, vcn_vbn_v=0.28679, vbp_vcp_v=0.29952 | 7 | `signoff sim signoff/txmod.toml startup --corner ss_cold --at vdd=1.26 -j 1 --out build/crossings/startup/ss_cold_1v26` |
| ss_bcs_cold | startup | met | iref_ua=18.963, settle_ns=167.9, vcm_v=0.35052, vbn_v=0.53733, vcn_vbn_v=0.28198, vbp_vcp_v=0.27996 | 9 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_cold -j 1 --out build/crossings/startup/ss_bcs_cold` |
| ss_bcs_hot | startup | met | iref_ua=25.189, settle_ns=46.698, vcm_v=0.35937, vbn_v=0.5814, vcn_vbn_v=0.26322, vbp_vcp_v=0.21924 | 7 | `signoff sim signoff/side/crossings.toml startup --corner ss_bcs_hot -j 1 --out build/crossings/startup/ss_bcs_hot` |
| ff_wcs_cold | startup | met | iref_ua=16.083, settle_ns=199.04, vcm_v=0.35191, vbn_v=0.42043, vcn_vbn_v=0.23225, vbp_vcp_v=0.26991 | 7 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_cold -j 1 --out build/crossings/startup/ff_wcs_cold` |
| ff_wcs_hot | startup | met | iref_ua=21.273, settle_ns=180.22, vcm_v=0.34918, vbn_v=0.45078, vcn_vbn_v=0.21992, vbp_vcp_v=0.23822 | 7 | `signoff sim signoff/side/crossings.toml startup --corner ff_wcs_hot -j 1 --out build/crossings/startup/ff_wcs_hot` |
| sf_tt | startup | met | iref_ua=20.032, settle_ns=178.76, vcm_v=0.21903, vbn_v=0.51681, vcn_vbn_v=0.27335, vbp_vcp_v=0.24824 | 8 | `signoff sim signoff/side/crossings.toml startup --corner sf_tt -j 1 --out build/crossings/startup/sf_tt` |
| sf_wcs_cold | startup | met | iref_ua=15.151, settle_ns=197.59, vcm_v=0.21161, vbn_v=0.48837, vcn_vbn_v=0.27001, vbp_vcp_v=0.25446 | 8 | `signoff sim signoff/side/crossings.toml startup --corner sf_wcs_cold -j 1 --out build/crossings/startup/sf_wcs_cold` |
| fs_tt | startup | met | iref_ua=19.432, settle_ns=179.79, vcm_v=0.50276, vbn_v=0.46353, vcn_vbn_v=0.23643, vbp_vcp_v=0.28675 | 8 | `signoff sim signoff/side/crossings.toml startup --corner fs_tt -j 1 --out build/crossings/startup/fs_tt` |
| fs_bcs_hot | startup | met | iref_ua=25.25, settle_ns=77.481, vcm_v=0.50065, vbn_v=0.50534, vcn_vbn_v=0.23129, vbp_vcp_v=0.23308 | 7 | `signoff sim signoff/side/crossings.toml startup --corner fs_bcs_hot -j 1 --out build/crossings/startup/fs_bcs_hot` |
| ff_hot_1v14 | stab | missed | pm_dm_deg=78.196, worst_dm_code=31, pm_cm_deg=58.374, worst_cm_code=31, return_dm_min=0.81751, return_dm_code=0, return_cm_min=0.74687, return_cm_code=31 | 90 | `signoff sim signoff/txmod.toml stab --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/stab/ff_hot_1v14` |
| ss_cold_1v26 | stab | missed | pm_dm_deg=80.041, worst_dm_code=31, pm_cm_deg=66.273, worst_cm_code=31, return_dm_min=0.78557, return_dm_code=0, return_cm_min=0.77547, return_cm_code=31 | 123 | `signoff sim signoff/txmod.toml stab --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/stab/ss_cold_1v26` |
| ss_bcs_cold | stab | missed | pm_dm_deg=75.419, worst_dm_code=31, pm_cm_deg=58.424, worst_cm_code=31, return_dm_min=0.80138, return_dm_code=0, return_cm_min=0.72928, return_cm_code=31 | 152 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_cold -j 1 --out build/crossings/stab/ss_bcs_cold` |
| ss_bcs_hot | stab | missed | pm_dm_deg=74.969, worst_dm_code=31, pm_cm_deg=55.513, worst_cm_code=31, return_dm_min=0.81421, return_dm_code=0, return_cm_min=0.725, return_cm_code=31 | 100 | `signoff sim signoff/side/crossings.toml stab --corner ss_bcs_hot -j 1 --out build/crossings/stab/ss_bcs_hot` |
| ff_wcs_cold | stab | missed | pm_dm_deg=79.939, worst_dm_code=31, pm_cm_deg=65.016, worst_cm_code=31, return_dm_min=0.78194, return_dm_code=0, return_cm_min=0.76572, return_cm_code=31 | 112 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_cold -j 1 --out build/crossings/stab/ff_wcs_cold` |
| ff_wcs_hot | stab | missed | pm_dm_deg=81.615, worst_dm_code=31, pm_cm_deg=66.099, worst_cm_code=31, return_dm_min=0.79799, return_dm_code=0, return_cm_min=0.79166, return_cm_code=31 | 76 | `signoff sim signoff/side/crossings.toml stab --corner ff_wcs_hot -j 1 --out build/crossings/stab/ff_wcs_hot` |
| sf_tt | stab | no figures | none (exit 1), see build/crossings/stab/sf_tt.log | 106 | `signoff sim signoff/side/crossings.toml stab --corner sf_tt -j 1 --out build/crossings/stab/sf_tt` |
| sf_wcs_cold | stab | no figures | none (exit 1), see build/crossings/stab/sf_wcs_cold.log | 124 | `signoff sim signoff/side/crossings.toml stab --corner sf_wcs_cold -j 1 --out build/crossings/stab/sf_wcs_cold` |
| fs_tt | stab | no figures | none (exit 1), see build/crossings/stab/fs_tt.log | 105 | `signoff sim signoff/side/crossings.toml stab --corner fs_tt -j 1 --out build/crossings/stab/fs_tt` |
| fs_bcs_hot | stab | no figures | none (exit 1), see build/crossings/stab/fs_bcs_hot.log | 81 | `signoff sim signoff/side/crossings.toml stab --corner fs_bcs_hot -j 1 --out build/crossings/stab/fs_bcs_hot` |
| ff_hot_1v14 | pole | met | f3db_mhz=12.013, f3db_code31_mhz=10.691, f3db_code0_mhz=12.013, stop0_db=23.483, peak0_db=0 | 9 | `signoff sim signoff/txmod.toml pole --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/pole/ff_hot_1v14` |
| ss_cold_1v26 | pole | met | f3db_mhz=7.8256, f3db_code31_mhz=7.8256, f3db_code0_mhz=8.0131, stop0_db=25.219, peak0_db=0.78904 | 12 | `signoff sim signoff/txmod.toml pole --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/pole/ss_cold_1v26` |
| ss_bcs_cold | pole | met | f3db_mhz=12.242, f3db_code31_mhz=11.441, f3db_code0_mhz=12.242, stop0_db=23.389, peak0_db=0 | 13 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_cold -j 1 --out build/crossings/pole/ss_bcs_cold` |
| ss_bcs_hot | pole | met | f3db_mhz=12.064, f3db_code31_mhz=10.845, f3db_code0_mhz=12.064, stop0_db=23.554, peak0_db=0 | 10 | `signoff sim signoff/side/crossings.toml pole --corner ss_bcs_hot -j 1 --out build/crossings/pole/ss_bcs_hot` |
| ff_wcs_cold | pole | met | f3db_mhz=7.8778, f3db_code31_mhz=7.8778, f3db_code0_mhz=8.0315, stop0_db=25.276, peak0_db=0.70949 | 9 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_cold -j 1 --out build/crossings/pole/ff_wcs_cold` |
| ff_wcs_hot | pole | met | f3db_mhz=7.4098, f3db_code31_mhz=7.4098, f3db_code0_mhz=7.8621, stop0_db=25.853, peak0_db=0.18535 | 10 | `signoff sim signoff/side/crossings.toml pole --corner ff_wcs_hot -j 1 --out build/crossings/pole/ff_wcs_hot` |
| sf_tt | pole | no figures | none (exit 1), see build/crossings/pole/sf_tt.log | 10 | `signoff sim signoff/side/crossings.toml pole --corner sf_tt -j 1 --out build/crossings/pole/sf_tt` |
| sf_wcs_cold | pole | no figures | none (exit 1), see build/crossings/pole/sf_wcs_cold.log | 10 | `signoff sim signoff/side/crossings.toml pole --corner sf_wcs_cold -j 1 --out build/crossings/pole/sf_wcs_cold` |
| fs_tt | pole | no figures | none (exit 1), see build/crossings/pole/fs_tt.log | 10 | `signoff sim signoff/side/crossings.toml pole --corner fs_tt -j 1 --out build/crossings/pole/fs_tt` |
| fs_bcs_hot | pole | no figures | none (exit 1), see build/crossings/pole/fs_bcs_hot.log | 9 | `signoff sim signoff/side/crossings.toml pole --corner fs_bcs_hot -j 1 --out build/crossings/pole/fs_bcs_hot` |
| ff_hot_1v14 | wake | met | t_wake_ns=610.63, t_fine_ns=635.63, residual_lo_db=3.0208e-05, end_drift_db=1.9092e-09, cm_end_v=0.3623, cm_error_mv=12.3, cmfb_error_mv=10.797, vcm_error_mv=1.503 | 231 | `signoff sim signoff/txmod.toml wake --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/wake/ff_hot_1v14` |
| ss_cold_1v26 | wake | met | t_wake_ns=508.64, t_fine_ns=571.9, residual_lo_db=0.0010259, end_drift_db=9.0426e-10, cm_end_v=0.3433, cm_error_mv=6.6957, cmfb_error_mv=5.1523, vcm_error_mv=1.5434 | 228 | `signoff sim signoff/txmod.toml wake --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/wake/ss_cold_1v26` |
| ss_bcs_cold | wake | met | t_wake_ns=494.3, t_fine_ns=542.13, residual_lo_db=0.00022617, end_drift_db=5.6015e-10, cm_end_v=0.34932, cm_error_mv=0.67984, cmfb_error_mv=1.203, vcm_error_mv=0.52317 | 242 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_cold -j 1 --out build/crossings/wake/ss_bcs_cold` |
| ss_bcs_hot | wake | met | t_wake_ns=708.63, t_fine_ns=729.63, residual_lo_db=0.0022281, end_drift_db=2.7872e-09, cm_end_v=0.37106, cm_error_mv=21.061, cmfb_error_mv=11.695, vcm_error_mv=9.3665 | 237 | `signoff sim signoff/side/crossings.toml wake --corner ss_bcs_hot -j 1 --out build/crossings/wake/ss_bcs_hot` |
| ff_wcs_cold | wake | met | t_wake_ns=492.9, t_fine_ns=508.64, residual_lo_db=0.00075891, end_drift_db=1.2778e-09, cm_end_v=0.34649, cm_error_mv=3.5142, cmfb_error_mv=5.4207, vcm_error_mv=1.9065 | 228 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_cold -j 1 --out build/crossings/wake/ff_wcs_cold` |
| ff_wcs_hot | wake | met | t_wake_ns=483.64, t_fine_ns=529.64, residual_lo_db=0.00073224, end_drift_db=1.2667e-09, cm_end_v=0.35272, cm_error_mv=2.7199, cmfb_error_mv=3.5353, vcm_error_mv=0.81546 | 228 | `signoff sim signoff/side/crossings.toml wake --corner ff_wcs_hot -j 1 --out build/crossings/wake/ff_wcs_hot` |
| sf_tt | wake | missed | t_wake_ns=479.63, t_fine_ns=564.63, residual_lo_db=0.0011101, end_drift_db=6.1393e-09, cm_end_v=0.2175, cm_error_mv=132.5, cmfb_error_mv=1.5289, vcm_error_mv=130.97 | 227 | `signoff sim signoff/side/crossings.toml wake --corner sf_tt -j 1 --out build/crossings/wake/sf_tt` |
| sf_wcs_cold | wake | missed | t_wake_ns=508.63, t_fine_ns=579.63, residual_lo_db=0.0015857, end_drift_db=8.3396e-10, cm_end_v=0.20799, cm_error_mv=142.01, cmfb_error_mv=3.6257, vcm_error_mv=138.39 | 290 | `signoff sim signoff/side/crossings.toml wake --corner sf_wcs_cold -j 1 --out build/crossings/wake/sf_wcs_cold` |
| fs_tt | wake | missed | t_wake_ns=569.38, t_fine_ns=656.63, residual_lo_db=0.0005061, end_drift_db=1.2655e-09, cm_end_v=0.50134, cm_error_mv=151.34, cmfb_error_mv=1.4171, vcm_error_mv=152.76 | 292 | `signoff sim signoff/side/crossings.toml wake --corner fs_tt -j 1 --out build/crossings/wake/fs_tt` |
| fs_bcs_hot | wake | missed | t_wake_ns=617.13, t_fine_ns=635.63, residual_lo_db=2.7715e-05, end_drift_db=4.1717e-12, cm_end_v=0.51347, cm_error_mv=163.47, cmfb_error_mv=12.827, vcm_error_mv=150.65 | 298 | `signoff sim signoff/side/crossings.toml wake --corner fs_bcs_hot -j 1 --out build/crossings/wake/fs_bcs_hot` |
| ff_hot_1v14 | gain | met | range_db=16.662, min_step_db=0.51854, max_step_db=0.55607, g0_ms=0.39019, g31_ms=2.657 | 122 | `signoff sim signoff/txmod.toml gain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/gain/ff_hot_1v14` |
| ss_cold_1v26 | gain | met | range_db=16.578, min_step_db=0.53319, max_step_db=0.53544, g0_ms=0.34892, g31_ms=2.353 | 144 | `signoff sim signoff/txmod.toml gain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/gain/ss_cold_1v26` |
| ss_bcs_cold | gain | met | range_db=16.853, min_step_db=0.53426, max_step_db=0.55542, g0_ms=0.39149, g31_ms=2.725 | 162 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_cold -j 1 --out build/crossings/gain/ss_bcs_cold` |
| ss_bcs_hot | gain | met | range_db=16.903, min_step_db=0.53183, max_step_db=0.56195, g0_ms=0.37816, g31_ms=2.6473 | 158 | `signoff sim signoff/side/crossings.toml gain --corner ss_bcs_hot -j 1 --out build/crossings/gain/ss_bcs_hot` |
| ff_wcs_cold | gain | met | range_db=16.595, min_step_db=0.53316, max_step_db=0.53618, g0_ms=0.35658, g31_ms=2.4094 | 139 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_cold -j 1 --out build/crossings/gain/ff_wcs_cold` |
| ff_wcs_hot | gain | met | range_db=16.492, min_step_db=0.52177, max_step_db=0.5385, g0_ms=0.34102, g31_ms=2.2772 | 121 | `signoff sim signoff/side/crossings.toml gain --corner ff_wcs_hot -j 1 --out build/crossings/gain/ff_wcs_hot` |
| sf_tt | gain | met | range_db=15.59, min_step_db=0.46977, max_step_db=0.52069, g0_ms=0.44958, g31_ms=2.7058 | 109 | `signoff sim signoff/side/crossings.toml gain --corner sf_tt -j 1 --out build/crossings/gain/sf_tt` |
| sf_wcs_cold | gain | met | range_db=15.968, min_step_db=0.49277, max_step_db=0.52625, g0_ms=0.38946, g31_ms=2.4483 | 105 | `signoff sim signoff/side/crossings.toml gain --corner sf_wcs_cold -j 1 --out build/crossings/gain/sf_wcs_cold` |
| fs_tt | gain | met | range_db=17.28, min_step_db=0.53854, max_step_db=0.58701, g0_ms=0.3298, g31_ms=2.4112 | 94 | `signoff sim signoff/side/crossings.toml gain --corner fs_tt -j 1 --out build/crossings/gain/fs_tt` |
| fs_bcs_hot | gain | met | range_db=17.108, min_step_db=0.52613, max_step_db=0.58509, g0_ms=0.353, g31_ms=2.5303 | 85 | `signoff sim signoff/side/crossings.toml gain --corner fs_bcs_hot -j 1 --out build/crossings/gain/fs_bcs_hot` |
| ff_hot_1v14 | im3 | met | im3_code31_dbc=-69.683, im3_code0_dbc=-57.91, im3_dbc=-57.91, tone_error_db=0.031238 | 34 | `signoff sim signoff/txmod.toml im3 --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/im3/ff_hot_1v14` |
| ss_cold_1v26 | im3 | met | im3_code31_dbc=-65.702, im3_code0_dbc=-67.814, im3_dbc=-65.702, tone_error_db=0.010287 | 44 | `signoff sim signoff/txmod.toml im3 --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/im3/ss_cold_1v26` |
| ss_bcs_cold | im3 | met | im3_code31_dbc=-67.93, im3_code0_dbc=-67.263, im3_dbc=-67.263, tone_error_db=0.010992 | 42 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_cold -j 1 --out build/crossings/im3/ss_bcs_cold` |
| ss_bcs_hot | im3 | met | im3_code31_dbc=-69.094, im3_code0_dbc=-59.021, im3_dbc=-59.021, tone_error_db=0.027568 | 36 | `signoff sim signoff/side/crossings.toml im3 --corner ss_bcs_hot -j 1 --out build/crossings/im3/ss_bcs_hot` |
| ff_wcs_cold | im3 | met | im3_code31_dbc=-65.239, im3_code0_dbc=-68.084, im3_dbc=-65.239, tone_error_db=0.010807 | 31 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_cold -j 1 --out build/crossings/im3/ff_wcs_cold` |
| ff_wcs_hot | im3 | met | im3_code31_dbc=-67.116, im3_code0_dbc=-59.175, im3_dbc=-59.175, tone_error_db=0.026977 | 32 | `signoff sim signoff/side/crossings.toml im3 --corner ff_wcs_hot -j 1 --out build/crossings/im3/ff_wcs_hot` |
| sf_tt | im3 | no figures | none (exit 1), see build/crossings/im3/sf_tt.log | 39 | `signoff sim signoff/side/crossings.toml im3 --corner sf_tt -j 1 --out build/crossings/im3/sf_tt` |
| sf_wcs_cold | im3 | no figures | none (exit 1), see build/crossings/im3/sf_wcs_cold.log | 41 | `signoff sim signoff/side/crossings.toml im3 --corner sf_wcs_cold -j 1 --out build/crossings/im3/sf_wcs_cold` |
| fs_tt | im3 | no figures | none (exit 1), see build/crossings/im3/fs_tt.log | 35 | `signoff sim signoff/side/crossings.toml im3 --corner fs_tt -j 1 --out build/crossings/im3/fs_tt` |
| fs_bcs_hot | im3 | no figures | none (exit 1), see build/crossings/im3/fs_bcs_hot.log | 33 | `signoff sim signoff/side/crossings.toml im3 --corner fs_bcs_hot -j 1 --out build/crossings/im3/fs_bcs_hot` |
| ff_hot_1v14 | chain | met | gm_max_ms=4.0674, drift_db=0.0097642, gm_meter_ms=4.6639, t_full_ns=867.53, t_lo_en_ns=866.21 | 188 | `signoff sim signoff/txmod.toml chain --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/chain/ff_hot_1v14` |
| ss_cold_1v26 | chain | met | gm_max_ms=3.8601, drift_db=0.0077833, gm_meter_ms=4.4315, t_full_ns=867.72, t_lo_en_ns=866.14 | 198 | `signoff sim signoff/txmod.toml chain --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/chain/ss_cold_1v26` |
| ss_bcs_cold | chain | met | gm_max_ms=4.5187, drift_db=0.010806, gm_meter_ms=5.1737, t_full_ns=868.26, t_lo_en_ns=866.57 | 182 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_cold -j 1 --out build/crossings/chain/ss_bcs_cold` |
| ss_bcs_hot | chain | met | gm_max_ms=4.2788, drift_db=0.013116, gm_meter_ms=4.8951, t_full_ns=868.26, t_lo_en_ns=866.69 | 179 | `signoff sim signoff/side/crossings.toml chain --corner ss_bcs_hot -j 1 --out build/crossings/chain/ss_bcs_hot` |
| ff_wcs_cold | chain | met | gm_max_ms=3.7697, drift_db=0.0069696, gm_meter_ms=4.3318, t_full_ns=867.36, t_lo_en_ns=865.88 | 203 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_cold -j 1 --out build/crossings/chain/ff_wcs_cold` |
| ff_wcs_hot | chain | met | gm_max_ms=3.511, drift_db=0.0078601, gm_meter_ms=4.0313, t_full_ns=867.18, t_lo_en_ns=865.95 | 205 | `signoff sim signoff/side/crossings.toml chain --corner ff_wcs_hot -j 1 --out build/crossings/chain/ff_wcs_hot` |
| sf_tt | chain | met | gm_max_ms=4.2517, drift_db=0.017733, gm_meter_ms=4.8804, t_full_ns=867.54, t_lo_en_ns=866.05 | 194 | `signoff sim signoff/side/crossings.toml chain --corner sf_tt -j 1 --out build/crossings/chain/sf_tt` |
| sf_wcs_cold | chain | met | gm_max_ms=3.916, drift_db=0.0094358, gm_meter_ms=4.484, t_full_ns=867.71, t_lo_en_ns=866.15 | 194 | `signoff sim signoff/side/crossings.toml chain --corner sf_wcs_cold -j 1 --out build/crossings/chain/sf_wcs_cold` |
| fs_tt | chain | met | gm_max_ms=3.9382, drift_db=0.010423, gm_meter_ms=4.5144, t_full_ns=867.72, t_lo_en_ns=866.4 | 187 | `signoff sim signoff/side/crossings.toml chain --corner fs_tt -j 1 --out build/crossings/chain/fs_tt` |
| fs_bcs_hot | chain | met | gm_max_ms=4.0763, drift_db=0.010282, gm_meter_ms=4.6677, t_full_ns=867.89, t_lo_en_ns=866.67 | 182 | `signoff sim signoff/side/crossings.toml chain --corner fs_bcs_hot -j 1 --out build/crossings/chain/fs_bcs_hot` |
| ff_hot_1v14 | model | met | gm_model_ms=4.067, pole_mhz=10.691, eta=1.2026, g_shunt_us=546.98, k_mirror=2.049, feedback_ratio=0.33324, rf_rin=0.35182, pole_code0_mhz=12.013, cubic_code31=-0.0086992, cubic_code0=0.044284, wake_delay_ns=0.050577, wake_tau_ns=56.74, range_db=16.665, gm_chain_ms=4.0696, gm_error_db=-0.0054593 | 127 | `signoff sim signoff/txmod.toml model --corner ff_hot --at vdd=1.14 --at vdd_lo=1.14 -j 1 --out build/crossings/model/ff_hot_1v14` |
| ss_cold_1v26 | model | met | gm_model_ms=3.8623, pole_mhz=7.8256, eta=1.2891, g_shunt_us=469.93, k_mirror=2.048, feedback_ratio=0.35209, rf_rin=0.35178, pole_code0_mhz=8.0131, cubic_code31=0.016228, cubic_code0=0.014686, wake_delay_ns=40.757, wake_tau_ns=14.85, range_db=16.573, gm_chain_ms=3.8644, gm_error_db=-0.0047259 | 124 | `signoff sim signoff/txmod.toml model --corner ss_cold --at vdd=1.26 --at vdd_lo=1.26 -j 1 --out build/crossings/model/ss_cold_1v26` |
| ss_bcs_cold | model | met | gm_model_ms=4.5209, pole_mhz=11.441, eta=1.3025, g_shunt_us=522.37, k_mirror=1.99, feedback_ratio=0.34942, rf_rin=0.35187, pole_code0_mhz=12.242, cubic_code31=0.011531, cubic_code0=0.015007, wake_delay_ns=39.817, wake_tau_ns=15.84, range_db=16.852, gm_chain_ms=4.5253, gm_error_db=-0.0085601 | 129 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_cold -j 1 --out build/crossings/model/ss_bcs_cold` |
| ss_bcs_hot | model | met | gm_model_ms=4.288, pole_mhz=10.845, eta=1.2718, g_shunt_us=506.04, k_mirror=2.0058, feedback_ratio=0.34221, rf_rin=0.35182, pole_code0_mhz=12.064, cubic_code31=0.0098516, cubic_code0=0.038928, wake_delay_ns=18.7, wake_tau_ns=71.295, range_db=16.904, gm_chain_ms=4.2898, gm_error_db=-0.0035383 | 122 | `signoff sim signoff/side/crossings.toml model --corner ss_bcs_hot -j 1 --out build/crossings/model/ss_bcs_hot` |
| ff_wcs_cold | model | met | gm_model_ms=3.7661, pole_mhz=7.8778, eta=1.2275, g_shunt_us=469.39, k_mirror=2.0961, feedback_ratio=0.35177, rf_rin=0.35178, pole_code0_mhz=8.0315, cubic_code31=0.017425, cubic_code0=0.014224, wake_delay_ns=28.215, wake_tau_ns=12.35, range_db=16.59, gm_chain_ms=3.7691, gm_error_db=-0.0069055 | 136 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_cold -j 1 --out build/crossings/model/ff_wcs_cold` |
| ff_wcs_hot | model | met | gm_model_ms=3.5109, pole_mhz=7.4097, eta=1.2122, g_shunt_us=473.35, k_mirror=2.0905, feedback_ratio=0.33832, rf_rin=0.35174, pole_code0_mhz=7.8621, cubic_code31=-0.012529, cubic_code0=0.040033, wake_delay_ns=5.5607, wake_tau_ns=31.219, range_db=16.489, gm_chain_ms=3.5132, gm_error_db=-0.005556 | 126 | `signoff sim signoff/side/crossings.toml model --corner ff_wcs_hot -j 1 --out build/crossings/model/ff_wcs_hot` |
| sf_tt | model | no figures | none (exit 1), see build/crossings/model/sf_tt.log | 10 | `signoff sim signoff/side/crossings.toml model --corner sf_tt -j 1 --out build/crossings/model/sf_tt` |
| sf_wcs_cold | model | no figures | none (exit 1), see build/crossings/model/sf_wcs_cold.log | 12 | `signoff sim signoff/side/crossings.toml model --corner sf_wcs_cold -j 1 --out build/crossings/model/sf_wcs_cold` |
| fs_tt | model | no figures | none (exit 1), see build/crossings/model/fs_tt.log | 10 | `signoff sim signoff/side/crossings.toml model --corner fs_tt -j 1 --out build/crossings/model/fs_tt` |
| fs_bcs_hot | model | no figures | none (exit 1), see build/crossings/model/fs_bcs_hot.log | 10 | `signoff sim signoff/side/crossings.toml model --corner fs_bcs_hot -j 1 --out build/crossings/model/fs_bcs_hot` |

54 of 80 runs met every binding row. The runs took 134.6 minutes in all, added up one after the other.
