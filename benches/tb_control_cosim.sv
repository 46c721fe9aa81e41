// d_cosim top level for tx_control

`timescale 1ps / 1ps

// The Icarus shim moves at most 32 bits a port, so the outputs are split into
// a status port and a th port. d_cosim still sees one input and one output
// vector, each in declaration order with the most significant bit first.
module tb_control_cosim (
    input  logic [7:0]  inputs,
    output logic [3:0]  status,
    output logic [30:0] th
);

    tx_control control (
        .clk     (inputs[7]),
        .rst_n   (inputs[6]),
        .en      (inputs[5]),
        .gain    (inputs[4:0]),
        .bias_en (status[3]),
        .cmfb_en (status[2]),
        .lo_en   (status[1]),
        .ready   (status[0]),
        .th      (th)
    );

endmodule
