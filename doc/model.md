# Real-number model

`model/tx_model.sv` is the behavioural view of txmod for system runs, the logic bench and the
records that are too long for the transistors. It takes the differential baseband voltage, the
enables, the LO phase and the thermometer lines, and gives the mirrored baseband current and the
commutated current into the tank. Its parameters live in a package, `tx_model_params`, which the
model bench fits from block runs at each corner.

## Equations

The input passes one pole and then a cubic term, and the conversion conductance follows the RL
segments that th switches in:

    dx/dt    = 2 pi F_POLE (vin - x)
    gm(th)   = K_MIRROR * FEEDBACK_RATIO * (G_RL(th) + G_SHUNT) / 2
    i_bb     = w(t) * gm(th) * (x + c(th) * x^3)
    i_rf     = ETA * sign(lo) * i_bb   while lo_en is high, else 0

G_RL(th) starts from the code-0 conductance and adds the step of each th line that is high, so a
line pattern that is no thermometer code still gives the conductance that the array would have.
c(th) runs linearly in G_RL between its fitted values at codes 0 and 31. The wake-up envelope w is
zero while bias_en or cmfb_en is low, and after cmfb_en rises it waits WAKE_DELAY and then rises
as 1 - exp(-t / WAKE_TAU). The state is updated every 10 ps by default (STEP_PS), and i_rf follows
the LO edges at once.

ETA is the commutation efficiency with the LO running, so a held LO reads ETA times the static
current. The benches' quad-static state is the static current itself, i_bb.

## Fit

`model/bench.py` runs the decks in `model/decks/` at the corner it is given, through the header
and netlist that the sign-off writes, with the drawn blocks extracted. The fitting functions are
in `model/fit.py` and are tested by `tests/test_model_fit.py`.

| Parameter | Deck | How |
|---|---|---|
| G_RL(code) | rl | .op of tx_rl_array at every code, outputs 10 mV either side of 0.35 V, 2/RL per side |
| K_MIRROR | mirror | gate sweep of tx_mirror feeding the static quad and the tank, copy current against M3 current between 0.75 and 1.25 mA |
| FEEDBACK_RATIO, G_SHUNT | core | .ac of the core at codes 31 and 0, quad static. The two low-frequency levels give the slope K_MIRROR * FEEDBACK_RATIO / 2 and G_SHUNT |
| F_POLE | core | -3 dB point of the .ac at code 31 |
| ETA | eta | tx_mirror feeding tx_quad, the LO driver and the tank, with the gates set for the core's static currents at +200 and -200 mV. Tank fundamental over (4/pi) times the static half-difference current |
| CUBIC_CODE31, CUBIC_CODE0 | twotone | two tones of 200 mV at 2 and 2.5 MHz on the core, quad static. Size from the third-order products, sign from their phase |
| WAKE_DELAY, WAKE_TAU | wake | wake-up through tx_control in d_cosim, 10% and 90% times of the mirrored current after cmfb_en |

FEEDBACK_RATIO is therefore the closed-loop ratio of the opamp, not Rf/Rin. The feedback deck reads
Rf/Rin from an .op of tx_feedback with the summing nodes held, and the bench prints it as `rf_rin`
beside the fitted ratio. The first fit took K_MIRROR with the copies on an ideal 0.40 V and
FEEDBACK_RATIO as Rf/Rin, and put all the difference into G_SHUNT. The gain range of the model
then read 18.3 dB at ss_hot against 16.8 dB on the transistors, because the quad's source impedance
and the finite loop gain move the slope by 1 to 3% from corner to corner, and G_SHUNT is small
beside G_RL(31).

The model bench then writes the package, runs `model/tb_model.sv` in Icarus at +200 and -200 mV DC
with the LO running, and takes the conversion Gm from the LO fundamental of i_rf. It also runs the
transistor chain of `model/decks/chain.sp` (enables held high, LO from 1 ns, tank voltage over
250 Ohm) at the same corner, and prints `gm_error_db`, which the row model_gm holds within 0.5 dB.
The bench `model_fit` runs the same fit without the chain, and our own row model_pole holds its
fitted pole to the window of the specification's pole row. The planted fault
`tests/faults/feedback_cap_density.patch` doubles Cf and is caught there.

## Results

The model bench at tt, from the `make model_records` run behind `doc/model_records.md` (core
extracted), printed:

| Figure | Value |
|---|---|
| Conversion Gm at code 31, model / transistor chain | 4.074 / 4.075 mS, -0.002 dB |
| ETA | 1.266 |
| F_POLE | 9.53 MHz (the transistors read 10.15 MHz at code 0) |
| G_SHUNT | 486 uS |
| K_MIRROR | 2.047 |
| FEEDBACK_RATIO, and Rf/Rin from the feedback deck | 0.3486, 0.3518 |
| CUBIC_CODE31, CUBIC_CODE0 | 0.0114, 0.0206 per V² |
| WAKE_DELAY, WAKE_TAU | 17.5 ns, 28.2 ns |
| Gain range, model / gain bench | 16.76 / 16.75 dB |

Over the five corners the model lies within 0.023 dB of the chain, and within 0.027 dB at the six
crossings (`doc/crossings.md`). At ff_hot the loop gain at code 31 holds the closed-loop ratio 5%
under Rf/Rin (0.333), and WAKE_DELAY reads 0 because the rise is steeper at its foot than one
pole. The model carries one pole, fitted at code 31, so it reads 0.4 to 1.2 MHz under the
transistors at code 0. Every corner, with the two-tone and the 32-code sweep of the model beside
the transistor runs, is in `doc/model_records.md`. The model bench takes about 3.5 minutes a
corner, of which the chain takes about one minute.
