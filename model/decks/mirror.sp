model mirror: small-signal copy ratio K of tx_mirror into the static quad
* M3/M4 drains sit at the 0.35 V output common mode, and the copies feed tx_quad with lop high
* and lon low into the tank, so the quad's source impedance acts on the copies as in the core.
* The gates sweep together, and the fit takes K between 0.75 and 1.25 mA in M3.
.include $ROOT/benches/tb_tank.sp

Vdd vdd 0 {vdd}
Vgp gp_src 0 0.4
Rgp gp_src gp 1k
Rgn gp_src gn 1k
Voutp outp 0 0.35
Voutn outn 0 0.35
xdut 0 gp gn outp outn dp dn tx_mirror
Vmp mp dp 0
Vmn mn dn 0
Vlop lop 0 {vdd_lo}
Vlon lon 0 0
xquad mp mn lop lon rfp rfn 0 tx_quad
xtank vdd rfp rfn tb_tank

.control
save i(voutp) i(voutn) i(vmp) i(vmn)
dc vgp 0.1 0.8 2m
let i_in = -(i(voutp) + i(voutn)) / 2
let i_copy = (i(vmp) + i(vmn)) / 2
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mirror.txt i_in i_copy
.endc
.end
