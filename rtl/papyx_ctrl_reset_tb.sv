// Reset test of papyx_ctrl
`timescale 1ps/1fs
module papyx_ctrl_reset_tb;
    logic        en_bias, en_vco, en_hm, en_cp, en_obuf, en_dac, en_lo4, preset, rst_div, cmpclk;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic [7:0]  d;
    logic [1:0]  m;
    logic [12:0] track;
    logic        lock, lol, pready, pslverr;
    logic [31:0] prdata;

    // Bus idle with unknown address and data; the comparator output is unknown at power-up
    logic        clk_lo4 = 1'b0, pclk = 1'b0, clk_div = 1'b0, ifd = 1'b0, cmpq = 1'bx;
    logic        standby = 1'b0, rst_n = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'bx;
    logic [7:0]  paddr = 'x;
    logic [31:0] pwdata = 'x;

    papyx_ctrl dut (.*);

    always #1250 clk_lo4 = ~clk_lo4;
    always #10000 pclk = ~pclk;

    int unknown = 0;

    task automatic look(input string name, input logic [31:0] value, input int width);
        logic [31:0] mask;
        mask = (width == 32) ? '1 : (32'd1 << width) - 1;
        if ($isunknown(value & mask) || (^(value & mask) === 1'bx)) begin
            $display("  unknown after reset: %s = %b", name, value & mask);
            unknown++;
        end
    endtask

    initial begin
        $display("reset test: rst_n low for 100 ns with clk_lo4 and pclk running, then 200 ns more");
        #100000 rst_n = 1'b1;
        #200000;
        look("en_bias", 32'(en_bias), 1);   look("en_vco", 32'(en_vco), 1);
        look("en_hm", 32'(en_hm), 1);       look("en_cp", 32'(en_cp), 1);
        look("en_obuf", 32'(en_obuf), 1);   look("en_dac", 32'(en_dac), 1);
        look("en_lo4", 32'(en_lo4), 1);     look("preset", 32'(preset), 1);
        look("rst_div", 32'(rst_div), 1);   look("cmpclk", 32'(cmpclk), 1);
        look("band", 32'(band), 5);         look("icp", 32'(icp), 6);
        look("d", 32'(d), 8);               look("m", 32'(m), 2);
        look("track", 32'(track), 13);
        look("lock", 32'(lock), 1);         look("lol", 32'(lol), 1);
        look("prdata", prdata, 32);         look("pready", 32'(pready), 1);
        look("pslverr", 32'(pslverr), 1);
        $display("unknown outputs after reset: %0d", unknown);
        $display("%0d passed, %0d failed", unknown == 0 ? 1 : 0, unknown == 0 ? 0 : 1);
        $finish;
    end
endmodule
