// ============================================================================
// munas_ctrl_tb.sv  Self-checking munas_ctrl bench around a channel model
// ============================================================================
`timescale 1ns/1ps

module munas_ctrl_tb;

    // ------------------------------------------------------------------------
    // Channel constants
    // ------------------------------------------------------------------------
    localparam real VREF          = 1.0;
    localparam real SAR_PERIOD    = 40.0;
    localparam int  PEDESTAL_LSB  = 40;
    localparam logic [9:0] PEDESTAL = 10'b00_0010_1000;
    localparam int  DONE_WAIT     = 400;    // SAR clocks, well past one timeout

    // ------------------------------------------------------------------------
    // Stimulus and DUT
    // ------------------------------------------------------------------------
    logic        clk_sar     = 1'b0;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b0;
    logic [1:0]  nsel        = 2'd3;
    logic        offset_mode = 1'b0;
    logic [11:0] offset_code = 12'd0;
    logic        step_clk    = 1'b0;
    logic        cmp         = 1'b0;

    logic [11:0] code;
    logic        done, no_tone, int_en, step_clr, rst_int, sample, cmp_clk;
    logic [9:0]  dac;
    logic [2:0]  ci_en;

    munas_ctrl dut (
        .clk_sar, .rst_n, .start, .nsel, .offset_mode, .offset_code,
        .step_clk, .cmp, .code, .done, .no_tone, .int_en, .step_clr,
        .rst_int, .sample, .dac, .cmp_clk, .ci_en
    );

    always #(SAR_PERIOD / 2.0) clk_sar = ~clk_sar;

    // ------------------------------------------------------------------------
    // Tone domain: squarer, toggle and phase generator
    // ------------------------------------------------------------------------
    // step_clk is low for the sample cycle and high for the transfer cycle,
    // one tone period each. A stopped tone freezes it low.
    real tone_period = 50.0;
    real amplitude   = 0.3;
    bit  tone_on     = 1'b1;

    initial begin
        #7.3;
        forever begin
            wait (tone_on);
            #(tone_period) step_clk = 1'b1;
            #(tone_period) step_clk = 1'b0;
        end
    end

    // enable latch, cleared with the step domain
    logic enable_latched;
    always @(posedge step_clk or posedge step_clr)
        if (step_clr) enable_latched <= 1'b0;
        else          enable_latched <= int_en;

    // one phi2 pulse in the middle of an enabled transfer cycle
    logic phi2 = 1'b0;
    always @(posedge step_clk) begin
        #(tone_period / 4.0);
        if (enable_latched) begin
            phi2 = 1'b1;
            #(tone_period / 2.0) phi2 = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Integrator: shorted by rst_int, adds one sample per transfer over Ci
    // ------------------------------------------------------------------------
    real vout = VREF;
    int  ci_units;
    int  phi2_count = 0;
    int  phi2_last  = 0;
    int  lost_transfers = 0;

    assign ci_units = 1 + ci_en[0] + 2 * ci_en[1] + 4 * ci_en[2];

    always @(posedge rst_int) begin
        phi2_last  = phi2_count;
        phi2_count = 0;
    end

    always @(rst_int)
        if (rst_int) vout = VREF;

    always @(posedge phi2) begin
        if (rst_int) begin
            lost_transfers++;
        end else begin
            vout = vout - amplitude / ci_units;
            phi2_count++;
        end
    end

    // ------------------------------------------------------------------------
    // CDAC, top plate sampled, and comparator
    // ------------------------------------------------------------------------
    real top_held  = VREF;
    int  dac_held  = 0;

    always @(negedge sample) begin
        top_held = vout;
        dac_held = dac;
    end

    function automatic real top_plate();
        if (sample) return vout;
        return top_held + (int'(dac) - dac_held) * VREF / 1024.0;
    endfunction

    // decision 2 ns after the comparator clock, held until the next one
    always @(posedge cmp_clk) begin
        #2.0 cmp = top_plate() > VREF;
    end

    // ------------------------------------------------------------------------
    // Scoring
    // ------------------------------------------------------------------------
    int cases    = 0;
    int failures = 0;
    int no_tone_seen = 0;

    always @(posedge done) begin
        #1;
        if (no_tone) no_tone_seen++;
    end

    task automatic fail(input string name, input string what);
        failures++;
        $display("FAIL %s: %s", name, what);
    endtask

    function automatic int raw_for(input real amp);
        int raw;
        raw = $floor(amp * 1024.0 / VREF) + PEDESTAL_LSB;
        if (raw > 1023) raw = 1023;
        return raw;
    endfunction

    function automatic int expected_code(input real amp, input bit offset_on,
                                         input int offset);
        int quarters;
        quarters = 4 * raw_for(amp);
        if (offset_on) return quarters;
        if (quarters > offset) return quarters - offset;
        return 0;
    endfunction

    function automatic int steps_for(input logic [1:0] select);
        return 1 << select;
    endfunction

    task automatic sar_clocks(input int count);
        repeat (count) @(posedge clk_sar);
    endtask

    // wait for the next done pulse; 0 if none came in time
    task automatic wait_done(output bit seen);
        seen = 1'b0;
        for (int i = 0; i < DONE_WAIT; i++) begin
            @(posedge clk_sar);
            #1;
            if (done) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    // wait for a transfer count within the conversion under way
    task automatic wait_transfers(input string name, input int count);
        for (int i = 0; i < DONE_WAIT; i++) begin
            if (phi2_count >= count) return;
            @(posedge clk_sar);
        end
        fail(name, $sformatf("%0d transfers never came", count));
    endtask

    // one conversion result against its expectation; steps < 0 skips the count
    task automatic check_result(input string name, input int want_code,
                                input bit want_no_tone, input int want_steps);
        bit seen;
        cases++;
        wait_done(seen);
        if (!seen) begin
            fail(name, "no done");
            return;
        end
        if (code !== 12'(want_code))
            fail(name, $sformatf("code %0d, expected %0d", code, want_code));
        if (no_tone !== want_no_tone)
            fail(name, $sformatf("no_tone %b, expected %b", no_tone, want_no_tone));
        if (want_steps >= 0 && phi2_last != want_steps)
            fail(name, $sformatf("%0d phi2 transfers, expected %0d", phi2_last, want_steps));
        $display("case %s: code %0d no_tone %b transfers %0d", name, code, no_tone,
                 phi2_last);
        if (lost_transfers != 0)
            fail(name, $sformatf("%0d transfers while the integrator was shorted",
                                 lost_transfers));
        lost_transfers = 0;
    endtask

    // one conversion from idle with the given settings
    task automatic single(input string name, input logic [1:0] select, input real amp,
                          input bit offset_on, input int offset);
        nsel        = select;
        amplitude   = amp;
        offset_mode = offset_on;
        offset_code = 12'(offset);
        start       = 1'b1;
        @(negedge rst_int);
        start = 1'b0;
        check_result(name, expected_code(amp, offset_on, offset), 1'b0, steps_for(select));
    endtask

    // stop the tone at a transfer count, hold it past the timeout, restart
    task automatic stopped_tone(input string name, input bit stop_after_done,
                                input bit restart_in_integrate);
        int want;
        nsel        = 2'd3;
        amplitude   = 0.3;
        offset_mode = 1'b0;
        offset_code = 12'd0;
        want        = expected_code(0.3, 1'b0, 0);
        no_tone_seen = 0;
        start = 1'b1;

        @(negedge rst_int);
        if (stop_after_done) @(posedge sample);
        else                 wait_transfers(name, 3);
        tone_on = 1'b0;

        // a stop after int_done still finishes the conversion under way
        if (stop_after_done)
            check_result({name, " last good"}, want, 1'b0, 8);
        check_result({name, " timeout"}, 0, 1'b1, -1);

        // restart in the next reset phase, or early in its integrate phase
        if (restart_in_integrate) begin
            @(negedge rst_int);
            sar_clocks(4);
        end else begin
            @(posedge clk_sar);
            wait (rst_int);
            sar_clocks(3);
            if (!rst_int) fail(name, "restart missed the reset phase");
        end
        tone_on = 1'b1;

        check_result({name, " after restart"}, want, 1'b0, 8);
        if (no_tone_seen != 1)
            fail(name, $sformatf("no_tone reported %0d times, expected once", no_tone_seen));
        start = 1'b0;
        sar_clocks(100);
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    initial begin
        sar_clocks(5);
        #3.1 rst_n = 1'b1;
        sar_clocks(5);

        // every N, two tones and several amplitudes
        for (int select = 0; select < 4; select++) begin
            tone_period = 50.0;
            single($sformatf("N=%0d 20 MHz 300 mV", steps_for(select)),
                   2'(select), 0.3, 1'b0, 0);
            tone_period = 1000.0 / 15.0;
            single($sformatf("N=%0d 15 MHz 100 mV", steps_for(select)),
                   2'(select), 0.1, 1'b0, 0);
        end
        tone_period = 1000.0 / 17.5;
        single("N=8 500 mV", 2'd3, 0.5, 1'b0, 0);
        single("N=4 550 mV", 2'd2, 0.55, 1'b0, 0);
        single("N=8 no signal", 2'd3, 0.0, 1'b0, 0);
        single("N=2 full scale", 2'd1, 0.99, 1'b0, 0);
        single("N=8 odd code", 2'd3, 0.6667, 1'b0, 0);

        // stopped tone
        tone_period = 50.0;
        stopped_tone("stop after 3 of 8, restart in reset", 1'b0, 1'b0);
        stopped_tone("stop after 3 of 8, restart in integrate", 1'b0, 1'b1);
        stopped_tone("stop after done, restart in reset", 1'b1, 1'b0);
        stopped_tone("stop after done, restart in integrate", 1'b1, 1'b1);

        // offset mode entry and exit; settings are taken at each start
        amplitude   = 0.3;
        nsel        = 2'd3;
        offset_code = 12'd163;
        offset_mode = 1'b0;
        start       = 1'b1;
        @(negedge rst_int);
        offset_mode = 1'b1;
        offset_code = 12'd2000;
        nsel        = 2'd1;
        check_result("offset entry, conversion under way", expected_code(0.3, 1'b0, 163),
                     1'b0, 8);
        @(negedge rst_int);
        offset_mode = 1'b0;
        offset_code = 12'd170;
        nsel        = 2'd3;
        check_result("offset mode", expected_code(0.3, 1'b1, 0), 1'b0, 2);
        @(negedge rst_int);
        start = 1'b0;
        check_result("offset exit", expected_code(0.3, 1'b0, 170), 1'b0, 8);
        sar_clocks(20);
        single("offset mode, tone stopped", 2'd3, 0.0, 1'b1, 0);
        single("offset of 40.75 LSB", 2'd3, 0.3, 1'b0, 163);

        // clipped at zero
        single("offset above code", 2'd2, 0.1, 1'b0, 4 * raw_for(0.1) + 5);
        single("offset equal to code", 2'd2, 0.1, 1'b0, 4 * raw_for(0.1));
        single("offset one quarter below code", 2'd2, 0.1, 1'b0, 4 * raw_for(0.1) - 1);
        single("offset at full range", 2'd0, 0.2, 1'b0, 4095);

        // reset in mid-conversion, integrate and convert
        amplitude   = 0.3;
        nsel        = 2'd3;
        offset_code = 12'd0;
        offset_mode = 1'b0;
        start       = 1'b1;
        wait_transfers("reset in integrate", 4);
        #13.7 rst_n = 1'b0;
        #5;
        cases++;
        if (int_en !== 1'b0 || step_clr !== 1'b1 || rst_int !== 1'b1 || done !== 1'b0
                || sample !== 1'b1 || dac !== PEDESTAL || cmp_clk !== 1'b0)
            fail("reset in integrate", "outputs not at their reset values");
        sar_clocks(3);
        #7.9 rst_n = 1'b1;
        check_result("reset in integrate, next", expected_code(0.3, 1'b0, 0), 1'b0, 8);

        repeat (4) @(posedge cmp_clk);
        #3.3 rst_n = 1'b0;
        #5;
        cases++;
        if (code !== 12'd0 || cmp_clk !== 1'b0 || dac !== PEDESTAL)
            fail("reset in convert", "outputs not at their reset values");
        sar_clocks(2);
        #11.1 rst_n = 1'b1;
        check_result("reset in convert, next", expected_code(0.3, 1'b0, 0), 1'b0, 8);
        start = 1'b0;
        sar_clocks(20);

        $display("logic_bench summary: cases = %0d failures = %0d", cases, failures);
        $finish;
    end

    // a hung sequence must not end quietly
    initial begin
        #2_000_000;
        $display("logic_bench: time limit reached");
        $fatal(1);
    end

endmodule
