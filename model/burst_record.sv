// ----------------------------------------------------------------------------
// burst_record.sv   one burst of the model, written as vectors
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module burst_record;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    // Plusargs: +cap=C +ibias=B +n_code=K +free_run=0|1 +out=FILE, and
    // +params=FILE for the model itself. Times are in ps.

    integer     cap_code   = 21;
    integer     bias_code  = 2;
    integer     count_code = 7;
    integer     free       = 0;
    integer     bias_ps    = 500;
    integer     release_ps = 2500;
    integer     end_ps     = 9000;
    string      out_path   = "model_burst.txt";

    real        vdda = 1.2;
    real        vddd = 1.2;
    real        vss  = 0.0;
    real        ant_p, ant_n;
    logic       bias_en  = 1'b0;
    logic       run      = 1'b0;
    logic       free_run = 1'b0;
    logic [5:0] cap      = 6'd0;
    logic [1:0] ibias    = 2'd0;
    logic [2:0] n_code   = 3'd0;
    logic       done, div_out;
    integer     file;

    lucid_burst dut (
        .vdda(vdda), .vddd(vddd), .vss(vss),
        .ant_p(ant_p), .ant_n(ant_n),
        .bias_en(bias_en), .run(run), .free_run(free_run),
        .cap(cap), .ibias(ibias), .n_code(n_code),
        .done(done), .div_out(div_out)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        string text;
        void'($value$plusargs("cap=%d", cap_code));
        void'($value$plusargs("ibias=%d", bias_code));
        void'($value$plusargs("n_code=%d", count_code));
        void'($value$plusargs("free_run=%d", free));
        void'($value$plusargs("bias_ps=%d", bias_ps));
        void'($value$plusargs("release_ps=%d", release_ps));
        void'($value$plusargs("end_ps=%d", end_ps));
        if ($value$plusargs("vdd=%s", text))
            vdda = text.atoreal();
        vddd = vdda;
        void'($value$plusargs("out=%s", out_path));
        if (cap_code < 0 || cap_code > 63 || bias_code < 0 || bias_code > 3
                || count_code < 0 || count_code > 7)
            $fatal(1, "burst_record: code out of range");
        if (bias_ps < 0 || release_ps < 0 || end_ps <= 0)
            $fatal(1, "burst_record: times must be positive");

        cap      = cap_code[5:0];
        ibias    = bias_code[1:0];
        n_code   = count_code[2:0];
        free_run = free[0];

        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "burst_record: cannot write %s", out_path);
        $fdisplay(file, "time v(run) v(ant_p) v(ant_n) v(done) v(div_out)");

        fork
            #(bias_ps) bias_en = 1'b1;
            #(release_ps) run = 1'b1;
        join_none
        #(end_ps);
        $fclose(file);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------
    // Sampled half a step after the model's own update, so every row holds
    // settled values.

    initial begin
        #0.5;
        forever begin
            $fdisplay(file, "%.6e %.1f %.9f %.9f %.1f %.1f", $realtime * 1.0e-12,
                run ? vddd : 0.0, ant_p, ant_n, done ? vddd : 0.0,
                div_out ? vddd : 0.0);
            #1;
        end
    end

endmodule
