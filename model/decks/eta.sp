model eta: commutation efficiency of tx_quad at 5.5 GHz, fed by tx_mirror at the chain's currents
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp

.param flo=5.5g
.param tedge=15p

vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd_lo}

* LO held with lop high until 1 ns, then running, 50 Ohm source
vclk clk_src 0 pulse({vdd_lo} 0 1n {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rclk clk_src clk_in 50
vclkb clkb_src 0 pulse(0 {vdd_lo} 1n {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rclkb clkb_src clk_inb 50
ven en_src 0 {vdd_lo}
ren en_src lo_en 1k
xlo vddlo 0 clk_in clk_inb lo_en lop lon tb_lo_driver

* mirror at the output common mode, its copies metered into the quad
voutp outp 0 0.35
voutn outn 0 0.35
vgp gp_src 0 0.5
rgp gp_src gp 1k
vgn gn_src 0 0.5
rgn gn_src gn 1k
xmir 0 gp gn outp outn dp dn tx_mirror
vmp mp dp 0
vmn mn dn 0
xq mp mn lop lon rfp rfn 0 tx_quad
xtank vdd rfp rfn tb_tank

.control
save rfp rfn vmp#branch vmn#branch
set wr_singlescale
set wr_vecnames
option numdgt=12

* targets of the two cases, the quad's static currents of the core at +200 and -200 mV
foreach case 1 2
  if $case = 1
    set target_p = $I_RFP_POSITIVE
    set target_n = $I_RFN_POSITIVE
  else
    set target_p = $I_RFP_NEGATIVE
    set target_n = $I_RFN_NEGATIVE
  end

  * gate voltages for the targets, secant steps on the static operating point
  set vg_p_old = 0.40
  set vg_n_old = 0.40
  alter vgp dc = $vg_p_old
  alter vgn dc = $vg_n_old
  op
  set ip_old = "$&i(vmp)"
  set in_old = "$&i(vmn)"
  destroy
  set vg_p = 0.50
  set vg_n = 0.50
  repeat 10
    alter vgp dc = $vg_p
    alter vgn dc = $vg_n
    op
    let vg_p_next = $vg_p + ($target_p - i(vmp))*($vg_p - $vg_p_old)/(i(vmp) - $ip_old)
    let vg_n_next = $vg_n + ($target_n - i(vmn))*($vg_n - $vg_n_old)/(i(vmn) - $in_old)
    set vg_p_old = $vg_p
    set vg_n_old = $vg_n
    set ip_old = "$&i(vmp)"
    set in_old = "$&i(vmn)"
    set vg_p = "$&vg_p_next"
    set vg_n = "$&vg_n_next"
    destroy
  end
  alter vgp dc = $vg_p
  alter vgn dc = $vg_n
  op
  let static_p = i(vmp)
  let static_n = i(vmn)
  echo "static_p_case$case = $&static_p"
  echo "static_n_case$case = $&static_n"
  destroy

  tran 0.5p 21n 0 1p
  let vtank = v(rfp) - v(rfn)
  wrdata eta_case{$case}.txt vtank
  destroy
end
.endc
.end
