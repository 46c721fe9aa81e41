# Common-mode loop ringing at ss_bcs_hot

To lighten the summing nodes we cut the replica of the tail and pair in tx_opamp from a tenth to a
twentieth. The five corners still met every row, but at the crossing of slow transistors with bcs
passives at 85 C the common-mode loop kept only 29 degrees at code 31 (stab bench), and in the wake
bench the outputs swung between 0.04 V and 1.1 V with a period near 1 us. The gain and chain benches
failed there too.

The tail current moves with the input common mode through the tail's output resistance, and the
input common mode follows the output common mode through Rf. The tracking sinks follow the tail
only through the replica, whose diode drives the gates of both 600 um2 sinks. With a twentieth the
diode's pole fell near 10 MHz, so for a while the pair and the sinks disagreed, and the path acted
as positive feedback inside the common-mode loop. The replica is back at a tenth, which gives 61
degrees at that crossing (`signoff sim signoff/side/crossings.toml stab --corner ss_bcs_hot`, core
extracted) and at least 67 degrees at the five corners.
