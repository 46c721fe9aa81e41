# No pole in the mirrored current at code 0

The first cut met the pole row at code 31 at every corner, but at code 0 the mirrored current
rose by 1.3 dB at 20 MHz and fell by 3 dB only at 87 MHz (pole bench, .ac at tt, schematic). Over
the five corners code 0 read 73 to 102 MHz against the 7 to 13 MHz of the row.

M3 carries every current that leaves outp, and M5 copies all of it. Besides the current into RL,
that is the feedback network's current, which equals the input current and has no pole, and the
current of every capacitance on outp. The first cut hung its 3 pF Miller capacitors on outp and ran
K = 5 with Rf/Rin = 0.5, so at code 0 Rf·G_side was only about 6 and the flat part
F = (1 + C_out/Cf)/(Rf·G_side) came out near 1: the response had a zero right on top of its pole.

The output stage was rebuilt to the revised plan. The Miller capacitors are now driven from a PMOS
follower of each output, in its own n-well, so their current comes from the follower's supply.
M3/M4 run at 1.0 mA with K = 2, and Rf/Rin is 0.35 (Rin 57 kOhm, Roff 50 kOhm), which raises
Rf·G_side at code 0 to about 19 and brings F(0) to about 0.15. The pole bench now reports the code
furthest from 10 MHz for the locked row, and its own row holds the code-0 response at 100 MHz at
least 13 dB below DC.
