# Output stage latched at vdd

The first cut held gp/gn at vss and switched the 0.5 mA output loads on at once when cmfb_en rose.
The outputs, no longer clamped, rose at about 0.5 V/ns while the first stage could lift gp by only
tens of mV/ns. The summing nodes followed the outputs past 0.6 V, the PMOS pair was cut off, and
the sinks, which still took their full current, held gp low. The stage stayed there with outp at
1.19 V. A cold .op found the same state, so every .ac bench started from it.

The load gates now ramp from vdd to vbp through 60 kOhm, so the loads come in over about 100 ns.
That cured the wake-up, but the stuck state was still a DC solution. A rescue branch that pushed
current into gp/gn above a sensed common mode left an intermediate state at ss (outputs near
0.8 V) because its NMOS threshold rose with the cold corner, so we removed it.

The fix at the cause is in the sinks. Each sink is split into a fixed part, equal to the branch
current of the top sources, and a tracking part that copies a tenth-size replica of the tail and
pair. When a high common mode starves the pair, the tracking part starves with it, gp/gn keep
their balance, and the CMFB brings the outputs back. The .op of the static benches now lands on
the working point at all five corners, with no nodeset.

Seen in a wake transient of the schematic at tt and in the .op of the pole bench at tt, ss_cold
and ss_hot.
