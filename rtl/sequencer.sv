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

    logic       done_meta;
    logic       done_seen;
    logic [2:0] run_clocks;

    // ------------------------------------------------------------------------
    // done synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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

    // While test_free is high the macro runs free for the trim, so
    // requests are ignored and raise no error.
    assign legal     = n_req != 3'd0;
    assign accept    = tx_req && !busy && legal && !test_free;
    assign collision = tx_req && busy && !test_free;

    // done_seen is ignored at the first clock after run rose. It still holds
    // done from the accepting edge, which a free-running macro may have left
    // high, and a real done cannot reach it before the next clock.
    assign finished  = busy && run && done_seen && run_clocks != 3'd0;
    assign timeout   = busy && run && !done_seen && run_clocks == LastRunClock
                       && !test_free;
    assign stop      = collision || finished || timeout;

    // Every pulse end leaves one clock with run low, so the macro's stop
    // latch clears before free-running can resume.
    assign pulse_next = accept || (busy && !stop);
    assign idle_next  = !pulse_next && !stop;

    // ------------------------------------------------------------------------
    // Outputs and run timer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
            bias_en  <= pulse_next || (idle_next && test_free);
            run      <= (busy && !stop) || (idle_next && test_free);
            free_run <= idle_next && test_free;
            busy     <= pulse_next;

            if (accept) begin
                n_code <= n_req;
                cap    <= cap_req;
                ibias  <= ibias_req;
            end

            if (accept)
                error <= 1'b0;
            else if ((tx_req && !test_free) || timeout)
                error <= 1'b1;

            if (busy && run)
                run_clocks <= run_clocks + 3'd1;
            else
                run_clocks <= 3'd0;
        end
    end

endmodule
