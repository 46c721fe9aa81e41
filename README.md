# txmod

txmod is the I-channel transmit modulator of a 5 to 6 GHz WLAN transceiver in IHP SG13G2. One
feedback stage sets the baseband pole, steps the gain over 18 dB and drives an active
current-commutating mixer, in place of the usual filter, VGA and mixer transconductor in series.
A folded-cascode opamp closes its loop through Rf and Cf, so its output voltage carries a single
pole at 10 MHz. The class-A output devices M3/M4 deliver that voltage into a bridge of rppd
resistors RL under a 5-bit code, and their current is copied five times by M5/M6 into a
double-balanced NMOS quad. The conversion Gm therefore tracks 1/RL. A beta-multiplier bias and a
small sequencer wake the whole stage from power-down to full conversion gain in under 1 us.

```
 bbp/bbn ──► tx_feedback ──► tx_opamp ──gp/gn──► tx_mirror ──mp/mn──► tx_quad ──rfp/rfn──► tank (bench)
 (DAC,50Ω)   Rin Rf‖Cf Roff   folded cascode     M3/M4 ─► outp/outn    M5/M6 (×5)   ▲ lop/lon
                  ▲            PMOS input          │                      ▲           │
                  └──── outp/outn ◄────────────────┴─► tx_rl_array ◄─ th[30:0]       LO driver (bench)
                                   tx_cmfb (outp/outn ─► cmc)          ▲             ▲ lo_en
 en, clk, rst_n, gain[4:0] ──► tx_control (SystemVerilog) ── bias_en, cmfb_en, th[30:0], lo_en, ready
                               tx_bias (beta multiplier, start-up, power-down) ──► every block
```

Every analog block is a hand-written SPICE subcircuit in `cells/` on the kit's sg13_lv devices,
rppd and cap_cmim. `tx_core` wires them. The logic is in `rtl/` and runs inside the ngspice
benches through d_cosim with Icarus. The benches are plain ngspice decks in `benches/`, and
`benches/measure.py` turns the vectors they write into figures.

## Results

Figures at tt (27 C, 1.2 V) on the schematic, from `make typical`. Corners are in the table of
the last `signoff run`. A row marked missed stands in `signoff/pending`.

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the chip tools (ngspice 45, Icarus,
the ihp-sg13g2 kit under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make typical` | builds the logic, runs every bench of the whole circuit at tt and prints the table |
| `make test` | builds the logic and runs the tests of the measurements |

`bash .ci/run` is what CI runs: it installs the Python packages, builds, runs `make test`, then
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Sign-off

`signoff` is a required tool. It runs the benches at the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) and with 50 seeded mismatch samples where the specification asks, and holds each
figure to the limits in `signoff/txmod.limits.toml`, which is an exact copy of the locked file.
`signoff/txmod.toml` adds the cells, benches, our own rows and the planted faults. Only a last
line of `SIGNOFF PASS` is signed off. Everything not yet met or not yet built is listed in
`signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `tx_core` |
| `rtl/` | tx_sequencer, tx_gain_decoder, tx_control |
| `benches/` | ngspice decks, bench-only parts (`tb_*`), `measure.py` |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests of the measurements, their cases, planted faults |
| `tools/` | generator of the RL table, table printer |
| `doc/` | design notes, design review, notes on design failures |
