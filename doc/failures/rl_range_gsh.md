# 18 dB of gain range out of reach

With Gm placed at 4.1 mS, the generator asked for a negative base resistor. The total
conductance at code 31 is 2/RL + Gsh = 2.08 mS, and Gsh alone is about 265 uS a side, so the
largest range that any RL table can give is 20 log(2.08/0.265) = 17.9 dB. The plan's 18 dB
assumed Gsh of at most 150 uS, which this kit's NMOS output conductance does not allow.

The table now spans 17 dB. The gain range then stays above 15 dB as long as Gsh stays below
about 360 uS, which holds at the five corners (see the gain row).
