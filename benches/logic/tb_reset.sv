// tomeli_cal reset test
`timescale 1ns/1ps

module tb_reset;

    localparam real HALF = 15258.789;     // 32.768 kHz
    localparam real T    = 2.0 * HALF;
    localparam int  MIN_SAMPLES = 2 * 1150 * 11;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;             // registers start unknown
    logic       PULSE;
    logic       SHORT, HOLD, DONE, ERR, PULSE_OUT;
    logic [5:0] D;

    tomeli_cal dut (.CLK, .RST_N, .PULSE, .SHORT, .HOLD, .D, .DONE, .ERR, .PULSE_OUT);
    afe_model  afe (.SHORT, .HOLD, .D, .PULSE);

    always #(HALF) CLK = ~CLK;

    // every output bit at every CLK edge once RST_N has been low
    bit armed = 1'b0;
    int samples = 0, unknown = 0;

    always @(CLK)
        if (armed) begin
            logic [10:0] o;
            o = {PULSE_OUT, SHORT, HOLD, DONE, ERR, D};
            for (int k = 0; k < 11; k++) begin
                samples++;
                if (o[k] === 1'bx || o[k] === 1'bz) begin
                    unknown++;
                    if (unknown <= 20) $display("unknown output bit %0d at %0.3f us", k, $realtime / 1000.0);
                end
            end
        end

    initial begin
        afe.vos = 2.3e-3;
        afe.vin = 20.0e-3;
        #(2.4 * T);                       // clocked with no reset
        RST_N = 1'b0;                     // asserted between edges
        armed = 1'b1;
        #(1.3 * T);
        RST_N = 1'b1;
        #(500 * T);                       // whole search and sleep
        RST_N = 1'b0;                     // once more in mid-search
        #(0.2 * T);
        RST_N = 1'b1;
        #(200.55 * T);
        RST_N = 1'b0;
        #(3.0 * T);
        RST_N = 1'b1;
        #(500 * T);
        armed = 1'b0;
        $display("samples: %0d", samples);
        if (samples < MIN_SAMPLES) begin
            $display("reset test: only %0d samples", samples);
            $fatal(1, "reset test did not run");
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
