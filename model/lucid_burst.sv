// ----------------------------------------------------------------------------
// lucid_burst.sv   timed real-number model of the burst transmitter
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module lucid_burst #(
    parameter real STEP_PS = 1.0
) (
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

    localparam real PI     = 3.14159265358979;
    localparam real Q_TANK = 10.0;   // lumped inductor, the tank's own loss

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // The defaults are the tt figures that the model bench extracted from the
    // blocks (signoff sim of bench model at tt, extracted core, ngspice 45):
    // cap 0 and 63 free-running, then one N=16 burst at cap 20, the code
    // nearest 4.0 GHz, at bias code 2. A file given as +params=FILE, one
    // "name value" a line, replaces any of them. tau_bias is not extracted,
    // and 1 ns takes nbias within 2% in 4 ns, its budget.

    real l_tank        = 3.0e-9;     // H, differential
    real c_fixed       = 363.4e-15;  // F, tank at cap 0
    real c_unit        = 8.169e-15;  // F, one bank LSB
    real amp_code0     = 0.843;      // V peak differential, settled, bias code 2
    real amp_code63    = 0.497;      // V
    real amp_middle    = 0.727;      // V, at cap_middle
    real cap_middle    = 20.0;       // code of the burst record
    real kick_charge   = 260.6e-15;  // C, first lobe times tank capacitance
    real tau_rise      = 103.8e-12;  // s, envelope approach from the first lobe
    real release_delay = 275.2e-12;  // s, run at vddd/2 to the start of the first cycle
    real stop_delay    = 179.2e-12;  // s, counted edge N to the shunt gate at vddd/2
    real r_shunt       = 18.2;       // ohm, with the inductor's series loss
    real drive_gain    = 0.377;      // antenna over tank, small signal
    real drive_ceiling = 1.452;      // V peak differential
    real drive_delay   = 26.3e-12;   // s, tank to antenna
    real tau_tail      = 31.7e-12;   // s, driver tail turn-off after the stop
    real ant_drop      = 0.285;      // V, antenna common-mode drop with the tail on
    real tau_bias      = 1.0e-9;     // s, bias settling after bias_en

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Icarus compares strings in a case statement as vectors of unequal
    // width, so the names are matched by an if chain.
    task automatic set_parameter(input string name, input real value);
        if      (name == "l_tank")        l_tank        = value;
        else if (name == "c_fixed")       c_fixed       = value;
        else if (name == "c_unit")        c_unit        = value;
        else if (name == "amp_code0")     amp_code0     = value;
        else if (name == "amp_code63")    amp_code63    = value;
        else if (name == "amp_middle")    amp_middle    = value;
        else if (name == "cap_middle")    cap_middle    = value;
        else if (name == "kick_charge")   kick_charge   = value;
        else if (name == "tau_rise")      tau_rise      = value;
        else if (name == "release_delay") release_delay = value;
        else if (name == "stop_delay")    stop_delay    = value;
        else if (name == "r_shunt")       r_shunt       = value;
        else if (name == "drive_gain")    drive_gain    = value;
        else if (name == "drive_ceiling") drive_ceiling = value;
        else if (name == "drive_delay")   drive_delay   = value;
        else if (name == "tau_tail")      tau_tail      = value;
        else if (name == "ant_drop")      ant_drop      = value;
        else if (name == "tau_bias")      tau_bias      = value;
        else $fatal(1, "lucid_burst: unknown parameter '%s'", name);
    endtask

    task automatic read_parameters(input string path);
        integer file;
        integer count;
        string  line;
        string  name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lucid_burst: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            count = $sscanf(line, "%s %f", name, value);
            if (count == 2)
                set_parameter(name, value);
            else if (count == 1 && name.len() > 0 && name[0] != "#")
                $fatal(1, "lucid_burst: %s: no value in '%s'", path, line);
            name = "";
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        if (c_fixed <= 0.0 || c_unit <= 0.0 || l_tank <= 0.0)
            $fatal(1, "lucid_burst: tank values must be positive");
        if (cap_middle < 1.0 || cap_middle > 62.0)
            $fatal(1, "lucid_burst: cap_middle %f lies outside 1 to 62", cap_middle);
    end

    // ------------------------------------------------------------------------
    // Tank and bank
    // ------------------------------------------------------------------------

    function automatic real capacitance(input logic [5:0] code);
        return c_fixed + code * c_unit;
    endfunction

    function automatic real carrier(input logic [5:0] code);
        return 1.0 / (2.0 * PI * $sqrt(l_tank * capacitance(code)));
    endfunction

    // The pair runs current-limited, so the settled amplitude scales with the
    // tail code (1.0 mA base, legs of 0.5 and 1.0 mA) from the code-2 figure.
    // Over the bank it is piecewise linear in carrier through the end codes
    // and the code of the burst record.
    function automatic real settled_amplitude(input logic [5:0] code, input logic [1:0] bias);
        real f, f0, f63, f_middle, tail, amplitude;
        f        = carrier(code);
        f0       = carrier(6'd0);
        f63      = carrier(6'd63);
        f_middle = carrier(6'($rtoi(cap_middle)));
        if (f >= f_middle)
            amplitude = amp_middle + (f - f_middle) / (f0 - f_middle) * (amp_code0 - amp_middle);
        else
            amplitude = amp_code63 + (f - f63) / (f_middle - f63) * (amp_middle - amp_code63);
        tail = (1.0 + 0.5 * bias[0] + 1.0 * bias[1]) / 2.0;
        return tail * amplitude;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real    bias_level       = 0.0;  // nbias against its settled value
    real    phase            = 0.0;  // rad, 0 at release, first excursion positive
    real    envelope         = 0.0;  // V peak differential
    real    tank             = 0.0;  // V differential
    real    tail_level       = 0.0;  // driver output tail, 0 to 1
    real    now_s            = 0.0;
    real    release_at       = 0.0;
    real    first_lobe_at    = 0.0;
    real    stop_at          = 0.0;
    real    decay_from       = 0.0;  // tank voltage just after the shunt closed
    real    decay_start      = 0.0;
    integer counted          = 0;    // falling differential crossings since release
    integer cycles_per_burst = 16;
    bit     waiting          = 0;    // run high, shunt not yet open
    bit     ringing          = 0;    // released and not shunted
    bit     stop_pending     = 0;
    bit     driving          = 0;

    // tank history for the driver's delay
    localparam int HISTORY = 1024;
    real    history [HISTORY];
    integer head = 0;

    initial begin
        done    = 1'b0;
        div_out = 1'b0;
        for (int k = 0; k < HISTORY; k++)
            history[k] = 0.0;
    end

    // ------------------------------------------------------------------------
    // Release and clear
    // ------------------------------------------------------------------------

    // The counter preloads n_code while run is low. The ripple counter wraps
    // a preload of zero to seven on its first edge, so n_code 0 gives two
    // cycles more than n_code 7 (18, as a tt burst of the transistors at
    // cap 0 gave).
    always @(posedge run) begin
        release_at       = $realtime * 1.0e-12 + release_delay;
        waiting          = 1;
        counted          = 0;
        stop_pending     = 0;
        cycles_per_burst = (n_code == 3'd0) ? 18 : 2 * (int'(n_code) + 1);
    end

    // Run falling closes the shunt, clears the stop latch and reloads the
    // counter.
    always @(negedge run) begin
        if (ringing)
            shunt($realtime * 1.0e-12);
        waiting      = 0;
        stop_pending = 0;
        driving      = 0;
        done         = 1'b0;
        div_out      = 1'b0;
    end

    task automatic shunt(input real at);
        // The inductor current flows on through the shunt, so the tank steps
        // to i_L * r_shunt, of the sign of cos(phase), and decays with L/R.
        real omega;
        omega       = 2.0 * PI * carrier(cap);
        decay_from  = envelope * r_shunt / (omega * l_tank) * $cos(phase);
        decay_start = at;
        ringing     = 0;
    endtask

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------

    always begin
        step(STEP_PS * 1.0e-12);
        #(STEP_PS);
    end

    task automatic step(input real dt);
        real    omega, previous, crossing, settled, edge_time, driven, delayed;
        integer back;
        now_s = $realtime * 1.0e-12;

        // bias
        bias_level = bias_level + ((bias_en ? 1.0 : 0.0) - bias_level)
                     * (1.0 - $exp(-dt / tau_bias));

        // release: the shunt opens and the kick starts the first cycle. Without
        // bias_en the shunt still opens and the kick still fires, but the VCO
        // tail, the tank buffer and the driver have no current, so the tank
        // rings down with its own loss, nothing is counted, done stays low and
        // the antenna stays quiet (under 1 mV in a tt run of the transistors).
        if (waiting && now_s >= release_at) begin
            waiting  = 0;
            ringing  = 1;
            driving  = bias_en;
            phase    = 2.0 * PI * carrier(cap) * (now_s - release_at);
            envelope = kick_charge / capacitance(cap);
            first_lobe_at = release_at + 0.25 / carrier(cap);
        end

        // tank: the kick sets the first lobe, and the pair takes the envelope
        // on from there
        if (ringing) begin
            omega   = 2.0 * PI * carrier(cap);
            settled = bias_level * settled_amplitude(cap, ibias);
            if (bias_level < 0.5)
                envelope = envelope * $exp(-dt * omega / (2.0 * Q_TANK));
            else if (now_s >= first_lobe_at)
                envelope = settled + (envelope - settled) * $exp(-dt / tau_rise);
            previous = phase;
            phase    = phase + omega * dt;

            // counted edges: falling crossings at odd multiples of pi
            if (bias_level > 0.5 &&
                $floor((phase - PI) / (2.0 * PI)) > $floor((previous - PI) / (2.0 * PI))) begin
                crossing  = (2.0 * $floor((phase - PI) / (2.0 * PI)) + 1.0) * PI;
                edge_time = now_s - (phase - crossing) / omega;
                counted   = counted + 1;
                if (free_run)
                    divide(counted);
                else if (counted == cycles_per_burst) begin
                    stop_pending = 1;
                    stop_at      = edge_time + stop_delay;
                end
            end

            if (stop_pending && now_s >= stop_at) begin
                stop_pending = 0;
                phase        = phase - omega * (now_s - stop_at);
                shunt(stop_at);
                done    = 1'b1;
                driving = 0;
            end
        end

        if (ringing)
            tank = envelope * $sin(phase);
        else
            tank = decay_from * $exp(-(now_s - decay_start) * r_shunt / l_tank);

        // driver: delayed tank through the tanh transfer, tail off after the stop
        tail_level = driving ? 1.0 : tail_level * $exp(-dt / tau_tail);
        history[head] = tank;
        back = $rtoi(drive_delay / dt + 0.5);
        if (back > HISTORY - 1)
            back = HISTORY - 1;
        delayed = history[(head - back + HISTORY) % HISTORY];
        head    = (head + 1) % HISTORY;
        driven  = tail_level * drive_ceiling * tanh(drive_gain * delayed / drive_ceiling);
        ant_p   = vdda - tail_level * ant_drop + 0.5 * driven;
        ant_n   = vdda - tail_level * ant_drop - 0.5 * driven;
    endtask

    // In free-run the test pin is high from counted edge N-1 to N+1 of every
    // N, so its period is N carrier periods.
    task automatic divide(input integer edges);
        integer position;
        position = edges % cycles_per_burst;
        if (position == cycles_per_burst - 1)
            div_out = 1'b1;
        else if (position == 1)
            div_out = 1'b0;
    endtask

    function automatic real tanh(input real x);
        real e;
        if (x > 20.0)
            return 1.0;
        if (x < -20.0)
            return -1.0;
        e = $exp(2.0 * x);
        return (e - 1.0) / (e + 1.0);
    endfunction

endmodule
