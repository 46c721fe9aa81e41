eta study: the eta bench with the gates driven ideally and with capacitance added on mp and mn
* Runs outside signoff (make eta_study), at tt. The kit's model files and the project's files are
* found on ngspice's sourcepath, which the make target sets.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4 rshunt=1e10
.temp 27
.param vdd=1.2 vdd_lo=1.2
.include cells/tx_quad.spice
.include benches/tb_lo_driver.sp
.include benches/tb_tank.sp

.param flo=5.5g
.param tedge=15p

* study settings, changed with alterparam between the runs
.param nand=1 ideal_edge=5p cextra=1a

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd_lo}

* bench LO driver, as in the eta bench
vclk clk_src 0 pulse(0 {vdd_lo} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rclk clk_src clk_in 50
vclkb clkb_src 0 pulse({vdd_lo} 0 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rclkb clkb_src clk_inb 50
ven en_src 0 {vdd_lo}
ren en_src lo_en 1k
xlo vddlo 0 clk_in clk_inb lo_en lop_nand lon_nand tb_lo_driver

* Ideal gate drive for comparison only, rail to rail with linear edges and crossing at mid-swing.
* Each gate is tied to the NAND or to the ideal source through 1 mOhm, the other path is 1 GOhm.
vlopi lop_ideal 0 pulse(0 {vdd_lo} {30p-ideal_edge/2} {ideal_edge} {ideal_edge} {0.5/flo-ideal_edge} {1/flo})
vloni lon_ideal 0 pulse({vdd_lo} 0 {30p-ideal_edge/2} {ideal_edge} {ideal_edge} {0.5/flo-ideal_edge} {1/flo})
rlopn lop_nand lop {nand > 0.5 ? 1m : 1g}
rlonn lon_nand lon {nand > 0.5 ? 1m : 1g}
rlopi lop_ideal lop {nand > 0.5 ? 1g : 1m}
rloni lon_ideal lon {nand > 0.5 ? 1g : 1m}

* quad into the tank
xq mp mn lop lon rfp rfn 0 tx_quad
xtank vdd rfp rfn tb_tank

* added source-node capacitance
cextrap mp 0 {cextra}
cextran mn 0 {cextra}

* copy devices as in the eta bench
vmp mp dp 0
xm5 dp gp 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
rgp gp gp_src 1k
vgp gp_src 0 0.5
vmn mn dn 0
xm6 dn gn 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
rgn gn gn_src 1k
vgn gn_src 0 0.5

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

* one folder per study, each with the two cases of the eta bench
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach study 1 2 3 4 5
  if $study = 1
    set name = bench
    alterparam nand = 1
    alterparam cextra = 1a
  end
  if $study = 2
    set name = source_200f
    alterparam nand = 1
    alterparam cextra = 200f
  end
  if $study = 3
    set name = ideal_5ps
    alterparam nand = 0
    alterparam ideal_edge = 5p
    alterparam cextra = 1a
  end
  if $study = 4
    set name = ideal_5ps_source_200f
    alterparam nand = 0
    alterparam ideal_edge = 5p
    alterparam cextra = 200f
  end
  if $study = 5
    set name = ideal_45ps
    alterparam nand = 0
    alterparam ideal_edge = 45p
    alterparam cextra = 1a
  end
  reset
  shell mkdir -p $name
  echo $name >> studies.txt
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
    wrdata $name/eta_case{$case}.txt idiff vtank iin vsource
    destroy
  end
end
.endc
.end
