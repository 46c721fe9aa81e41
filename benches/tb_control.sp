* tx_control in Icarus through d_cosim, with CMOS output drivers

* One inverter of kit transistors stands in for the standard cell that will drive each line.
.subckt tb_control_driver in out vdd vss
Xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum-length stand-in cell
Xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; twice the nmos width to balance edges
.ends tb_control_driver

.subckt tb_control vdd vss clk rst_n en g0 g1 g2 g3 g4 bias_en cmfb_en lo_en ready th0
+ th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30

* input bridges
* Both thresholds sit at vdd/2 because an X between them would clock the logic twice.
Ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(g4 vss) %vd(g3 vss) %vd(g2 vss)
+ %vd(g1 vss) %vd(g0 vss)]
+ [clk_d rst_n_d en_d g4_d g3_d g2_d g1_d g0_d] tb_control_in
.model tb_control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* logic
Acontrol [clk_d rst_n_d en_d g4_d g3_d g2_d g1_d g0_d]
+ [bias_en_d cmfb_en_d lo_en_d ready_d th30_d th29_d th28_d th27_d th26_d th25_d th24_d
+ th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d th12_d
+ th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d] tb_control_logic
.model tb_control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tx_control.vvp"] delay=20p

* output bridges and drivers
Aout [bias_en_d cmfb_en_d lo_en_d ready_d th30_d th29_d th28_d th27_d th26_d th25_d
+ th24_d th23_d th22_d th21_d th20_d th19_d th18_d th17_d th16_d th15_d th14_d th13_d
+ th12_d th11_d th10_d th9_d th8_d th7_d th6_d th5_d th4_d th3_d th2_d th1_d th0_d]
+ [bias_en_a cmfb_en_a lo_en_a ready_a th30_a th29_a th28_a th27_a th26_a th25_a th24_a
+ th23_a th22_a th21_a th20_a th19_a th18_a th17_a th16_a th15_a th14_a th13_a th12_a
+ th11_a th10_a th9_a th8_a th7_a th6_a th5_a th4_a th3_a th2_a th1_a th0_a] tb_control_out
* The bridge drives inverted levels, so the one inverter of each driver restores the polarity.
.model tb_control_out dac_bridge out_low={vdd} out_high=0 t_rise=20p t_fall=20p
Xdrive_bias_en bias_en_a bias_en vdd vss tb_control_driver
Xdrive_cmfb_en cmfb_en_a cmfb_en vdd vss tb_control_driver
Xdrive_lo_en lo_en_a lo_en vdd vss tb_control_driver
Xdrive_ready ready_a ready vdd vss tb_control_driver
Xdrive_th0 th0_a th0 vdd vss tb_control_driver
Xdrive_th1 th1_a th1 vdd vss tb_control_driver
Xdrive_th2 th2_a th2 vdd vss tb_control_driver
Xdrive_th3 th3_a th3 vdd vss tb_control_driver
Xdrive_th4 th4_a th4 vdd vss tb_control_driver
Xdrive_th5 th5_a th5 vdd vss tb_control_driver
Xdrive_th6 th6_a th6 vdd vss tb_control_driver
Xdrive_th7 th7_a th7 vdd vss tb_control_driver
Xdrive_th8 th8_a th8 vdd vss tb_control_driver
Xdrive_th9 th9_a th9 vdd vss tb_control_driver
Xdrive_th10 th10_a th10 vdd vss tb_control_driver
Xdrive_th11 th11_a th11 vdd vss tb_control_driver
Xdrive_th12 th12_a th12 vdd vss tb_control_driver
Xdrive_th13 th13_a th13 vdd vss tb_control_driver
Xdrive_th14 th14_a th14 vdd vss tb_control_driver
Xdrive_th15 th15_a th15 vdd vss tb_control_driver
Xdrive_th16 th16_a th16 vdd vss tb_control_driver
Xdrive_th17 th17_a th17 vdd vss tb_control_driver
Xdrive_th18 th18_a th18 vdd vss tb_control_driver
Xdrive_th19 th19_a th19 vdd vss tb_control_driver
Xdrive_th20 th20_a th20 vdd vss tb_control_driver
Xdrive_th21 th21_a th21 vdd vss tb_control_driver
Xdrive_th22 th22_a th22 vdd vss tb_control_driver
Xdrive_th23 th23_a th23 vdd vss tb_control_driver
Xdrive_th24 th24_a th24 vdd vss tb_control_driver
Xdrive_th25 th25_a th25 vdd vss tb_control_driver
Xdrive_th26 th26_a th26 vdd vss tb_control_driver
Xdrive_th27 th27_a th27 vdd vss tb_control_driver
Xdrive_th28 th28_a th28 vdd vss tb_control_driver
Xdrive_th29 th29_a th29 vdd vss tb_control_driver
Xdrive_th30 th30_a th30 vdd vss tb_control_driver
.ends tb_control
