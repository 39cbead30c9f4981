// ============================================================================
// cal_ctrl_reset_tb.sv    Unknown cal_ctrl outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD = 390.625;
    localparam int  OUTPUTS = 6;
    localparam int  SEARCH_EDGES = 32 + 4 * (4 + 32);

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       dout  = 1'bx;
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

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] ever_unknown = '0;
    string              names [OUTPUTS] = '{"ofs_code[0]", "ofs_code[1]", "ofs_code[2]",
                                            "ofs_code[3]", "ofs_en", "done"};

    function automatic logic [OUTPUTS-1:0] unknown_bits();
        logic [OUTPUTS-1:0] outputs;
        logic [OUTPUTS-1:0] unknown;
        outputs = {done, ofs_en, ofs_code};
        for (int index = 0; index < OUTPUTS; index++)
            unknown[index] = (outputs[index] !== 1'b0 && outputs[index] !== 1'b1);
        return unknown;
    endfunction

    task automatic sample(input string when);
        logic [OUTPUTS-1:0] outputs;
        logic [OUTPUTS-1:0] unknown;
        outputs = {done, ofs_en, ofs_code};
        unknown = unknown_bits();
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index] && !ever_unknown[index])
                $display("unknown: %s is %b %s", names[index], outputs[index], when);
        ever_unknown |= unknown;
    endtask

    task automatic cycle();
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] at_power_up;

    initial begin
        // Power-up with every input unknown
        #10;
        at_power_up = unknown_bits();
        $display("before reset: %0d of %0d output bits unknown", $countones(at_power_up), OUTPUTS);

        // Reset with no clock yet, then with the clock running and DOUT
        // unknown, because the comparator is still starting up
        rst_n = 1'b0;
        #1 sample("with reset asserted and no clock edge");
        clk = 1'b0;
        repeat (3) begin
            cycle();
            sample("at a falling edge with reset asserted and DOUT unknown");
        end

        // Release on the rising edge. DOUT is not used in the untrimmed
        // window, so it stays unknown for its first edges.
        #(PERIOD / 2.0) clk = 1'b1;
        #10 rst_n = 1'b1;
        #(PERIOD / 2.0 - 10.0) clk = 1'b0;
        #1 sample("at the first falling edge after release with DOUT unknown");
        repeat (4) begin
            cycle();
            #1 sample("in the untrimmed window with DOUT unknown");
        end

        // A whole search on a known bitstream
        for (int edge_index = 5; edge_index < SEARCH_EDGES + 8; edge_index++) begin
            dout = edge_index[0] ^ edge_index[3];
            cycle();
            #1 sample("during the search with DOUT known");
        end

        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
