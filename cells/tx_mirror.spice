* tx_mirror: class-A output devices M3/M4 and their K = 5 copies M5/M6
* Every device is the same unit (w 140 um, l 1.3 um, 14 fingers of 10 um). The copies are five
* separate instances each, so every unit draws its own length error and the ratio averages them.
.subckt tx_mirror vss gp gn outp outn mp mn

* output devices, 0.5 mA each, Vgs about 0.38 V at tt
XM3 outp gp vss vss sg13_lv_nmos w=140u l=1.3u ng=14   $ l 1.3 um for ratio matching, wide so XM3 stays saturated at the 0.25 V full-scale low
XM4 outn gn vss vss sg13_lv_nmos w=140u l=1.3u ng=14   $ matches XM3

* copies into the quad, 2.5 mA each
XM5a mp gp vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM3
XM5b mp gp vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM3
XM5c mp gp vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM3
XM5d mp gp vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM3
XM5e mp gp vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM3
XM6a mn gn vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM4
XM6b mn gn vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM4
XM6c mn gn vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM4
XM6d mn gn vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM4
XM6e mn gn vss vss sg13_lv_nmos w=140u l=1.3u ng=14    $ unit copy of XM4

* wire loads, gate lines span the common-centroid array and the drains run to the quad
XWgp gp vss cparasitic c=40f
XWgn gn vss cparasitic c=40f
XWmp mp vss cparasitic c=40f
XWmn mn vss cparasitic c=40f
.ends tx_mirror
