* Bench LO driver for the quad, parked high while lo_en is low
* Each phase is one NAND of lo_en with the opposite phase of the bench source, which drives the
* gate directly through its 50 Ohm. One stage keeps the two paths equal and the swing full at
* 5.5 GHz at ss_cold, where the kit's inverters are too slow for a chain at fanout 2.
.subckt tb_lo_driver vdd_lo vss clk_in clk_inb lo_en lop lon
xphase_p clk_inb lo_en lop vdd_lo vss tb_lo_nand
xphase_n clk_in lo_en lon vdd_lo vss tb_lo_nand
.ends tb_lo_driver

* out = not clk while en is high, out high while en is low
.subckt tb_lo_nand clk en out vdd vss
xn1 out clk s vss sg13_lv_nmos w=128u l=0.13u ng=16   ; stacked pull-down, two 100 um quad gates
xn2 s en vss vss sg13_lv_nmos w=128u l=0.13u ng=16
xp1 out clk vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16  ; pull-up
xp2 out en vdd vdd sg13_lv_pmos w=8u l=0.13u           ; parks the output high, static
.ends tb_lo_nand
