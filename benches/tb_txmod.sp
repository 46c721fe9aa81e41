* txmod core with its bench LO driver, tank and 50 Ohm DAC source resistance
.subckt tb_txmod vdd vdd_lo vss dacp dacn clk_in clk_inb lo_en bias_en cmfb_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 
Rdacp dacp bbp 50
Rdacn dacn bbn 50
xcore vdd vss bbp bbn lop lon rfp rfn bias_en cmfb_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30  tx_core
xlo vdd_lo vss clk_in clk_inb lo_en lop lon tb_lo_driver
xtank vdd rfp rfn tb_tank
.ends tb_txmod
