// tomeli_cal search bench
`timescale 1ns/1ps

module tb_logic;

    localparam real HALF = 15258.789;     // 32.768 kHz
    localparam real T    = 2.0 * HALF;
    localparam real EPS  = 0.002;         // ns
    localparam int  PRE  = 32;            // pre-hold, cycles
    localparam int  SET  = 2;             // HOLD cycles after a code change
    localparam int  WIN  = 66;            // window, cycles
    localparam int  READ = 2;             // synchroniser, cycles
    localparam int  STEP = READ + SET + WIN;
    localparam int  J_FINAL = 6 * STEP;   // final code, cycles after the first trial
    localparam int  J_DONE  = J_FINAL + SET;
    localparam real TWIN = WIN * T;
    localparam real NEAR = 5.0;           // ns, least distance of a first pulse from the window's end
    localparam int  MIN_CHECKS = 20000;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       PULSE;
    logic       SHORT, HOLD, DONE, ERR;
    logic       PULSE_OUT;
    logic [5:0] D;

    tomeli_cal dut (.CLK, .RST_N, .PULSE, .SHORT, .HOLD, .D, .DONE, .ERR, .PULSE_OUT);
    afe_model  afe (.SHORT, .HOLD, .D, .PULSE);

    always #(HALF) CLK = ~CLK;

    int    failures = 0;
    int    checks   = 0;
    int    cases    = 0;
    string cname    = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL %s: %s (t = %0.3f us)", cname, what, $realtime / 1000.0);
        end
    endtask

    // ---- monitors ----
    real t_edge = -1.0;
    always @(posedge CLK) t_edge = $realtime;

    // outputs move only on a rising CLK edge, or at once on reset
    bit watch = 1'b0;
    always @(SHORT, HOLD, D, DONE, ERR)
        if (watch && RST_N) check($realtime == t_edge, "output moved between clock edges");

`ifndef NETLIST
    // the counter is clear when a window opens
    always @(negedge HOLD)
        if (watch && RST_N && !DONE) check(dut.seen === 1'b0, "counter not clear as the window opens");
`endif

    // the pin: no edge before DONE, each PULSE after it
    int  n_pin_cal = 0, n_pin_done = 0;
    int  case_pulses = 0;                 // PULSE edges before DONE in the last case
    always @(PULSE_OUT)
        if (watch && RST_N) begin
            if (!DONE) n_pin_cal++;
            if (PULSE_OUT && DONE) n_pin_done++;
        end
    always @(PULSE, DONE)
        if (watch && RST_N) #(EPS) check(PULSE_OUT === (PULSE & DONE), "PULSE_OUT is not PULSE gated by DONE");

    // counts: PULSE edges while SHORT is high, shortest interval, counter sets
    int  n_pulse_cal = 0, n_pulse_sleep = 0, n_seen = 0;
    real t_last_pulse = -1.0e12, min_interval = 1.0e12;
    always @(posedge PULSE) begin
        if (SHORT) begin
            n_pulse_cal++;
            if ($realtime - t_last_pulse < min_interval) min_interval = $realtime - t_last_pulse;
            t_last_pulse = $realtime;
        end
        if (DONE) n_pulse_sleep++;
    end
`ifndef NETLIST
    always @(posedge dut.seen) n_seen++;
`endif

    // ---- expected search, from the model ----
    int exp_trial [6];
    int exp_final;
    bit exp_err;
    bit exp_ambiguous;

    function automatic bit fires(input int code);
        real i;
        i = afe.ires_code(code);
        return (i > 0.0) && (afe.t_first(i) < TWIN);
    endfunction

    function automatic bit near_end(input int code);
        real i, t;
        i = afe.ires_code(code);
        if (i <= 0.0) return 1'b0;
        t = afe.t_first(i);
        return (t > TWIN - NEAR) && (t < TWIN + NEAR);
    endfunction

    // residual that fires at the window's end
    function automatic real i_threshold();
        return afe.cint * (afe.vth - afe.vrst) * 1.0e9 / (TWIN - afe.t_d);
    endfunction

    task automatic expect_search();
        int code, t, s;
        code = 0;
        exp_ambiguous = 1'b0;
        for (int b = 5; b >= 0; b--) begin
            t = code | (1 << b);
            exp_trial[5 - b] = t;
            if (near_end(t)) exp_ambiguous = 1'b1;
            if (fires(t)) code = t;
        end
        exp_err   = (code == 0) || (code == 63);
        exp_final = exp_err ? code : code - 1;
        // monotonic DAC: the largest code whose residual exceeds C dV / window, less one
        if (afe.monotonic()) begin
            s = 0;
            for (int c = 1; c < 64; c++)
                if (afe.ires_code(c) > i_threshold()) s = c;
            check(s == code, $sformatf("search %0d against the largest pulsing code %0d", code, s));
        end
    endtask

    // offset that puts the first pulse of CODE at t_ns after HOLD falls
    function automatic real vos_for_first(input int code, input real t_ns);
        real keep, i0, i;
        keep    = afe.vos;
        afe.vos = 0.0;
        i0      = afe.ires_code(code);
        afe.vos = keep;
        i = afe.cint * (afe.vth - afe.vrst) * 1.0e9 / (t_ns - afe.t_d);
        return (i - i0) / afe.gm;
    endfunction

    // offset whose search ends at S (residual half an LSB past the threshold)
    function automatic real vos_for_end(input int s);
        real keep, i0, target;
        int  c;
        keep    = afe.vos;
        afe.vos = 0.0;
        c       = (s == 0) ? 1 : s;
        i0      = afe.ires_code(c);
        afe.vos = keep;
        target  = (s == 0) ? i_threshold() - 0.5 * afe.lsb : i_threshold() + 0.5 * afe.lsb;
        return (target - i0) / afe.gm;
    endfunction

    // ---- expected outputs, J cycles after the first trial code ----
    function automatic logic [9:0] expected(input int j);
        logic       short_e, hold_e, done_e, err_e;
        logic [5:0] d_e;
        int         k, r;
        k = j / STEP;
        r = j % STEP;
        if (j >= J_DONE) begin
            short_e = 1'b0; hold_e = 1'b0; done_e = 1'b1; err_e = exp_err; d_e = exp_final;
        end else begin
            short_e = 1'b1; done_e = 1'b0; err_e = 1'b0;
            d_e     = (j >= J_FINAL) ? exp_final : exp_trial[k];
            hold_e  = (j >= J_FINAL) || !(r >= SET && r < SET + WIN);
        end
        return {short_e, hold_e, done_e, err_e, d_e};
    endfunction

    function automatic logic [9:0] outputs();
        return {SHORT, HOLD, DONE, ERR, D};
    endfunction

    function automatic string show(input logic [9:0] o);
        return $sformatf("SHORT %b HOLD %b DONE %b ERR %b D %0d", o[9], o[8], o[7], o[6], o[5:0]);
    endfunction

    localparam logic [9:0] RESET_OUT = {1'b1, 1'b1, 1'b0, 1'b0, 6'd0};

    // internal state, which must not move once DONE
    function automatic logic [31:0] internal();
`ifdef NETLIST
        return {D, HOLD, DONE};
`else
        return {dut.cnt, dut.clr, dut.seen, dut.seen_q, dut.rst_q,
                dut.D, dut.HOLD, dut.DONE};
`endif
    endfunction

    // ---- one calibration ----
    // release RST_N at PHASE of a cycle after a rising edge (0: on the edge)
    task automatic release_at(input real phase, output real t_rel);
        @(posedge CLK);
        if (phase > 0.0) #(phase * T);
        RST_N  = 1'b1;
        t_rel  = $realtime;
    endtask

    task automatic assert_reset();
        RST_N = 1'b0;
        #(EPS);
        check(outputs() === RESET_OUT, $sformatf("reset state at once: %s", show(outputs())));
    endtask

    task automatic follow(input real t_rel, input int sleep_cycles);
        real            t_a;
        int             n;
        logic [9:0]    e;
        logic [31:0]    frozen;
        int             seen0, sleep0, pin0;
        // pre-hold: reset outputs until the first trial code
        n = 0;
        forever begin
            @(negedge CLK);
            if (D !== 6'd0 || n > PRE + 4) break;
            check(outputs() === RESET_OUT, $sformatf("pre-hold outputs: %s", show(outputs())));
            n++;
        end
        t_a = t_edge;
        check(D === 6'd32, $sformatf("first trial code %0d", D));
        check(t_a - t_rel > PRE * T - EPS && t_a - t_rel < (PRE + 1) * T + EPS,
              $sformatf("pre-hold %0.3f cycles", (t_a - t_rel) / T));
        // every cycle to DONE and through the sleep
        for (int j = 0; j < J_DONE + sleep_cycles; j++) begin
            if (j > 0) @(negedge CLK);
            e = expected(j);
            check(outputs() === e, $sformatf("cycle %0d: %s, expected %s", j, show(outputs()), show(e)));
            if (j == J_DONE) begin
                frozen = internal();
                sleep0 = n_pulse_sleep;
                seen0  = n_seen;
                pin0   = n_pin_done;
                check(n_pin_cal == 0, $sformatf("%0d PULSE_OUT edges before DONE", n_pin_cal));
            end
            if (j > J_DONE) check(internal() === frozen, "a register moved while asleep");
        end
        check(n_pulse_sleep >= sleep0 + 10, "under 10 PULSE while asleep: the sleep check saw no activity");
        check(n_seen == seen0, "counter set while asleep");
        check(n_pin_done - pin0 == n_pulse_sleep - sleep0,
              $sformatf("%0d PULSE_OUT pulses against %0d PULSE while asleep", n_pin_done - pin0, n_pulse_sleep - sleep0));
        check(DONE === 1'b1 && D === exp_final && ERR === exp_err,
              $sformatf("result D %0d ERR %b, expected %0d %b", D, ERR, exp_final, exp_err));
    endtask

    // cut: >= 0 runs that many cycles, then asserts RST_N at CUT_PHASE and starts again
    task automatic run_case(input string name, input real phase = 0.37, input int cut = -1,
                            input real cut_phase = 0.5, input int sleep_cycles = 20);
        real t_rel;
        int  pulse0;
        cname = name;
        pulse0 = n_pulse_cal;
        cases++;
        expect_search();
        check(!exp_ambiguous, "a trial's first pulse is within 5 ns of the window's end");
        watch = 1'b0;
        assert_reset();
        #(3.3 * T);
        n_pin_cal = 0;
        watch = 1'b1;
        if (cut >= 0) begin
            release_at(phase, t_rel);
            repeat (cut) @(posedge CLK);
            #(cut_phase * T);
            assert_reset();
            #(1.7 * T);
            release_at(0.61, t_rel);
        end else
            release_at(phase, t_rel);
        follow(t_rel, sleep_cycles);
        watch = 1'b0;
        $display("case: %s -> code %0d, ERR %b (expected %0d, %b), trials %0d %0d %0d %0d %0d %0d, PULSE %0d and pin %0d before DONE",
                 name, D, ERR, exp_final, exp_err, exp_trial[0], exp_trial[1], exp_trial[2],
                 exp_trial[3], exp_trial[4], exp_trial[5], n_pulse_cal - pulse0, n_pin_cal);
        case_pulses = n_pulse_cal - pulse0;
    endtask

    task automatic defaults();
        afe.gm      = 4.0e-6;
        afe.vos     = 0.0;
        afe.vin     = 20.0e-3;    // 400 uA load once DONE
        afe.lsb     = 1.10e-9;
        afe.src     = 32.0;
        afe.w       = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0};
        afe.cint    = 2.0e-12;
        afe.vrst    = 0.35;
        afe.vth     = 0.65;
        afe.t_d     = 36.0;
        afe.t_w     = 40.0;
        afe.or_hold = 1'b0;
    endtask

    // ---- cases ----
    int  seed = 20240611;
    real mv;

    initial begin
        defaults();

        // offsets of both signs within reach, and past either end
        for (int k = -8; k <= 8; k++) begin
            defaults();
            afe.vos = k * 1.0e-3;
            run_case($sformatf("offset %0d mV", k));
            check(!exp_err, $sformatf("case offset %0d mV: expected within reach", k));
            if (k == -8 || k == -5 || k == 5 || k == 8)
                check(case_pulses > 0, $sformatf("case offset %0d mV: no PULSE in the search, the pin's gate not exercised", k));
        end
        defaults(); afe.vos = -10.0e-3; run_case("offset -10 mV, past the end");
        check(exp_err && exp_final == 0, "case offset -10 mV: expected ERR at code 0");
        defaults(); afe.vos = 10.0e-3;  run_case("offset +10 mV, past the end");
        check(exp_err && exp_final == 63, "case offset +10 mV: expected ERR at code 63");

        // the one-code-back rule at each end and inside
        for (int n = 0; n < 8; n++) begin
            int s;
            s = (n == 0) ? 0 : (n == 1) ? 1 : (n == 2) ? 2 : (n == 3) ? 31 :
                (n == 4) ? 32 : (n == 5) ? 33 : (n == 6) ? 62 : 63;
            defaults();
            afe.vos = vos_for_end(s);
            run_case($sformatf("search ends at %0d", s));
            check(exp_final == ((s == 0 || s == 63) ? s : s - 1) && exp_err == (s == 0 || s == 63),
                  $sformatf("case end %0d: expected code %0d ERR %b", s, exp_final, exp_err));
        end

        // pulse rate 110 kHz and more, 40 ns pulses
        defaults();
        afe.vos = 17.0e-3;
        min_interval = 1.0e12; t_last_pulse = -1.0e12;
        run_case("rate 110 kHz");
        check(min_interval < 1.0e6 / 110.0, $sformatf("rate case reached only %0.1f kHz", 1.0e6 / min_interval));
        $display("case: %s: shortest PULSE interval %0.3f us (%0.1f kHz)", cname, min_interval / 1000.0, 1.0e6 / min_interval);
        defaults();
        afe.vos = 7.5e-3; afe.t_w = 40.0; afe.t_d = 0.0;
        afe.cint = 1.0e-12; afe.vth = 0.50;
        min_interval = 1.0e12; t_last_pulse = -1.0e12;
        run_case("rate 110 kHz with a search inside");
        check(min_interval < 1.0e6 / 110.0, $sformatf("rate case reached only %0.1f kHz", 1.0e6 / min_interval));
        $display("case: %s: shortest PULSE interval %0.3f us (%0.1f kHz)", cname, min_interval / 1000.0, 1.0e6 / min_interval);

        // first pulse 50 ns before and after the window's end, at each trial bit
        for (int b = 0; b < 6; b++) begin
            int code;
            code = (b == 0) ? 32 : (b == 1) ? 48 : (b == 2) ? 56 : (b == 3) ? 60 : (b == 4) ? 62 : 63;
            defaults();
            afe.vos = vos_for_first(code, TWIN - 50.0);
            run_case($sformatf("trial %0d fires 50 ns before the window ends", code));
            defaults();
            afe.vos = vos_for_first(code, TWIN + 50.0);
            run_case($sformatf("trial %0d fires 50 ns after the window ends", code));
        end

        // RST_N released at every phase of CLK, and on the edge itself
        for (int p = 0; p < 16; p++) begin
            defaults();
            afe.vos = 1.3e-3;
            run_case($sformatf("release at phase %0d/16", p), p / 16.0);
        end
        defaults(); afe.vos = -2.1e-3; run_case("release on the edge", 0.0);
        defaults(); afe.vos = -2.1e-3; run_case("release 1 ps after the edge", 0.001 / T);
        defaults(); afe.vos = -2.1e-3; run_case("release 1 ps before the edge", 1.0 - 0.001 / T);

        // reset in mid-search, at several points and phases
        for (int n = 0; n < 8; n++) begin
            int cut;
            cut = (n == 0) ? 1 : (n == 1) ? 20 : (n == 2) ? 34 : (n == 3) ? 70 :
                  (n == 4) ? 136 : (n == 5) ? 300 : (n == 6) ? 453 : 460;
            defaults();
            afe.vos = 4.4e-3;
            run_case($sformatf("reset after %0d cycles", cut), 0.25, cut, n / 8.0 + 0.03);
        end

        // case 1: HOLD toggles with no pulse due; nothing may be counted
        defaults();
        afe.vos = -12.0e-3;
        n_seen = 0;
        run_case("case 1: no pulse due");
        check(n_seen == 0, $sformatf("case 1: counter set %0d times with no pulse due", n_seen));
        check(exp_err && exp_final == 0, "case 1: expected ERR at code 0");
        defaults();
        afe.vos = -12.0e-3; afe.or_hold = 1'b1;
        run_case("case 1: PULSE = fired OR HOLD, no pulse due");
        for (int k = -6; k <= 6; k += 3) begin
            defaults();
            afe.vos = k * 1.0e-3 + 0.27e-3; afe.or_hold = 1'b1;
            run_case($sformatf("case 1: PULSE = fired OR HOLD, offset %0d mV", k));
        end

        // DAC with a non-monotonic step at each carry: bit b light, or bit b-1 heavy
        for (int b = 1; b < 6; b++) begin
            for (int m = 0; m < 2; m++) begin
                defaults();
                if (m == 0) afe.w[b]     = afe.w[b] - 1.6;
                else        afe.w[b - 1] = afe.w[b - 1] + 1.6;
                afe.vos  = vos_for_end((1 << b) - m);
                run_case($sformatf("carry to bit %0d, bit %0d off by %0.1f LSB", b, b - m, (m == 0) ? -1.6 : 1.6));
                check(!afe.monotonic(), "non-monotonic case has a monotonic DAC");
            end
        end

        // random front ends: Gm +-25%, LSB +-30%, C +-10%, swing +-15%, offsets to +-9 mV
        for (int n = 0; n < 24; n++) begin
            defaults();
            do begin
                afe.gm   = 4.0e-6 * (0.75 + 0.5 * ($unsigned($random(seed)) % 1000) / 1000.0);
                afe.lsb  = afe.gm * 0.26e-3 * (0.7 + 0.6 * ($unsigned($random(seed)) % 1000) / 1000.0);
                afe.cint = 2.0e-12 * (0.9 + 0.2 * ($unsigned($random(seed)) % 1000) / 1000.0);
                afe.vth  = afe.vrst + 0.30 * (0.85 + 0.3 * ($unsigned($random(seed)) % 1000) / 1000.0);
                afe.t_d  = 30.0 + ($unsigned($random(seed)) % 70);
                afe.vos  = -9.0e-3 + 18.0e-3 * ($unsigned($random(seed)) % 10000) / 10000.0;
                expect_search();
            end while (exp_ambiguous);
            run_case($sformatf("random %0d: vos %0.2f mV", n, afe.vos * 1.0e3),
                     ($unsigned($random(seed)) % 1000) / 1000.0);
        end

        cname = "end";
        check(checks >= MIN_CHECKS, $sformatf("only %0d checks ran", checks));
        $display("cases: %0d, checks: %0d", cases, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
