# LO driver stalled or lost swing at 5.5 GHz

The first drivers used a pass gate for the true phase and a long tapered chain with a fanout of 3 per stage. In this kit an inverter with fanout 2 already has about 40 ps of delay and 50 to 60 ps edges at tt, which is most of a 91 ps half period. The chain shrank the high pulses stage by stage and the outputs stopped switching. A cross-coupled pair of a quarter of the split stage's strength also held its state against the pass gate and froze the clock.

We fixed this by letting the bench clock (50 Ohm source) drive the split stage directly, keeping every stage near fanout 2, and making the NAND's lo_en devices static (a wide series NMOS and a small parallel PMOS), so the clock path sees an inverter. The pass gate was dropped because its path lost swing at ss. The price is 25 to 35 ps of skew between lop and lon, since the true path has one inverter more than the complement.

The chain at ss_cold then showed 1.7 mS of conversion Gm against 4.1 mS at tt. A scope of the
quad gates in the eta bench showed lop held between 0.87 V and 1.22 V at ss_cold: the true path,
with its extra inverter, no longer switched at all. The driver is now one NAND stage per phase.
Each NAND takes the opposite phase of the bench source, which drives its gates through 50 Ohm,
and lo_en on its other input, so both paths are the same single stage. lop and lon now swing rail
to rail at all five corners.
