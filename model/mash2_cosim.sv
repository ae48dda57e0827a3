// MASH for d_cosim
`timescale 1ps/1fs

// Ports in the order of the instance's brackets, vectors MSB first:
// inputs [clk rst_n en frac15 .. frac0], outputs [m1 m0]. Icarus needs the timescale.
module mash2_cosim #(
    parameter logic [15:0] ACC1 = 16'd0,
    parameter logic [15:0] ACC2 = 16'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [15:0] frac,
    output logic [1:0]  m
);
    logic signed [2:0] offset;

    mash2 u_mash2 (.clk(clk), .rst_n(rst_n), .en(en), .frac(frac), .offset(offset), .m(m));

    // Restore the saved accumulators when reset is released. A forced variable keeps its
    // value after release until the next clock writes it.
    initial begin
        wait (rst_n === 1'b0);
        wait (rst_n === 1'b1);
        force u_mash2.acc1 = ACC1;
        force u_mash2.acc2 = ACC2;
        #1;
        release u_mash2.acc1;
        release u_mash2.acc2;
    end
endmodule
