// Latch-based clock gate
`timescale 1ps/1fs
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
endmodule
