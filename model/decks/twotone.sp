model twotone: two tones at 2 and 2.5 MHz, 200 mV peak differential each, quad static, codes 31 and 0
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_static.sp

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vth thv 0 {vdd}

* each tone 100 mV peak on each side of the 0.5 V DAC common mode
Vp1 dacp p2 sin(0 0.1 2meg)
Vp2 p2 0 sin(0.5 0.1 2.5meg)
Vn1 dacn n2 sin(0 -0.1 2meg)
Vn2 n2 0 sin(0.5 -0.1 2.5meg)
xs vdd vdd_lo 0 dacp dacn thv tb_static

.control
save v.xs.xdut.xtank.vrfp#branch v.xs.xdut.xtank.vrfn#branch
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach code 31 0
  if $code = 0
    alter Vth dc = 0
  end
  tran 1n 3u 0 1n
  let iout = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
  wrdata twotone_code{$code}.txt iout
  destroy
end
.endc
.end
