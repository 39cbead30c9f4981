// ============================================================================
// cal_ctrl_tb.sv    cal_ctrl against a behavioural second-order loop
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real TCLK      = 390.625;
    localparam real STEP      = 0.0265;
    localparam int  UNTRIMMED = 32;
    localparam int  SEARCH    = 144;
    localparam int  READOUT   = 64;

    logic       clk   = 1'b1;
    logic       rst_n = 1'b0;
    logic       dout  = 1'b1;
    logic       ofs_en;
    logic [3:0] ofs_code;
    logic       done;

    cal_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .dout     (dout),
        .ofs_en   (ofs_en),
        .ofs_code (ofs_code),
        .done     (done)
    );

    always #(TCLK / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Modulator loop
    // ------------------------------------------------------------------------
    real vin = 0.0;
    real x1  = 0.0;
    real x2  = 0.0;
    real u;
    real v;
    real x1_next;

    function automatic real correction(input logic enable, input logic [3:0] code);
        return enable ? (2.0 * code - 15.0) * STEP : 0.0;
    endfunction

    // Strobe at the rise of phase 1; reset holds the comparator latch at D = 1
    always @(posedge clk) begin
        v       = (!rst_n || x2 >= 0.0) ? 1.0 : -1.0;
        u       = vin - correction(ofs_en, ofs_code);
        x1_next = x1 + 0.25 * (u - v);
        x2      = x2 + 0.5 * x1 - 0.25 * v;
        x1      = x1_next;
        dout   <= (v > 0.0);
    end

    // ------------------------------------------------------------------------
    // Protocol monitors
    // ------------------------------------------------------------------------
    int edges = 0;
    int errors = 0;

    always @(negedge clk) if (rst_n) edges <= edges + 1;

    // Outputs may only move just after a falling edge
    always @(ofs_en or ofs_code or done) begin
        if (rst_n && clk) begin
            $display("ERROR: output changed at %0t ns with clk high", $time);
            errors++;
        end
    end

    always @(posedge ofs_en) begin
        if (rst_n && edges != UNTRIMMED) begin
            $display("ERROR: ofs_en rose at edge %0d, not %0d", edges, UNTRIMMED);
            errors++;
        end
    end

    always @(posedge done) begin
        if (edges != UNTRIMMED + SEARCH) begin
            $display("ERROR: done rose at edge %0d, not %0d", edges, UNTRIMMED + SEARCH);
            errors++;
        end
    end

    always @(negedge clk) begin
        if (rst_n && edges < UNTRIMMED && (ofs_en || ofs_code != 4'd0)) begin
            $display("ERROR: correction active at edge %0d of the untrimmed window", edges);
            errors++;
        end
    end

    // ------------------------------------------------------------------------
    // One calibration run
    // ------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic run_case(input real offset, input int lowest, input int highest,
                            input real x1_start, input real x2_start);
        real weight_sum;
        real weighted;
        real weight;
        real residual;
        int  code;
        int  errors_before;

        errors_before = errors;
        rst_n = 1'b0;
        vin   = offset;
        x1    = x1_start;
        x2    = x2_start;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        edges = 0;

        wait (done);
        @(negedge clk);
        code = ofs_code;

        // sinc2 read-out of the trimmed bitstream
        weighted   = 0.0;
        weight_sum = 0.0;
        for (int cycle = 0; cycle < READOUT; cycle++) begin
            @(negedge clk);
            weight      = (cycle < READOUT / 2) ? cycle + 1 : READOUT - cycle;
            weighted   += dout ? weight : -weight;
            weight_sum += weight;
        end
        residual = offset - correction(1'b1, code[3:0]);

        if (code < lowest || code > highest || errors != errors_before || ofs_code != code[3:0]) begin
            failed++;
            $display("FAIL vin = %7.1f mV  start (%5.2f, %5.2f)  code = %2d (expected %0d..%0d)",
                     offset * 1e3, x1_start, x2_start, code, lowest, highest);
        end else begin
            passed++;
            $display("pass vin = %7.1f mV  start (%5.2f, %5.2f)  code = %2d  residual = %6.1f mV  read-out = %6.1f mV",
                     offset * 1e3, x1_start, x2_start, code, residual * 1e3,
                     weighted / weight_sum * 1e3);
        end
    endtask

    task automatic run_offset(input real offset, input int lowest, input int highest);
        run_case(offset, lowest, highest, 0.0, 0.0);
        run_case(offset, lowest, highest, 0.3, -0.2);
        run_case(offset, lowest, highest, -0.25, 0.15);
    endtask

    initial begin
        run_offset(0.0, 7, 8);
        run_offset(0.35, 14, 14);
        run_offset(-0.35, 1, 1);
        run_offset(0.093, 9, 9);
        run_offset(0.1, 9, 9);

        $display("cal_ctrl: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_ctrl self-check failed");
        $finish;
    end

endmodule
