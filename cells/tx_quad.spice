* Double-balanced NMOS quad of the I-channel modulator
.subckt tx_quad mp mn lop lon rfp rfn vss

* mp pair
xm1 rfp lop mp vss sg13_lv_nmos w=100u l=0.13u ng=20  ; 4 mA peak at Vgs 0.7 V (ss, -20 C), 5 um fingers, drain inside
xm2 rfn lon mp vss sg13_lv_nmos w=100u l=0.13u ng=20  ; matches xm1

* mn pair
xm3 rfn lop mn vss sg13_lv_nmos w=100u l=0.13u ng=20  ; matches xm1
xm4 rfp lon mn vss sg13_lv_nmos w=100u l=0.13u ng=20  ; matches xm1

* LO lines run to both pairs, and the outputs cross over to the tank
xwlop lop vss cparasitic c=20f
xwlon lon vss cparasitic c=20f
xwrfp rfp vss cparasitic c=20f
xwrfn rfn vss cparasitic c=20f
.ends tx_quad
