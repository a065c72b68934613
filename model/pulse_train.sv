// ----------------------------------------------------------------------------
// pulse_train.sv   pulse train of the model, burst windows only
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module pulse_train;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    // Plusargs: +pulses=P +out=FILE, and +params=FILE for the model itself.
    // Times are in ps.

    localparam real CLOCK_PS       = 12500.0;  // 80 MHz sequencer clock
    localparam int  PULSE_CLOCKS   = 8;        // 10 MP/s
    localparam int  TIMEOUT_CLOCKS = 6;
    localparam real TARGET_HZ      = 4.0e9;
    localparam int  BIAS_CODE      = 2;
    localparam int  COUNT_CODE     = 7;        // N = 16

    // The antenna is sampled every 5 ps (200 GS/s). A harmonic of the
    // carrier folds into the 2 to 6 GHz band only from 194 GHz up (the 49th
    // and above), which the driver's mild tanh leaves far below the lines.
    // The model steps every 1 ps, so each sample is one of its own values
    // and nothing is interpolated.
    localparam real SAMPLE_PS      = 5.0;

    // The window ends 1 ns after done, which is 27 time constants of the
    // driver tail at its default.
    localparam real TAIL_PS        = 1000.0;

    integer     pulses   = 200;
    string      out_path = "pulse_train.txt";

    real        vdda = 1.2;
    real        vddd = 1.2;
    real        vss  = 0.0;
    real        ant_p, ant_n;
    logic       clock    = 1'b1;
    logic       bias_en  = 1'b0;
    logic       run      = 1'b0;
    logic       free_run = 1'b0;
    logic [5:0] cap      = 6'd0;
    logic [1:0] ibias    = BIAS_CODE[1:0];
    logic [2:0] n_code   = COUNT_CODE[2:0];
    logic       done, div_out;
    integer     file;
    integer     windows  = 0;
    integer     samples  = 0;
    real        done_ps  = -1.0;

    lucid_burst dut (
        .vdda(vdda), .vddd(vddd), .vss(vss),
        .ant_p(ant_p), .ant_n(ant_n),
        .bias_en(bias_en), .run(run), .free_run(free_run),
        .cap(cap), .ibias(ibias), .n_code(n_code),
        .done(done), .div_out(div_out)
    );

    // Rising edges at every multiple of 12.5 ns, on the 5 ps sample grid
    always #(CLOCK_PS / 2.0) clock = ~clock;

    // ------------------------------------------------------------------------
    // Capacitor code
    // ------------------------------------------------------------------------
    // The code is searched with the model's own carrier function, so a
    // parameter file moves it as it moves the tank.

    function automatic integer nearest_code(input real target);
        integer best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(dut.carrier(code[5:0]) - target) < $abs(dut.carrier(best[5:0]) - target))
                best = code;
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // bias_en rises one clock before run. done passes two flip-flops, and
    // run and bias_en fall on the clock after it is seen, as in the RTL.

    task automatic send_pulse(input integer pulse);
        integer clocks;
        logic   meta, seen;
        bias_en = 1'b1;
        @(posedge clock);
        run    = 1'b1;
        clocks = 1;

        meta = 1'b0;
        seen = 1'b0;
        while (!seen) begin
            @(posedge clock);
            clocks = clocks + 1;
            seen   = meta;
            meta   = done;
            if (clocks - 1 > TIMEOUT_CLOCKS)
                $fatal(1, "pulse_train: no done %0d clocks after run in pulse %0d",
                       TIMEOUT_CLOCKS, pulse);
        end
        @(posedge clock);
        clocks  = clocks + 1;
        run     = 1'b0;
        bias_en = 1'b0;

        if (clocks >= PULSE_CLOCKS)
            $fatal(1, "pulse_train: pulse %0d takes %0d clocks", pulse, clocks);
        repeat (PULSE_CLOCKS - clocks) @(posedge clock);
    endtask

    initial begin
        void'($value$plusargs("pulses=%d", pulses));
        void'($value$plusargs("out=%s", out_path));
        if (pulses < 1)
            $fatal(1, "pulse_train: %0d pulses", pulses);
        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "pulse_train: cannot write %s", out_path);
        $fdisplay(file, "time v(ant_p,ant_n)");

        // after the model has read its parameter file
        #1;
        cap = nearest_code(TARGET_HZ);

        @(posedge clock);
        for (int pulse = 0; pulse < pulses; pulse++)
            send_pulse(pulse);

        if (windows != pulses)
            $fatal(1, "pulse_train: %0d windows written for %0d pulses", windows, pulses);
        $fclose(file);
        $display("cap = %0d", cap);
        $display("carrier_hz = %.6e", dut.carrier(cap));
        $display("cycles = %0d", 2 * (COUNT_CODE + 1));
        $display("bias_code = %0d", BIAS_CODE);
        $display("pulses = %0d", pulses);
        $display("period_s = %.6e", PULSE_CLOCKS * CLOCK_PS * 1.0e-12);
        $display("sample_s = %.6e", SAMPLE_PS * 1.0e-12);
        $display("samples = %0d", samples);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------
    // Each sample is taken half a ps after the model's own update and is
    // written with the time of that update.

    always @(posedge done)
        done_ps = $realtime;

    initial begin
        real at;
        forever begin
            @(posedge run);
            done_ps = -1.0;
            windows = windows + 1;
            #0.5;
            forever begin
                at = $realtime - 0.5;
                $fdisplay(file, "%.12e %.9e", at * 1.0e-12, ant_p - ant_n);
                samples = samples + 1;
                if (done_ps >= 0.0 && at >= done_ps + TAIL_PS)
                    break;
                #(SAMPLE_PS);
            end
        end
    end

endmodule
