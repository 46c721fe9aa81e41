stab: differential and common-mode loop gain by Tian probes, every code
* tx_core_probed is tx_core with the opamp's inputs and cmc on pins of their own, written from it by
* tools/gen_core_probed.py, and tests/test_core_probed.py fails as soon as the two differ.
.include $ROOT/benches/tb_core_probed.sp
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp

* KLU solves the extracted blocks faster, and gmin stepping is where every operating point ends up.
* The nodesets hold every named net of the core at its tt working point. With the block pins alone,
* code 29 at ss_cold failed gmin and source stepping and ended in the transient fallback.
.option klu noopiter
.nodeset v(cmc)=0.523 v(cmci)=0.523 v(xcore.gn)=0.371 v(xcore.gp)=0.371 v(xcore.mn)=0.559
+ v(xcore.mp)=0.559 v(xcore.outn)=0.348 v(xcore.outp)=0.348 v(sumn)=0.299 v(inn)=0.299 v(sump)=0.299
+ v(inp)=0.299 v(xcore.vbn)=0.490 v(xcore.vbp)=0.545 v(xcore.vcm)=0.350 v(xcore.vcn)=0.744
+ v(xcore.vcp)=0.278 v(xcore.xamp.f1)=0.200 v(xcore.xamp.f2)=0.200 v(xcore.xamp.fo1)=0.805
+ v(xcore.xamp.fo2)=0.805 v(xcore.xamp.lb)=0.530 v(xcore.xamp.lg)=0.530
+ v(xcore.xamp.nref)=0.316 v(xcore.xamp.ntr)=0.334 v(xcore.xamp.ob)=0.744 v(xcore.xamp.r1)=0.530
+ v(xcore.xamp.rtail)=0.825 v(xcore.xamp.t1)=0.819 v(xcore.xamp.t2)=0.819
+ v(xcore.xamp.tail)=0.824 v(xcore.xamp.tb)=0.722 v(xcore.xamp.u1)=0.900 v(xcore.xamp.u2)=0.900
+ v(xcore.xamp.vcl)=0.571 v(xcore.xamp.xa)=0.192 v(xcore.xamp.xr)=0.201 v(xcore.xamp.z1)=0.805
+ v(xcore.xamp.z2)=0.805 v(xcore.xbias.cz)=0.350 v(xcore.xbias.gcn)=0.377 v(xcore.xbias.gcp)=0.701
+ v(xcore.xbias.nr)=0.141 v(xcore.xbias.o1)=0.319 v(xcore.xbias.o1a)=0.327 v(xcore.xbias.r1t)=1.195
+ v(xcore.xbias.su)=0.009 v(xcore.xbias.tail)=0.791 v(xcore.xbias.vref)=0.351
+ v(xcore.xbias.xv)=0.370 v(xcore.xcmfb.cm)=0.348 v(xcore.xcmfb.da)=0.499 v(xcore.xcmfb.db)=0.495
+ v(xcore.xcmfb.pb)=0.526 v(xcore.xcmfb.tail)=0.853

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vdacp dacp 0 0.5
Vdacn dacn 0 0.5
Rdacp dacp bbp 50
Rdacn dacn bbn 50
Rbias vdd bias_en 1k
Rcmfb vdd cmfb_en 1k
Rclk vdd_lo clk_in 50
Rclkb 0 clk_inb 50
Rlo vdd_lo lo_en 1k

* core, with the probes between its opamp pins
xcore vdd 0 bbp bbn lop lon rfp rfn bias_en cmfb_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 sump inp sumn inn cmc cmci tx_core_probed
Xlo vdd_lo 0 clk_in clk_inb lo_en lop lon tb_lo_driver
Xtank vdd rfp rfn tb_tank

* differential Tian probe at the summing nodes, feedback side first
Vpp sump inp dc 0 ac 0
Vpn sumn inn dc 0 ac 0 180
Ipp 0 sump dc 0 ac 0
Ipn 0 sumn dc 0 ac 0 180

* common-mode Tian probe in cmc, CMFB side first
Vpc cmc cmci dc 0 ac 0
Ipc 0 cmc dc 0 ac 0

* code lines, static CMOS levels
.param code=31
Vth0 th0 0 {code > 0 ? vdd : 0}
Vth1 th1 0 {code > 1 ? vdd : 0}
Vth2 th2 0 {code > 2 ? vdd : 0}
Vth3 th3 0 {code > 3 ? vdd : 0}
Vth4 th4 0 {code > 4 ? vdd : 0}
Vth5 th5 0 {code > 5 ? vdd : 0}
Vth6 th6 0 {code > 6 ? vdd : 0}
Vth7 th7 0 {code > 7 ? vdd : 0}
Vth8 th8 0 {code > 8 ? vdd : 0}
Vth9 th9 0 {code > 9 ? vdd : 0}
Vth10 th10 0 {code > 10 ? vdd : 0}
Vth11 th11 0 {code > 11 ? vdd : 0}
Vth12 th12 0 {code > 12 ? vdd : 0}
Vth13 th13 0 {code > 13 ? vdd : 0}
Vth14 th14 0 {code > 14 ? vdd : 0}
Vth15 th15 0 {code > 15 ? vdd : 0}
Vth16 th16 0 {code > 16 ? vdd : 0}
Vth17 th17 0 {code > 17 ? vdd : 0}
Vth18 th18 0 {code > 18 ? vdd : 0}
Vth19 th19 0 {code > 19 ? vdd : 0}
Vth20 th20 0 {code > 20 ? vdd : 0}
Vth21 th21 0 {code > 21 ? vdd : 0}
Vth22 th22 0 {code > 22 ? vdd : 0}
Vth23 th23 0 {code > 23 ? vdd : 0}
Vth24 th24 0 {code > 24 ? vdd : 0}
Vth25 th25 0 {code > 25 ? vdd : 0}
Vth26 th26 0 {code > 26 ? vdd : 0}
Vth27 th27 0 {code > 27 ? vdd : 0}
Vth28 th28 0 {code > 28 ? vdd : 0}
Vth29 th29 0 {code > 29 ? vdd : 0}
Vth30 th30 0 {code > 30 ? vdd : 0}


.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* The injections change by alter, so each code solves its operating point once per run of ac and
* nothing is parsed again. Old plots are dropped, because the extracted blocks make every plot large.
foreach code 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alterparam code = $code
  reset
  save sump cmc vpp#branch vpc#branch xcore.outp xcore.outn

  * operating point, whose output common mode shows a stuck state
  op
  let outp = v(xcore.outp)
  let outn = v(xcore.outn)
  wrdata stab_op_code{$code}.txt outp outn

  * differential loop, voltage then current injection
  alter vpp acmag = 1
  alter vpn acmag = 1
  ac dec 20 100k 3g
  let vx1re = real(v(sump))
  let vx1im = imag(v(sump))
  let ix1re = real(i(vpp))
  let ix1im = imag(i(vpp))
  set first = $curplot
  alter vpp acmag = 0
  alter vpn acmag = 0
  alter ipp acmag = 1
  alter ipn acmag = 1
  ac dec 20 100k 3g
  let vx1re = {$first}.vx1re
  let vx1im = {$first}.vx1im
  let ix1re = {$first}.ix1re
  let ix1im = {$first}.ix1im
  let vx2re = real(v(sump))
  let vx2im = imag(v(sump))
  let ix2re = real(i(vpp))
  let ix2im = imag(i(vpp))
  wrdata stab_dm_code{$code}.txt vx1re vx1im ix1re ix1im vx2re vx2im ix2re ix2im
  alter ipp acmag = 0
  alter ipn acmag = 0

  * common-mode loop in cmc
  alter vpc acmag = 1
  ac dec 20 100k 3g
  let vx1re = real(v(cmc))
  let vx1im = imag(v(cmc))
  let ix1re = real(i(vpc))
  let ix1im = imag(i(vpc))
  set first = $curplot
  alter vpc acmag = 0
  alter ipc acmag = 1
  ac dec 20 100k 3g
  let vx1re = {$first}.vx1re
  let vx1im = {$first}.vx1im
  let ix1re = {$first}.ix1re
  let ix1im = {$first}.ix1im
  let vx2re = real(v(cmc))
  let vx2im = imag(v(cmc))
  let ix2re = real(i(vpc))
  let ix2im = imag(i(vpc))
  wrdata stab_cm_code{$code}.txt vx1re vx1im ix1re ix1im vx2re vx2im ix2re ix2im
  alter ipc acmag = 0
  destroy all
end
.endc
.end
