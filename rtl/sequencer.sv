// ----------------------------------------------------------------------------
// sequencer.sv   pulse sequencer of the burst transmitter
// ----------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_req,
    input  logic       test_free,
    input  logic       done,
    input  logic [2:0] n_req,
    input  logic [5:0] cap_req,
    input  logic [1:0] ibias_req,
    output logic       bias_en,
    output logic       run,
    output logic       free_run,
    output logic [2:0] n_code,
    output logic [5:0] cap,
    output logic [1:0] ibias,
    output logic       error,
    output logic       busy
);

    // Count value at the sixth clock after run rose
    localparam logic [2:0] LastRunClock = 3'd5;

    logic [1:0] reset_pipe;
    logic       reset_n;
    logic       done_meta;
    logic       done_seen;
    logic [2:0] run_clocks;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    // rst_n clears every register at once, which powers the macro down in
    // mid-pulse. Its release passes two flip-flops, so that every register
    // leaves reset on the same clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // done synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done_meta <= 1'b0;
            done_seen <= 1'b0;
        end else begin
            done_meta <= done;
            done_seen <= done_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Request and end-of-pulse decode
    // ------------------------------------------------------------------------

    logic legal;
    logic accept;
    logic collision;
    logic finished;
    logic timeout;
    logic stop;
    logic pulse_next;
    logic idle_next;
    logic free_next;
    logic start;
    logic refused;

    // While test_free is high the macro runs free for the trim, so
    // requests are ignored and raise no error.
    assign legal     = n_req != 3'd0;
    assign accept    = tx_req && !busy && legal && !test_free;
    assign collision = tx_req && busy && !test_free;

    // done_seen is ignored at the first clock after run rose. It still holds
    // done from the accepting edge, which a free-running macro may have left
    // high, and a real done cannot reach it before the next clock.
    assign finished  = busy && run && done_seen && run_clocks != 3'd0;
    assign timeout   = busy && run && !done_seen && run_clocks == LastRunClock;
    assign stop      = collision || finished || timeout;

    // Every pulse end leaves one clock with run low, so the macro's stop
    // latch clears before free-running can resume. A pulse that was running
    // when test_free rose ends by done or by the timeout first.
    assign pulse_next = accept || (busy && !stop);
    assign idle_next  = !pulse_next && !stop;
    assign free_next  = idle_next && test_free && (free_run || legal);

    // Free-running takes its settings on entry, as a pulse does. Only an
    // accepted request clears error, so a fault stays visible in test mode.
    assign start      = accept || (free_next && !free_run);
    assign refused    = (tx_req && !test_free && !accept)
                        || (idle_next && test_free && !free_run && !legal);

    // ------------------------------------------------------------------------
    // Outputs and run timer
    // ------------------------------------------------------------------------

    // A reset clears error as well. The host that asserted it already knows
    // that the pulse was lost, and error reports only what the sequencer
    // found by itself.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en    <= 1'b0;
            run        <= 1'b0;
            free_run   <= 1'b0;
            busy       <= 1'b0;
            error      <= 1'b0;
            n_code     <= 3'd0;
            cap        <= 6'd0;
            ibias      <= 2'd0;
            run_clocks <= 3'd0;
        end else begin
            bias_en  <= pulse_next || free_next;
            run      <= (busy && !stop) || free_next;
            free_run <= free_next;
            busy     <= pulse_next;

            if (start) begin
                n_code <= n_req;
                cap    <= cap_req;
                ibias  <= ibias_req;
            end

            if (accept)
                error <= 1'b0;
            else if (refused || timeout)
                error <= 1'b1;

            if (busy && run)
                run_clocks <= run_clocks + 3'd1;
            else
                run_clocks <= 3'd0;
        end
    end

endmodule
