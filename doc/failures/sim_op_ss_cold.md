# No operating point at ss_cold

After the sinks were split, the .op of the static benches failed at ss_cold: gmin stepping,
source stepping and the transient start all stopped. Raising itl1 alone did not help. We set
rshunt=1e10 in the [spice] options, which puts 10 GOhm from every node to ground. That is far
below any conductance of the circuit and its noise is negligible, and the .op then converges at
every corner.
