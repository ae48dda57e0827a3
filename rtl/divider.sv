// Sequential unsigned divider
`timescale 1ps/1fs
module divider #(
    parameter int WIDTH = 48
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic [WIDTH-1:0] quotient,
    output logic             done
);
    logic [WIDTH-1:0]         remainder, divisor;
    logic [$clog2(WIDTH)-1:0] step;
    logic                     busy;
    logic [WIDTH:0]           trial;

    assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor};

    // Restoring division, one quotient bit a clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            step      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                divisor   <= denominator;
                quotient  <= numerator;
                step      <= '0;
                busy      <= 1'b1;
            end else if (busy) begin
                if (trial[WIDTH]) begin
                    remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= trial[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end
                step <= step + 1'b1;
                if (step == $clog2(WIDTH)'(WIDTH - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
