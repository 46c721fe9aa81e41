mirror: copy ratio of tx_mirror at 1.0 mA in M3
* Both gates share one source, which a dc sweep sets for 1.0 mA in M3 with outp at the output
* common mode. The ratio row is taken with every drain at 0.35 V, so it sees the layout and not
* the drains' output conductance. ratio_op has mp and mn at the quad's source level instead.

Voutp outp 0 0.35
Voutn outn 0 0.35
Vmp mp 0 0.35
Vmn mn 0 0.35
Vg g 0 0.4
Rgp g gp 1k
Rgn g gn 1k

xdut 0 gp gn outp outn mp mn tx_mirror

.control
save g i(voutp) i(voutn) i(vmp) i(vmn)
dc vg 0.25 0.7 1m
meas dc vset find v(g) when i(voutp)=-1m
echo "vgate = $&vset"
alter vg dc = vset
op
let ratio = i(vmp) / i(voutp)
let ratio_n = i(vmn) / i(voutn)
echo "ratio = $&ratio"
echo "ratio_n = $&ratio_n"

alter vmp dc = 0.44
alter vmn dc = 0.44
op
let ratio_op = i(vmp) / i(voutp)
echo "ratio_op = $&ratio_op"
.endc
.end
