// ============================================================================
// cal_ctrl_bench.sv    Self-checking cal_ctrl bench on a bitstream loop
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_bench;

    localparam real PERIOD         = 390.625;
    localparam real STEP           = 0.0265;
    localparam real DOUT_DELAY     = 30.0;
    localparam real RESET_DELAY    = 100.0;
    localparam real STOP_TIME      = 20000.0;

    localparam int  UNTRIMMED      = 32;
    localparam int  SETTLE         = 4;
    localparam int  COUNT          = 32;
    localparam int  BITS           = 4;
    localparam int  DONE_EDGE      = UNTRIMMED + BITS * (SETTLE + COUNT);
    localparam int  HOLD_EDGES     = 64;
    localparam int  START_COUNT    = 7;

    // A final code passes when it is the nearest level, or its neighbour for
    // an offset within 20 mV (the 32-cycle estimate's error) of the midpoint
    // between them, and leaves at most 75 mV. Beyond the array's range plus
    // half a step (424 mV) only the end code passes.
    localparam real ESTIMATE_ERROR = 0.020;
    localparam real RESIDUAL_LIMIT = 0.075;
    localparam real ARRAY_RANGE    = 16.0 * STEP;

    // Comparator referred to the second integrator's output, in uV
    localparam int  OFFSET_SIGMA   = 5000;
    localparam int  NOISE_SIGMA    = 1000;

    localparam int  NONE           = 0;
    localparam int  RESET          = 1;
    localparam int  STOP_LOW       = 2;
    localparam int  STOP_HIGH      = 3;

    // ------------------------------------------------------------------------
    // Clock and device
    // ------------------------------------------------------------------------

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b1;
    logic       dout      = 1'b1;
    logic       clock_run = 1'b1;
    logic       ofs_en;
    logic [3:0] ofs_code;
    logic       done;

    // The clock keeps its grid while stopped, so it restarts on a half period
    initial forever begin
        #(PERIOD / 2.0);
        if (clock_run) clk = ~clk;
    end

    cal_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .dout     (dout),
        .ofs_en   (ofs_en),
        .ofs_code (ofs_code),
        .done     (done)
    );

    // ------------------------------------------------------------------------
    // Modulator bitstream model
    // ------------------------------------------------------------------------

    // This is a bitstream model of the loop equations of the second-order
    // modulator (g1 = 0.25, g2 = 0.5, g2' = 0.25, in units of the 1 V
    // reference), with the bridge offset at its input, the offset array's
    // correction of (2c - 15) x 26.5 mV while ofs_en is high, and a
    // comparator with a seeded offset and noise. The comparator strobes at
    // the rise of CLK and reset holds its SR latch at D = 1.
    real    vin               = 0.0;
    real    x1                = 0.0;
    real    x2                = 0.0;
    real    comparator_offset = 0.0;
    integer noise_seed        = 1307;
    integer case_seed         = 2718;

    real    u;
    real    v;
    real    x1_next;
    real    noise;

    function automatic real correction(input logic enable, input logic [3:0] code);
        return (enable === 1'b1) ? (2.0 * code - 15.0) * STEP : 0.0;
    endfunction

    always @(posedge clk) begin
        noise   = $dist_normal(noise_seed, 0, NOISE_SIGMA) * 1.0e-6;
        v       = (!rst_n || x2 + comparator_offset + noise >= 0.0) ? 1.0 : -1.0;
        u       = vin - correction(ofs_en, ofs_code);
        x1_next = x1 + 0.25 * (u - v);
        x2      = x2 + 0.5 * x1 - 0.25 * v;
        x1      = x1_next;
        dout   <= #(DOUT_DELAY) (v > 0.0);
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    localparam int CHECK_OFS_EN   = 0;
    localparam int CHECK_CODES    = 1;
    localparam int CHECK_DONE     = 2;
    localparam int CHECK_FINAL    = 3;
    localparam int CHECK_HOLD     = 4;
    localparam int CHECK_EDGE     = 5;
    localparam int CHECK_RESET    = 6;
    localparam int CHECKS         = 7;

    string check_names [CHECKS] = '{"ofs_en timing", "trial codes", "done timing",
                                    "final code", "held after done", "falling edge",
                                    "reset"};

    logic [CHECKS-1:0] case_failed;
    string             case_notes;
    int                failures = 0;
    int                cases    = 0;
    string             misses [$];

    task automatic check(input int id, input bit ok, input string note);
        if (!ok && !case_failed[id]) begin
            case_failed[id] = 1'b1;
            failures++;
            case_notes = {case_notes, "\n      ", check_names[id], ": ", note};
        end
    endtask

    // Outputs may move only at a falling edge, or while reset is asserted
    realtime last_fall = -1.0;

    always @(negedge clk) last_fall = $realtime;

    always @(ofs_en or ofs_code or done) begin
        if (rst_n && !(clk == 1'b0 && $realtime == last_fall))
            check(CHECK_EDGE, 1'b0, $sformatf("outputs moved at %0.3f ns, away from a falling edge",
                                              $realtime));
    end

    // ------------------------------------------------------------------------
    // Expected codes
    // ------------------------------------------------------------------------

    function automatic int clamp_code(input real position);
        int code;
        code = $rtoi($floor(position + 0.5));
        if (code < 0)  code = 0;
        if (code > 15) code = 15;
        return code;
    endfunction

    // Codes that pass for an offset
    task automatic accepted_codes(input real offset, output int lowest, output int highest);
        real position;
        real margin;
        position = (offset / STEP + 15.0) / 2.0;
        margin   = ESTIMATE_ERROR / (2.0 * STEP);
        lowest   = clamp_code(position - margin);
        highest  = clamp_code(position + margin);
    endtask

    function automatic int weight(input int cycle);
        return (cycle < COUNT / 2) ? cycle + 1 : COUNT - cycle;
    endfunction

    // ------------------------------------------------------------------------
    // One calibration run
    // ------------------------------------------------------------------------

    task automatic start_reset();
        rst_n = 1'b0;
        #1;
        check(CHECK_RESET, ofs_en === 1'b0 && ofs_code === 4'd0 && done === 1'b0,
              $sformatf("outputs %b %b %b with reset asserted", ofs_en, ofs_code, done));
    endtask

    task automatic release_reset();
        repeat (3) begin
            @(posedge clk);
            check(CHECK_RESET, ofs_en === 1'b0 && ofs_code === 4'd0 && done === 1'b0,
                  $sformatf("outputs %b %b %b with reset asserted", ofs_en, ofs_code, done));
        end
        #10 rst_n = 1'b1;
    endtask

    task automatic run_case(input string name, input real offset, input int disturbance,
                            input int at_edge, input real offset_after);
        int         edge_index;
        int         bit_index;
        int         cycle;
        int         count;
        int         lowest;
        int         highest;
        int         final_code;
        logic [3:0] decided;
        logic [3:0] expected;
        logic [5:0] held;
        real        residual;
        real        target;
        bit         disturbed;
        bit         stop_high;

        case_failed = '0;
        case_notes  = "";
        cases++;

        vin               = offset;
        target            = offset;
        x1                = $dist_uniform(case_seed, -300, 300) * 1.0e-3;
        x2                = $dist_uniform(case_seed, -300, 300) * 1.0e-3;
        comparator_offset = $dist_normal(case_seed, 0, OFFSET_SIGMA) * 1.0e-6;

        start_reset();
        release_reset();

        edge_index = 0;
        decided    = 4'd0;
        count      = START_COUNT;
        final_code = -1;
        disturbed  = 1'b0;
        stop_high  = 1'b0;

        while (edge_index < DONE_EDGE + HOLD_EDGES) begin
            @(negedge clk);
            edge_index++;

            // Reference count of the DOUT the logic samples at this edge
            if (edge_index > UNTRIMMED && edge_index <= DONE_EDGE) begin
                bit_index = (edge_index - UNTRIMMED - 1) / (SETTLE + COUNT);
                cycle     = (edge_index - UNTRIMMED - 1) % (SETTLE + COUNT) - SETTLE;
                if (cycle >= 0) begin
                    count += dout ? weight(cycle) : -weight(cycle);
                    if (cycle == COUNT - 1) begin
                        decided[3 - bit_index] = (count > 0);
                        count                  = START_COUNT;
                    end
                end
            end

            if (!disturbed && edge_index == at_edge) begin
                disturbed = 1'b1;
                case (disturbance)
                    RESET: begin
                        #(RESET_DELAY);
                        start_reset();
                        vin    = offset_after;
                        target = offset_after;
                        release_reset();
                        edge_index = 0;
                        decided    = 4'd0;
                        count      = START_COUNT;
                        continue;
                    end
                    STOP_LOW: begin
                        clock_run = 1'b0;
                        #(STOP_TIME) clock_run = 1'b1;
                    end
                    STOP_HIGH: stop_high = 1'b1;
                    default: ;
                endcase
            end

            // Outputs after this edge, read at the next rise
            @(posedge clk);

            check(CHECK_OFS_EN, ofs_en === (edge_index >= UNTRIMMED),
                  $sformatf("ofs_en %b after falling edge %0d", ofs_en, edge_index));
            check(CHECK_DONE, done === (edge_index >= DONE_EDGE),
                  $sformatf("done %b after falling edge %0d", done, edge_index));

            if (edge_index < UNTRIMMED) begin
                expected = 4'd0;
            end else if (edge_index < DONE_EDGE) begin
                bit_index               = (edge_index - UNTRIMMED) / (SETTLE + COUNT);
                expected                = decided;
                expected[3 - bit_index] = 1'b1;
                for (int lower = 0; lower < 3 - bit_index; lower++) expected[lower] = 1'b0;
            end else begin
                expected = decided;
            end
            check(CHECK_CODES, ofs_code === expected,
                  $sformatf("code %b after falling edge %0d, reference count gives %b",
                            ofs_code, edge_index, expected));

            if (edge_index == DONE_EDGE) begin
                final_code = ofs_code;
                held       = {ofs_en, done, ofs_code};
            end else if (edge_index > DONE_EDGE) begin
                check(CHECK_HOLD, {ofs_en, done, ofs_code} === held,
                      $sformatf("outputs %b %b %b at falling edge %0d after done",
                                ofs_en, done, ofs_code, edge_index));
            end

            if (stop_high) begin
                stop_high = 1'b0;
                clock_run = 1'b0;
                #(STOP_TIME) clock_run = 1'b1;
            end
        end

        // Final code against the nearest level
        accepted_codes(target, lowest, highest);
        residual = target - correction(1'b1, final_code[3:0]);
        if (final_code < 0) begin
            check(CHECK_FINAL, 1'b0, "no code at the done edge");
        end else if (target > ARRAY_RANGE || target < -ARRAY_RANGE) begin
            check(CHECK_FINAL, final_code == lowest && final_code == highest,
                  $sformatf("code %0d beyond the range, expected %0d", final_code, lowest));
        end else begin
            check(CHECK_FINAL, final_code >= lowest && final_code <= highest &&
                               residual <= RESIDUAL_LIMIT && residual >= -RESIDUAL_LIMIT,
                  $sformatf("code %0d, expected %0d to %0d, residual %0.1f mV",
                            final_code, lowest, highest, residual * 1.0e3));
        end

        if (case_failed == '0) begin
            $display("pass  %-28s %8.1f mV  code %2d  residual %6.1f mV", name, target * 1.0e3,
                     final_code, residual * 1.0e3);
        end else begin
            $display("MISS  %-28s %8.1f mV  code %2d  residual %6.1f mV%s", name, target * 1.0e3,
                     final_code, residual * 1.0e3, case_notes);
            misses.push_back($sformatf("%s (%0.1f mV)%s", name, target * 1.0e3, case_notes));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        #1;

        // Bridge offsets across the array's range
        for (int millivolts = -400; millivolts <= 400; millivolts += 10)
            run_case($sformatf("offset %0d mV", millivolts), millivolts * 1.0e-3, NONE, 0, 0.0);

        // Beyond the range, where the code saturates
        run_case("beyond range",  0.45, NONE, 0, 0.0);
        run_case("beyond range", -0.45, NONE, 0, 0.0);
        run_case("beyond range",  0.5,  NONE, 0, 0.0);
        run_case("beyond range", -0.5,  NONE, 0, 0.0);

        // Reset asserted in each part of the search, then a new offset
        run_case("reset while untrimmed",     0.30, RESET, 20,  -0.20);
        run_case("reset while settling",     -0.35, RESET, 34,   0.10);
        run_case("reset while counting",      0.20, RESET, 100, -0.30);
        run_case("reset on the decision",    -0.10, RESET, 140,  0.25);
        run_case("reset after done",          0.15, RESET, 200,  0.35);

        // Clock stopped for 20 us, low and high
        run_case("clock stopped untrimmed",   0.05, STOP_LOW,  10, 0.0);
        run_case("clock stopped low",         0.12, STOP_LOW,  60, 0.0);
        run_case("clock stopped high",       -0.27, STOP_HIGH, 130, 0.0);
        run_case("clock stopped on decision", 0.33, STOP_LOW,  104, 0.0);

        $display("");
        $display("cases run: %0d, cases missed: %0d", cases, misses.size());
        foreach (misses[index]) $display("listed miss: %s", misses[index]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
