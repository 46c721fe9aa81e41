# d_cosim hangs on an output port wider than 32 bits

The first wrapper for tx_control had one 8-bit input port and one 35-bit output port (the four enables and th[30:0]). In a scratch deck ngspice printed its initial solution and then never advanced, so we stopped it after two minutes.

The cause is in ngspice's Icarus shim (`ivlng`). It keeps the value of each Verilog port in one 32-bit word and walks the changed bits with a 32-bit mask, so a port wider than 32 bits cannot be passed.

The fix is in `benches/tb_control_cosim.sv`. The outputs are split into `status[3:0]` and `th[30:0]`, each within 32 bits. The shim joins the ports in declaration order, so the d_cosim instance still has exactly one input vector and one output vector. The same deck then ran 1.5 us in 0.6 s.
