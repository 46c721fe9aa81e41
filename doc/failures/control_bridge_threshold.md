# Double clocking through an adc_bridge threshold window

The first input bridges used `in_low=0.5 in_high=0.7`. An adc_bridge drives an unknown (X) while its input lies between the two levels, and Icarus treats both 0 to X and X to 1 as a `posedge`. A slow clock edge therefore clocks the logic twice.

With 200 ps clock edges the sequence bench happened to look right, because no time step landed inside the window. With 5 ns edges in a scratch deck cmfb_en came 150 ns after bias_en instead of 300 ns, which is half the count, as expected from two clocks per period.

The fix is in `benches/tb_control.sp`, where both levels are set to `{vdd/2}`. The bridge then switches directly between 0 and 1 and never drives X. With the same 5 ns edges the count came back to 300 ns.
