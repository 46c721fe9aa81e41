* tx_feedback: input, feedback and input-shift resistors with the pole capacitor
.subckt tx_feedback bbp bbn sump sumn outp outn vss

* input resistors
XRinp bbp sump vss rppd w=2u l=439.64u  $ Rin 57 kOhm, Rf/Rin = 0.35 for a +-70 mV output swing
XRinn bbn sumn vss rppd w=2u l=439.64u  $ matches XRinp

* feedback, Rf in parallel with Cf
XRfp outp sump vss rppd w=2u l=154.49u  $ Rf 20.0 kOhm at tt, w 2 um halves its offset term
XRfn outn sumn vss rppd w=2u l=154.49u  $ matches XRfp
XCfp outp sump cap_cmim w=24.36u l=24.36u $ Cf 0.89 pF, centres codes 0 and 31 over the corners on 9.54 MHz
XCfn outn sumn cap_cmim w=24.36u l=24.36u $ matches XCfp

* summing-node capacitance, two halves turned opposite ways so each node sees both plates
* It lowers the loop gain above 100 MHz, where the Miller path leaves it near one at code 0, and
* removes the rise of the code-0 response between 150 and 350 MHz.
XCin1 sump sumn cap_cmim w=14.14u l=14.14u  $ 0.3 pF
XCin2 sumn sump cap_cmim w=14.14u l=14.14u  $ matches XCin1

* input common-mode shift to 0.30 V
XRoffp sump vss vss rppd w=2u l=385.25u  $ Roff 50 kOhm, with Rin and Rf puts the 0.50 V DAC common mode at 0.30 V
XRoffn sumn vss vss rppd w=2u l=385.25u  $ matches XRoffp

* wire loads, inputs and summing nodes run across the core
XWbbp bbp vss cparasitic c=30f
XWbbn bbn vss cparasitic c=30f
XWsump sump vss cparasitic c=20f
XWsumn sumn vss cparasitic c=20f
.ends tx_feedback
