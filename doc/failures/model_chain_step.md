# Model bench chain read Gm 4% low

The first model bench at tt put the model 0.38 dB above its own transistor chain (4.07 against
3.90 mS), while the chain bench of the same netlist read 4.07 mS. The model bench's chain starts
the LO from the operating point with the enables held high, and it ran at reltol 1e-3 with the
step free to grow to 1 ns, as the chain bench does. Runs of the same deck with reltol 1e-4, or with
the step held to 2 ps, both read 4.07 mS, and starting the LO after 500 ns instead of 1 ns changed
nothing. The loose step had cut the fundamental of both input cases alike.

The deck (model/decks/chain.sp) now holds the step to 2 ps and keeps reltol 1e-3. The chain bench
agrees with the tight runs within 0.01%, so its deck was left as it is.
