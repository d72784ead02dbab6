// Calibration logic for d_cosim
`timescale 1ns/1ps

// one input and one output vector; the deck lists their bits MSB first, as {} does
module tomeli_cal_cosim (
    input  wire [2:0] in,   // {CLK, RST_N, PULSE}
    output wire [9:0] out   // {SHORT, HOLD, D[5:0], DONE, ERR}
);

    tomeli_cal u_cal (
        .CLK   (in[2]),
        .RST_N (in[1]),
        .PULSE (in[0]),
        .SHORT (out[9]),
        .HOLD  (out[8]),
        .D     (out[7:2]),
        .DONE  (out[1]),
        .ERR   (out[0])
    );

endmodule
