// ============================================================================
// serial_port.sv        Serial access to trim codes and settings
// ============================================================================
`timescale 1ns / 1ps

module serial_port #(
    parameter int WIDTH = 204
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             sclk,
    input  logic             sdi,
    input  logic             sload,
    input  logic             writable,
    input  logic [WIDTH-2:0] current,
    output logic             write,
    output logic [WIDTH-2:0] frame,
    output logic             sdo
);

    logic             sclk_sync;
    logic             sdi_sync;
    logic             sload_sync;
    logic             sclk_last;
    logic             sload_last;
    logic             fresh;
    logic             shift;
    logic             load;
    logic             top;
    logic [WIDTH-2:0] lower;

    sync_bits #(.WIDTH(3)) u_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .in      ({sclk, sdi, sload}),
        .out     ({sclk_sync, sdi_sync, sload_sync})
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sclk_last  <= 1'b0;
            sload_last <= 1'b0;
            fresh      <= 1'b1;
        end else begin
            sclk_last  <= sclk_sync;
            sload_last <= sload_sync;
            fresh      <= 1'b0;
        end
    end

    assign shift = sclk_sync && !sclk_last && !sload_sync;
    assign load  = sload_sync && !sload_last;
    assign write = load && top && writable;
    assign frame = lower;
    assign sdo   = top;

    // A write leaves the shifter holding exactly what was written, so the
    // read-back comes from the shifter itself rather than the registers.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)   top <= 1'b0;
        else if (load)  top <= 1'b0;
        else if (shift) top <= lower[WIDTH-2];
    end

    // The lower bits have no reset of their own. They take the register
    // values on every clock edge while fresh is high, which lasts from reset
    // to the first edge after its release. Only the top bit reaches sdo.
    always_ff @(posedge clk) begin
        if (fresh || (load && !write)) lower <= current;
        else if (shift)                lower <= {lower[WIDTH-3:0], sdi_sync};
    end

endmodule
