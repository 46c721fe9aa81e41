# Code-0 response rising again above 100 MHz

With the follower-driven Miller capacitors the code-0 response met its pole and fell 18 to 20 dB
by 100 MHz, but then rose again to a peak near 250 to 290 MHz. At tt it reached -15.7 dB against
-19.6 dB at 100 MHz, and at ss_cold with 1.26 V it reached -14.4 dB, 6.0 dB above the 100 MHz
level (pole bench, core extracted, worst level from 100 MHz to 1 GHz). A DAC image in that band
would have been passed almost unfiltered.

Above the Miller zero, where Rz (200 Ohm) and 1/gm of the follower meet Cc, the compensation path
acts as a conductance of about 2.6 mS from outp to gp. At code 0 the loop gain then stays near
0.5 to 0.9 up to 300 MHz while its phase falls through the pole pair of M3, the follower and the gp
node, so |1 + T| drops to 0.55 and the closed loop peaks. The stab bench did not show it, because
it read the phase margin at the first unity crossing only.

We lowered Rz to about 20 Ohm (w 7 um, l 0.5 um), so the path's conductance is close to gm of the
follower, and added capacitance between the summing nodes (two halves turned opposite ways in
tx_feedback), which lowers the feedback factor above 100 MHz. Rz alone left 1.4 dB of peak at
ss_cold. With 4 pF Miller capacitors 0.3 pF between the summing nodes removed the peak, but the
common-mode loop needed 5 pF (doc/failures/cmfb_share.md), with which 0.45 pF left 1.2 dB at
ss_cold and 0.6 pF leaves 0.92 dB. The summing-node capacitor flattens the response near the pole
(a second-order shape) and moves the -3 dB point up, so Cf went from 0.80 pF to 0.89 pF to centre
codes 0 and 31 over the corners and crossings on 9.54 MHz. The worst level from 100 MHz to 1 GHz
is now at least 23.3 dB below DC.

The smallest |1 + T| of the differential loop rose from 0.55 to 0.80 at tt. That is still below
the 0.92 that our own row asks for (see signoff/pending).
