* Bench LO driver for the quad, parked high while lo_en is low
.subckt tb_lo_driver vdd_lo vss clk_in lo_en lop lon

* Split into complement (one inverter) and true (two inverters). The bench clock drives this stage
* directly, because every added stage of fanout 2 costs about 40 ps of a 91 ps half period.
xn1 clkb clk_in vss vss sg13_lv_nmos w=12u l=0.13u ng=4     ; about fanout 2 into an enable gate
xp1 clkb clk_in vdd_lo vdd_lo sg13_lv_pmos w=28u l=0.13u ng=8
xn2 clkd clk_in vss vss sg13_lv_nmos w=6u l=0.13u ng=2      ; half size, so the extra delay stays short
xp2 clkd clk_in vdd_lo vdd_lo sg13_lv_pmos w=14u l=0.13u ng=4
xn3 clk clkd vss vss sg13_lv_nmos w=12u l=0.13u ng=4        ; matches xn1
xp3 clk clkd vdd_lo vdd_lo sg13_lv_pmos w=28u l=0.13u ng=8

* Keep the cross-coupled pair at an eighth of the split stage. Stronger, it holds its state and stops the LO.
xn4 clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u
xp4 clkb clk vdd_lo vdd_lo sg13_lv_pmos w=3.5u l=0.13u
xn5 clk clkb vss vss sg13_lv_nmos w=1.5u l=0.13u
xp5 clk clkb vdd_lo vdd_lo sg13_lv_pmos w=3.5u l=0.13u

* Enable gates. The lo_en devices are static: a wide series NMOS keeps the stack about as fast as an
* inverter, and a small PMOS only has to hold the output high while parked.
xn6 gp lo_en sp vss sg13_lv_nmos w=64u l=0.13u ng=8
xn7 sp clkb vss vss sg13_lv_nmos w=24u l=0.13u ng=8        ; fanout 2 into the predriver
xp6 gp lo_en vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
xp7 gp clkb vdd_lo vdd_lo sg13_lv_pmos w=48u l=0.13u ng=8
xn8 gn lo_en sn vss sg13_lv_nmos w=64u l=0.13u ng=8
xn9 sn clk vss vss sg13_lv_nmos w=24u l=0.13u ng=8
xp8 gn lo_en vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u
xp9 gn clk vdd_lo vdd_lo sg13_lv_pmos w=48u l=0.13u ng=8

* predrivers
xn10 hp gp vss vss sg13_lv_nmos w=24u l=0.13u ng=6          ; fanout 2 into the output stage
xp10 hp gp vdd_lo vdd_lo sg13_lv_pmos w=56u l=0.13u ng=14
xn11 hn gn vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xp11 hn gn vdd_lo vdd_lo sg13_lv_pmos w=56u l=0.13u ng=14

* Output stages: 48 um gives 18 to 26 ps edges on two 100 um quad gates at tt and ss, -20 C.
xn12 lop hp vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xp12 lop hp vdd_lo vdd_lo sg13_lv_pmos w=112u l=0.13u ng=28
xn13 lon hn vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xp13 lon hn vdd_lo vdd_lo sg13_lv_pmos w=112u l=0.13u ng=28
.ends tb_lo_driver
