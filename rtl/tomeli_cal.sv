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
    output logic       ERR,
    output logic       PULSE_OUT
);

    // cycle of a step (counts 0 to 69)
    localparam logic [6:0] PRE_FIRST  = 7'd39;  // pre-hold: 31 counts, 32 cycles with the release synchroniser
    localparam logic [6:0] OPEN       = 7'd1;   // HOLD falls after this count
    localparam logic [6:0] CLOSE      = 7'd67;  // HOLD rises after this count: 66-cycle window
    localparam logic [6:0] LAST       = 7'd69;  // decision and next code after this count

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
    logic       hit;
    logic [6:0] cnt;
    logic       fin;
    logic [6:1] below;
    logic       at_end;
    logic       back;
    logic [5:0] next_d;

    assign hit = seen_q[1];                         // a pulse in the window
    assign fin = &cnt[6:5];                         // counts 96 and up: final code only

    // the bit on trial is D's lowest set bit; D[0] set: the last step
    always_comb begin
        below[1] = 1'b0;                            // a set bit under k, D[0] aside
        for (int k = 1; k < 6; k++) below[k+1] = below[k] | D[k];
        at_end = D[0] & (hit ? &D[5:1] : ~below[6]);
        back   = ~at_end;                           // one code back
        if (!D[0]) begin                            // drop or keep, try the next bit
            for (int k = 1; k < 6; k++)
                next_d[k] = (D[k] & (hit | below[k]))
                          | (~D[k] & ~below[k] & ((k == 5) ? 1'b1 : D[k+1]));
            next_d[0] = D[1];
        end else begin                              // the code less one, 0 and 63 stay
            for (int k = 1; k < 6; k++)
                next_d[k] = D[k] ^ (back & ~hit & ~below[k]);
            next_d[0] = hit ^ back;
        end
    end

    // the final code's counts keep ERR in cnt[2]
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            cnt   <= PRE_FIRST;
            D     <= 6'd0;
            clr   <= 1'b1;
            HOLD  <= 1'b1;
            DONE  <= 1'b0;
        end else begin
            cnt <= cnt + {6'd0, ~DONE};             // stops once DONE
            if (fin) begin
                if (cnt[0]) begin
                    HOLD <= 1'b0;
                    DONE <= 1'b1;
                end
            end else if (cnt == LAST) begin         // hit holds the flag at the window's end
                clr  <= 1'b1;                       // cleared after HOLD rose
                D    <= next_d;
                cnt  <= D[0] ? {4'b1111, at_end, 2'b00} : 7'd0;
            end else begin
                if (cnt == 7'd0)  clr  <= 1'b0;    // released one cycle before the window
                if (cnt == OPEN)  HOLD <= 1'b0;
                if (cnt == CLOSE) HOLD <= 1'b1;
            end
        end

    assign SHORT = ~DONE;
    assign ERR   = cnt[2] & DONE;

    // the macro's pin: quiet until DONE, the search counts PULSE itself
    assign PULSE_OUT = PULSE & DONE;

endmodule
