* tx_feedback: input, feedback and input-shift resistors with the pole capacitor
.subckt tx_feedback bbp bbn sump sumn outp outn vss

* input resistors
XRinp bbp sump vss rppd w=2u l=439.64u  $ Rin 57 kOhm, Rf/Rin = 0.35 for a +-70 mV output swing
XRinn bbn sumn vss rppd w=2u l=439.64u  $ matches XRinp

* feedback, Rf in parallel with Cf
XRfp outp sump vss rppd w=2u l=154.49u  $ Rf 20.0 kOhm at tt, w 2 um halves its offset term
XRfn outn sumn vss rppd w=2u l=154.49u  $ matches XRfp
XCfp outp sump cap_cmim w=23.09u l=23.09u $ Cf 0.80 pF, RfCf at 9.95 MHz
XCfn outn sumn cap_cmim w=23.09u l=23.09u $ matches XCfp

* input common-mode shift to 0.30 V
XRoffp sump vss vss rppd w=2u l=385.25u  $ Roff 50 kOhm, with Rin and Rf puts the 0.50 V DAC common mode at 0.30 V
XRoffn sumn vss vss rppd w=2u l=385.25u  $ matches XRoffp

* wire loads, inputs and summing nodes run across the core
XWbbp bbp vss cparasitic c=30f
XWbbn bbn vss cparasitic c=30f
XWsump sump vss cparasitic c=20f
XWsumn sumn vss cparasitic c=20f
.ends tx_feedback
