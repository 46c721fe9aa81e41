eta: commutation efficiency of the quad at 5.5 GHz
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp

.param flo=5.5g
.param tedge=15p

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd_lo}

* LO from the bench, 50 Ohm source
vclk clk_src 0 pulse(0 {vdd_lo} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rclk clk_src clk_in 50
vclkb clkb_src 0 pulse({vdd_lo} 0 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rclkb clkb_src clk_inb 50
ven en_src 0 {vdd_lo}
ren en_src lo_en 1k
xlo vddlo 0 clk_in clk_inb lo_en lop lon tb_lo_driver

* quad into the tank
xq mp mn lop lon rfp rfn 0 tx_quad
xtank vdd rfp rfn tb_tank

* copy devices feeding the quad sources, meters read their drain current
vmp mp dp 0
xm5 dp gp 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
rgp gp gp_src 1k
vgp gp_src 0 0.5
vmn mn dn 0
xm6 dn gn 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
rgn gn gn_src 1k
vgn gn_src 0 0.5

.tran 0.5p 30n 0 1p

.control
save mp mn rfp rfn vmp#branch vmn#branch v.xtank.vrfp#branch v.xtank.vrfn#branch
set ihigh = 3.98e-3
set ilow = 1.02e-3

* gate voltages for I_mp and I_mn, secant search on the operating point
set vg_p_old = 0.45
set vg_n_old = 0.40
alter vgp dc = $vg_p_old
alter vgn dc = $vg_n_old
op
set ip_old = "$&i(vmp)"
set in_old = "$&i(vmn)"
destroy
set vg_p = 0.55
set vg_n = 0.45
repeat 8
  alter vgp dc = $vg_p
  alter vgn dc = $vg_n
  op
  let vg_p_next = $vg_p + ($ihigh - i(vmp))*($vg_p - $vg_p_old)/(i(vmp) - $ip_old)
  let vg_n_next = $vg_n + ($ilow - i(vmn))*($vg_n - $vg_n_old)/(i(vmn) - $in_old)
  set vg_p_old = $vg_p
  set vg_n_old = $vg_n
  set ip_old = "$&i(vmp)"
  set in_old = "$&i(vmn)"
  set vg_p = "$&vg_p_next"
  set vg_n = "$&vg_n_next"
  destroy
end

* case 1 has I_mp high, case 2 is swapped
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach case 1 2
  if $case = 1
    alter vgp dc = $vg_p
    alter vgn dc = $vg_n
  else
    alter vgp dc = $vg_n
    alter vgn dc = $vg_p
  end
  tran 0.5p 30n 0 1p
  let idiff = (i(v.xtank.vrfp) - i(v.xtank.vrfn))/2
  let vtank = v(rfp) - v(rfn)
  let iin = i(vmp) - i(vmn)
  let vsource = v(mp)
  if $case = 2
    let vsource = v(mn)
  end
  wrdata eta_case{$case}.txt idiff vtank iin vsource
end
.endc
.end
