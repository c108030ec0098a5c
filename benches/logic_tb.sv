// ============================================================================
// logic_tb.sv           Self-checking bench of the trim search logic
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int  CHANNELS       = 32;
    localparam real PERIOD         = 25.0;
    localparam real TARGET         = 1.0;
    localparam real ENC_SIGMA      = 0.144;
    localparam int  CYCLE_LIMIT    = 400000;
    localparam int  SCLK_HALF      = 4;
    localparam real DELAY_MIN      = 20.0;
    localparam real DELAY_MAX      = 60.0;
    localparam real TIME_TOLERANCE = 1e-3;

    localparam logic [202:0] RESET_VALUES = {3'd6, 16'd120, 16'd40, 8'd8, 160'd0};

    // model modes
    localparam int PHYSICAL = 0;
    localparam int COUNTED  = 1;
    localparam int SILENT   = 2;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic          clk   = 1'b0;
    logic          rst_n = 1'b1;
    logic          sclk  = 1'b0;
    logic          sdi   = 1'b0;
    logic          sload = 1'b0;
    logic          start = 1'b0;
    logic [31:0]   hit   = '0;
    wire           sdo;
    wire           done;
    wire           strobe;
    wire  [159:0]  trim;

    trim_search dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .sclk   (sclk),
        .sdi    (sdi),
        .sload  (sload),
        .sdo    (sdo),
        .start  (start),
        .done   (done),
        .hit    (hit),
        .strobe (strobe),
        .trim   (trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    integer failures = 0;
    integer checks   = 0;
    integer cycles   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns  %s", $realtime, what);
        end
    endtask

    task automatic finish_run();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    endtask

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            check(1'b0, $sformatf("cycle limit of %0d reached", CYCLE_LIMIT));
            finish_run();
        end
    end

    function automatic bit same_time(input real elapsed, input real expected);
        return elapsed > expected - TIME_TOLERANCE && elapsed < expected + TIME_TOLERANCE;
    endfunction

    // ------------------------------------------------------------------------
    // Random numbers
    // ------------------------------------------------------------------------
    localparam int NOISE   = 0;
    localparam int TIMING  = 1;
    localparam int PATTERN = 2;

    integer noise_seed   = 1601;
    integer timing_seed  = 2417;
    integer pattern_seed = 3371;

    // Icarus takes no inout function arguments, so the stream is named.
    function automatic real uniform(input int stream);
        integer value;
        case (stream)
            NOISE:   value = $random(noise_seed);
            TIMING:  value = $random(timing_seed);
            default: value = $random(pattern_seed);
        endcase
        return (real'(value & 32'h7fffffff) + 1.0) / 2147483648.0;
    endfunction

    // Box-Muller
    function automatic real gauss();
        real first;
        real second;
        first  = uniform(NOISE);
        second = uniform(NOISE);
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // ------------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------------
    // Each channel's threshold (charge at the comparator, fC) falls by its
    // LSB per code and moves exponentially to a new code's value.
    real                 code0_fc    [CHANNELS];
    real                 lsb_fc      [CHANNELS];
    real                 tau_ns      [CHANNELS];
    real                 from_fc     [CHANNELS];
    real                 to_fc       [CHANNELS];
    real                 step_time   [CHANNELS];
    logic [4:0]          applied     [CHANNELS];
    real                 pulse_delay [CHANNELS];
    real                 pulse_width [CHANNELS];
    logic [CHANNELS-1:0] pulse_toggle = '0;
    logic [CHANNELS-1:0] pulse_busy   = '0;

    int                  mode         = PHYSICAL;
    real                 sigma_fc     = 0.0;
    real                 glitch_odds  = 0.3;
    real                 width_max    = 100.0;
    real                 edge_odds    = 0.0;

    function automatic real threshold(input int channel, input real now);
        return to_fc[channel] + (from_fc[channel] - to_fc[channel])
               * $exp(-(now - step_time[channel]) / tau_ns[channel]);
    endfunction

    function automatic int ideal_code(input int channel);
        int code;
        code = 0;
        for (int trial = 0; trial < 32; trial++)
            if (code0_fc[channel] - lsb_fc[channel] * trial >= TARGET) code = trial;
        return code;
    endfunction

    task automatic pulse(input int channel, input real delay, input real width, input string why);
        if (pulse_busy[channel]) begin
            check(1'b0, $sformatf("channel %0d  model pulse for %s while one is pending", channel, why));
        end else begin
            pulse_delay[channel]  = delay;
            pulse_width[channel]  = width;
            pulse_busy[channel]   = 1'b1;
            pulse_toggle[channel] = ~pulse_toggle[channel];
        end
    endtask

    for (genvar channel = 0; channel < CHANNELS; channel++) begin : g_pulse
        always @(pulse_toggle[channel]) begin
            #(pulse_delay[channel]);
            hit[channel] = 1'b1;
            #(pulse_width[channel]);
            hit[channel] = 1'b0;
            pulse_busy[channel] = 1'b0;
        end
    end

    initial begin
        for (int channel = 0; channel < CHANNELS; channel++) begin
            lsb_fc[channel]   = 0.075 * (0.9 + 0.2 * uniform(TIMING));
            tau_ns[channel]   = 150.0 + 300.0 * uniform(TIMING);
            // codes 4 to 28, never within 0.15 LSB of a code boundary
            code0_fc[channel] = TARGET + lsb_fc[channel]
                                * (4.0 + $floor(25.0 * uniform(TIMING)) + 0.15
                                   + 0.7 * uniform(TIMING));
            from_fc[channel]   = code0_fc[channel];
            to_fc[channel]     = code0_fc[channel];
            step_time[channel] = 0.0;
            applied[channel]   = 5'd0;
        end
        // out of the trim range, code 0 and code 31 expected
        code0_fc[5] = TARGET - 0.2;
        code0_fc[9] = TARGET + lsb_fc[9] * 33.5;
        from_fc[5]  = code0_fc[5];
        to_fc[5]    = code0_fc[5];
        from_fc[9]  = code0_fc[9];
        to_fc[9]    = code0_fc[9];
    end

    // ------------------------------------------------------------------------
    // Search tracking and reference search
    // ------------------------------------------------------------------------
    bit         tracking    = 1'b0;
    bit         search_done = 1'b0;
    bit         aborted     = 1'b0;
    bit         ideal_check = 1'b0;
    int         strobe_count;
    int         strobes_per_bit;
    int         settle_cycles;
    int         window_cycles;
    int         period_cycles;
    real        last_rise;
    real        last_step;
    logic [4:0] reference [CHANNELS];
    int         bit_hits  [CHANNELS];
    int         needed    [CHANNELS];

    task automatic decide_reference(input int bit_index);
        for (int channel = 0; channel < CHANNELS; channel++)
            if (2 * bit_hits[channel] > strobes_per_bit) reference[channel][bit_index] = 1'b0;
    endtask

    task automatic compare_codes(input string when);
        for (int channel = 0; channel < CHANNELS; channel++)
            check(trim[5*channel +: 5] === reference[channel],
                  $sformatf("channel %0d  code %0d against reference %0d %s", channel,
                            trim[5*channel +: 5], reference[channel], when));
    endtask

    // Code steps. Icarus's $isunknown misreads an indexed part-select, so
    // each code is copied first.
    always @(trim) begin
        for (int channel = 0; channel < CHANNELS; channel++) begin
            logic [4:0] code;
            code = trim[5*channel +: 5];
            if (!$isunknown(code) && code != applied[channel]) begin
                from_fc[channel]   = threshold(channel, $realtime);
                to_fc[channel]     = code0_fc[channel] - lsb_fc[channel] * code;
                step_time[channel] = $realtime;
                applied[channel]   = code;
            end
        end
        // Channels can step in separate events of one time step, so each
        // step is handled once.
        if (tracking && !search_done && !same_time($realtime, last_step)) begin
            if (strobe_count > 0)
                check(same_time($realtime - last_rise, period_cycles * PERIOD),
                      $sformatf("code step %0.3f ns after the last strobe, expected %0.3f ns",
                                $realtime - last_rise, period_cycles * PERIOD));
            last_step = $realtime;
            if (mode == PHYSICAL && settle_cycles * PERIOD > 600.0
                && strobe_count < 5 * strobes_per_bit)
                for (int channel = 0; channel < CHANNELS; channel++)
                    if (uniform(TIMING) < glitch_odds)
                        pulse(channel, 10.0 + (settle_cycles * PERIOD - 160.0) * uniform(TIMING),
                              2.0 + 40.0 * uniform(TIMING), "a code-step glitch");
        end
    end

    // strobes
    always @(posedge strobe) begin
        int  bit_index;
        int  slot;
        bit  fires;
        real delay;
        real width;

        if (!tracking || search_done) begin
            check(1'b0, "strobe outside a search");
        end else begin
            bit_index = 4 - strobe_count / strobes_per_bit;
            slot      = strobe_count % strobes_per_bit;
            check(done === 1'b0, "done high during a search");
            check(bit_index >= 0, $sformatf("strobe %0d beyond the five bits", strobe_count));

            if (slot == 0) begin
                if (strobe_count > 0) decide_reference(bit_index + 1);
                for (int channel = 0; channel < CHANNELS; channel++) begin
                    reference[channel][bit_index] = 1'b1;
                    bit_hits[channel] = 0;
                    needed[channel]   = strobes_per_bit / 2 + ($random(pattern_seed) & 1);
                end
                compare_codes($sformatf("at trial of bit %0d", bit_index));
                check(same_time($realtime - last_step, settle_cycles * PERIOD),
                      $sformatf("first strobe %0.3f ns after the code step, expected %0.3f ns",
                                $realtime - last_step, settle_cycles * PERIOD));
            end else begin
                check(same_time($realtime - last_rise, period_cycles * PERIOD),
                      $sformatf("strobe spacing %0.3f ns, expected %0.3f ns",
                                $realtime - last_rise, period_cycles * PERIOD));
            end
            last_rise = $realtime;

            for (int channel = 0; channel < CHANNELS; channel++) begin
                case (mode)
                    PHYSICAL: fires = TARGET + sigma_fc * gauss()
                                      > threshold(channel, $realtime);
                    // exactly N/2 or N/2 + 1 hits, none on the last strobe of a bit
                    COUNTED: begin
                        fires = slot < strobes_per_bit - 1 && needed[channel] > 0
                                && uniform(PATTERN) * (strobes_per_bit - 1 - slot)
                                   < needed[channel];
                        if (fires) needed[channel]--;
                    end
                    default: fires = 1'b0;
                endcase
                if (fires) begin
                    if (uniform(TIMING) < edge_odds) delay = 2.0 * PERIOD;
                    else delay = DELAY_MIN + (DELAY_MAX - DELAY_MIN) * uniform(TIMING);
                    if (uniform(TIMING) < 0.3) width = 2.0 + 18.0 * uniform(TIMING);
                    else width = 25.0 + (width_max - 25.0) * uniform(TIMING);
                    bit_hits[channel]++;
                    pulse(channel, delay, width, "a strobe");
                end
            end
            strobe_count++;
        end
    end

    always @(negedge strobe) begin
        if (tracking && !search_done)
            check(same_time($realtime - last_rise, window_cycles * PERIOD),
                  $sformatf("strobe high for %0.3f ns, expected %0.3f ns",
                            $realtime - last_rise, window_cycles * PERIOD));
    end

    always @(posedge done) begin
        if (tracking && !search_done) begin
            #1;
            check(strobe_count == 5 * strobes_per_bit,
                  $sformatf("%0d strobes in the search, expected %0d", strobe_count,
                            5 * strobes_per_bit));
            check(same_time($realtime - 1.0 - last_rise, period_cycles * PERIOD),
                  $sformatf("done %0.3f ns after the last strobe, expected %0.3f ns",
                            $realtime - 1.0 - last_rise, period_cycles * PERIOD));
            decide_reference(0);
            compare_codes("at the end of the search");
            if (ideal_check)
                for (int channel = 0; channel < CHANNELS; channel++)
                    check(trim[5*channel +: 5] == ideal_code(channel),
                          $sformatf("channel %0d  code %0d against ideal %0d", channel,
                                    trim[5*channel +: 5], ideal_code(channel)));
            search_done = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Serial access
    // ------------------------------------------------------------------------
    logic [202:0] written = RESET_VALUES;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic shift_frame(input logic [203:0] out_bits, output logic [203:0] in_bits);
        for (int position = 203; position >= 0; position--) begin
            sdi = out_bits[position];
            wait_cycles(SCLK_HALF);
            in_bits[position] = sdo;
            sclk = 1'b1;
            wait_cycles(SCLK_HALF);
            sclk = 1'b0;
        end
        wait_cycles(SCLK_HALF);
    endtask

    task automatic pulse_sload();
        sload = 1'b1;
        wait_cycles(6);
        sload = 1'b0;
        wait_cycles(6);
    endtask

    task automatic write_frame(input logic [203:0] frame);
        logic [203:0] ignored;
        shift_frame(frame, ignored);
        pulse_sload();
    endtask

    task automatic read_registers(output logic [203:0] frame);
        pulse_sload();
        shift_frame('0, frame);
    endtask

    task automatic expect_registers(input logic [202:0] expected, input string when);
        logic [203:0] frame;
        read_registers(frame);
        check(frame === {1'b0, expected},
              $sformatf("read-back %s: %h, expected %h", when, frame, {1'b0, expected}));
    endtask

    function automatic logic [202:0] settings(input int n_log2, input int settle,
                                               input int spacing, input int window);
        return {3'(n_log2), 16'(settle), 16'(spacing), 8'(window), 160'd0};
    endfunction

    function automatic logic [159:0] spread_codes(input int salt);
        logic [159:0] codes;
        for (int channel = 0; channel < CHANNELS; channel++)
            codes[5*channel +: 5] = 5'((channel * 7 + salt) % 32);
        return codes;
    endfunction

    // expected timing from the written settings
    task automatic configure(input logic [202:0] values);
        int window;
        strobes_per_bit = 1 << values[202:200];
        settle_cycles   = values[199:184] == 0 ? 1 : int'(values[199:184]);
        window          = values[167:160] == 0 ? 1 : int'(values[167:160]);
        window_cycles   = window;
        period_cycles   = int'(values[183:168]) > window + 1 ? int'(values[183:168]) : window + 1;
    endtask

    task automatic set_registers(input logic [202:0] values);
        write_frame({1'b1, values});
        written = values;
        configure(values);
        check(trim === values[159:0], "trim outputs after a write");
    endtask

    // ------------------------------------------------------------------------
    // Searches
    // ------------------------------------------------------------------------
    task automatic run_search(input int model, input real noise, input bit ideal, input string name);
        int limit;
        mode         = model;
        sigma_fc     = noise;
        ideal_check  = ideal;
        strobe_count = 0;
        search_done  = 1'b0;
        aborted      = 1'b0;
        for (int channel = 0; channel < CHANNELS; channel++) reference[channel] = 5'd0;
        last_rise    = $realtime;
        last_step    = $realtime;
        tracking     = 1'b1;
        start = 1'b1;
        wait_cycles(4);
        start = 1'b0;
        limit = 5 * (settle_cycles + strobes_per_bit * period_cycles) + 40;
        for (int cycle = 0; cycle < limit && !search_done; cycle++) wait_cycles(1);
        check(search_done, $sformatf("%s  no done within %0d cycles", name, limit));
        if (!aborted) check(done === 1'b1, $sformatf("%s  done low after the search", name));
        wait_cycles(2 * period_cycles + 10);
        tracking = 1'b0;
        for (int channel = 0; channel < CHANNELS; channel++)
            written[5*channel +: 5] = trim[5*channel +: 5];
        $display("search %s  strobes %0d  codes %h", name, strobe_count, trim);
    endtask

    task automatic check_reset_outputs(input string when);
        check(trim === 160'd0, $sformatf("trim not 0 %s", when));
        check(done === 1'b0, $sformatf("done not low %s", when));
        check(strobe === 1'b0, $sformatf("strobe not low %s", when));
        check(sdo === 1'b0, $sformatf("sdo not low %s", when));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    string        frame_file;
    logic [203:0] production [1];

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("logic_tb.vcd");
            $dumpvars(1, logic_tb);
            $dumpvars(1, logic_tb.dut);
            $dumpvars(0, logic_tb.dut.g_channel[0].u_channel);
        end
        if (!$value$plusargs("frame=%s", frame_file)) begin
            check(1'b0, "no +frame file given");
            finish_run();
        end
        $readmemb(frame_file, production);
        if ($isunknown(production[0])) begin
            check(1'b0, $sformatf("frame file %s unreadable", frame_file));
            finish_run();
        end

        // reset
        wait_cycles(3);
        #3.7 rst_n = 1'b0;
        #0.1 check_reset_outputs("at once after reset");
        wait_cycles(5);
        check_reset_outputs("during reset");
        rst_n = 1'b1;
        wait_cycles(10);
        check_reset_outputs("after reset");
        configure(RESET_VALUES);
        expect_registers(RESET_VALUES, "after reset");

        // production frame
        check(production[0][203] === 1'b1, "production frame has no write bit");
        set_registers(production[0][202:0]);
        expect_registers(production[0][202:0], "of the production frame");
        write_frame({1'b0, settings(0, 9, 9, 9) | {43'd0, spread_codes(3)}});
        check(trim === production[0][159:0], "trim changed by a frame without write bit");
        expect_registers(production[0][202:0], "after a frame without write bit");

        // one strobe a bit, no noise
        set_registers(settings(0, 120, 12, 8) | {43'd0, spread_codes(11)});
        run_search(PHYSICAL, 0.0, 1'b1, "N 1");
        expect_registers(written, "after the N 1 search");

        // production settings with noise, a start and a write during it
        set_registers(production[0][202:0]);
        fork
            run_search(PHYSICAL, ENC_SIGMA, 1'b0, "N 64 noise");
            begin
                wait (strobe_count == 70);
                start = 1'b1;
                wait_cycles(6);
                start = 1'b0;
                wait (strobe_count == 100);
                write_frame({1'b1, settings(0, 20, 20, 8) | {43'd0, spread_codes(5)}});
            end
        join
        check(trim[25 +: 5] === 5'd0 && trim[45 +: 5] === 5'd31, "out-of-range channels 5 and 9");
        expect_registers(written, "after the N 64 search");
        check(done === 1'b1, "done dropped after read-back");

        // 128 strobes, no noise
        set_registers(settings(7, 120, 12, 8));
        run_search(PHYSICAL, 0.0, 1'b1, "N 128");
        expect_registers(written, "after the N 128 search");

        // 8 strobes with noise
        set_registers(settings(3, 120, 12, 8));
        run_search(PHYSICAL, ENC_SIGMA, 1'b0, "N 8 noise");

        // reset during a search, then a clean search
        set_registers(RESET_VALUES);
        fork
            run_search(PHYSICAL, 0.0, 1'b0, "reset during");
            begin
                wait (strobe_count == 90);
                wait_cycles(17);
                tracking = 1'b0;
                aborted  = 1'b1;
                #5.3 rst_n = 1'b0;
                #0.1 check_reset_outputs("at once after reset during a search");
                wait_cycles(4);
                check_reset_outputs("during reset in a search");
                rst_n = 1'b1;
                search_done = 1'b1;
            end
        join
        wait_cycles(400);
        check_reset_outputs("400 cycles after a reset during a search");
        written = RESET_VALUES;
        configure(RESET_VALUES);
        expect_registers(RESET_VALUES, "after a reset during a search");
        run_search(PHYSICAL, 0.0, 1'b1, "after reset");

        // spacing at and below the window
        for (int spacing = 0; spacing <= 10; spacing++) begin
            if (spacing == 0 || spacing == 4 || spacing >= 8) begin
                set_registers(settings(1, 120, spacing, 8));
                run_search(PHYSICAL, 0.0, 1'b1, $sformatf("spacing %0d window 8", spacing));
            end
        end
        set_registers(settings(2, 30, 1, 0));
        run_search(SILENT, 0.0, 1'b0, "spacing 1 window 0");
        check(trim === {CHANNELS{5'd31}}, "codes without hits");

        // hits at the read edge, exactly N/2 or N/2 + 1 a bit
        width_max = 40.0;
        edge_odds = 0.1;
        for (int run = 0; run < 3; run++) begin
            set_registers(settings(4, 16, 8, 4));
            run_search(COUNTED, 0.0, 1'b0, $sformatf("counted %0d", run));
        end
        edge_odds = 0.0;
        width_max = 100.0;

        finish_run();
    end

endmodule
