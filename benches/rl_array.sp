rl_array: output conductance of tx_rl_array at every code, and its capacitance at codes 31 and 0
* outp and outn sit 10 mV either side of the 0.35 V output common mode, and each switch gate is
* held at vdd or vss as tx_gain_decoder would set it (th[k] high when code > k).
* gsh stands for every other conductance on each output (Rf, M3 and its load, the CMFB sense),
* the value that tools/gen_rl_array.py builds the table around, so the steps read here are the
* steps of the conversion gain.

Vdd vdd 0 {vdd}
Vcm cm 0 0.35
Vp outp cm dc 10m ac 0.5
Vn outn cm dc -10m ac 0.5 180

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
setplot const
let gsh = 488u
let gside = vector(32)

* conductance at every code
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
  * the bridge current over the voltage across it is 1/RL, and each side sees 2/RL
  let const.gside[code] = (i(vn) - i(vp)) / (v(outp) - v(outn)) + gsh
  let code = code + 1
end

setplot const
let steps = 20 * log10(gside[1,31] / gside[0,30])
let max_step = vecmax(steps)
let min_step = vecmin(steps)
let range = 20 * log10(gside[31] / gside[0])
echo "max_step_db = $&max_step"
echo "min_step_db = $&min_step"
echo "range_db = $&range"

* capacitance on each output at 10 MHz, differential drive
* At code 31 the midpoints sit at the common mode, so only the buses and the resistor heads load
* the outputs, and the layout is drawn to load both alike.
ac lin 1 10meg 10meg
let c_outp = imag(-i(vp) / v(outp)) / (2 * pi * real(frequency)) * 1e15
let c_outn = imag(-i(vn) / v(outn)) / (2 * pi * real(frequency)) * 1e15
let mismatch = 200 * abs(c_outp - c_outn) / (c_outp + c_outn)
echo "c31_outp_ff = $&c_outp"
echo "c31_outn_ff = $&c_outn"
echo "c31_mismatch_pct = $&mismatch"

* At code 0 every midpoint follows its output, and the open switches load it most.
let k = 0
while k < 31
  alter vth$&k dc = 0
  let k = k + 1
end
ac lin 1 10meg 10meg
let c_outp = imag(-i(vp) / v(outp)) / (2 * pi * real(frequency)) * 1e15
let c_outn = imag(-i(vn) / v(outn)) / (2 * pi * real(frequency)) * 1e15
echo "c0_outp_ff = $&c_outp"
echo "c0_outn_ff = $&c_outn"
.endc
.end
