eta: commutation efficiency of the quad at 5.5 GHz, fed by mirror units at the chain's copy currents
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_static.sp

.param flo=5.5g
.param tedge=15p

* supplies
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd_lo}

* whole core at code 31 and +200 mV with its quad static, only for the copy currents
.param core=1
.if (core == 1)
vth thv 0 {vdd}
vdacp dacp 0 0.6
vdacn dacn 0 0.4
xs vdd vddlo 0 dacp dacn thv tb_static
.endif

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

* copies as in tx_mirror, two separate units a side, meters read their drain current
vmp mp dp 0
xm5a dp gp 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
xm5b dp gp 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
rgp gp gp_src 1k
vgp gp_src 0 0.5
vmn mn dn 0
xm6a dn gn 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
xm6b dn gn 0 0 sg13_lv_nmos w=300u l=1.3u ng=30
rgn gn gn_src 1k
vgn gn_src 0 0.5

.tran 0.5p 30n 0 1p

.control
save v.xs.xdut.xtank.vrfp#branch v.xs.xdut.xtank.vrfn#branch xs.xdut.xcore.gp xs.xdut.xcore.gn
save xs.xdut.xcore.outp xs.xdut.xcore.outn
option numdgt=12

* copy currents of the core at this corner
* With lop high and lon low, mp reaches rfp and mn reaches rfn, so the tank meters read the
* drain currents of M5a+M5b and M6a+M6b. The extracted mirror renumbers its devices, so the
* meters are used instead of the devices' own currents.
op
let cm = (v(xs.xdut.xcore.outp) + v(xs.xdut.xcore.outn))/2
if abs(cm - 0.35) gt 0.1
  echo "operating point off, output common mode $&cm V"
  quit 1
end
let target_p = i(v.xs.xdut.xtank.vrfp)
let target_n = i(v.xs.xdut.xtank.vrfn)
let gate_p = v(xs.xdut.xcore.gp)
let gate_n = v(xs.xdut.xcore.gn)
set target_p = "$&target_p"
set target_n = "$&target_n"
set vg_p_old = "$&gate_p"
set vg_n_old = "$&gate_n"
echo "core copy currents at +200 mV: mp $target_p A, mn $target_n A"
destroy

* We drop the core for the rest of the run. It shares no node with the quad below, but kept in
* the circuit it made the run 10 times longer (9.5 min at tt).
alterparam core=0
reset
save mp mn rfp rfn vmp#branch vmn#branch v.xtank.vrfp#branch v.xtank.vrfn#branch
option numdgt=12

* gate voltages for the targets, secant steps on the operating point
alter vgp dc = $vg_p_old
alter vgn dc = $vg_n_old
op
set ip_old = "$&i(vmp)"
set in_old = "$&i(vmn)"
destroy
let vg_p_next = $vg_p_old + 0.01
let vg_n_next = $vg_n_old + 0.01
set vg_p = "$&vg_p_next"
set vg_n = "$&vg_n_next"
repeat 6
  alter vgp dc = $vg_p
  alter vgn dc = $vg_n
  op
  let error_p = $target_p - i(vmp)
  let error_n = $target_n - i(vmn)

  * A side within 1e-5 of its target keeps its gate, which avoids a secant step over two equal
  * currents.
  let vg_p_next = $vg_p
  let vg_n_next = $vg_n
  if abs(error_p) gt 1e-5*abs($target_p)
    let vg_p_next = $vg_p + error_p*($vg_p - $vg_p_old)/(i(vmp) - $ip_old)
    set vg_p_old = $vg_p
    set ip_old = "$&i(vmp)"
  end
  if abs(error_n) gt 1e-5*abs($target_n)
    let vg_n_next = $vg_n + error_n*($vg_n - $vg_n_old)/(i(vmn) - $in_old)
    set vg_n_old = $vg_n
    set in_old = "$&i(vmn)"
  end
  set vg_p = "$&vg_p_next"
  set vg_n = "$&vg_n_next"
  destroy
end
alter vgp dc = $vg_p
alter vgn dc = $vg_n
op
echo "copies after the search: mp $&i(vmp) A at $vg_p V, mn $&i(vmn) A at $vg_n V"
if abs($target_p - i(vmp)) gt 1e-3*abs($target_p) or abs($target_n - i(vmn)) gt 1e-3*abs($target_n)
  echo "gate search missed the copy currents"
  quit 1
end
destroy

* case 1 carries the core's currents, case 2 is swapped
* vsource follows the side with the larger current, whose source sits lowest.
set high_side = mp
set low_side = mn
if $target_n gt $target_p
  set high_side = mn
  set low_side = mp
end
set wr_singlescale
set wr_vecnames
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
  let vsource = v($high_side)
  if $case = 2
    let vsource = v($low_side)
  end
  wrdata eta_case{$case}.txt idiff vtank iin vsource
  destroy
end
.endc
.end
