# 18 dB of gain range out of reach

With Gm placed at 4.1 mS, the generator asked for a negative base resistor. The total
conductance at code 31 is 2/RL + Gsh = 2.08 mS, and Gsh alone is about 265 uS a side, so the
largest range that any RL table can give is 20 log(2.08/0.265) = 17.9 dB. The plan's 18 dB
assumed Gsh of at most 150 uS, which this kit's NMOS output conductance does not allow.

The first cut's table spanned 17 dB. In the revised output stage (K = 2, M3 at 1.0 mA) Gsh is about
0.49 mS a side by design, so tools/gen_rl_array.py now takes Gsh from the pole bench at tt and
builds the table for 16.7 dB, which the gain bench reads as 16.6 to 16.8 dB over the corners.
