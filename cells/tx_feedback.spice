* tx_feedback: input, feedback and input-shift resistors with the pole capacitor
.subckt tx_feedback bbp bbn sump sumn outp outn vss

* input resistors
XRinp bbp sump vss rppd w=1u l=154.6u   $ Rin 40 kOhm, w 1 um for matching
XRinn bbn sumn vss rppd w=1u l=154.6u   $ Rin 40 kOhm

* feedback, Rf in parallel with Cf
XRfp outp sump vss rppd w=1u l=77.25u   $ Rf 20 kOhm, Rf/Rin = 0.5
XRfn outn sumn vss rppd w=1u l=77.25u   $ Rf 20 kOhm
XCfp outp sump cap_cmim w=23.05u l=23.05u $ Cf 0.80 pF, RfCf at 9.9 MHz so the corners centre on 10 MHz
XCfn outn sumn cap_cmim w=23.05u l=23.05u $ Cf 0.80 pF

* input common-mode shift to 0.30 V
XRoffp sump vss vss rppd w=1u l=154.6u  $ Roff 40 kOhm, pulls 0.50 V DAC CM down to 0.30 V
XRoffn sumn vss vss rppd w=1u l=154.6u  $ Roff 40 kOhm

* wire loads, inputs and summing nodes run across the core
XWbbp bbp vss cparasitic c=30f
XWbbn bbn vss cparasitic c=30f
XWsump sump vss cparasitic c=20f
XWsumn sumn vss cparasitic c=20f
.ends tx_feedback
