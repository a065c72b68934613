// ----------------------------------------------------------------------------
// lucid_burst_stand_in.sv   testbench-only stand-in for the macro model
// ----------------------------------------------------------------------------
// Replaced by the real-number model once it exists. It has the model's ports
// and only the timing that the sequencer sees.

`timescale 1ns / 1ps

module lucid_burst (
    input  real        vdda,
    input  real        vddd,
    input  real        vss,
    output real        ant_p,
    output real        ant_n,
    input  logic       bias_en,
    input  logic       run,
    input  logic       free_run,
    input  logic [5:0] cap,
    input  logic [1:0] ibias,
    input  logic [2:0] n_code,
    output logic       done,
    output logic       div_out
);

    localparam real SettleNs  = 4.0;
    localparam real StopNs    = 0.3;
    localparam real SwingVolt = 0.125;
    localparam int  Steps     = 16;

    real bias_rise = 0.0;
    real period;
    int  cycles;

    // Carrier from 4.75 GHz at code 0 to 3.25 GHz at code 63
    function automatic real carrier_period(input logic [5:0] code);
        return 1.0 / (4.75 - 1.5 * code / 63.0);
    endfunction

    initial begin
        ant_p   = 0.0;
        ant_n   = 0.0;
        done    = 1'b0;
        div_out = 1'b0;
    end

    always @(posedge bias_en)
        bias_rise = $realtime;

    // Burst
    always @(posedge run) begin
        period = carrier_period(cap);
        cycles = 2 * (n_code + 1);
        if (free_run) begin
            while (run && free_run) begin
                #(period * cycles / 2.0) div_out = !div_out;
            end
            div_out = 1'b0;
        end else if (bias_en && $realtime - bias_rise >= SettleNs) begin
            for (int step = 0; step < cycles * Steps && run; step++) begin
                ant_p = SwingVolt * $sin(6.283185307 * step / Steps);
                ant_n = -ant_p;
                #(period / Steps);
            end
            ant_p = 0.0;
            ant_n = 0.0;
            #(StopNs) if (run) done = 1'b1;
        end
    end

    always @(negedge run)
        done = 1'b0;

endmodule
