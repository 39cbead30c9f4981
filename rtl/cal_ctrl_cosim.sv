// ============================================================================
// cal_ctrl_cosim.sv    cal_ctrl wrapper for ngspice d_cosim
// ============================================================================

// Separate ports come out of vlnggen in its own order, so every signal
// crosses the d_cosim boundary in one input vector and one output vector.
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [2:0] in_bus,   // clk, rst_n, dout
    output logic [5:0] out_bus   // done, ofs_en, ofs_code[3:0]
);

    cal_ctrl calibration (
        .clk      (in_bus[2]),
        .rst_n    (in_bus[1]),
        .dout     (in_bus[0]),
        .ofs_en   (out_bus[4]),
        .ofs_code (out_bus[3:0]),
        .done     (out_bus[5])
    );

endmodule
