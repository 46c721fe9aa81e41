# Common-mode error from the steered share

The output common mode ended 52 mV above 0.35 V at slow transistors with bcs passives, 85 C and
1.14 V (wake bench, core extracted). An .op there showed XMQ carrying 135 uA of the folded
branch's 258 uA, where the CMFB balanced at about 108 uA. XMQ steers half of the branch, and the
CMFB set its current from one side of its own pair, so the balanced current followed the CMFB's
40 uA tail. At 1.14 V and a high input common mode that tail had only 0.25 V and lost its current,
and the error came out as (required share minus CMFB share) over the loop's transconductance of
about 0.6 mS.

The CMFB now takes its output as a difference. cmc carries a fixed share from vbn (XMS, 40 uA)
plus 1.5 times the difference of the two sides of the pair (XMO from db, and XMO2 with the PMOS
mirror XMD2/XMI from da), so at balance its diode current is set by the reference and not by the
tail. Over the five corners and the six crossings the CMFB error against vcm is now -5.4 to +12.0
mV (.op of the core, code 31).

What we tried on the way:

| Variant | CMFB error, worst | Common-mode loop, ss with bcs passives, 85 C | Wake-up |
|---|---|---|---|
| XMP at 87% of the branch, XMQ steers 13%, difference x1.5 | +8.4 mV | 59.5 deg | outputs swung to the supply and back, 969 ns at ss with bcs passives, -20 C |
| the same with difference x2 and x3 | +5 mV | 55 and 53 deg | not run |
| half share, difference x1 | +18.6 mV | 54.7 deg | outputs swung to the supply at ss with bcs passives, 85 C |
| half share, difference x1.5, Cc 4 pF | +12.0 mV | 48.4 deg | 456 to 610 ns |
| half share, difference x1.5, Cc 5 pF (the design) | +12.0 mV | 57.9 deg | 468 to 638 ns over corners and crossings |

A small share leaves the CMFB little room to pull the top current down while the output stage
comes up. At release the outputs fall close to 0 V before the loads are on, and with only 30 uA
to take away the stage overshot to the supply, cut the input pair off and rang once more before
settling. The half share keeps that room. Its larger loop gain needed 5 pF of Miller capacitance
for the common-mode loop's margin, and that in turn needed 0.6 pF between the summing nodes to
keep the code-0 response from rising above 100 MHz (doc/failures/pole_code0_peak.md).
