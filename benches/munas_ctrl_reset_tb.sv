// ============================================================================
// munas_ctrl_reset_tb.sv  Unknown outputs of munas_ctrl after reset
// ============================================================================
`timescale 1ns/1ps

module munas_ctrl_reset_tb;

    localparam real SAR_PERIOD  = 40.0;
    localparam real STEP_PERIOD = 100.0;
    localparam int  OUTPUT_BITS = 32;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    logic        clk_sar     = 1'b0;
    logic        step_clk    = 1'b0;
    logic        step_still  = 1'b0;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b1;
    logic [1:0]  nsel        = 2'd2;
    logic        offset_mode = 1'b0;
    logic [11:0] offset_code = 12'd160;
    logic [7:0]  pattern     = 8'hA5;

    always #(SAR_PERIOD / 2.0) clk_sar = ~clk_sar;

    initial begin
        #13.1;
        forever #(STEP_PERIOD / 2.0) step_clk = ~step_clk;
    end

    // comparator stand-in: a known pseudo-random decision stream
    always @(negedge clk_sar)
        pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};

    // ------------------------------------------------------------------------
    // One instance with a running tone, one with step_clk never toggling
    // ------------------------------------------------------------------------
    logic [OUTPUT_BITS-1:0] outputs_tone, outputs_still;

    munas_ctrl dut_tone (
        .clk_sar, .rst_n, .start, .nsel, .offset_mode, .offset_code,
        .step_clk (step_clk),
        .cmp      (pattern[0]),
        .code     (outputs_tone[11:0]),
        .done     (outputs_tone[12]),
        .no_tone  (outputs_tone[13]),
        .int_en   (outputs_tone[14]),
        .step_clr (outputs_tone[15]),
        .rst_int  (outputs_tone[16]),
        .sample   (outputs_tone[17]),
        .dac      (outputs_tone[27:18]),
        .cmp_clk  (outputs_tone[28]),
        .ci_en    (outputs_tone[31:29])
    );

    munas_ctrl dut_still (
        .clk_sar, .rst_n, .start, .nsel, .offset_mode, .offset_code,
        .step_clk (step_still),
        .cmp      (pattern[1]),
        .code     (outputs_still[11:0]),
        .done     (outputs_still[12]),
        .no_tone  (outputs_still[13]),
        .int_en   (outputs_still[14]),
        .step_clr (outputs_still[15]),
        .rst_int  (outputs_still[16]),
        .sample   (outputs_still[17]),
        .dac      (outputs_still[27:18]),
        .cmp_clk  (outputs_still[28]),
        .ci_en    (outputs_still[31:29])
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checked = 0;
    int unknown = 0;

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic check(input string instant);
        int tone_unknown, still_unknown;
        tone_unknown  = unknown_bits(outputs_tone);
        still_unknown = unknown_bits(outputs_still);
        checked += 2 * OUTPUT_BITS;
        unknown += tone_unknown + still_unknown;
        if (tone_unknown != 0)
            $display("UNKNOWN %s, tone running: %b", instant, outputs_tone);
        if (still_unknown != 0)
            $display("UNKNOWN %s, step_clk stopped: %b", instant, outputs_still);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        int elapsed;

        repeat (3) @(posedge clk_sar);
        #5 check("in reset, 3 clocks");
        repeat (7) @(posedge clk_sar);
        #7.7 rst_n = 1'b1;

        // instants spread over idle, reset, integrate and convert phases
        elapsed = 0;
        for (int clocks = 1; clocks <= 1024; clocks *= 4) begin
            repeat (clocks - elapsed) @(posedge clk_sar);
            elapsed = clocks;
            #1 check($sformatf("%0d clocks after release", clocks));
            #(SAR_PERIOD / 2.0) check($sformatf("%0d and a half clocks after release", clocks));
        end

        $display("logic_reset summary: checked_bits = %0d unknown_outputs = %0d", checked, unknown);
        $finish;
    end

    initial begin
        #1_000_000;
        $display("logic_reset: time limit reached");
        $fatal(1);
    end

endmodule
