* tx_core: the analog blocks of txmod, wired
.subckt tx_core vdd vss bbp bbn lop lon rfp rfn bias_en cmfb_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 

Xbias vdd vss bias_en vbn vbp vcn vcp vcm tx_bias
Xfb bbp bbn sump sumn outp outn vss tx_feedback
Xamp vdd vss sump sumn gp gn outp outn cmc vbn vbp vcn vcp cmfb_en tx_opamp
Xcmfb vdd vss cmfb_en outp outn vcm cmc gp gn vbn tx_cmfb
Xmir vss gp gn outp outn mp mn tx_mirror
Xrl outp outn vss th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30  tx_rl_array
Xquad mp mn lop lon rfp rfn vss tx_quad

* wire loads, bias lines run to every block
XWvbn vbn vss cparasitic c=30f
XWvbp vbp vss cparasitic c=30f
XWvcn vcn vss cparasitic c=30f
XWvcp vcp vss cparasitic c=30f
XWvcm vcm vss cparasitic c=30f
.ends tx_core
