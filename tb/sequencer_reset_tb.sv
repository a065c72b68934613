// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv   sequencer outputs known through reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real ClockPeriod = 5.0;
    localparam int  OutputBits  = 16;
    localparam int  InputBits   = 15;

    logic       clk;
    logic       rst_n;
    logic       tx_req;
    logic       test_free;
    logic       done;
    logic [2:0] n_req;
    logic [5:0] cap_req;
    logic [1:0] ibias_req;

    logic       bias_en;
    logic       run;
    logic       free_run;
    logic [2:0] n_code;
    logic [5:0] cap;
    logic [1:0] ibias;
    logic       error;
    logic       busy;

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

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    logic [OutputBits-1:0] outputs;
    logic [OutputBits-1:0] unknown = '0;
    int                    checks  = 0;

    assign outputs = {bias_en, run, free_run, n_code, cap, ibias, error, busy};

    // Each output bit counts once, however often it is unknown
    task automatic check_known(input string label);
        checks++;
        for (int bit_index = 0; bit_index < OutputBits; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1
                    && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN %s at %0.2f ns: outputs %b, bit %0d",
                         label, $realtime, outputs, bit_index);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // clk, tx_req, test_free and done low, n_req 1, cap_req and ibias_req 0
    localparam logic [InputBits-1:0] IdleInputs = {4'b0000, 3'd1, 6'd0, 2'd0};

    logic [InputBits-1:0] inputs;

    assign {clk, tx_req, test_free, done, n_req, cap_req, ibias_req} = inputs;

    task automatic clock_cycles(input int count, input string label);
        repeat (count) begin
            inputs[InputBits-1] = 1'b1;
            #(ClockPeriod / 2.0);
            check_known(label);
            inputs[InputBits-1] = 1'b0;
            #(ClockPeriod / 2.0);
            check_known(label);
        end
    endtask

    initial begin
        // rst_n is set by a non-blocking assignment, so that the registers'
        // processes already wait for its edge at time zero.
        rst_n  <= 1'b0;
        inputs  = '0;
        #1;
        check_known("reset asserted");

        // Every input bit in turn, the clock included
        for (int bit_index = InputBits - 1; bit_index >= 0; bit_index--) begin
            inputs[bit_index] = 1'b0;
            #1 check_known($sformatf("in reset, input bit %0d low", bit_index));
            inputs[bit_index] = 1'b1;
            #1 check_known($sformatf("in reset, input bit %0d high", bit_index));
            inputs[bit_index] = 1'bx;
            #1 check_known($sformatf("in reset, input bit %0d unknown", bit_index));
            inputs[bit_index] = 1'b0;
            #1 check_known($sformatf("in reset, input bit %0d low again", bit_index));
        end

        // Every input unknown together, then high with the clock running
        inputs = 'x;
        #1 check_known("in reset, inputs unknown");
        inputs = '1;
        #1 check_known("in reset, inputs high");
        inputs[InputBits-2:0] = 'x;
        clock_cycles(4, "in reset, clock running, inputs unknown");

        // Release with idle inputs and a legal n_req
        inputs = IdleInputs;
        clock_cycles(2, "in reset, inputs idle");
        #1 rst_n = 1'b1;
        clock_cycles(8, "after release, inputs idle");

        $display("checks run: %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
