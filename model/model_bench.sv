// ============================================================================
// model_bench.sv    Clock, input and calibration around the model
// ============================================================================

`timescale 1ns / 1ps

module model_bench;

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Run settings from plusargs
    // ------------------------------------------------------------------------

    real    clock_period = 390.625;   // ns
    real    amplitude    = 0.0;       // V differential, tone
    real    frequency    = 1000.0;    // Hz
    real    offset       = 0.0;       // V differential, DC
    integer cycles       = 0;
    integer lead_in      = 0;         // falling edges before cal_ctrl leaves reset
    integer calibrate    = 0;         // 1: cal_ctrl drives the array
    integer code         = 0;         // fixed code when not calibrating
    integer enable       = 0;         // fixed OFS_EN when not calibrating
    string  bits_path;
    string  summary_path;

    // ------------------------------------------------------------------------
    // Model and calibration logic
    // ------------------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        cal_rst_n = 1'b0;
    logic [63:0] vin_bits  = '0;
    logic        dout;
    logic        cal_en, cal_done;
    logic [3:0]  cal_code;
    logic        ofs_en;
    logic [3:0]  ofs_code;

    assign ofs_en   = (calibrate != 0) ? cal_en   : (enable != 0);
    assign ofs_code = (calibrate != 0) ? cal_code : code[3:0];

    modulator_model modulator (
        .clk      (clk),
        .rst_n    (rst_n),
        .vin_bits (vin_bits),
        .ofs_en   (ofs_en),
        .ofs_code (ofs_code),
        .dout     (dout)
    );

    cal_ctrl calibration (
        .clk      (clk),
        .rst_n    (cal_rst_n),
        .dout     (dout),
        .ofs_en   (cal_en),
        .ofs_code (cal_code),
        .done     (cal_done)
    );

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // As in the transistor benches: CLK starts low, the modulator leaves
    // reset a quarter period in, the logic a quarter period after the
    // lead-in's last falling edge, and DOUT is read at every falling edge.
    integer bits_file;
    integer edge_count = 0;
    real    sample_time;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0)
            $fatal(1, "model_bench: give +cycles=N");
        if (!$value$plusargs("lead_in=%d", lead_in) || lead_in <= 0)
            $fatal(1, "model_bench: give +lead_in=N");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "model_bench: give +bits=FILE");
        if (!$value$plusargs("summary=%s", summary_path))
            summary_path = "";
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("calibrate=%d", calibrate));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("enable=%d", enable));
        void'($value$plusargs("period=%f", clock_period));

        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "model_bench: cannot write %s", bits_path);

        vin_bits = $realtobits(offset);
        #(clock_period / 4) rst_n = 1'b1;
        wait (edge_count == cycles);
        $fclose(bits_file);

        if (summary_path != "") begin
            integer summary;
            summary = $fopen(summary_path, "w");
            $fdisplay(summary, "cycles %0d", edge_count);
            $fdisplay(summary, "code %0d", ofs_code);
            $fdisplay(summary, "enable %0d", ofs_en);
            $fdisplay(summary, "done %0d", cal_done);
            $fdisplay(summary, "x1_peak %.9e", modulator.x1_peak);
            $fdisplay(summary, "x2_peak %.9e", modulator.x2_peak);
            $fdisplay(summary, "beyond_table %0d", modulator.beyond_table);
            $fclose(summary);
        end
        $finish;
    end

    always #(clock_period / 2) clk = ~clk;

    // The input of cycle n is the tone at n clock periods; it is set in
    // phase 2, before phase 1 samples it.
    always @(negedge clk) begin
        $fwrite(bits_file, "%0d", dout);
        edge_count = edge_count + 1;
        sample_time = edge_count * clock_period * 1e-9;
        vin_bits = $realtobits(offset + amplitude * $sin(2.0 * PI * frequency * sample_time));
        if (edge_count == lead_in) #(clock_period / 4) cal_rst_n = 1'b1;
    end

endmodule
