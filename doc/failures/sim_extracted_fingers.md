# Sign-off runs too long with the extracted blocks

The first `signoff run` with the four drawn blocks extracted by Magic took 66 minutes and still
failed: the chain bench ran past signoff's 30-minute limit at every corner, and the stab bench at
ss_cold was killed after its saved plots grew past 9 GB. Magic writes every finger as a transistor
of its own, so the four blocks held about 1,400 transistors where the schematic has 111.

`make extracted` now merges the fingers of each schematic instance back into one device with
`tools/merge_fingers.py`, keeping every capacitor, and `signoff/txmod.toml` points at the merged
netlists. The stab bench changes its probes with `alter`, uses KLU and drops its plots after every
code. The whole run then takes about 9 minutes on 8 cores. doc/simulation.md gives what the merge
changes in the figures.
