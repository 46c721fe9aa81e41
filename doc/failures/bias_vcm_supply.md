# vcm leaning on the supply

The first vcm reference mixed vdd (weight 0.19) with the Vgs of a low-density NMOS diode (weight 0.35) through three rppd resistors. The Vgs term is higher in slow silicon, and it made up for the lower supply of the slow corners. At the five corners of the specification vcm read 0.347 to 0.354 V. The specification's ranges, however, do not tie slow silicon to 1.14 V or fast silicon to 1.26 V. At ss_cold with 1.26 V vcm read 0.379 V, and at ff_hot with 1.14 V it read 0.324 V, both outside 0.35 V within 15 mV. At tt it moved from 0.338 to 0.363 V between 1.14 and 1.26 V.

The cause was the design itself. vcm moved by about 0.2 V per volt of supply, and the Vgs term could only cancel that for the pairing of process with supply that our five corners happen to use.

The new reference takes vdd out of the path. The buffer now holds its divider tap at Vsg of a PMOS diode minus Vgs of an NMOS diode and runs at a gain of 3.3. Both thresholds move together with process, so their difference moves by a few mV, and the density ratio of the two diodes cancels its temperature drift. Both diode currents come from the same PMOS units on vbp, and the term that the NMOS diode's current leaves in the divider is cancelled by a resistor in series with the PMOS diode. The buffer got a wider input pair, longer loads and a 36 uA source to keep the DC change under a 20 uA load below 5 mV at the higher gain, and a 0.2 pF capacitor from vcm to the feedback input to cancel the pole there.

| point | vcm before, V | vcm after, V |
|---|---|---|
| tt, 1.14 / 1.20 / 1.26 V | 0.338 / 0.350 / 0.363 | 0.357 / 0.357 / 0.357 |
| ss_cold, 1.14 / 1.26 V | 0.354 / 0.379 | 0.343 / 0.343 |
| ss_hot, 1.14 / 1.26 V | 0.347 / 0.372 | 0.351 / 0.351 |
| ff_cold, 1.26 / 1.14 V | 0.354 / 0.329 | 0.348 / 0.348 |
| ff_hot, 1.26 / 1.14 V | 0.349 / 0.324 | 0.346 / 0.345 |
| ss_bcs_cold, ss_bcs_hot (1.14 V) | 0.359, 0.354 | 0.345, 0.353 |
| ff_wcs_cold, ff_wcs_hot (1.26 V) | 0.349, 0.342 | 0.346, 0.343 |

Both columns are from the startup bench (`signoff sim ... startup --corner NAME`, with `--at vdd=...` for the other supply and signoff/side/crossings.toml for the crossings). vcm now stays within 8 mV of 0.35 V at every point. What is left comes from the typical models, which put the threshold difference a little above the middle of ss and ff. The price is a slower vcm step response (about twice the settling time), 2.5 uA more supply current at tt, and about three times the estimated mismatch of the old reference, which has not been simulated yet.

The after column is the reference centred on 0.35 V. With it, the output common mode at ff_hot fell by about 10 mV against the first reference, and IM3 at code 0 there read -54.8 dBc, just outside the stretch row of -55 dBc that the first reference met at every corner. Xr_f2 was then shortened from 131.2 to 128.6 um, which lifts vcm by about 6 mV everywhere (0.349 to 0.364 V over the fifteen points) and brings IM3 at ff_hot back to -56.1 dBc.
