// Calibration logic for d_cosim
`timescale 1ns/1ps

// one input and one output vector; the deck lists their bits MSB first, as {} does
module tomeli_cal_cosim (
    input  wire [2:0] in,   // {CLK, RST_N, PULSE}
    output wire [10:0] out  // {SHORT, HOLD, D[5:0], DONE, ERR, PULSE_OUT}
);

    tomeli_cal u_cal (
        .CLK   (in[2]),
        .RST_N (in[1]),
        .PULSE (in[0]),
        .SHORT (out[10]),
        .HOLD  (out[9]),
        .D     (out[8:3]),
        .DONE  (out[2]),
        .ERR   (out[1]),
        .PULSE_OUT (out[0])
    );

endmodule
