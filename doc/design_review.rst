Design review of the txmod plan
===============================

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases through
it by hand and ran no simulation. The table keeps each finding with its failing case, how serious
it is, what we changed, and the bench or test that now covers it. A second reading of the plan
added three more cases (C1 to C3). For each of those we ran the shortest simulation that shows it,
at tt on the schematic, and the result is given in the last column.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M3 carries every current that leaves its output, so Rf, its own gds, the PMOS load and the
       CMFB sense add to 2/RL. With 100 uS of such shunt and RL(0) of 4.5 kOhm the range falls to
       14.6 dB at ss_cold.
     - serious
     - The RL table is geometric in 2/RL + Gsh, with Gsh counted (tools/gen_rl_array.py). The PMOS loads are cascoded and the CMFB sense is 517 kOhm a side. Switches are sized
       for 1.8% of their segment at ss_cold. The kit's NMOS has a low Early voltage, so the gds of
       M3 is most of Gsh, which reads about 230 uS a side at tt from the gain bench, above the
       150 uS the plan allowed. The table assumes 265 uS.
       The table takes this value and spans 17 dB, because 18 dB is out of reach once Gm sits at
       4.1 mS. At code 0 Gsh then sets most of the gain, so the range moves with Gsh over the
       corners, and the gain bench measures it at each. The 150 uS bound of the fix is not met and
       stands in signoff/pending.
     - gain bench (gain_range, gain_monotonic, gain_step), every corner
   * - R2
     - The opamp offset reaches the outputs at a noise gain of 2, which with the ratio terms gives
       107 to 112 uA at three sigma against 93 uA.
     - serious
     - Input pair of 100 um2 a device, folding sinks of 300 um2 at l 2 um, M3 to M6 at l 1.3 um
       with every copy a separate unit instance, feedback rppd at w 1 um. The output-stage loads,
       whose mismatch M5 copies five times, are 200/2 um.
     - offset bench, 50 seeded samples at tt (offset)
   * - R3
     - Normalising to the whole swing between +-400 mV divides by twice the full-scale current.
     - serious
     - Full scale is half the difference of the currents at +400 mV and -400 mV.
     - offset bench; tests/test_measure.py checks a known 93 uA case and the factor of 2
   * - R4
     - A common-mode probe between tx_feedback and tx_opamp sits outside the CMFB loop.
     - serious
     - Differential Tian probe at the summing nodes and a single-ended one in cmc, at all 32 codes.
     - stab bench (pm_opamp, pm_cmfb); tests/test_measure.py checks the Tian formula on a loop of
       known gain
   * - R5
     - With gp held at vss and the loads on, the outputs run to vdd, the input pair is cut off and
       the state can hold.
     - serious
     - While cmfb_en is low the loads are off, gp/gn are held low and outp/outn are clamped to vcm.
       On release the loads ramp in over about 100 ns. Each folding sink has a part that tracks a
       replica of the tail and pair, so a pair starved by a high common mode no longer pulls gp/gn
       down, and the stuck state is no longer a DC solution.
     - wake bench (wakeup) and its own row wake_cm (output common mode within 30 mV of 0.35 V)
   * - R6
     - At ss_hot the opamp's finite bandwidth pulls the pole below 7 MHz.
     - serious
     - Opamp pair at 0.75 mA, Miller capacitors of 3 pF with 1 kOhm, RfCf at 9.9 MHz so that the
       corners centre on 10 MHz.
     - pole bench (pole)
   * - R7
     - lo_en at 625 ns finds the mirrored current still in its tail.
     - serious
     - lo_en 22 cycles after cmfb_en. The chain bench takes Gm from the last of two 10 ns windows
       and fails when they differ by more than 0.05 dB.
     - chain bench (function_tt, gm_corners) and its own row chain_settled
   * - R8
     - Gm at ss_cold had no margin to the lower limit.
     - serious
     - Switches at 1.8% of their segment at ss_cold. The eta bench reads 1.22 at tt and 1.31 at
       ss_cold (doc/quad.md), and RL(31) of 1.1 kOhm places Gm at 4.16 mS at tt.
     - chain bench; eta bench for the record
   * - R9
     - Bit skew on the gain pins can register a far code for one cycle.
     - minor
     - Two agreeing samples, thermometer decode ahead of a 31-bit register.
     - sequence bench; the self-checking logic bench is not built yet and stands in signoff/pending
   * - R10
     - The noise budget was about 5 dB optimistic.
     - minor
     - None beyond the plan. The stretch row is measured.
     - noise bench (noise_100mhz)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Case
     - Result
   * - C1
     - The pole was measured only at code 31, where it is lowest, so the upper limit can be missed
       at other codes.
     - Held. The pole bench now measures codes 31 and 0 and prints the pole that lies furthest from
       10 MHz, judged by our row pole_codes. At code 0 the mirrored current has a zero from the
       currents of Cf and the Miller capacitor, which flow through M3 but are not copied by M5.
       With Gsh near the conductance of RL the zero sits close to the pole, and the corner reads
       73 to 102 MHz over the corners, so the row fails and stands in signoff/pending.
   * - C2
     - Corner Gm is held to fixed limits around 4.0 mS, not to the typical value of the design.
     - Held for the plan. The locked rows stay. A check against the Gm of the same design at tt is
       not built and stands in signoff/pending, because a bench at one corner does not see the
       figure of another. In the last sign-off run the corners lie from -1.0 dB (ss_hot) to
       +0.9 dB (ff_cold) of the 4.16 mS at tt.
   * - C3
     - tx_cmfb and tx_opamp can be designed to opposite meanings of cmc.
     - Fixed. cmc drives the PMOS top current sources of the folded cascode and falls when the output
       common mode rises (stated at the head of tx_opamp). tx_opamp has its own en port, driven by
       cmfb_en, which turns its output-stage loads off.

Revision 1: filter response at every code
-----------------------------------------

The first cut met the pole row at code 31 only. At code 0 the mirrored current had no pole (73 to
102 MHz over the corners), because M3 carried the feedback network's current and 3 pF of Miller
current, which M5 does not see as a pole. The plan was revised: Miller capacitors driven from a
PMOS follower of each output, K = 2 with M3/M4 at 1.0 mA, Rf/Rin = 0.35, an RL table built from a
simulated Gsh, and a budget of F(0) at most 0.15. One reviewer read the revision and worked cases
by hand (V1 to V5), and one more read the amended revision with a small-signal model of the loop
(W1, W2). The last column names the run that now covers each finding. Unless it says otherwise,
that run is the `signoff run signoff/txmod.toml` of the five corners recorded in the README, with
tx_opamp, tx_cmfb, tx_mirror and tx_rl_array simulated from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The offset row was worked from a full scale of 2.94 mA, where the bench's own definition
       gives about 1.04 mA, so the budget was larger than the limit.
     - serious
     - The row is held at 3.16% of the bench's full scale. The input pair is split into four
       separate instances a side (the kit draws its length error per instance), the folding sinks
       are 600 um2 and 300 um2 at l 2 um and sit out of triode, and the first stage runs at 0.96 mA.
     - offset bench, 50 seeded samples at tt (offset)
   * - V2
     - A Gsh of 200 uS is not reachable at 1.0 mA, and a table built for it falls to 14.7 dB.
     - serious
     - Gsh is read from the pole bench at codes 0 and 31: 488 uS at tt and 427 uS at ss_hot with the
       300 um M3 units. tools/gen_rl_array.py builds the table for 488 uS and 16.7 dB.
     - gain bench at every corner (gain_range, gain_step, gain_monotonic), crossings in
       doc/crossings.md
   * - V3
     - With the larger gp load and a 1.4 mA first stage the pole at ss_hot, code 31, falls to
       about 7.1 MHz.
     - serious
     - The first stage runs at 0.96 mA with a 100 um2 pair a side and sinks out of triode, which
       keeps the pole at ss_hot, code 31, near 7.6 MHz.
     - pole bench, codes 0 and 31 (pole)
   * - V4
     - Moving RfCf down breaks the top of the pole window at code 0.
     - serious
     - Cf stays at 0.80 pF and Rf at 20.0 kOhm.
     - pole bench (pole), at every corner and at the crossings
   * - V5
     - The Gm formula seemed off by a factor of 2, since eta reads 1.22.
     - not taken
     - doc/quad.md shows from runs that eta above 1 comes from the slow gate edges of the bench
       LO driver together with the capacitance of the quad's source nodes.
     - eta bench, `make eta_study`
   * - W1
     - A plain 50 uA follower leaves code 0 near 35 degrees, because the Miller path turns into a
       conductance gm_f above its zero.
     - serious
     - A plain follower at 0.35 mA a side, 200/0.2 um in its own n-well, whose gm (4.9 to 6.5 mS)
       stays above the first stage's (4.3 to 5.8 mS) at every corner, with 4 pF and 200 Ohm.
     - stab bench at all 32 codes (pm_opamp, pm_cmfb)
   * - W2
     - Small inconsistencies in the plan's numbers.
     - minor
     - None needed in the design.
     - pole bench, own row pole_stopband (code 0 at 100 MHz at least 13 dB below DC)

Cases found while building the revision
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Case
     - Result
   * - N1
     - The F(0) budget counted 0.5 to 0.9 pF on each output, but with every switch open the RL
       array alone hangs about 0.7 pF (extracted) on each output through the half resistors.
     - Held as a risk. The switches have fingers of at most 5 um and the range is 16.7 dB, which
       raises G_side(0). At ff_cold, extracted, an .ac of the pole bench reads about 1.6 pF on each
       output at code 0 against 0.95 pF at code 31, and the code-0 current pole lies about 2.5% above
       the output voltage's pole. The stopband row still reads at least 18.5 dB.
   * - N2
     - The input pair puts about 1 pF on each summing node, against the 0.6 pF that
       Rf·Cf·(1/Rin + 1/Roff) would balance, so the loop gain lags by several degrees near the pole
       and the closed loop peaks slightly at every code.
     - Held as a risk. The replica pair was cut to a twentieth and the pair kept at the 100 um2 the
       offset needs. At ff_cold the voltage pole reads about 3% above Rf·Cf, and code 0 reads
       12.7 MHz against the row's 13 MHz, the smallest margin of the design.
   * - N3
     - The headroom of the folding stack at ff_hot, where gp sits near 0.35 V.
     - Held. The NMOS cascodes run near 0.1 V there and lose gain, and the rows at ff_hot are met.

Review of the drawn core
------------------------

The third landing met every locked row at the five corners with tx_opamp, tx_cmfb, tx_mirror and
tx_rl_array extracted. Three reviewers read the layouts, the benches with measure.py, and the
model, logic and flow, and one more read revision 2 of the plan (X1 to X5). The rows below are the
findings on the loops, the common-mode loop, full conversion and the benches, with the smaller
repairs found at the same time. D5, D7 and D8 (current density and the RL array) and D9 to D12
(model, flow and logic) are taken up later and are not in this table. Figures are from the core
with the four drawn blocks extracted; the corners are the `signoff run signoff/txmod.toml` of the
README, the crossings are `make crossings` (doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1, X1
     - Pole 1.8% under its upper limit: 12.77 MHz at ff_cold, code 0. The gap between codes 0
       and 31 is code 31's droop from finite loop gain, which only more gm1 closes.
     - serious
     - Rf·Cf moved once, Cf from 0.80 to 0.89 pF, after the compensation changes of D2 raised the
       pole by about 12%. The union of both codes over corners and crossings now lies between
       7.42 and 12.36 MHz, 6.0% and 4.9% inside the limits, centred on 9.58 MHz.
     - pole bench at every corner; crossings
   * - D2, X3
     - The code-0 response rose again above 100 MHz, to -15.7 dB near 275 MHz at tt against
       -19.6 dB at 100 MHz (6.0 dB above at ss_cold with 1.26 V). The stab bench read only the
       first unity crossing.
     - serious
     - Rz from 200 to 20 Ohm, 0.6 pF between the summing nodes (two halves turned opposite ways),
       Cf re-centred (doc/failures/pole_code0_peak.md). pole_stopband now takes the worst level from
       100 MHz to 1 GHz, own row pole_peak holds it within 1 dB of the 100 MHz level, and the stab
       bench reads the phase margin at every unity crossing and the smallest |1 + T|. The worst
       level is now at least 23.3 dB below DC and at most 0.91 dB above the 100 MHz level (ss_cold).
       The smallest |1 + T| is 0.80, under the 0.92 of own row return_difference, which stands in
       signoff/pending with three attempts.
     - pole and stab benches; tests of phase_margins, return_difference, stopband_db and peak_db
   * - D3, X2
     - Output common mode 51.9 mV from 0.35 V at ss with bcs passives, 85 C. The CMFB set XMQ's
       half share from one side of its pair, whose tail lost headroom there, and vcm followed vdd.
     - serious
     - The CMFB's output is now a fixed share from vbn plus 1.5 times the difference of the two
       sides, so the balanced current no longer depends on the tail (doc/failures/cmfb_share.md),
       with 5 pF Miller capacitors for the common-mode loop's margin. vcm comes from a threshold
       difference of a PMOS and an NMOS diode times 3.3 and no longer leans on vdd
       (doc/failures/bias_vcm_supply.md). Own rows wake_cmfb_error and wake_vcm hold the two budgets. The
       CMFB's error reads at most 12 mV and vcm lies within 13.5 mV of 0.35 V at every corner and
       crossing, and wake_cm at most 21 mV (ss with bcs passives, 85 C).
     - wake bench at every corner; crossings
   * - D4, X4
     - Full conversion unheld: lo_en 922 to 925 ns after en and the wake bench tied the LO driver
       high. chain_settled cannot see a current that still rises with 100 ns.
     - serious
     - The wake bench reports residual_lo_db (own row wake_residual, at most 0.05 dB), and the LO wait
       was set from it, 20 clocks instead of 22. The chain bench's bursts follow lo_en through one
       deck parameter, and own row full_conversion holds en to the LO-fundamental tank current within
       0.5 dB (limit 1000 ns). It reads about 867 ns, so the plan's 800 ns budget is missed and stands
       in signoff/pending with three attempts.
     - wake and chain benches; tests of full_conversion and the burst times
   * - D6
     - Benches passed a dead stage: 0.1 uA tones read -240 dBc and a current already final before
       en read a wake-up of 0 ns. The noise .op reached its point through the transient fallback.
     - serious
     - im3 fails when a tone is more than 1 dB off its .ac gain, wake when the current before en is
       5% of final or more, gain on a sign change, and im3, offset, noise and stab check the output
       common mode of each operating point. The static benches and stab set nodesets on every named
       net (benches/tb_static_nodeset.sp), and no bench reaches its operating point through the
       transient fallback at the five corners.
     - tests/test_measure.py
   * - S1
     - benches/eta.sp drove the quad from one 300 um copy at fixed currents and divided by the mean
       current while the LO ran.
     - minor
     - The quad is driven from the mirror's two units a side at the currents that an .op of the
       core gives at +200 mV and code 31 at the same corner.
     - eta bench (doc/quad.md)
   * - S2
     - The bench tank's common mode was undamped and rang near 20 GHz.
     - minor
     - rtank split in two halves with their midpoint on vdd.
     - every bench with the LO running
   * - S3
     - tools/crossings.py printed wake_cm at ff_hot_1v14 as 'not measured', because signoff did not
       judge a figure of 0.936 mV that it took for a missing unit prefix.
     - minor
     - The wake bench declares its mV figures as printed, and the tool reports a row that is neither
       met nor missed with the reason signoff gives.
     - tests/test_crossings.py
   * - S4
     - chain.sp and power.sp let the step grow to 1 ns, where gear damps the tank.
     - minor
     - Not closed. With the maximum step at 2 ps ngspice stopped on 'timestep too small' in the
       chain bench at ss_cold and ff_hot and in the power bench at ff_hot (decks of the earlier
       commit), and in both benches at ff_hot on the present decks. Power at ss_cold moved by 0.07%
       (7.317 against 7.312 mW). Listed in signoff/pending.
     - chain and power benches
   * - S5
     - The pole row's words in the lock changed, and signoff/txmod.limits.toml was no longer its copy.
     - minor
     - Copied again from the lock.
     - signoff run (lock check)
   * - M1
     - Wake-up at ss_cold, code 0, +400 mV, eight mismatch samples: 848 to 1521 ns.
     - serious
     - One load-gate node, a pass gate that conducts there, a stronger vcp line
       (doc/failures/opamp_load_release.md).
     - own rows wake_mismatch, wake_mismatch_final

Cases found while building revision 2
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - #
     - Case
     - Result
   * - P1
     - A floor of 0.92 on |1 + T| over all frequencies is much stricter than 55 degrees at the
       unity crossings. Above the crossing |T| falls slowly at code 0 while the phase passes -150
       degrees near 300 MHz, so the design reads 0.80 with 75 to 77 degrees at every crossing.
     - Listed in signoff/pending with three attempts. Reaching 0.92 needs a change of the
       compensation, not a size.
   * - P2
     - The 800 ns budget for full conversion cannot be met with the 300 ns from bias_en to cmfb_en,
       because at ss_cold the mirrored current needs until about 820 ns after en to come within
       0.05 dB. A CMFB wait of 9 clocks would give about 767 ns.
     - Listed in signoff/pending. The CMFB wait is a budget of the plan and was not changed.
   * - P3
     - A small share steered by the CMFB (13% of the branch) gave the best DC accuracy, but at
       release the outputs fell to 0 V and then swung to the supply once, 969 ns to 0.5 dB at ss
       with bcs passives, -20 C.
     - The half share stays (doc/failures/cmfb_share.md). In the wake runs before the vcm trim
       (P6) the outputs stayed under 0.7 V after release at every corner and crossing but ff_hot
       with 1.14 V, where they reached 1.09 V once and settled by 649 ns.
   * - P4
     - In the benches with the sequencer, en crossed mid-supply at the same instant as a reference
       edge (100.1 ns), so the simulator settled a race in favour of that edge.
     - en now rises at 110 ns, between edges, and the expected lo_en follows from the first edge
       after en.
   * - P5
     - The windows of the block rows opamp_gbw and cmfb_gain were set around the earlier design.
       The 5 pF Miller capacitors lower the gain-bandwidth to about 120 MHz, and the difference
       output halves the slope of cmc.
     - Both windows keep their relative width around the new design values (100 to 148 MHz, -1.16
       to -1.9), as the comments in their configurations say.
   * - P6
     - With vcm centred on 0.35 V the output common mode at ff_hot fell by about 10 mV against the
       first reference, and IM3 at code 0 there read -54.8 dBc against the stretch row's -55 dBc,
       which the earlier design met.
     - vcm trimmed 6 mV up (Xr_f2), IM3 at ff_hot back to -56.1 dBc, vcm within 13.5 mV of
       0.35 V (doc/failures/bias_vcm_supply.md).
