* two copies in parallel and one output device
.subckt blk vss gp outp mp
XM3 outp gp vss vss sg13_lv_nmos w=20u l=1.3u ng=2    $ output device
XM5a mp gp vss vss sg13_lv_nmos w=20u l=1.3u ng=2     $ copy
XM5b mp gp vss vss sg13_lv_nmos w=20u l=1.3u ng=2     $ copy
XWgp gp vss cparasitic c=40f
.ends blk
