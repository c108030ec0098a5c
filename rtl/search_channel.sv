// ============================================================================
// search_channel.sv     Hit count and trim code of one channel
// ============================================================================
`timescale 1ns / 1ps

module search_channel (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       hit,
    input  logic       take,
    input  logic       read,
    input  logic       launch,
    input  logic       decide,
    input  logic [4:0] mask,
    input  logic [4:0] next_mask,
    input  logic [7:0] base,
    input  logic       load,
    input  logic [4:0] load_code,
    output logic [4:0] code
);

    logic [1:0] edges;
    logic [7:0] count;
    logic       over;

    hit_latch u_latch (
        .clk     (clk),
        .reset_n (reset_n),
        .hit     (hit),
        .take    (take),
        .edges   (edges)
    );

    // The count starts at 127 - N/2, so bit 7 sets on the hit that takes
    // it past N/2 and no per-channel compare is needed. Counting stops
    // there, so the count cannot wrap.
    assign over = count[7];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)    code <= 5'd0;
        else if (load)   code <= load_code;
        else if (launch) code <= 5'b10000;
        else if (decide) code <= (code & ~(over ? mask : 5'd0)) | next_mask;
    end

    // The count has no reset because every search loads it before use.
    always_ff @(posedge clk) begin
        if (launch || decide) count <= base;
        else if (read && !over) count <= count + {6'd0, edges};
    end

endmodule
