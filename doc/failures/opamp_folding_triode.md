# Folding sinks in triode

The first stage of the revised opamp kept the first cut's cascode bias, which held the folding
nodes near 0.15 V. With the stronger first stage the sinks sat in triode (a gds of 1.25 mA/V against
about 0.3 mA/V in saturation, .op at tt), so the cascodes' threshold mismatch moved the sink
currents, and the first stage's gain and the common-mode accuracy fell. A mismatch run with only the
sink group drawing mismatch gave 8.3 uA of output offset sigma on its own.

The cascode bias diode is now longer (1 um by 0.8 um), which holds the folding nodes at 0.17 to
0.24 V over the corners, and the sinks are wider (600 um2 and 300 um2 at l 2 um). The input pair is
split into four separate instances a side, because the kit draws its 2 nm length error per
instance. The offset bench reads 2.8% at three sigma in 50 samples with the core extracted.
