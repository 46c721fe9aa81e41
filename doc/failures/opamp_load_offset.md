# Offset over its limit, then a slow wake-up

The first full sign-off run of the latch-free opamp read 3.24% for the offset at three sigma
(50 samples at tt), against 3.16%. The 0.5 mA PMOS loads of the output stage were 125/1 um. Any
mismatch of a load's current has to flow through M3, because the loop holds the output voltage,
and M5 copies it five times, so the loads weigh heavily in the offset.

We made the loads 250/2 um, which gave 3.0%. The next run then read 920 ns of wake-up at ss_hot,
a settling drift of 0.2 dB in the chain bench at ss_hot and gain steps near 1 dB. The load gates
share their bias with vbp, and at release four times the gate charge landed on vbp and upset
every other vbp copy. The loads now take their gate from a diode of their own (a tenth of a
load, fed 40 uA from vbn), and run at 0.4 mA, which also lowers Gsh and improves IM3 at code 0.
A `signoff sim` of each bench on the schematic then read 2.56% of offset at tt, 456 ns of wake-up at tt and 535 ns at ss_hot, and
-46.7 dBc of IM3 at ff_hot.
