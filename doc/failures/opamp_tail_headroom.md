# Tail of the input pair out of saturation

With a 100/1 um PMOS pair in 10 um fingers the pair needed 0.65 V of Vsg at tt and 0.70 V at
ss_cold. From the 0.30 V input common mode this left the tail 0.25 V at tt and about 0.1 V at
ss_cold. A tail that low also closes a positive common-mode loop: the outputs rise, the summing
nodes follow, the tail current falls, and the sinks pull gp down, which raises the outputs more.

The pair is now 200/0.5 um in 5 um fingers with its well on the tail. At 0.36 mA a side it needs
0.50 V at tt and 0.56 V at ss_cold (ss, -20 C) in a .op of the device alone, run in ngspice
outside signoff, which leaves the tail 0.40 V and 0.28 V. The gate
area stays at 100 um2 a device.
