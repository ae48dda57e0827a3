// Sequential unsigned multiply-add: product = a * b + c, one bit of b a clock
`timescale 1ps/1fs
module multiplier #(
    parameter int WIDTH   = 48,
    parameter int B_WIDTH = 24      // 4_000_000, the widest factor the trim takes
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [WIDTH-1:0]   a,
    input  logic [B_WIDTH-1:0] b,
    input  logic [WIDTH-1:0]   c,
    output logic [WIDTH-1:0]   product,
    output logic               done
);
    logic [WIDTH-1:0]           addend;
    logic [B_WIDTH-1:0]         factor;
    logic [$clog2(B_WIDTH)-1:0] step;
    logic                       busy;

    // Shift and add: one 48-bit adder a clock instead of a product of three operands in one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product <= '0;
            addend  <= '0;
            factor  <= '0;
            step    <= '0;
            busy    <= 1'b0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                product <= c;
                addend  <= a;
                factor  <= b;
                step    <= '0;
                busy    <= 1'b1;
            end else if (busy) begin
                if (factor[0]) product <= product + addend;
                addend <= {addend[WIDTH-2:0], 1'b0};
                factor <= factor >> 1;
                step   <= step + 1'b1;
                if (step == $clog2(B_WIDTH)'(B_WIDTH - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
