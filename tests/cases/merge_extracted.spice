* blk, extracted by Magic
.subckt blk vss gp outp mp
X0 outp gp vss vss sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=1.3u pre_layout=0
X1 vss gp outp vss sg13_lv_nmos ad=2p pd=20u as=1p ps=10u w=10u l=1.3u pre_layout=0
X2 mp gp vss vss sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=1.3u pre_layout=0
X3 vss gp mp vss sg13_lv_nmos ad=3p pd=30u as=1p ps=10u w=10u l=1.3u pre_layout=0
X4 mp gp vss vss sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=1.3u pre_layout=0
X5 vss gp mp vss
+ sg13_lv_nmos ad=2p pd=20u as=1p ps=10u w=10u l=1.3u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1.3u pre_layout=0
C0 gp vss 12.5f
C1 outp mp 3f
.ends
