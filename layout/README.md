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

Extracted with the 16.7 dB table, from the `signoff run signoff/tx_rl_array.toml` of CI (tt unless
the row says otherwise):

| Figure | Value |
|---|---|
| Area | 10,862 um² |
| Load on each output at code 31, 10 MHz | 114.2 fF (outp), 113.8 fF (outn) |
| Load on each output at code 0, 10 MHz | 694 fF (outp), 669 fF (outn) |
| Largest gain step | 0.53 to 0.57 dB over tt, ss_cold and ff_hot |
| Gain range (with the bench's fixed Gsh of 488 uS) | 16.40 to 17.08 dB over the three corners |

At code 0 every switch is open, so each midpoint follows its output and the switch's own
capacitance (junctions, and the coupling between its interleaved source and drain strips) loads
the outputs. The schematic alone reads 450 fF and 475 fF there
(`signoff sim signoff/tx_rl_array.toml rl_array --corner tt --schematic`).

## tx_mirror

Each unit (w 300 um, l 1.3 um, 30 fingers) is drawn as two halves of 15 fingers in two rows.
The lower row runs M5 M6 M3 M4 M5 M6, so M3 and M5 share their centroid and so do M4 and M6. The
upper row is the lower one turned by 180 degrees with p and n exchanged, so all four centroids
meet at the centre and both sides see the same neighbours. Each row ends in a two-finger dummy
tied to vss. The sources sit on 3 um bars in Metal1 to Metal3 with via arrays along them,
because a thin bar drops more under the centre devices (M3, M4) than under the outer ones, and a
common centroid does not cancel that drop. LVS merges the halves of a unit (w adds, ng is not
compared). The sizes are constants at the top of the script.

## tx_cmfb

The sense pair XMA/XMB is drawn as A B B A halves between PMOS dummies, and the diode loads
XMDA/XMDB sit side by side between dummies. The sense resistors are mirror images of each other
with their cm ends meeting in the middle, and the sense capacitors sit side by side on one
shared cm bottom plate. Every device keeps the finger count of the schematic, because a first
layout with 2 um fingers on the bias mirrors passed LVS but moved cmc by 25 mV.

## tx_opamp

The script reads every size from `cells/tx_opamp.spice` by instance name and stops if an
instance it places is missing or a new one appears. The PCells stand in pairs of rows that share
one tap rail on vss. Sources and drains run on Metal2 over the rows, gate lines on Metal2 beside
the gate straps, and vertical Metal3 trunks join the rows. Before the GDS is written the script
checks that no two nets come too close and that every net is in one piece.

| Group | Arrangement |
|---|---|
| Input pair XM1a..d, XM2a..d | A B B A over B A A B between dummies, n-well on tail |
| Folding sinks XMS, XMF | cross-coupled over two rows, dummies at the ends |
| Output-stage loads XML | cross-coupled over four rows, dummies at the ends |
| Cascodes, top sources, follower sources, Rz, Cc | mirror-symmetric about the centre line |
| Load-gate hold switch XMH, pass gate XMTn/XMTp, XRs | left of the centre alone, because they serve both loads through one gate net |
| Followers XMO1, XMO2 | each in its own n-well, tied to fo1 and fo2 |

The Miller capacitors sit over the top rows, with gp and gn on short Metal5 straps to their
bottom plates. A tb line runs between the inp and inn gate lines, and their order is reversed in
the second row, so that inp and inn do not couple to each other. vcn is a port of the block but
no device uses it, so its label sits on a Metal3 pad of its own.
