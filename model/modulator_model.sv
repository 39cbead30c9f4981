// ============================================================================
// modulator_model.sv    Real-number model of the bridge modulator
// ============================================================================

`timescale 1ns / 1ps

module modulator_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] vin_bits,   // differential input in V, $realtobits
    input  logic        ofs_en,
    input  logic [3:0]  ofs_code,
    output logic        dout
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;
    localparam int  MAX_POINTS  = 256;
    localparam int  MAX_FLICKER = 32;

    // ------------------------------------------------------------------------
    // Parameters, read from the file given by +parameters=
    // ------------------------------------------------------------------------

    real vref          = 1.0;
    real period        = 390.625e-9;
    real temperature   = 300.0;      // K, kT/C noise
    real noise_on      = 1.0;

    // capacitors, totals a side in F, and unit counts for the mismatch draws
    real cs            = 2.0e-12;
    real cd            = 2.0e-12;
    real ci            = 8.0e-12;
    real ca_unit       = 53.0e-15;
    real cp            = 0.0;
    real cs2           = 0.5e-12;
    real cd2           = 0.25e-12;
    real ci2           = 1.0e-12;
    real cs_units      = 2;
    real cd_units      = 2;
    real ci_units      = 8;
    real unit_sigma    = 0.0;        // relative sigma of one 1 pF unit
    real ca_unit_sigma = 0.0;        // relative sigma of one array unit

    // OTA A noise, input-referred: white density and flicker K in S = K / f
    real ota1_white    = 0.0;        // V^2/Hz
    real ota1_flicker  = 0.0;        // V^2

    // settling in phase 2, and the phases themselves
    real ota1_slew     = 1.0e12;     // V/s, differential
    real ota1_tau      = 1.0e-12;
    real ota1_delay    = 0.0;
    real ota2_slew     = 1.0e12;
    real ota2_tau      = 1.0e-12;
    real ota2_delay    = 0.0;
    real phase1_time   = 175.0e-9;
    real phase2_time   = 175.0e-9;
    real ota1_output_c = 0.0;        // OTA A output node beside Cs2, phase 1 kick

    // comparator
    real comparator_offset     = 0.0;
    real comparator_hysteresis = 0.0;

    // OTA transfers: the differential input that holds each output, out
    // to the ends of the OTA's output range
    int  ota1_points = 0;
    real ota1_out [0:MAX_POINTS-1];
    real ota1_in  [0:MAX_POINTS-1];
    int  ota2_points = 0;
    real ota2_out [0:MAX_POINTS-1];
    real ota2_in  [0:MAX_POINTS-1];

    longint unsigned noise_seed    = 1;
    longint unsigned mismatch_seed = 0;

    // ------------------------------------------------------------------------
    // Random streams
    // ------------------------------------------------------------------------

    // One xorshift64 state a stream, so that each noise source repeats
    // exactly whatever the others draw.
    localparam int STREAM_MISMATCH = 0;
    localparam int STREAM_KTC1     = 1;
    localparam int STREAM_KTC2     = 2;
    localparam int STREAM_OTA      = 3;
    localparam int STREAM_FLICKER  = 4;
    localparam int STREAMS         = 5;

    longint unsigned state [0:STREAMS-1];

    function automatic real uniform(input int stream);
        longint unsigned x;
        x = state[stream];
        x ^= x << 13;
        x ^= x >> 7;
        x ^= x << 17;
        state[stream] = x;
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(input int stream);
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        return radius * $cos(2.0 * PI * uniform(stream));
    endfunction

    function automatic longint unsigned scramble(input longint unsigned seed, input int stream);
        longint unsigned x;
        x = seed * 64'h9E3779B97F4A7C15 + longint'(stream + 1) * 64'hBF58476D1CE4E5B9;
        x ^= x >> 31;
        x = x * 64'h94D049BB133111EB;
        x ^= x >> 29;
        return (x == 0) ? 64'h2545F4914F6CDD1D : x;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Every parameter once, so that none keeps its default unseen
    localparam int SCALARS = 32;
    int given = 0;

    task automatic read_parameters(input string path);
        integer fd, fields;
        string  key;
        real    first, second;
        string  line;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "modulator_model: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            key = "";
            if ($sscanf(line, "%s", key) != 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;

            // Simulators differ in what $sscanf returns for a line shorter
            // than its format, so a point line is read with its own.
            if (key == "ota1_point" || key == "ota2_point")
                fields = $sscanf(line, "%s %f %f", key, first, second);
            else
                fields = $sscanf(line, "%s %f", key, first) + 1;
            if (fields != 3) $fatal(1, "modulator_model: %s: too few values for %s", path, key);
            if (key != "ota1_point" && key != "ota2_point") given++;

            if      (key == "vref")                  vref = first;
            else if (key == "period")                period = first;
            else if (key == "temperature")           temperature = first;
            else if (key == "noise_on")              noise_on = first;
            else if (key == "cs")                    cs = first;
            else if (key == "cd")                    cd = first;
            else if (key == "ci")                    ci = first;
            else if (key == "ca_unit")               ca_unit = first;
            else if (key == "cp")                    cp = first;
            else if (key == "cs2")                   cs2 = first;
            else if (key == "cd2")                   cd2 = first;
            else if (key == "ci2")                   ci2 = first;
            else if (key == "cs_units")              cs_units = first;
            else if (key == "cd_units")              cd_units = first;
            else if (key == "ci_units")              ci_units = first;
            else if (key == "unit_sigma")            unit_sigma = first;
            else if (key == "ca_unit_sigma")         ca_unit_sigma = first;
            else if (key == "ota1_white")            ota1_white = first;
            else if (key == "ota1_flicker")          ota1_flicker = first;
            else if (key == "ota1_slew")             ota1_slew = first;
            else if (key == "ota1_tau")              ota1_tau = first;
            else if (key == "ota1_delay")            ota1_delay = first;
            else if (key == "ota2_slew")             ota2_slew = first;
            else if (key == "ota2_tau")              ota2_tau = first;
            else if (key == "ota2_delay")            ota2_delay = first;
            else if (key == "phase1_time")           phase1_time = first;
            else if (key == "phase2_time")           phase2_time = first;
            else if (key == "ota1_output_c")         ota1_output_c = first;
            else if (key == "comparator_offset")     comparator_offset = first;
            else if (key == "comparator_hysteresis") comparator_hysteresis = first;
            else if (key == "noise_seed")            noise_seed = longint'(first);
            else if (key == "mismatch_seed")         mismatch_seed = longint'(first);
            else if (key == "ota1_point") begin
                if (ota1_points == MAX_POINTS) $fatal(1, "modulator_model: %s: too many points", path);
                ota1_out[ota1_points] = first;
                ota1_in[ota1_points]  = second;
                ota1_points++;
            end
            else if (key == "ota2_point") begin
                if (ota2_points == MAX_POINTS) $fatal(1, "modulator_model: %s: too many points", path);
                ota2_out[ota2_points] = first;
                ota2_in[ota2_points]  = second;
                ota2_points++;
            end
            else $fatal(1, "modulator_model: %s: unknown parameter %s", path, key);
        end
        $fclose(fd);
        if (given != SCALARS)
            $fatal(1, "modulator_model: %s: %0d parameter lines for %0d parameters", path, given, SCALARS);
        if (ota1_points < 2 || ota2_points < 2)
            $fatal(1, "modulator_model: %s: each OTA needs at least two transfer points", path);
        for (int k = 1; k < ota1_points; k++)
            if (ota1_out[k] <= ota1_out[k - 1] || ota1_in[k] <= ota1_in[k - 1])
                $fatal(1, "modulator_model: %s: OTA A points do not rise", path);
        for (int k = 1; k < ota2_points; k++)
            if (ota2_out[k] <= ota2_out[k - 1] || ota2_in[k] <= ota2_in[k - 1])
                $fatal(1, "modulator_model: %s: OTA B points do not rise", path);
        if (ota1_out[0] >= 0.0 || ota1_out[ota1_points - 1] <= 0.0 ||
            ota2_out[0] >= 0.0 || ota2_out[ota2_points - 1] <= 0.0)
            $fatal(1, "modulator_model: %s: an OTA's output range does not hold zero", path);
    endtask

    // ------------------------------------------------------------------------
    // OTA transfer, settling and the comparator
    // ------------------------------------------------------------------------

    // Output held within the OTA's range
    function automatic real limited(input int ota, input real x);
        real low, high;
        low  = (ota == 1) ? ota1_out[0] : ota2_out[0];
        high = (ota == 1) ? ota1_out[ota1_points - 1] : ota2_out[ota2_points - 1];
        return (x < low) ? low : ((x > high) ? high : x);
    endfunction

    // Input that holds the output x, linear between the characterised
    // points. The table ends at the OTA's output range, and an x beyond
    // it takes the input at the end.
    function automatic real ota_input(input int ota, input real x);
        int  count, k;
        real x0, x1, e0, e1;
        count = (ota == 1) ? ota1_points : ota2_points;
        x = limited(ota, x);
        k = 0;
        while (k < count - 2 && x > ((ota == 1) ? ota1_out[k + 1] : ota2_out[k + 1])) k++;
        x0 = (ota == 1) ? ota1_out[k]     : ota2_out[k];
        x1 = (ota == 1) ? ota1_out[k + 1] : ota2_out[k + 1];
        e0 = (ota == 1) ? ota1_in[k]      : ota2_in[k];
        e1 = (ota == 1) ? ota1_in[k + 1]  : ota2_in[k + 1];
        return e0 + (e1 - e0) * (x - x0) / (x1 - x0);
    endfunction

    // Output moved by step within time, slewing first where the step is
    // larger than slew rate times time constant
    function automatic real settle(input real step, input real slew, input real tau,
                                   input real time_available);
        real magnitude, direction, slew_end;
        magnitude = (step < 0.0) ? -step : step;
        direction = (step < 0.0) ? -1.0 : 1.0;
        if (time_available <= 0.0) return 0.0;
        if (magnitude <= slew * tau) return step * (1.0 - $exp(-time_available / tau));
        slew_end = magnitude / slew - tau;
        if (time_available <= slew_end) return direction * slew * time_available;
        return step - direction * slew * tau * $exp(-(time_available - slew_end) / tau);
    endfunction

    // Integrator output after one transfer: charge balance on the summing
    // node with the OTA input that holds the output, then settling. The
    // output slews towards the whole target and stops at the range's end.
    int beyond_table = 0;

    function automatic real transfer(input int ota, input real x_old, input real x_ideal,
                                     input real c_feedback, input real c_all, input real c_held);
        real target, x_new;
        target = x_ideal;
        repeat (4)
            target = x_ideal + (c_held * ota_input(ota, x_old) - c_all * ota_input(ota, target))
                               / c_feedback;
        if (ota == 1)
            x_new = x_old + settle(target - x_old, ota1_slew, ota1_tau, phase2_time - ota1_delay);
        else
            x_new = x_old + settle(target - x_old, ota2_slew, ota2_tau, phase2_time - ota2_delay);
        if (limited(ota, x_new) != x_new) beyond_table++;
        return limited(ota, x_new);
    endfunction

    // ------------------------------------------------------------------------
    // Capacitors a side, with their mismatch draws
    // ------------------------------------------------------------------------

    real cs_side [0:1];
    real cd_side [0:1];
    real ci_side [0:1];
    real ca_bit  [0:1][0:3];
    real ca_side [0:1];

    function automatic real units(input real total, input real count, input real sigma);
        real sum;
        sum = 0.0;
        for (int unit = 0; unit < int'(count); unit++)
            sum += (total / count) * (1.0 + ((mismatch_seed != 0) ? sigma * gaussian(STREAM_MISMATCH) : 0.0));
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // Flicker noise of OTA A
    // ------------------------------------------------------------------------

    // A bank of first-order lowpass processes with corners two to a decade
    // from 1 Hz up to half the clock rate. Each carries K ln(ratio) of
    // variance, so that the sum has the density K / f between the corners.
    int  flicker_poles = 0;
    real flicker_state [0:MAX_FLICKER-1];
    real flicker_pole  [0:MAX_FLICKER-1];
    real flicker_gain  [0:MAX_FLICKER-1];

    task automatic start_flicker;
        real ratio, corner, sigma;
        ratio = $sqrt(10.0);
        corner = 1.0;
        flicker_poles = 0;
        while (corner < 0.5 / period && flicker_poles < MAX_FLICKER) begin
            sigma = $sqrt(ota1_flicker * $ln(ratio));
            flicker_pole[flicker_poles]  = $exp(-2.0 * PI * corner * period);
            flicker_gain[flicker_poles]  = sigma * $sqrt(1.0 - flicker_pole[flicker_poles] ** 2);
            flicker_state[flicker_poles] = sigma * gaussian(STREAM_FLICKER);
            flicker_poles++;
            corner *= ratio;
        end
    endtask

    function automatic real flicker_sample;
        real sum;
        sum = 0.0;
        for (int pole = 0; pole < flicker_poles; pole++) begin
            flicker_state[pole] = flicker_pole[pole] * flicker_state[pole]
                                  + flicker_gain[pole] * gaussian(STREAM_FLICKER);
            sum += flicker_state[pole];
        end
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------

    real x1 = 0.0;            // first integrator output, V differential
    real x2 = 0.0;            // second integrator output
    real v  = 1.0;            // decision, +1 or -1
    real u_sampled;           // input held on Cs, V differential
    real x1_sampled;          // first integrator held on Cs2
    real array_sign [0:3];    // +1, -1 or 0 for each bit's plates
    real x1_peak = 0.0;
    real x2_peak = 0.0;
    longint unsigned cycles = 0;

    logic d = 1'b1;
    assign dout = d;

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "modulator_model: give +parameters=FILE");
        read_parameters(path);
        void'($value$plusargs("noise_seed=%d", noise_seed));

        for (int stream = 0; stream < STREAMS; stream++)
            state[stream] = scramble((stream == STREAM_MISMATCH) ? mismatch_seed : noise_seed, stream);

        for (int side = 0; side < 2; side++) begin
            cs_side[side] = units(cs, cs_units, unit_sigma);
            cd_side[side] = units(cd, cd_units, unit_sigma);
            ci_side[side] = units(ci, ci_units, unit_sigma);
            ca_side[side] = 0.0;
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                ca_bit[side][bit_index] = units(ca_unit * (1 << bit_index), 1 << bit_index, ca_unit_sigma);
                ca_side[side] += ca_bit[side][bit_index];
            end
        end
        start_flicker();
        for (int bit_index = 0; bit_index < 4; bit_index++) array_sign[bit_index] = 0.0;
    end

    // ------------------------------------------------------------------------
    // Phase 1: strobe, then sampling of the input, the array and x1
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        real threshold, kick;

        // Reset holds the SR latch at D = 1. Otherwise the latch keeps
        // its last decision unless x2 crosses the threshold on the other
        // side of the hysteresis.
        threshold = comparator_offset + (d ? -0.5 : 0.5) * comparator_hysteresis;
        d = !rst_n || (x2 > threshold);
        v = d ? 1.0 : -1.0;

        u_sampled = $bitstoreal(vin_bits);
        for (int bit_index = 0; bit_index < 4; bit_index++)
            array_sign[bit_index] = !ofs_en ? 0.0 : (ofs_code[bit_index] ? 1.0 : -1.0);

        // Cs2 meets x1 with its plates at zero; OTA A recovers from the
        // charge sharing within phase 1 with its phase 2 time constant.
        kick = -x1 * cs2 / (cs2 + ota1_output_c);
        x1 = x1 + kick - settle(kick, ota1_slew, ota1_tau, phase1_time);
        x1_sampled = x1;
    end

    // ------------------------------------------------------------------------
    // Phase 2: both integrators transfer
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        real input_p, dac_p, dac_n, array_p, array_n, ktc_p, ktc_n, ota_noise;
        real x1_ideal, x2_ideal, c1_all, c1_held, c2_all, ci_mean;
        real kt;

        kt = BOLTZMANN * temperature * noise_on;

        // First integrator, charge onto each summing node: the input
        // branch with its bottom plates shorted, the DAC branch from VCM
        // to the reference chosen by D, the array from the code's rails to
        // VCM, and every branch's kT/C from both phases.
        input_p = cs_side[0] * cs_side[1] / (cs_side[0] + cs_side[1]) * u_sampled;
        dac_p   = -cd_side[0] * 0.5 * vref * v;
        dac_n   =  cd_side[1] * 0.5 * vref * v;
        array_p = 0.0;
        array_n = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            array_p -= ca_bit[0][bit_index] * 0.5 * vref * array_sign[bit_index];
            array_n += ca_bit[1][bit_index] * 0.5 * vref * array_sign[bit_index];
        end
        ktc_p = $sqrt(2.0 * kt * (cs_side[0] + cd_side[0] + ca_side[0])) * gaussian(STREAM_KTC1);
        ktc_n = $sqrt(2.0 * kt * (cs_side[1] + cd_side[1] + ca_side[1])) * gaussian(STREAM_KTC1);

        // OTA A noise at its input, sampled as the transfer ends, reaches
        // the integrator through every capacitor on the summing node.
        ota_noise = noise_on * ($sqrt(ota1_white / (4.0 * ota1_tau)) * gaussian(STREAM_OTA)
                                + flicker_sample());

        ci_mean  = 0.5 * (ci_side[0] + ci_side[1]);
        c1_all   = ci_mean + 0.5 * (cs_side[0] + cs_side[1] + cd_side[0] + cd_side[1]
                                    + ca_side[0] + ca_side[1]) + cp;
        c1_held  = ci_mean + cp;
        x1_ideal = x1 + (input_p + dac_p + array_p + ktc_p) / ci_side[0]
                      - (-input_p + dac_n + array_n + ktc_n) / ci_side[1]
                      - (c1_all - ci_mean) * ota_noise / ci_mean;

        // Second integrator on the x1 held in phase 1
        c2_all   = ci2 + cs2 + cd2;
        x2_ideal = x2 + (cs2 * x1_sampled - cd2 * vref * v) / ci2
                      + $sqrt(4.0 * kt * (cs2 + cd2)) * gaussian(STREAM_KTC2) / ci2;

        x1 = transfer(1, x1, x1_ideal, ci_mean, c1_all, c1_held);
        x2 = transfer(2, x2, x2_ideal, ci2, c2_all, ci2);

        x1_peak = (x1 > x1_peak) ? x1 : ((-x1 > x1_peak) ? -x1 : x1_peak);
        x2_peak = (x2 > x2_peak) ? x2 : ((-x2 > x2_peak) ? -x2 : x2_peak);
        cycles++;
    end

endmodule
