// tomeli_afe behavioural model
`timescale 1ns/1ps

module afe_model (
    input  logic       SHORT,
    input  logic       HOLD,
    input  logic [5:0] D,
    output logic       PULSE
);

    // front end, set by the bench
    real gm      = 4.0e-6;    // S
    real vos     = 0.0;       // V, input-referred offset
    real vin     = 0.0;       // V, shunt drop, seen while SHORT is low
    real lsb     = 1.10e-9;   // A
    real src     = 32.0;      // fixed source, in LSB
    real w [6]   = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0};  // bit weights, in LSB
    real cint    = 2.0e-12;   // F
    real vrst    = 0.35;      // V
    real vth     = 0.65;      // V, VTH+
    real t_d     = 36.0;      // ns, comparator delay
    real t_w     = 40.0;      // ns, pulse and reset width
    bit  or_hold = 1'b0;      // 1: PULSE = fired OR HOLD (case 1's faulty comparator)

    logic fired = 1'b0;
    real  v     = 0.35;       // VINT at time tv
    real  tv    = 0.0;
    event kick;

    assign PULSE = or_hold ? (fired | HOLD) : (fired & ~HOLD);

    function automatic real ires_at(input logic [5:0] code, input logic short_in);
        real i;
        i = gm * (short_in ? vos : vos + vin) + lsb * src;
        for (int k = 0; k < 6; k++)
            if (code[k]) i -= lsb * w[k];
        return i;
    endfunction

    // calibration: inputs shorted
    function automatic real ires_code(input int code);
        return ires_at(code[5:0], 1'b1);
    endfunction

    // first PULSE after HOLD falls, ns
    function automatic real t_first(input real i);
        return cint * (vth - vrst) / i * 1.0e9 + t_d;
    endfunction

    function automatic bit monotonic();
        for (int c = 0; c < 63; c++)
            if (ires_code(c + 1) >= ires_code(c)) return 1'b0;
        return 1'b1;
    endfunction

    always @(SHORT, HOLD, D) -> kick;

    // VINT: held at VRST while HOLD is high, ramps at I_res / C, clamped at 0
    initial begin
        real s, dt;
        bit  due;
        v  = vrst;
        tv = $realtime;
        forever begin
            s = HOLD ? 0.0 : ires_at(D, SHORT) / cint * 1.0e-9;   // V/ns
            if (HOLD) v = vrst;
            due = 1'b0;
            if (s > 0.0) begin
                dt = (v < vth) ? (vth - v) / s + t_d : t_d;
                fork
                    begin #(dt); due = 1'b1; end
                    @(kick);
                join_any
                disable fork;
            end else
                @(kick);
            if (due) begin
                fired = 1'b1;
                v     = vrst;
                #(t_w);
                fired = 1'b0;
                v     = vrst;
            end else begin
                v = v + s * ($realtime - tv);
                if (v < 0.0) v = 0.0;
            end
            tv = $realtime;
        end
    end

endmodule
