// MASH offset sequence
`timescale 1ps/1fs

// Prints the offsets (ratio - 16) for +frac=F and +count=C, from rtl/mash2.sv itself, as the
// digit offset + 1 (0..3), 64 to a line, because one line an offset makes Icarus slow.
// +acc1=A +acc2=B start from saved accumulators, loaded as the loop decks load them.
module mash2_seq;
    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [15:0]       frac;
    logic signed [2:0] offset;
    logic [1:0]        m;
    integer            word, count, i;
    integer            acc1 = 0, acc2 = 0;

    mash2 u_mash2 (.clk(clk), .rst_n(rst_n), .en(1'b1), .frac(frac), .offset(offset), .m(m));

    initial begin
        if (!$value$plusargs("frac=%d", word) || !$value$plusargs("count=%d", count)) begin
            $display("error: give +frac=F and +count=C");
            $finish_and_return(2);
        end
        void'($value$plusargs("acc1=%d", acc1));
        void'($value$plusargs("acc2=%d", acc2));
        if (word < 0 || word > 65535 || count < 1 || acc1 < 0 || acc1 > 65535 || acc2 < 0 || acc2 > 65535) begin
            $display("error: frac %0d, count %0d, acc1 %0d or acc2 %0d out of range", word, count, acc1, acc2);
            $finish_and_return(2);
        end
        frac = word[15:0];

        // pulse reset, then load the saved accumulators
        #1 rst_n = 1'b0;
        #9 rst_n = 1'b1;
        u_mash2.acc1 = acc1[15:0];
        u_mash2.acc2 = acc2[15:0];

        // one offset a clock
        for (i = 0; i < count; i = i + 1) begin
            #9 clk = 1'b1;
            #1 $write("%0d", offset + 3'sd1);
            if (i % 64 == 63 || i == count - 1)
                $write("\n");
            #9 clk = 1'b0;
            #1;
        end
        $finish(0);
    end
endmodule
