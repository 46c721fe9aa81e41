# tx_bias

tx_bias is a self-biased beta multiplier on an rppd resistor. Xn1 (w=2u l=1u) is a diode and sets vbn. Xn2 is four times wider and has the 7.4 kOhm resistor Xr_ref in its source, and the 1:1 PMOS mirror Xp1/Xp2 closes the loop, with Xp2 as the vbp diode. Both branches carry the reference, 20 uA at tt. The mirror diodes drive the gate loads directly, so there are no separate output branches. The reference moves from about 15 uA (ss_cold) to 27 uA (ff_hot), and the lines track it.

The cascode lines come from Vgs multipliers. In the vcn branch, Xcn_m has its gate on the tap of Xcn_ra/Xcn_rb, so vcn is its Vgs times 1.98. The vcp branch mirrors this on the PMOS side. We used multipliers because the usual diode at four times the current density gives about one overdrive, which in this core grows with temperature. In simulation such a diode gave 0.17 to 0.31 V over the corners, while the multiplied Vgs stays between 0.23 and 0.29 V.

The vcp multiplier runs at 30 uA at tt, five times the current that its value needs, with the same current density as before, so vcp itself did not move. The line carries about 5 pF of cascode gates in tx_opamp. At 6 uA it was still about 0.18 V above its final value when cmfb_en rose at ss_cold, and the load cascodes threw it up to 0.54 V when the outputs jumped at release, which pinched the first stage's top cascodes (doc/failures/opamp_load_release.md). Xcp_ri (about 30 kOhm) sits between the multiplier and the vcp pin. It keeps the line's impedance above a few MHz near that of the old 6 uA branch, because the common-mode loop of the core lost about 2 degrees of margin with the line held stiff.

vcm comes from a two-stage buffer (PMOS input pair, NMOS common-source output with a 36 uA PMOS source, and 0.5 pF Miller compensation with a series rppd) that runs at a gain of about 3.3. Its reference input sits on x, the source of the PMOS diode Xr_p (two units of w=8u l=0.3u at about 3.4 uA) plus the small drop on Xr_s. Its feedback input sits on u, which is the NMOS diode Xr_n (five units of w=1u l=1u at about 1.1 uA) standing on the tap f of the divider Xr_f1/Xr_f2 from vcm. The loop therefore holds f at Vsg(Xr_p) - Vgs(Xr_n), about 0.13 V, and vcm at 3.3 times that.

The reference is a threshold difference. Slow silicon raises both Vsg and Vgs by about 40 mV and fast silicon lowers both, while their difference moves by a few mV only. The PMOS diode runs at about a quarter of the NMOS current density, and this ratio sets the temperature coefficient of the difference close to zero over -20 to 85 C. The supply enters only through the reference current, and both diode currents are ratios of it, so vcm moves by less than 1 mV between 1.14 and 1.26 V. The current of Xr_n flows into f and out through Xr_f2, so Xr_f1 carries an extra drop of that current times an rppd. Xr_s puts the same kind of term back on the reference side. Xr_ps (three units) and Xr_ns (one unit) are the same PMOS on vbp, so the two terms keep their ratio at every corner, and the length of Xr_f2 centres what is left.

The spread that remains is about 7.5 mV each way. It is set by the typical models, not by the supply. At tt the difference Vsg - Vgs sits about 2 mV above the middle of ss and ff, which the gain turns into +7 mV at 27 C, while most slow and fast points come out 2 to 7 mV low. Xr_f2 then sets the gain 1.3% higher than the centre would need, so vcm lies about 6 mV higher everywhere. The output common mode at ff_hot rises with it, and IM3 at code 0 there improves from -54.8 to -56.1 dBc (im3 bench, core extracted), inside the stretch row of -55 dBc that the earlier design met. vcm at tt then sits 13.5 mV above 0.35 V, inside the 15 mV that our own row wake_vcm allows.

Because the gain of 3.3 divides the loop gain, the buffer needed more of it to keep the DC change under a 20 uA load below 5 mV. The input pair is wide (w=48u) so that it runs in weak inversion, the mirror loads and the sink are l=4u, and the source was raised from 32 to 36 uA. The node u sees the 1/gm of Xr_n in series with the divider, and with the input gate this makes a pole near the loop crossover. Xr_cf (0.2 pF from vcm to u) cancels it, in the way a compensated probe divider does. The response to a 20 uA step keeps the shape it had before, one small overshoot and no ringing, but it is about half as fast. vcm dips by about 130 mV instead of 75 mV and is within 1 mV of its final value after 160 to 290 ns (80 to 190 ns before). The startup deck reads the step 350 ns after the edge. The buffer can source at most its PMOS source current less the 2.6 uA of the divider, about 24 uA at ss_cold, so a clamp load must stay below that.

We have not run mismatch on this block. From the kit's mismatch coefficients, the offset at f is about 2.5 mV (one sigma), mostly from Xr_n and the buffer's mirror loads, which is about 8 mV at vcm. The previous reference comes to about 2.3 mV by the same estimate. A Monte Carlo run of the startup bench should come before Xr_n and the loads are drawn.

## Start-up and power-down

With en high, the weak pull-up Xsu_up lifts node su, and Xkick pulls vbp down until vbn rises far enough for Xsu_dn to pull su back to a few mV. After that the kick is off and only the 1 uA of Xsu_up is left. The same path starts the reference when the supply ramps with en already high. With en low, the clamps pull vbn, vcn and vcm to vss and vbp and vcp to vdd. The vcm reference needs no switch of its own, because its sources hang on vbp and its divider on vcm, so no branch carries current. The block then draws 9 nA at tt and 0.19 uA at ff_hot, which is leakage.

## Outputs

The figures below are from `signoff sim signoff/txmod.toml startup --corner NAME` on the schematic, with the loads of benches/tb_bias_load.sp. The supply current, the vcp settling, vcm and the 20 uA out step are from this version. The other rows are from the version before the vcp multiplier was strengthened (and before the vcm trim, which moves only vcm), whose reference, vcn and vcm branches are the same. The 20 uA out figure is the startup deck's record line. The 20 uA in figure and the power-down current are from a separate .op at each point with the same loads, whose 20 uA out figure agrees with the record line within 0.3 mV.

| line | tt | ss_cold | ss_hot | ff_cold | ff_hot | required |
|---|---|---|---|---|---|---|
| reference (w=2u l=1u copy at Vds=vdd/2), uA | 19.7 | 14.7 | 19.5 | 20.6 | 27.5 | at least 5 |
| settling from en to within 5%, ns | 179 | 195 | 160 | 173 | 131 | at most 500 (300 aimed) |
| vbn, V | 0.490 | 0.510 | 0.540 | 0.447 | 0.493 | |
| vcn - vbn, V | 0.255 | 0.276 | 0.263 | 0.241 | 0.233 | 0.2 to 0.32 |
| vbp - vcp, V | 0.268 | 0.286 | 0.245 | 0.269 | 0.237 | 0.2 to 0.32 |
| vcm, V | 0.363 | 0.349 | 0.357 | 0.354 | 0.352 | 0.335 to 0.365 |
| vcm change, 20 uA out / in, mV | -3.2 / +2.0 | -4.2 / +1.9 | -4.0 / +2.4 | -2.7 / +1.7 | -3.1 / +2.2 | within 5 |
| line settling, vcp / vcm, ns | 106 / 168 | 113 / 224 | 147 / 195 | 80 / 130 | 117 / 162 | 300 |
| supply current, uA | 120.6 | 87.2 | 117.9 | 126.5 | 172.1 | at most 100 at tt (missed, listed in signoff/pending) |

The line settling times were read from the vectors of the same runs, from en crossing vdd/2 until the line stays within 5% of its swing from the power-down level. vbn and vbp settle in 60 to 106 ns and vcn in 56 to 153 ns. vcm is the slowest line, because the 1.1 uA of Xr_ns has to charge u, which carries Xr_cf and the input gate.

vbp - vcp stays between 0.219 and 0.300 V over the six crossings and the four skew corners of `make crossings`, inside the 0.2 to 0.32 V above. vcm holds at the other supply and with the passives crossed. These runs add `--at vdd=1.14` or `--at vdd=1.26` to the command above, and the crossings use `signoff/side/crossings.toml`. vcm, the 20 uA out step and the supply current are from this version (the crossings from `make crossings`), the 20 uA in step from the version before.

| point | vcm, V | 20 uA out / in, mV | supply current, uA |
|---|---|---|---|
| tt, 1.14 V | 0.363 | -3.3 / +2.0 | 116.6 |
| tt, 1.26 V | 0.364 | -3.1 / +2.0 | 124.2 |
| ss_cold, 1.26 V | 0.348 | -3.5 / +1.8 | 93.9 |
| ss_hot, 1.26 V | 0.357 | -3.7 / +2.3 | 127.1 |
| ff_cold, 1.14 V | 0.354 | -2.9 / +1.7 | 119.2 |
| ff_hot, 1.14 V | 0.352 | -3.2 / +2.2 | 162.3 |
| ss_bcs_cold (ss, bcs passives, -20 C, 1.14 V) | 0.351 | -2.6 / +1.6 | 112.4 |
| ss_bcs_hot (ss, bcs passives, 85 C, 1.14 V) | 0.359 | -2.8 / +2.0 | 149.7 |
| ff_wcs_cold (ff, wcs passives, -20 C, 1.26 V) | 0.352 | -3.9 / +2.0 | 98.1 |
| ff_wcs_hot (ff, wcs passives, 85 C, 1.26 V) | 0.349 | -4.3 / +2.5 | 132.4 |

Over all fifteen points vcm lies between 0.349 and 0.364 V. A .op of the same design at tt with -20 C and 85 C gave 0.351 and 0.353 V. The kit's skew corners move NMOS and PMOS thresholds apart, and vcm with them: 0.219 V at sf (27 C, 1.2 V) and 0.212 V at sf with wcs passives, -20 C and 1.14 V, 0.503 V at fs and 0.501 V at fs with bcs passives, 85 C and 1.14 V (`make crossings`). This reference does not hold vcm there, and the stab, pole, im3 and model benches stop on their operating-point checks at those points (doc/crossings.md).

## Startup bench

benches/startup.sp ramps vdd from 0 in 10 us with en following it. en then goes low for 2 us and high again, through 1 kOhm with 100 ps edges. The reference is read on a bench copy of Xn1 whose drain is held at vdd/2. The deck writes its vectors and `benches/measure.py startup` takes iref_ua as the lower of the values 50 ns before power-down and at the end, and settle_ns from en crossing vdd/2 to the last exit of the reference from 5% of its final value. A reference that never starts reads its stuck current in iref_ua, and settle_ns then runs to the end of the record. The deck also puts a 20 uA step on vcm for 400 ns before power-down and echoes the result, with the supply current, as `record:` lines.

tests/faults/bias_startup_slip.patch moves the drain of Xkick from vbp to vbn. The reference then stays at 0.5 nA after both starts, so iref_ua reads 0.0005 uA and the startup_current row fails, while the clean schematic passes.
