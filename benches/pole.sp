pole: baseband pole of the conversion current, quad static, codes 31 and 0
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_static.sp

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vdacp dacp 0 dc 0.5 ac 0.5
Vdacn dacn 0 dc 0.5 ac -0.5
Vth thv 0 {vdd}
xs vdd vdd_lo 0 dacp dacn thv tb_static

.include $ROOT/benches/tb_static_nodeset.sp

.control
save v.xs.xdut.xtank.vrfp#branch v.xs.xdut.xtank.vrfn#branch xs.xdut.xcore.outp xs.xdut.xcore.outn
set wr_singlescale
set wr_vecnames
option numdgt=12

* code 31, then code 0
foreach code 31 0
  if $code = 0
    alter Vth dc = 0
  end
  op
  let cm = (v(xs.xdut.xcore.outp) + v(xs.xdut.xcore.outn))/2
  if abs(cm - 0.35) > 0.1
    echo "operating point off, output common mode $&cm V"
    quit 1
  end
  ac dec 50 100k 1g
  let iout = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
  let ire = real(iout)
  let iim = imag(iout)
  wrdata pole_code{$code}.txt ire iim
end
.endc
.end
