# IM3 of -35 dBc from the output devices

With M3 to M6 as 60/1.3 um units, the two-tone bench read -37.7 dBc at code 31 and -34.6 dBc at
code 0 (tt, schematic). At the composite peak, M3 carries 0.8 mA at 0.25 V and leaves
saturation, while its copies M5/M6 sit at the quad's 0.44 V. The copy error is outside the loop,
so the feedback does not correct it, and it is worst at code 0, where the current of RL is small
against that of gds.

The unit is now 140/1.3 um, which lowers the overdrive to about 0.17 V at bias. The same bench
reads -54.5 dBc at code 31 and -49.5 dBc at code 0. The gp load grows to about 7.5 pF a side,
which the differential loop still carries with 57 degrees of margin at its worst code.

In the revised output stage (M3 at 1.0 mA, K = 2) the same mechanism set the unit again: with
200/1.3 um units the im3 bench read -44.7 dBc at ff_hot and 1.14 V, where M3 peaks near 1.9 mA
at 0.28 V. Units of 300/1.3 um read -51.5 dBc there (schematic), and the pole and the phase margins
hardly moved.
