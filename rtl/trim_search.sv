// ============================================================================
// trim_search.sv        On-chip trim search of the 32-channel array
// ============================================================================
`timescale 1ns / 1ps

module trim_search (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         sclk,
    input  logic         sdi,
    input  logic         sload,
    output logic         sdo,
    input  logic         start,
    output logic         done,
    input  logic [31:0]  hit,
    output logic         strobe,
    output logic [159:0] trim
);

    // ------------------------------------------------------------------------
    // Reset values and phases
    // ------------------------------------------------------------------------
    localparam int          CHANNELS      = 32;
    localparam logic [2:0]  N_LOG2_RESET  = 3'd6;
    localparam logic [15:0] SETTLE_RESET  = 16'd120;
    localparam logic [15:0] SPACING_RESET = 16'd40;
    localparam logic [7:0]  WINDOW_RESET  = 8'd8;

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] BURST  = 2'd2;

    // ------------------------------------------------------------------------
    // Reset and start
    // ------------------------------------------------------------------------
    logic reset_n;
    logic start_sync;
    logic start_last;
    logic launch;
    logic busy;

    reset_sync u_reset (
        .clk     (clk),
        .rst_n   (rst_n),
        .reset_n (reset_n)
    );

    sync_bits #(.WIDTH(1)) u_start (
        .clk     (clk),
        .reset_n (reset_n),
        .in      (start),
        .out     (start_sync)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_last <= 1'b0;
        else          start_last <= start_sync;
    end

    assign launch = start_sync && !start_last && !busy;

    // ------------------------------------------------------------------------
    // Settings and serial register
    // ------------------------------------------------------------------------
    logic [2:0]   n_log2;
    logic [15:0]  settle;
    logic [15:0]  spacing;
    logic [7:0]   window;
    logic         write;
    logic [202:0] frame;

    serial_port #(.WIDTH(204)) u_serial (
        .clk      (clk),
        .reset_n  (reset_n),
        .sclk     (sclk),
        .sdi      (sdi),
        .sload    (sload),
        .writable (!busy && !launch),
        .current  ({n_log2, settle, spacing, window, trim}),
        .write    (write),
        .frame    (frame),
        .sdo      (sdo)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n_log2  <= N_LOG2_RESET;
            settle  <= SETTLE_RESET;
            spacing <= SPACING_RESET;
            window  <= WINDOW_RESET;
        end else if (write) begin
            {n_log2, settle, spacing, window} <= frame[202:160];
        end
    end

    // ------------------------------------------------------------------------
    // Search controller
    // ------------------------------------------------------------------------
    logic [1:0]  phase;
    logic [4:0]  mask;
    logic [15:0] timer;
    logic [6:0]  strobes;
    logic [6:0]  last_strobe;
    logic [7:0]  base;
    logic [7:0]  open_cycles;
    logic        settled;
    logic        read;
    logic        period_end;
    logic        decide;
    logic        take;

    assign busy        = phase != IDLE;
    assign last_strobe = 7'((8'd1 << n_log2) - 8'd1);
    assign base        = 8'd127 - ((8'd1 << n_log2) >> 1);

    // A settle or window of 0 acts as 1. The next strobe never rises before
    // the read of the last one, so the period is the larger of the spacing
    // and the window plus one cycle.
    assign open_cycles = (window == 8'd0) ? 8'd1 : window;
    assign settled     = phase == SETTLE && {1'b0, timer} + 17'd1 >= {1'b0, settle};
    assign read        = phase == BURST && timer == {8'd0, open_cycles - 8'd1};
    assign period_end  = phase == BURST && timer >= {8'd0, open_cycles}
                         && {1'b0, timer} + 17'd1 >= {1'b0, spacing};
    assign decide      = period_end && strobes == last_strobe;
    assign take        = settled || read;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase   <= IDLE;
            mask    <= 5'd0;
            timer   <= 16'd0;
            strobes <= 7'd0;
            strobe  <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (launch) begin
                        phase <= SETTLE;
                        mask  <= 5'b10000;
                        timer <= 16'd0;
                        done  <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (settled) begin
                        phase   <= BURST;
                        timer   <= 16'd0;
                        strobes <= 7'd0;
                        strobe  <= 1'b1;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                BURST: begin
                    if (read) strobe <= 1'b0;
                    if (decide) begin
                        timer <= 16'd0;
                        mask  <= mask >> 1;
                        if (mask[0]) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            phase <= SETTLE;
                        end
                    end else if (period_end) begin
                        timer   <= 16'd0;
                        strobes <= strobes + 7'd1;
                        strobe  <= 1'b1;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Channels
    // ------------------------------------------------------------------------
    for (genvar channel = 0; channel < CHANNELS; channel++) begin : g_channel
        search_channel u_channel (
            .clk       (clk),
            .reset_n   (reset_n),
            .hit       (hit[channel]),
            .take      (take),
            .read      (read),
            .launch    (launch),
            .decide    (decide),
            .mask      (mask),
            .next_mask (mask >> 1),
            .base      (base),
            .load      (write),
            .load_code (frame[5*channel +: 5]),
            .code      (trim[5*channel +: 5])
        );
    end

endmodule
