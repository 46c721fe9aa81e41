# tx_control

tx_control is the digital control of the transmit modulator. It powers the analog blocks up and down in a fixed order from one enable pin, and turns the 5-bit gain code into the 31 thermometer lines of the resistor array. It runs on the 40 MHz reference clock and has an asynchronous active-low reset (`rst_n`). The RTL is `rtl/tx_control.sv`, which holds one `tx_sequencer` and one `tx_gain_decoder`.

## Ports

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| clk | in | 1 | 40 MHz reference clock |
| rst_n | in | 1 | Asynchronous reset, active low |
| en | in | 1 | Modulator enable, asynchronous to clk |
| gain | in | 5 | Gain code, 0 to 31, asynchronous to clk |
| bias_en | out | 1 | Bias block enable |
| cmfb_en | out | 1 | Common-mode feedback enable |
| lo_en | out | 1 | LO switching enable |
| ready | out | 1 | Modulator ready, equal to lo_en |
| th | out | 31 | Thermometer lines, th[k] is high when the code is above k |

Every output comes straight from a flip-flop. Reset clears all of them, which is the off state with gain code 0.

## Enable sequence

`en` passes a two-flop synchroniser. The enables themselves hold the state of the sequence, so the sequencer needs nothing but a 5-bit counter beside them. On the first clock that sees the synchronised enable high, bias_en is set. We then count `CMFB_CYCLES` clocks before cmfb_en and `LO_CYCLES` more before lo_en and ready. When the synchronised enable goes low, one enable drops on each clock, lo_en (with ready) first, then cmfb_en, then bias_en.

| Event | Clocks | Time at 40 MHz |
| --- | --- | --- |
| en rises to bias_en rises | 2 to 3 | 50 to 75 ns |
| bias_en rises to cmfb_en rises | 12 (`CMFB_CYCLES`) | 300 ns |
| cmfb_en rises to lo_en and ready rise | 20 (`LO_CYCLES`) | 500 ns |
| en falls to lo_en and ready fall | 2 to 3 | 50 to 75 ns |
| lo_en falls to cmfb_en falls | 1 | 25 ns |
| cmfb_en falls to bias_en falls | 1 | 25 ns |

The spread of 2 to 3 clocks comes from where en arrives within the clock period. When en arrives just after an edge, bias_en comes 75 ns later plus the clock-to-output delay of the flop and its driver (about 0.2 ns in the cosimulation), so the 75 ns budget is met to within that delay.

A change of en during a sequence carries on from where the sequence stands. For example, if en falls while we wait for cmfb_en, bias_en drops on the first clock that sees the synchronised enable low, and nothing else is released. If en rises again while the drop is under way and cmfb_en is still high, lo_en is released after a fresh count of 20 clocks. cmfb_en is never high without bias_en, and lo_en is never high without cmfb_en.

## Gain decoding

The gain pins are synchronised by two flops, and one more register keeps the previous sample. A new code is taken only when two successive samples agree. The thermometer code is decoded from the sample ahead of the 31-bit th register, so the lines come from flops and the decoding is monotonic by construction.

| Code | th[30:0] |
| --- | --- |
| 0 | all low |
| 1 | th[0] high |
| 15 | th[14:0] high |
| 16 | th[15:0] high |
| 31 | all high |

The agreement check matters on the step from 15 (01111) to 16 (10000), where every bit changes. If the bits arrive a few nanoseconds apart, a clock edge can catch any mixture, 31 or 0 included. Such a sample exists for one clock only as long as the skew is shorter than a clock period, so it never matches its neighbour and th moves straight from 15 to 16 lines. A clean code change reaches th on the fourth clock edge (75 to 100 ns), and one clock later when a mixed sample was caught.

## Cosimulation harness

In ngspice the RTL runs in Icarus through a d_cosim instance. `benches/tb_control_cosim.sv` is the top level (timescale 1 ps). It has one 8-bit input port and two output ports, because the Icarus shim carries at most 32 bits a port (see `doc/failures/control_cosim_port_width.md`). d_cosim still sees one input vector and one output vector.

`benches/tb_control.sp` wraps it as the subcircuit `tb_control`. Inputs enter through an adc_bridge with both levels at vdd/2 (see `doc/failures/control_bridge_threshold.md`). Every output leaves through a dac_bridge with inverted levels and one inverter of kit transistors on the subcircuit's vdd and vss (nmos 0.5/0.13 um, pmos 1/0.13 um), which stands in for the standard cell that will drive the line. Bridge and d_cosim delays are 20 ps, so the timing seen by the analog blocks is set by the clock and the inverters.

The compiled model must exist before a run, so run `make rtl` from the project root first. It builds `build/rtl/tx_control.vvp`, and `make clean` removes it. A bench drops tb_control in as follows (ports are vdd, vss, clk, rst_n, en, g0 to g4, bias_en, cmfb_en, lo_en, ready, th0 to th30).

```
.include $ROOT/benches/tb_control.sp

Xcontrol vdd 0 clk rst_n en g0 g1 g2 g3 g4 bias_en cmfb_en lo_en ready
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18
+ th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 tb_control
```

The d_cosim part is cheap. The harness with the inverters replaced by wires ran 3 us in 0.6 s. The 70 kit transistors of the drivers set the run time.

## Results

The bench `sequence` (`benches/sequence.sp`) drives tb_control alone with a 40 MHz clock through 100 Ohm, releases rst_n at 50 ns and ties the gain pins to vdd through 1 kOhm (code 31). en crosses vdd/2 at 203 ns, 2.9 ns after a clock edge, and falls at 2203 ns. Every output is loaded with 20 fF of wire. The figures below are from `signoff sim signoff/txmod.toml sequence --corner NAME` after `make rtl`, with the logs in `build/signoff/txmod.sim.sequence/spec/sequence/NAME/run.log`.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| t_bias_ns | 72.25 | 72.28 | 72.29 | 72.23 | 72.23 |
| t_cmfb_ns | 372.34 | 372.37 | 372.38 | 372.31 | 372.31 |
| t_lo_ns | 872.25 | 872.28 | 872.29 | 872.23 | 872.23 |
| t_ready_ns | 872.25 | 872.28 | 872.29 | 872.23 | 872.23 |
| th_high | 31 | 31 | 31 | 31 | 31 |
| t_drop_lo_ns | 72.26 | 72.30 | 72.30 | 72.23 | 72.24 |
| t_drop_cmfb_ns | 97.26 | 97.30 | 97.30 | 97.23 | 97.24 |
| t_drop_bias_ns | 122.26 | 122.30 | 122.30 | 122.23 | 122.24 |

cmfb_en follows bias_en by 300 ns and lo_en follows cmfb_en by 500 ns at every corner. The drops come in the order lo_en, cmfb_en, bias_en, 25 ns apart.

The LO wait was 22 clocks. It is set from the wake bench's figure residual_lo_db, the mirrored current at the lo_en instant against its end-of-run value. In the wake bench's own case, code 31 with +200 mV, that current comes within 0.05 dB of final 504 to 730 ns after en over the five corners and the ten crossings of `make crossings` (slow transistors with bcs passives at 85 C the latest), so lo_en at about 865 ns after en leaves it at most 0.0022 dB off. At code 0 with a full-scale input (+400 mV), the eight mismatch samples of each of those points come within 0.05 dB of final 557 to 798 ns after en (sf with wcs passives at -20 C the latest) and sit at most 0.02 dB off at lo_en. These figures are t_fine_ns and residual_lo_db of the wake bench with the core extracted. chain_settled, which compares two 10 ns windows after lo_en, cannot show this, because a current still rising with a 100 ns time constant barely moves over 10 ns.

## Logic bench and reset test

`benches/logic.sh` compiles and runs two Icarus testbenches and prints `failures` and
`reset_unknowns`, which the sign-off judges as the bench `logic`. `benches/tb_logic.sv` wires
tx_control to the real-number model (`model/tx_model.sv` with the package of the typical corner,
`model/tx_model_params_tt.sv`) and checks on every clock that the enables keep their order, that
ready equals lo_en, that th is a thermometer code and that i_rf is zero while lo_en is low. On top of
that it runs these cases:

| Case | What is checked |
| --- | --- |
| Release and drop, en at six phases of the clock | bias_en 50 to 75 ns after en, then 300 ns and 500 ns to cmfb_en and lo_en; the model's current starts after cmfb_en and is within 0.5 dB of final in under 1 us; drops 25 ns apart |
| en falls in each count, short low pulses, 400 random toggles | the sequence carries on from the state reached |
| en moving while rst_n is low | nothing rises until reset is released, then the sequence runs in order |
| Codes 0 to 31 up and down, and jumps | th moves 75 to 100 ns after the pins in one step, gm_static of the model matches the fitted table |
| Code changes with lo_en high | no enable moves |
| 15 to 16 and back with skewed bits (16 directed, 400 random) | th is the old or the new code on every clock, gm_static stays between them |

`benches/tb_reset.sv` holds rst_n low for 40 clocks while en and the gain pins take X, Z and random
values, then releases it with known inputs and counts every X or Z output bit on 180 clock edges.

In the sign-off of the final CI run (`bash .ci/run` on a fresh clone of fe2d35a) both print 0. With
the agreement check removed from the decoder, which is the planted fault
`tests/faults/gain_agreement_dropped.patch`, the logic bench of that run counts 735 failures.

## Layout flow

`flow/run.sh` takes tx_control through the stock OpenROAD flow of the ihp-sg13g2 platform at 40 MHz
into `build/flow` and prints `violations`, `setup_slack_ns` and `hold_slack_ns`, the sign-off bench
`flow`. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, with
a 5% derate in the SDC (`flow/tx_control.sdc`) and a hold margin of 0.2 ns. The script then opens the
routed design once for each corner with that corner's Liberty alone and the flow's SPEF, and
`tools/flow_figures.py` takes the worst slack of the two and adds the antenna violations to the
detailed router's DRC count. Pins sit on the top and bottom edges only
(`doc/failures/flow_clock_pin.md`).

The flow bench of the same CI run gave no violation, a setup slack of 18.13 ns (slow corner) and a
hold slack of 0.199 ns (fast corner). The flow takes about 2 minutes.
