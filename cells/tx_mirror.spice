* tx_mirror: class-A output devices M3/M4 and their K = 2 copies M5/M6
* Every device is the same unit (w 200 um, l 1.3 um, 20 fingers of 10 um). Each copy is two
* separate unit instances, so every unit draws its own length error and the ratio averages them.
.subckt tx_mirror vss gp gn outp outn mp mn

* output devices, 1.0 mA each, Vgs about 0.41 V at tt
XM3 outp gp vss vss sg13_lv_nmos w=200u l=1.3u ng=20    $ l 1.3 um, longer buys little gds in this kit; saturated at 0.28 V and 1.5 mA at ss_cold
XM4 outn gn vss vss sg13_lv_nmos w=200u l=1.3u ng=20    $ matches XM3

* copies into the quad, 2.0 mA each
XM5a mp gp vss vss sg13_lv_nmos w=200u l=1.3u ng=20     $ unit copy of XM3
XM5b mp gp vss vss sg13_lv_nmos w=200u l=1.3u ng=20     $ unit copy of XM3
XM6a mn gn vss vss sg13_lv_nmos w=200u l=1.3u ng=20     $ unit copy of XM4
XM6b mn gn vss vss sg13_lv_nmos w=200u l=1.3u ng=20     $ unit copy of XM4
.ends tx_mirror
