`timescale 1ns/1ps

// d_cosim maps a vector onto its node list most significant bit first:
// din = {clk, rstn, start, nsel[1], nsel[0], b}, dout = {result[15:0], done, rsti, conv}
module conv_logic_cosim (
    input  logic [5:0]  din,
    output logic [18:0] dout
);

    conv_logic logic_core (
        .clk    (din[5]),
        .rstn   (din[4]),
        .start  (din[3]),
        .nsel   (din[2:1]),
        .b      (din[0]),
        .result (dout[18:3]),
        .done   (dout[2]),
        .rsti   (dout[1]),
        .conv   (dout[0])
    );

endmodule
