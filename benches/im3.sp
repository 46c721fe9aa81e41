im3: two tones at 2 and 2.5 MHz, 200 mV peak differential each, quad static, codes 31 and 0
.include $ROOT/cells/tx_core.spice
.include $ROOT/benches/tb_lo_driver.sp
.include $ROOT/benches/tb_tank.sp
.include $ROOT/benches/tb_txmod.sp
.include $ROOT/benches/tb_static.sp

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 {vdd_lo}
Vth thv 0 {vdd}

* each tone 100 mV peak on each side of the 0.5 V DAC common mode
* The ac magnitudes stay at zero until the small-signal runs switch one tone on at a time.
Vp1 dacp p2 sin(0 0.1 2meg) ac 0
Vp2 p2 0 sin(0.5 0.1 2.5meg) ac 0
Vn1 dacn n2 sin(0 -0.1 2meg) ac 0 180
Vn2 n2 0 sin(0.5 -0.1 2.5meg) ac 0 180
xs vdd vdd_lo 0 dacp dacn thv tb_static

.include $ROOT/benches/tb_static_nodeset.sp

.control
save v.xs.xdut.xtank.vrfp#branch v.xs.xdut.xtank.vrfn#branch xs.xdut.xcore.outp xs.xdut.xcore.outn
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach code 31 0
  if $code = 0
    alter Vth dc = 0
  end

  * operating point
  op
  let outp = v(xs.xdut.xcore.outp)
  let outn = v(xs.xdut.xcore.outn)
  set point = $curplot

  * small-signal current of each tone, the phasor that the transient should show
  alter Vp1 acmag = 0.1
  alter Vn1 acmag = 0.1
  ac lin 1 2meg 2meg
  let iout = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
  let tone1_re = real(iout)
  let tone1_im = imag(iout)
  set first = $curplot
  alter Vp1 acmag = 0
  alter Vn1 acmag = 0
  alter Vp2 acmag = 0.1
  alter Vn2 acmag = 0.1
  ac lin 1 2.5meg 2.5meg
  let iout = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
  let tone2_re = real(iout)
  let tone2_im = imag(iout)
  let tone1_re = {$first}.tone1_re
  let tone1_im = {$first}.tone1_im
  let outp = {$point}.outp
  let outn = {$point}.outn
  wrdata im3_ac_code{$code}.txt tone1_re tone1_im tone2_re tone2_im outp outn
  alter Vp2 acmag = 0
  alter Vn2 acmag = 0

  * two tones
  tran 1n 5u 0 1n
  let iout = (i(v.xs.xdut.xtank.vrfp) - i(v.xs.xdut.xtank.vrfn))/2
  wrdata im3_code{$code}.txt iout
end
.endc
.end
