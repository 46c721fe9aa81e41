model rl: bridge conductance of tx_rl_array at every code
* outp and outn sit 10 mV either side of the 0.35 V output common mode, and each switch gate
* is held at vdd or vss as tx_gain_decoder sets it (th[k] high when code > k).

Vdd vdd 0 {vdd}
Vcm cm 0 0.35
Vp outp cm 10m
Vn outn cm -10m
Vth0 th0 0 0
Vth1 th1 0 0
Vth2 th2 0 0
Vth3 th3 0 0
Vth4 th4 0 0
Vth5 th5 0 0
Vth6 th6 0 0
Vth7 th7 0 0
Vth8 th8 0 0
Vth9 th9 0 0
Vth10 th10 0 0
Vth11 th11 0 0
Vth12 th12 0 0
Vth13 th13 0 0
Vth14 th14 0 0
Vth15 th15 0 0
Vth16 th16 0 0
Vth17 th17 0 0
Vth18 th18 0 0
Vth19 th19 0 0
Vth20 th20 0 0
Vth21 th21 0 0
Vth22 th22 0 0
Vth23 th23 0 0
Vth24 th24 0 0
Vth25 th25 0 0
Vth26 th26 0 0
Vth27 th27 0 0
Vth28 th28 0 0
Vth29 th29 0 0
Vth30 th30 0 0

xdut outp outn 0 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 tx_rl_array

.control
save vdd outp outn i(vp) i(vn)
op
let supply = v(vdd)
set supply = $&supply
destroy

* each meter carries the bridge current, so the two together over the voltage give 2/RL
let code = 0
while code < 32
  let k = 0
  while k < 31
    if code > k
      alter vth$&k dc = $supply
    else
      alter vth$&k dc = 0
    end
    let k = k + 1
  end
  op
  let g = (i(vn) - i(vp)) / (v(outp) - v(outn))
  echo "g_rl_$&code = $&g"
  destroy
  let code = code + 1
end
.endc
.end
