# Model gain range off by up to 1.5 dB

The first model bench took K from tx_mirror with its copies on an ideal 0.40 V, Rf/Rin from
tx_feedback, and G_SHUNT as whatever made the formula meet the core's .ac level at code 31. Gm at
code 31 agreed with the transistor chain within 0.03 dB at four corners, but the model's gain range
read 18.3 dB at ss_hot and 15.6 dB at ff_cold, against 16.8 and 16.7 dB on the transistors. A
straight-line fit of the gain bench's 32 static gains against G_RL showed a slope 2.5% under
K·(Rf/Rin)/2 at ss_hot and 2.4% over it at ff_cold, with every code within 0.7% of the line. The
static quad's source impedance changes the copy ratio, and the opamp's finite loop gain lowers the
closed-loop ratio, and both move with the corner. Because G_SHUNT is a twelfth of G_RL(31), a 2%
slope error moves it by a third.

The mirror deck now feeds the static quad and the tank, and the core deck runs its .ac at codes 0
and 31, whose two levels give the slope and G_SHUNT together. The same run at ff_hot also stopped
because the mirror's gate sweep began above 0.75 mA in M3, so the sweep now starts at 0.1 V.
