// Ring tracking word
`timescale 1ps/1fs
module track #(
    parameter int BITS = 13
) (
    input  logic        clk,            // clk_lo4, gated with the core
    input  logic        rst_n,
    input  logic        center,         // before a band search
    input  logic        run,
    input  logic [15:0] period,         // clk_lo4 cycles, 8 or more
    input  logic        cmpq,           // synchronised
    output logic        cmpclk,
    output logic [BITS-1:0] word
);
    localparam logic [BITS-1:0] CENTER = {1'b1, {(BITS - 1){1'b0}}};
    logic [15:0] timer;
    logic [2:0]  wait_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word       <= CENTER;
            timer      <= '0;
            wait_count <= '0;
            cmpclk     <= 1'b0;
        end else if (center || !run) begin
            if (center) word <= CENTER;
            timer      <= period - 1'b1;
            wait_count <= '0;
            cmpclk     <= 1'b0;
        end else begin
            timer  <= (timer == 0 || timer >= period) ? period - 1'b1 : timer - 1'b1;
            cmpclk <= 1'b0;

            // Clock the comparator once a period
            if (timer == 0 && wait_count == 0) begin
                cmpclk     <= 1'b1;
                wait_count <= 3'd4;
            end

            // Step towards the DAC's level, saturating at both ends
            // Read the decision four cycles after the clock edge, through the synchroniser,
            // because vctl sits on the DAC's level by design and the latch can be slow to resolve.
            if (wait_count != 0) begin
                wait_count <= wait_count - 1'b1;
                if (wait_count == 1) begin
                    if (cmpq && word != '1) word <= word + 1'b1;
                    if (!cmpq && word != '0) word <= word - 1'b1;
                end
            end
        end
    end
endmodule
