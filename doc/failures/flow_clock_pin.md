# Router repair at the clock pin, and a thin hold margin

The first runs of `flow/run.sh` let the flow place pins on every edge. clk landed on Metal3 at the
left edge, beside the power ring's via stack at the end of a row, and the detailed router spent
about 100 s of extra passes on one clk-to-VDD spacing violation before it cleared. The pins now go
on the top and bottom edges only (`PLACE_PINS_ARGS` in `flow/config.mk`), and detailed routing
takes about 40 s.

With `HOLD_SLACK_MARGIN` at 0.1 ns the routed hold slack at the fast corner was 0.097 ns, which
left little for the difference between the flow's parasitics and the judge's. The margin is now
0.2 ns, and the hold slack reads 0.199 ns.
