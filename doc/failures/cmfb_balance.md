# Output common mode 40 to 60 mV low

The wake bench (schematic, signoff run of the five corners) ended with the output common mode
51 mV under 0.35 V at tt and 59 mV under at ff_hot. The CMFB steers only part of the top current, and its error amplifier turns a common-mode
error into current with about 1 mS, so every microamp that the nominal top current misses the
need costs about a millivolt. The tail, the top sources and the sink reference were copies of the
5 um vbp finger drawn in 10 um or 12 um fingers, and the replica of the pair takes 3% less than
the pair, so the need was 14 uA off.

Every vbp copy is now drawn in 5 um fingers, the steered part was resized from a .op of the
currents, and the error amplifier's pair was widened to run in weak inversion. A .op of the
static bench fixture on the schematic, run outside the kept benches, reads the output common mode
within 16 mV of 0.35 V at every corner.
