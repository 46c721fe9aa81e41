# Folding sinks at three times their current

The sinks were first drawn at l = 2 um on vbn, whose reference is a single 2 um finger at
l = 1 um. The wide, long fingers carry far more at the same gate voltage: a .op of one sink alone (ngspice
outside signoff, tt) gave 2.25 mA where 0.75 mA was meant, so the folded branches starved and gp sat near vss.

tx_opamp now makes its own sink gate line. A 40 uA copy of vbp feeds a diode that is one finger of
the sinks (15 um, l = 2 um), and each sink is fifteen such fingers. Mirrors in the core copy a
reference of the same finger and length wherever the ratio matters.
