# vcm buffer ringing under a sourced load step

The first vcm buffer used a 30 uA PMOS source and a sink of w=2u l=4u times 15, with a 3 kOhm zero resistor. Under DC it met the 5 mV limit. With a 20 uA step out of vcm in the startup bench, vcm fell by 160 mV at ss_cold and rang for about 500 ns. At tt it fell by 94 mV even with 50 ns edges.

There were two causes. At ss_cold the source gives only about 22 uA, so a 20 uA load left the sink near 2 uA and its gm, which sets the output pole, almost vanished. In addition, the 120 um2 sink gate put about 1 pF on the first-stage output and pulled the second pole down to near the unity-gain frequency.

The fix was to shorten the sink and its mirror load to l=2u (17 units of w=2u), raise the source to 32 uA at tt, and lengthen the zero resistor to about 10 kOhm, which moves the zero into the left half-plane. With the same 50 ns edges, vcm now dips by 40 mV at tt and 52 mV at ss_cold. It settles within 100 ns without ringing, and the DC change stays below 3 mV. The extra source current is paid for by running the vcn and vcp branches at 7 uA instead of 8 uA.
