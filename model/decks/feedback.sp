model feedback: Rf/Rin of tx_feedback, summing nodes held at 0.30 V
* One side at a time moves by 0.2 V differential, first at the input, then at the output,
* and the ratio of the currents into the held summing nodes is Rf/Rin.

Vbbp bbp 0 0.5
Vbbn bbn 0 0.5
Vsump sump 0 0.3
Vsumn sumn 0 0.3
Voutp outp 0 0.35
Voutn outn 0 0.35
xdut bbp bbn sump sumn outp outn 0 tx_feedback

.control
save i(vsump) i(vsumn)
alter vbbp dc = 0.6
alter vbbn dc = 0.4
op
let from_input = i(vsumn) - i(vsump)
echo "i_from_input = $&from_input"
destroy
alter vbbp dc = 0.5
alter vbbn dc = 0.5
alter voutp dc = 0.45
alter voutn dc = 0.25
op
let from_output = i(vsumn) - i(vsump)
echo "i_from_output = $&from_output"
.endc
.end
