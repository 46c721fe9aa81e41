* tx_mirror: class-A output devices M3/M4 and their K = 2 copies M5/M6
* Every device is the same unit (w 300 um, l 1.3 um, 30 fingers of 10 um). Each copy is two
* separate unit instances, so every unit draws its own length error and the ratio averages them.
.subckt tx_mirror vss gp gn outp outn mp mn

* output devices, 1.0 mA each, Vgs about 0.37 V at tt
XM3 outp gp vss vss sg13_lv_nmos w=300u l=1.3u ng=30    $ l 1.3 um, longer buys little gds in this kit; wide, so the 1.9 mA peak of ff_hot at 0.28 V stays out of triode
XM4 outn gn vss vss sg13_lv_nmos w=300u l=1.3u ng=30    $ matches XM3

* copies into the quad, 2.0 mA each
XM5a mp gp vss vss sg13_lv_nmos w=300u l=1.3u ng=30     $ unit copy of XM3
XM5b mp gp vss vss sg13_lv_nmos w=300u l=1.3u ng=30     $ unit copy of XM3
XM6a mn gn vss vss sg13_lv_nmos w=300u l=1.3u ng=30     $ unit copy of XM4
XM6b mn gn vss vss sg13_lv_nmos w=300u l=1.3u ng=30     $ unit copy of XM4
.ends tx_mirror
