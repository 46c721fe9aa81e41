# tx_bias

tx_bias is a self-biased beta multiplier on an rppd resistor. Xn1 (w=2u l=1u) is a diode and sets vbn. Xn2 is four times wider and has the 7.4 kOhm resistor Xr_ref in its source, and the 1:1 PMOS mirror Xp1/Xp2 closes the loop, with Xp2 as the vbp diode. Both branches carry the reference, 20 uA at tt. The mirror diodes drive the gate loads directly, so there are no separate output branches. The reference moves from about 15 uA (ss_cold) to 27 uA (ff_hot), and the lines track it.

The cascode lines come from Vgs multipliers. In the vcn branch, Xcn_m has its gate on the tap of Xcn_ra/Xcn_rb, so vcn is its Vgs times 1.98. The vcp branch mirrors this on the PMOS side. We used multipliers because the usual diode at four times the current density gives about one overdrive, which in this core grows with temperature. In simulation such a diode gave 0.17 to 0.31 V over the corners, while the multiplied Vgs stays between 0.23 and 0.29 V.

vcm is a two-stage buffer (PMOS input pair, NMOS common-source output with a 32 uA PMOS source, and 0.5 pF Miller compensation with a series rppd) that follows the node vref. vref is a three-resistor mix of vdd (weight 0.19), the Vgs of a low-density NMOS diode Xx_d (weight 0.35) and vss. The Vgs term is higher in slow silicon and makes up for the lower supply of the slow corners. Note that this relies on slow silicon going with 1.14 V and fast silicon with 1.26 V, as in our corners. vcm moves about 0.2 V per volt of supply. In a separate .op, tt gave 0.338 V at 1.14 V and 0.363 V at 1.26 V, but ss at 1.26 V gave 0.372 to 0.379 V and ff at 1.14 V gave 0.324 to 0.329 V, both outside the window. The buffer can source at most the current of its PMOS source, which is about 24 uA at ss_cold, so a clamp load must stay below that.

## Start-up and power-down

With en high, the weak pull-up Xsu_up lifts node su, and Xkick pulls vbp down until vbn rises far enough for Xsu_dn to pull su back to a few mV. After that the kick is off and only the 1 uA of Xsu_up is left. The same path starts the reference when the supply ramps with en already high. With en low, the clamps pull vbn, vcn and vcm to vss and vbp and vcp to vdd. The vref divider is opened at its top, so no branch carries current. The block then draws 6 nA at tt and 0.18 uA at ff_hot.

## Outputs

Figures are from `signoff sim signoff/txmod.toml startup` on the schematic, with the loads of benches/tb_bias_load.sp. Load regulation and supply current are from a separate .op at each corner.

| line | tt | ss_cold | ss_hot | ff_cold | ff_hot | required |
|---|---|---|---|---|---|---|
| reference (w=2u l=1u copy at Vds=vdd/2), uA | 19.7 | 14.7 | 19.5 | 20.6 | 27.5 | at least 5 |
| settling from en to within 5%, ns | 174 | 189 | 156 | 168 | 128 | at most 500 (300 aimed) |
| vbn, V | 0.490 | 0.510 | 0.540 | 0.447 | 0.493 | |
| vcn - vbn, V | 0.255 | 0.276 | 0.263 | 0.241 | 0.233 | 0.2 to 0.32 |
| vbp - vcp, V | 0.268 | 0.286 | 0.245 | 0.269 | 0.237 | 0.2 to 0.32 |
| vcm, V | 0.350 | 0.354 | 0.347 | 0.354 | 0.349 | 0.335 to 0.365 |
| vcm change, 20 uA out / in, mV | -2.2 / +1.3 | -2.6 / +1.2 | -2.7 / +1.6 | -1.8 / +1.1 | -2.1 / +1.4 | within 5 |
| slowest line (vcp) settling, ns | 154 | 212 | 204 | 106 | 139 | 300 |
| supply current, uA | 94.3 | 70.8 | 93.8 | 97.8 | 131.5 | at most 100 at tt |

The line settling times were read from record lines of an earlier version of the startup deck, from en crossing vdd/2 until the line stays within 5% of its swing from the power-down level. vbn, vbp and vcm settle in 36 to 103 ns and vcn in 56 to 149 ns.

## Startup bench

benches/startup.sp ramps vdd from 0 in 10 us with en following it. en then goes low for 2 us and high again, through 1 kOhm with 100 ps edges. The reference is read on a bench copy of Xn1 whose drain is held at vdd/2. The deck writes its vectors and `benches/measure.py startup` takes iref_ua as the lower of the values 50 ns before power-down and at the end, and settle_ns from en crossing vdd/2 to the last exit of the reference from 5% of its final value. A reference that never starts reads its stuck current in iref_ua, and settle_ns then runs to the end of the record. The deck also puts a 20 uA step on vcm for 400 ns before power-down and echoes the result, with the supply current, as `record:` lines.

tests/faults/bias_startup_slip.patch moves the drain of Xkick from vbp to vbn. The reference then stays at 0.5 nA after both starts, so iref_ua reads 0.0005 uA and the startup_current row fails, while the clean schematic passes.
