// ============================================================================
// cal_ctrl.sv    Offset array binary-search calibration
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic       ofs_en,
    output logic [3:0] ofs_code,
    output logic       done
);

    localparam int UNTRIMMED_CYCLES = 32;
    localparam int SETTLE_CYCLES    = 4;
    localparam int COUNT_CYCLES     = 32;

    // Half a step of the 272-count full scale, so the sign decision rounds
    localparam logic signed [9:0] ACCUMULATOR_START = 10'sd7;

    typedef enum logic [1:0] {
        UNTRIMMED,
        SETTLING,
        COUNTING,
        FINISHED
    } state_t;

    state_t            state;
    logic [4:0]        cycle;
    logic [1:0]        bit_index;
    logic signed [9:0] accumulator;

    // Triangular weight 1..16, 16..1
    logic [4:0]        weight;
    logic signed [9:0] accumulator_next;
    logic [3:0]        decided_code;

    assign weight = (cycle < 5'd16) ? cycle + 5'd1 : 5'd0 - cycle;

    assign accumulator_next = dout ? accumulator + $signed({5'd0, weight})
                                   : accumulator - $signed({5'd0, weight});

    always_comb begin
        decided_code            = ofs_code;
        decided_code[bit_index] = (accumulator_next > 10'sd0);
    end

    // DOUT is sampled and the outputs change on the falling edge, so the
    // code settles in phase 2 while the array's bottom plates are shorted.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= UNTRIMMED;
            cycle       <= 5'd0;
            bit_index   <= 2'd3;
            accumulator <= ACCUMULATOR_START;
            ofs_en      <= 1'b0;
            ofs_code    <= 4'd0;
            done        <= 1'b0;
        end else begin
            case (state)
                UNTRIMMED: begin
                    cycle <= cycle + 5'd1;
                    if (cycle == 5'(UNTRIMMED_CYCLES - 1)) begin
                        state    <= SETTLING;
                        cycle    <= 5'd0;
                        ofs_en   <= 1'b1;
                        ofs_code <= 4'b1000;
                    end
                end

                SETTLING: begin
                    cycle <= cycle + 5'd1;
                    if (cycle == 5'(SETTLE_CYCLES - 1)) begin
                        state       <= COUNTING;
                        cycle       <= 5'd0;
                        accumulator <= ACCUMULATOR_START;
                    end
                end

                COUNTING: begin
                    cycle       <= cycle + 5'd1;
                    accumulator <= accumulator_next;
                    if (cycle == 5'(COUNT_CYCLES - 1)) begin
                        cycle <= 5'd0;
                        if (bit_index == 2'd0) begin
                            state    <= FINISHED;
                            ofs_code <= decided_code;
                            done     <= 1'b1;
                        end else begin
                            state                      <= SETTLING;
                            bit_index                  <= bit_index - 2'd1;
                            ofs_code                   <= decided_code;
                            ofs_code[bit_index - 2'd1] <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
