# Wake-up past 1 us under mismatch

The wake bench ran only at code 31 with +200 mV and without mismatch, where every corner read
456 to 638 ns. Run at code 0 with +400 mV and eight seeded mismatch samples a corner (`signoff sim
signoff/txmod.toml wake` with the own row wake_mismatch, core extracted), the same design read 848
to 1521 ns at ss_cold, seven samples over the 1000 ns of the wake-up row, and up to 963 ns at ss_hot
and 830 ns at tt.

## Causes

Each output-stage load took its gate from the load diode through its own pass gate (1 um NMOS,
2 um PMOS) and its own 5 kOhm. At ss_cold and 1.14 V the diode sits near 0.47 V, where neither
device of a minimum pass gate has much overdrive, and the diode's 100 uA sink has to take the charge
of both 1000 um² gates. The gates therefore came down to the diode over several hundred ns, and
under mismatch the two paths came down differently. The loads then differed for most of a
microsecond, and M3 and M4 passed that difference to the mirror.

Code 0 is the hard case because its signal current is small (0.13 mA at +400 mV at ss_cold). M3
and M4 sit about 140 mV apart in drain voltage there while their copies sit at the quad's source,
so the mirrored difference also carries a share of the bias current. A load current that is still
short shows up at code 0 even when both loads agree, which one shared gate node alone did not cure
(753 to 854 ns at ss_cold).

The vcp line made it worse. Its multiplier ran at 6 uA (3.8 uA at ss_cold) against about 5 pF of
cascode gates. At cmfb_en at ss_cold vcp was still near 0.37 V against 0.19 V final, which left the
loads short of headroom. When the outputs jumped to the supply at release, the load cascodes threw
vcp up to 0.54 V. This pinched the top cascodes XMK, so gp could not rise, and the stage stayed at
the rail for about 170 ns. A faster release of the load gates alone made those jumps larger, with
7 mA spikes in the mirrored current and 819 to 886 ns at ss_cold.

## Fix

Both loads now hang on one gate node, so they see the same gate voltage all through the release.
The node joins the diode through a pass gate whose 8 um NMOS still conducts at ss_cold, and through
1.5 kOhm. The vcp multiplier runs at five times its current (30 uA at tt, 0.03 mW more), so the
line settles within the CMFB wait and recovers from the jump at release. At that strength alone the
common-mode loop lost about 2 degrees (pm_cmfb 53.2 against 55.4 degrees with slow transistors, bcs
passives and 85 C), because the weak line had let the cascode gates follow the outputs at the
loop's frequencies. Xcp_ri, 30 kOhm in series with the line, gives that back (55.5 degrees there).

Two other releases were tried and dropped. A PMOS switch between each load and its cascode, with
the load gates left on the diode, and a diode whose sink is switched, both brought the loads in
within about 20 ns. The outputs then latched at the supply for about 250 ns (805 to 886 ns at
ss_cold, with 7 to 8 mA spikes).

With the fix, the run of `signoff sim signoff/txmod.toml wake` at the five corners (core extracted)
reads 495 to 665 ns over the 40 samples at code 0, and 457 to 529 ns at code 31 without mismatch.
At lo_en the mirrored current is within 0.009 dB of final in every sample. The release is still not
smooth at code 0. Every sample at ss_hot and ff_hot and five of eight at ss_cold take the outputs
above 1.0 V for 44 to 99 ns, with the mirrored difference peaking at up to 4.4 mA, before the loop
takes hold about 300 ns ahead of lo_en. The earlier design peaked at 0.7 mA there and stayed below 1.05 V,
but took up to 1521 ns to settle.

The power row rose from 10.91 to 11.09 mW at tt. The vcp branch adds 0.03 mW, and the rest was
already drawn: the power bench measures just after lo_en, where the old loads had not yet reached
their current (supply 9.12 mA there against 9.27 mA 1.5 us later, at tt).

Own rows wake_mismatch and wake_mismatch_final now hold the wake bench at code 0 with +400 mV on
eight samples at every corner, the second row showing that each record ends at its final value.
