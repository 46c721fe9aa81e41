# Layouts

Each script here draws one block from the kit's parametric cells (library SG13_dev) and writes
`build/layout/CELL.gds`, whose top cell has the name of the subcircuit and a label on metal for
every port. `make layout` runs every script under KLayout and stops at the first one that fails.
`make layout_plots` then draws `doc/plots/CELL.png` from each GDS with `tools/plot_layout.py`.
The GDS files stay in `build/` and are never committed.

## tx_rl_array

The script reads every device size from `cells/tx_rl_array.spice` when it runs, so a regenerated
table needs nothing more than `make layout`. Each rppd half hangs straight (no bends) from two
Metal2 buses along the top, and the two halves of a segment sit side by side with the outp half
outside and the switch right under them. The switch has its own substrate tap, and its gate runs
down on Metal2 to the th pin at the bottom edge.

Slots mirrored about the centre hold segments of neighbouring length, and long and short
segments alternate outwards from the centre (segment 0 and segment 1 next to the centre, then
the base and segment 30, and so on). The outp halves and the outn halves therefore share one
centroid, about 0.13 um left of the centre. A pair of dummies, shorted and tied to vss, closes
each end. The buses swap tracks at the centre, with outn crossing on Metal3, so that outp and
outn have the same riser lengths and load alike.

| Port | Where |
|---|---|
| outp, outn | left end of the buses, Metal2 |
| th0 to th30 | bottom edge, Metal2 |
| vss | substrate tap rail above the th pins, Metal1 |

Extracted at tt with the table of this revision (`signoff run signoff/tx_rl_array.toml`):

| Figure | Value |
|---|---|
| Size | 149.4 um by 75.9 um (11,337 um²) |
| Bus capacitance, each to vss | 25.8 fF (outp), 25.7 fF (outn) |
| Bus capacitance, outp to outn | 13.5 fF |
| Load on each output at code 31, 10 MHz | 113 fF, outp and outn within 0.5% |
| Load on each output at code 0, 10 MHz | 725 fF (outp), 700 fF (outn) |
| Largest gain step | 0.57 to 0.61 dB over the three corners |

At code 0 every switch is open, so each midpoint follows its output and the switch's own
capacitance (junctions, and the coupling between its interleaved source and drain strips) loads
the outputs. The schematic with its estimated wire load reads 519 fF and 544 fF there.
