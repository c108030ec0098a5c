// ============================================================================
// hit_latch.sv          Edge-counting hit latch of one channel
// ============================================================================
`timescale 1ns / 1ps

// A two-bit Gray counter steps on every rising edge of hit, so a pulse of
// any width counts once. Only one bit changes per edge, so the synchroniser
// always sees either the old or the new count. Taking the latch moves the
// reference to the count last seen and never touches the counter, so up to
// three edges between two takes are reported exactly.
module hit_latch (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       hit,
    input  logic       take,
    output logic [1:0] edges
);

    logic [1:0] gray;
    logic [1:0] gray_sync;
    logic [1:0] reference;
    logic [1:0] count_sync;
    logic [1:0] count_reference;

    // hit domain
    always_ff @(posedge hit or negedge reset_n) begin
        if (!reset_n) gray <= 2'b00;
        else          gray <= {gray[0], ~gray[1]};
    end

    // clk domain
    sync_bits #(.WIDTH(2)) u_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .in      (gray),
        .out     (gray_sync)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)  reference <= 2'b00;
        else if (take) reference <= gray_sync;
    end

    // edges since the last take, modulo four
    assign count_sync      = {gray_sync[1], ^gray_sync};
    assign count_reference = {reference[1], ^reference};
    assign edges           = count_sync - count_reference;

endmodule
