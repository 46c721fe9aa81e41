* tb_bias_load: gate loads that the txmod blocks put on the tx_bias lines
.subckt tb_bias_load vdd vss vbn vbp vcn vcp vcm
XLbn vdd vbn vss vss sg13_lv_nmos w=150u l=1u ng=10
XLbp vss vbp vdd vdd sg13_lv_pmos w=300u l=1u ng=20
XLcn vdd vcn vss vss sg13_lv_nmos w=150u l=0.5u ng=10
XLcp vss vcp vdd vdd sg13_lv_pmos w=300u l=0.5u ng=20
Ccm vcm vss 1p
.ends tb_bias_load
