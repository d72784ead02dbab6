// tomeli_cal: start-up offset calibration
`timescale 1ns/1ps

module tomeli_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PULSE,
    output logic       SHORT,
    output logic       HOLD,
    output logic [5:0] D,
    output logic       DONE,
    output logic       ERR
);

    // cycle of a step (counts 0 to 69)
    localparam logic [6:0] PRE_FIRST  = 7'd39;  // pre-hold: 31 counts, 32 cycles with the release synchroniser
    localparam logic [6:0] OPEN       = 7'd1;   // HOLD falls after this count
    localparam logic [6:0] CLOSE      = 7'd67;  // HOLD rises after this count: 66-cycle window
    localparam logic [6:0] LAST       = 7'd69;  // decision and next code after this count

    // step: 0 pre-hold, 1..6 trial of bit 5..0, 7 final code
    localparam logic [2:0] PRE_STEP   = 3'd0;
    localparam logic [2:0] FIN_STEP   = 3'd7;

    // reset release synchroniser
    logic [1:0] rst_q;
    logic       rst_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_q <= 2'b00;
        else        rst_q <= {rst_q[0], 1'b1};

    assign rst_n = rst_q[1];

    // pulse counter, saturating at one
    logic clr;
    logic seen;

    always_ff @(posedge PULSE or posedge clr)
        if (clr) seen <= 1'b0;
        else     seen <= 1'b1;

    // two-flop synchroniser
    logic [1:0] seen_q;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) seen_q <= 2'b00;
        else        seen_q <= {seen_q[0], seen};

    // search
    logic [6:0] cnt;
    logic [2:0] step;
    logic       err_q;
    logic       trying;
    logic [5:0] trial;
    logic [5:0] next_trial;
    logic [5:0] kept;
    logic       at_end;

    assign trying     = (step != PRE_STEP) && (step != FIN_STEP);
    assign trial      = trying ? (6'b100000 >> (step - 3'd1)) : 6'd0;
    assign next_trial = trial[0] ? 6'd0 : (trying ? trial >> 1 : 6'b100000);
    assign kept       = seen_q[1] ? D : (D & ~trial);
    assign at_end     = (kept == 6'd0) || (kept == 6'd63);

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            cnt   <= PRE_FIRST;
            step  <= PRE_STEP;
            D     <= 6'd0;
            err_q <= 1'b0;
            clr   <= 1'b1;
            HOLD  <= 1'b1;
            DONE  <= 1'b0;
        end else if (!DONE) begin
            cnt <= (cnt == LAST) ? 7'd0 : cnt + 7'd1;
            if (step == FIN_STEP) begin
                if (cnt == OPEN) begin
                    HOLD <= 1'b0;
                    DONE <= 1'b1;
                end
            end else if (cnt == LAST) begin         // seen_q[1] holds the flag at the window's end
                clr  <= 1'b1;                       // cleared after HOLD rose
                step <= step + 3'd1;
                if (trial[0]) begin
                    D     <= at_end ? kept : kept - 6'd1;
                    err_q <= at_end;
                end else
                    D <= kept | next_trial;
            end else if (trying) begin
                if (cnt == 7'd0)  clr  <= 1'b0;    // released one cycle before the window
                if (cnt == OPEN)  HOLD <= 1'b0;
                if (cnt == CLOSE) HOLD <= 1'b1;
            end
        end

    assign SHORT = ~DONE;
    assign ERR   = err_q & DONE;

endmodule
