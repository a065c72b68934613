// ----------------------------------------------------------------------------
// sequencer_tb.sv   sequencer and macro model, self-checking
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real SlowPeriod    = 12.5;
    localparam real FastPeriod    = 5.0;
    localparam int  PulseClocks   = 8;
    localparam int  TimeoutClocks = 6;
    localparam real LobeVolts     = 0.05;
    localparam real EdgeGuardNs   = 0.05;
    localparam real WatchdogNs    = 50000.0;
    localparam int  PrintLimit    = 40;

    // ------------------------------------------------------------------------
    // Sequencer and macro
    // ------------------------------------------------------------------------

    real vdda = 1.2;
    real vddd = 1.2;
    real vss  = 0.0;
    real ant_p;
    real ant_n;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       tx_req    = 1'b0;
    logic       test_free = 1'b0;
    logic [2:0] n_req     = 3'd1;
    logic [5:0] cap_req   = 6'd0;
    logic [1:0] ibias_req = 2'd0;

    logic       bias_en;
    logic       run;
    logic       free_run;
    logic [2:0] n_code;
    logic [5:0] cap;
    logic [1:0] ibias;
    logic       error;
    logic       busy;
    logic       macro_done;
    logic       div_out;
    wire        done;

    // The missing-done cases force this net low
    assign done = macro_done;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .tx_req    (tx_req),
        .test_free (test_free),
        .done      (done),
        .n_req     (n_req),
        .cap_req   (cap_req),
        .ibias_req (ibias_req),
        .bias_en   (bias_en),
        .run       (run),
        .free_run  (free_run),
        .n_code    (n_code),
        .cap       (cap),
        .ibias     (ibias),
        .error     (error),
        .busy      (busy)
    );

    lucid_burst macro (
        .vdda      (vdda),
        .vddd      (vddd),
        .vss       (vss),
        .ant_p     (ant_p),
        .ant_n     (ant_n),
        .bias_en   (bias_en),
        .run       (run),
        .free_run  (free_run),
        .cap       (cap),
        .ibias     (ibias),
        .n_code    (n_code),
        .done      (macro_done),
        .div_out   (div_out)
    );

    // ------------------------------------------------------------------------
    // Clock and monitors
    // ------------------------------------------------------------------------

    real clock_period = SlowPeriod;
    int  cycle        = 0;
    real last_edge    = 0.0;
    int  done_cycle   = -1;
    int  lobes        = 0;
    bit  negative     = 1'b0;
    int  div_edges    = 0;

    always #(clock_period / 2.0) clk = !clk;

    // First clock that samples done high in the present pulse
    always @(posedge clk) begin
        cycle++;
        last_edge = $realtime;
        if (done === 1'b1 && done_cycle < 0)
            done_cycle = cycle;
    end

    // The expected clock follows from done, so done must keep clear of an edge
    always @(posedge done) begin
        if ($realtime - last_edge < EdgeGuardNs
                || last_edge + clock_period - $realtime < EdgeGuardNs)
            $fatal(1, "done rose %0.3f ns after a clock edge, too close to tell its clock",
                   $realtime - last_edge);
    end

    // Negative antenna lobes from each release, one per carrier cycle
    always @(posedge run) begin
        lobes    = 0;
        negative = 1'b0;
    end

    always @(ant_p or ant_n) begin
        if (!negative && ant_p - ant_n < -LobeVolts) begin
            negative = 1'b1;
            lobes++;
        end else if (negative && ant_p - ant_n > -LobeVolts / 2.0) begin
            negative = 1'b0;
        end
    end

    always @(posedge div_out)
        div_edges++;

    initial begin
        #(WatchdogNs);
        $fatal(1, "testbench still running at %0.0f ns", WatchdogNs);
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    logic       want_bias_en  = 1'b0;
    logic       want_run      = 1'b0;
    logic       want_free_run = 1'b0;
    logic       want_busy     = 1'b0;
    logic       want_error    = 1'b0;
    logic [2:0] want_n_code   = 3'd0;
    logic [5:0] want_cap      = 6'd0;
    logic [1:0] want_ibias    = 2'd0;

    task automatic fail(input string label, input string message);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL %s, clock %0d at %0.2f ns: %s", label, cycle, $realtime, message);
    endtask

    task automatic check_value(input string label, input string name,
                               input logic [5:0] actual, input logic [5:0] wanted);
        checks++;
        if (actual !== wanted)
            fail(label, $sformatf("%s is %0b, expected %0b", name, actual, wanted));
    endtask

    task automatic check_range(input string label, input string name,
                               input int actual, input int low, input int high);
        checks++;
        if (actual < low || actual > high)
            fail(label, $sformatf("%s is %0d, expected %0d to %0d", name, actual, low, high));
    endtask

    task automatic check_outputs(input string label);
        check_value(label, "bias_en",  bias_en,  want_bias_en);
        check_value(label, "run",      run,      want_run);
        check_value(label, "free_run", free_run, want_free_run);
        check_value(label, "busy",     busy,     want_busy);
        check_value(label, "error",    error,    want_error);
        check_value(label, "n_code",   n_code,   want_n_code);
        check_value(label, "cap",      cap,      want_cap);
        check_value(label, "ibias",    ibias,    want_ibias);
    endtask

    // Outputs settle after the rising edge and are checked at the falling one
    task automatic tick(input string label);
        @(negedge clk);
        check_outputs(label);
    endtask

    // ------------------------------------------------------------------------
    // Expected states
    // ------------------------------------------------------------------------

    task automatic want_off();
        want_bias_en  = 1'b0;
        want_run      = 1'b0;
        want_free_run = 1'b0;
        want_busy     = 1'b0;
    endtask

    task automatic want_reset();
        want_off();
        want_error  = 1'b0;
        want_n_code = 3'd0;
        want_cap    = 6'd0;
        want_ibias  = 2'd0;
    endtask

    task automatic want_free(input logic [2:0] n, input logic [5:0] cap_code,
                             input logic [1:0] ibias_code);
        want_bias_en  = 1'b1;
        want_run      = 1'b1;
        want_free_run = 1'b1;
        want_busy     = 1'b0;
        want_n_code   = n;
        want_cap      = cap_code;
        want_ibias    = ibias_code;
    endtask

    task automatic idle_until(input int last_cycle, input string label);
        want_off();
        while (cycle < last_cycle)
            tick({label, ", idle"});
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Every input changes at a falling edge and a request is one clock wide.

    task automatic request(input logic [2:0] n, input logic [5:0] cap_code,
                           input logic [1:0] ibias_code);
        n_req     = n;
        cap_req   = cap_code;
        ibias_req = ibias_code;
        tx_req    = 1'b1;
    endtask

    // Settings move on once taken, so a register that follows them shows
    task automatic move_settings();
        tx_req    = 1'b0;
        n_req     = n_req ^ 3'b110;
        cap_req   = cap_req ^ 6'b101101;
        ibias_req = ibias_req ^ 2'b11;
    endtask

    task automatic set_clock(input real period);
        @(negedge clk);
        clock_period = period;
        @(negedge clk);
    endtask

    // Request accepted at clock A with bias_en, run expected from A + 1
    task automatic start_pulse(input logic [2:0] n, input logic [5:0] cap_code,
                               input logic [1:0] ibias_code, input string label,
                               output int accepted);
        request(n, cap_code, ibias_code);
        done_cycle    = -1;
        want_bias_en  = 1'b1;
        want_run      = 1'b0;
        want_free_run = 1'b0;
        want_busy     = 1'b1;
        want_error    = 1'b0;
        want_n_code   = n;
        want_cap      = cap_code;
        want_ibias    = ibias_code;
        tick({label, ", bias"});
        accepted = cycle;
        move_settings();
        want_run = 1'b1;
    endtask

    // Power-down at the second clock after the first one that samples done.
    // A request at that clock still finds the sequencer busy.
    task automatic finish_burst(input int accepted, input string label,
                                input bit request_at_end = 1'b0);
        while (cycle < accepted + 1 + TimeoutClocks) begin
            if (done_cycle >= 0 && cycle + 1 >= done_cycle + 2) begin
                want_off();
                if (request_at_end) begin
                    request(3'd1, 6'd9, 2'd0);
                    want_error = 1'b1;
                end
                tick({label, ", power-down"});
                if (request_at_end)
                    move_settings();
                return;
            end
            tick({label, ", burst"});
        end
        fail(label, "done never reached the sequencer");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic pulse(input logic [2:0] n, input logic [5:0] cap_code,
                         input logic [1:0] ibias_code, input string label);
        int accepted;
        start_pulse(n, cap_code, ibias_code, label, accepted);
        finish_burst(accepted, label);
        idle_until(accepted + PulseClocks, label);
        check_range(label, "antenna cycles", lobes, 2 * (n + 1), 2 * (n + 1));
    endtask

    // A request at the power-down clock is refused, one a clock later taken
    task automatic back_to_back(input string label);
        int accepted;
        start_pulse(3'd3, 6'd0, 2'd2, label, accepted);
        finish_burst(accepted, label, 1'b1);
        start_pulse(3'd7, 6'd63, 2'd1, {label, ", second pulse"}, accepted);
        finish_burst(accepted, {label, ", second pulse"});
        idle_until(accepted + PulseClocks, label);
        check_range(label, "antenna cycles", lobes, 16, 16);
    endtask

    // N 4, 8 and 16 at both end codes and between, a request every 8 clocks
    task automatic pulse_train(input real period, input string label);
        set_clock(period);
        pulse(3'd7, 6'd63, 2'd3, {label, ", N 16 cap 63"});
        pulse(3'd1, 6'd0,  2'd0, {label, ", N 4 cap 0"});
        pulse(3'd3, 6'd37, 2'd2, {label, ", N 8 cap 37"});
        pulse(3'd7, 6'd24, 2'd1, {label, ", N 16 cap 24"});
        pulse(3'd3, 6'd63, 2'd3, {label, ", N 8 cap 63"});
        pulse(3'd1, 6'd37, 2'd1, {label, ", N 4 cap 37"});
    endtask

    // done forced low: run for six clocks, then power-down and error
    task automatic missing_done(input logic [2:0] n, input string label);
        int accepted;
        force done = 1'b0;
        start_pulse(n, 6'd40, 2'd1, label, accepted);
        repeat (TimeoutClocks)
            tick({label, ", burst"});
        want_off();
        want_error = 1'b1;
        tick({label, ", timeout"});
        release done;
        idle_until(accepted + PulseClocks, label);
    endtask

    // A second request at clock A + delay ends the pulse and raises error
    task automatic collision(input logic [2:0] n, input int delay, input string label);
        int accepted;
        start_pulse(n, 6'd12, 2'd2, label, accepted);
        repeat (delay - 1)
            tick({label, ", burst"});
        request(3'd2, 6'd50, 2'd0);
        want_off();
        want_error = 1'b1;
        tick({label, ", second request"});
        move_settings();
        idle_until(accepted + PulseClocks, label);
    endtask

    task automatic illegal_request(input string label);
        int accepted;
        request(3'd0, 6'd33, 2'd3);
        want_off();
        want_error = 1'b1;
        tick({label, ", refused"});
        accepted = cycle;
        move_settings();
        idle_until(accepted + PulseClocks, label);
    endtask

    // rst_n falls between edges and must power the macro down at once
    task automatic reset_now(input string label);
        rst_n     = 1'b0;
        test_free = 1'b0;
        #0.01;
        want_reset();
        check_outputs({label, ", at reset"});
        tick({label, ", in reset"});
        tick({label, ", in reset"});
        rst_n = 1'b1;
        repeat (4)
            tick({label, ", reset release"});
    endtask

    task automatic reset_in_pulse(input bit in_burst, input string label);
        int accepted;
        start_pulse(3'd7, 6'd63, 2'd2, label, accepted);
        if (in_burst) begin
            @(posedge clk);
            #2.0;
        end else begin
            #(clock_period / 4.0);
        end
        reset_now(label);
    endtask

    // test_free from idle, requests ignored, settings held until it falls.
    // div_out must divide a carrier of 3 to 5 GHz by N.
    task automatic free_running(input logic [2:0] n, input logic [5:0] cap_code,
                                input string label);
        int  first_edges;
        real window;
        int  cycles;
        n_req     = n;
        cap_req   = cap_code;
        ibias_req = 2'd2;
        test_free = 1'b1;
        want_free(n, cap_code, 2'd2);
        tick({label, ", entry"});
        move_settings();
        first_edges = div_edges;
        window      = PulseClocks * clock_period;
        cycles      = 2 * (n + 1);
        repeat (PulseClocks) begin
            tx_req = !tx_req;
            tick({label, ", free-running"});
        end
        tx_req = 1'b0;
        check_range(label, "div_out edges", div_edges - first_edges,
                    $floor(window * 3.0 / cycles) - 1, $ceil(window * 5.0 / cycles) + 1);
        test_free = 1'b0;
        want_off();
        tick({label, ", exit"});
        tick({label, ", idle"});
    endtask

    // An illegal n_req keeps the macro off and raises error until it is legal
    task automatic free_refused(input string label);
        n_req     = 3'd0;
        cap_req   = 6'd5;
        ibias_req = 2'd1;
        test_free = 1'b1;
        want_off();
        want_error = 1'b1;
        tick({label, ", refused"});
        tick({label, ", refused"});
        n_req = 3'd5;
        want_free(3'd5, 6'd5, 2'd1);
        tick({label, ", entry"});
        move_settings();
        repeat (3)
            tick({label, ", free-running"});
        test_free = 1'b0;
        want_off();
        tick({label, ", exit"});
        tick({label, ", idle"});
    endtask

    // test_free in mid-pulse: the pulse ends first, then one clock with run low
    task automatic free_after_pulse(input bit drop_done, input string label);
        int accepted;
        if (drop_done)
            force done = 1'b0;
        start_pulse(3'd7, 6'd30, 2'd1, label, accepted);
        test_free = 1'b1;
        n_req     = 3'd2;
        cap_req   = 6'd44;
        ibias_req = 2'd3;
        if (drop_done) begin
            repeat (TimeoutClocks)
                tick({label, ", burst"});
            want_off();
            want_error = 1'b1;
            tick({label, ", timeout"});
            release done;
        end else begin
            finish_burst(accepted, label);
        end
        want_free(3'd2, 6'd44, 2'd3);
        tick({label, ", entry"});
        tick({label, ", free-running"});
        test_free = 1'b0;
        want_off();
        tick({label, ", exit"});
        tick({label, ", idle"});
    endtask

    // The macro can leave done high from free-running. A request at the edge
    // where test_free falls must not take it for the stop of the new pulse.
    task automatic free_to_pulse(input string label);
        int accepted;
        n_req     = 3'd3;
        cap_req   = 6'd20;
        ibias_req = 2'd2;
        test_free = 1'b1;
        want_free(3'd3, 6'd20, 2'd2);
        tick({label, ", entry"});
        force done = 1'b1;
        tick({label, ", free-running"});
        tick({label, ", free-running"});
        test_free = 1'b0;
        start_pulse(3'd7, 6'd50, 2'd1, label, accepted);
        release done;
        done_cycle = -1;
        finish_burst(accepted, label);
        idle_until(accepted + PulseClocks, label);
        check_range(label, "antenna cycles", lobes, 16, 16);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        want_reset();
        repeat (4)
            tick("reset release");
        if (macro_done !== 1'b0 || div_out !== 1'b0)
            $fatal(1, "macro model idles with done %b and div_out %b", macro_done, div_out);

        // 80 MHz, ten million pulses a second
        pulse_train(SlowPeriod, "80 MHz");
        illegal_request("80 MHz, n_code 0");
        pulse(3'd7, 6'd37, 2'd2, "80 MHz, after error");
        missing_done(3'd7, "80 MHz, done missing");
        pulse(3'd3, 6'd0, 2'd1, "80 MHz, after timeout");
        collision(3'd7, 1, "80 MHz, request in bias phase");
        collision(3'd3, 2, "80 MHz, request in burst");
        reset_in_pulse(1'b1, "80 MHz, reset in burst");
        pulse(3'd1, 6'd63, 2'd0, "80 MHz, after reset");
        reset_in_pulse(1'b0, "80 MHz, reset in bias phase");
        free_running(3'd7, 6'd37, "80 MHz, test_free N 16");
        free_running(3'd3, 6'd0, "80 MHz, test_free N 8");
        free_refused("80 MHz, test_free n_code 0");
        pulse(3'd7, 6'd10, 2'd3, "80 MHz, after refusal");
        free_after_pulse(1'b0, "80 MHz, test_free in pulse");
        free_after_pulse(1'b1, "80 MHz, test_free in pulse, done missing");
        free_to_pulse("80 MHz, request as test_free falls");
        back_to_back("80 MHz, back to back");

        // 200 MHz
        pulse_train(FastPeriod, "200 MHz");
        missing_done(3'd7, "200 MHz, done missing");
        pulse(3'd7, 6'd63, 2'd3, "200 MHz, after timeout");
        collision(3'd7, 1, "200 MHz, request in bias phase");
        collision(3'd7, 3, "200 MHz, request in burst");
        illegal_request("200 MHz, n_code 0");
        reset_in_pulse(1'b1, "200 MHz, reset in burst");
        free_after_pulse(1'b0, "200 MHz, test_free in pulse");
        free_to_pulse("200 MHz, request as test_free falls");
        back_to_back("200 MHz, back to back");
        test_free = 1'b1;
        n_req     = 3'd7;
        want_free(3'd7, cap_req, ibias_req);
        tick("200 MHz, test_free before reset");
        #(clock_period / 4.0);
        reset_now("200 MHz, reset in test_free");
        pulse(3'd7, 6'd63, 2'd3, "200 MHz, last");

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
