// ============================================================================
// logic_reset_tb.sv     Unknown outputs of the trim logic after reset
// ============================================================================
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD       = 25.0;
    localparam int  CYCLES       = 2000;
    localparam int  SEARCH_START = 40;
    localparam int  SECOND_RESET = 900;
    localparam int  RESET_GLITCH = 1500;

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
    integer unknowns = 0;
    integer checks   = 0;
    integer strobes  = 0;
    bit     armed    = 1'b0;

    task automatic expect_known(input string name, input bit unknown, input string value);
        checks++;
        if (unknown) begin
            unknowns++;
            $display("UNKNOWN %0.3f ns  %s %s", $realtime, name, value);
        end
    endtask

    task automatic sample();
        expect_known("sdo", $isunknown(sdo), $sformatf("%b", sdo));
        expect_known("done", $isunknown(done), $sformatf("%b", done));
        expect_known("strobe", $isunknown(strobe), $sformatf("%b", strobe));
        expect_known("trim", $isunknown(trim), $sformatf("%h", trim));
    endtask

    always @(negedge clk) if (armed) sample();
    always @(posedge clk) if (armed) #1 sample();
    always @(posedge strobe) strobes++;

    // ------------------------------------------------------------------------
    // Random inputs
    // ------------------------------------------------------------------------
    integer seed = 977;

    function automatic real spread(input real low, input real high);
        return low + (high - low) * real'($random(seed) & 16'hffff) / 65535.0;
    endfunction

    // hits of every width down to a fraction of a clock period
    initial forever begin
        #(spread(0.5, 12.0));
        hit[$unsigned($random(seed)) % 32] ^= 1'b1;
    end

    initial forever begin
        #(spread(3.0, 80.0));
        case ($unsigned($random(seed)) % 8)
            0, 1, 2: sclk = ~sclk;
            3, 4:    sdi  = ~sdi;
            5:       sload = ~sload;
            default: start = ($random(seed) & 15) == 0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // no serial write before the first search, so it runs at the
        // production settings
        force sload = 1'b0;
        repeat (3) @(posedge clk);
        #4.1 rst_n = 1'b0;
        #0.1 armed = 1'b1;
        sample();
        repeat (6) @(posedge clk);
        #7.9 rst_n = 1'b1;

        // a search in progress at the second reset
        repeat (SEARCH_START) @(posedge clk);
        force start = 1'b1;
        repeat (4) @(posedge clk);
        release start;
        release sload;

        repeat (SECOND_RESET - SEARCH_START - 4) @(posedge clk);
        if (strobes == 0) begin
            checks++;
            unknowns++;
            $display("UNKNOWN %0.3f ns  no search running before the second reset", $realtime);
        end
        #9.3 rst_n = 1'b0;
        #0.1 sample();
        repeat (5) @(posedge clk);
        #2.2 rst_n = 1'b1;

        // a reset pulse shorter than a clock period
        repeat (RESET_GLITCH - SECOND_RESET - 5) @(posedge clk);
        #6.0 rst_n = 1'b0;
        #0.1 sample();
        #3.0 rst_n = 1'b1;

        repeat (CYCLES - RESET_GLITCH) @(posedge clk);
        #2 $display("strobes seen %0d", strobes);
        $display("unknowns = %0d", unknowns);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
