// Lock detector
`timescale 1ps/1fs
module lockdet #(
    parameter int SETTLE  = 64,
    parameter int OBSERVE = 64,
    parameter int WINDOW  = 256,
    parameter int FROZEN  = 2,
    parameter int SPREAD  = 1
) (
    input  logic clk,                   // clk_lo4, gated with the core
    input  logic rst_n,
    input  logic ifd,
    input  logic rst_if_n,
    input  logic clk_div,               // gated divider clock
    input  logic rst_div_n,

    input  logic check_start,           // after closing
    output logic check_pass,
    output logic check_fail,
    input  logic monitor,               // level, while locked
    input  logic word_changed,          // toggle, divider domain
    output logic loss                   // one pulse a loss
);
    function automatic logic [3:0] to_gray(input logic [3:0] value);
        to_gray = value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        gray_to_binary = {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1],
                          gray[3] ^ gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // Count divider edges in their own domain, in Gray code
    logic [3:0] count_div, gray_div;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            count_div <= '0;
            gray_div  <= '0;
        end else begin
            count_div <= count_div + 1'b1;
            gray_div  <= to_gray(count_div + 1'b1);
        end
    end

    // Count IF edges, and sample the divider count on the IF falling edge. In lock the divider
    // edges sit near the IF rising edges, half a period away, so the sample is exact and the
    // difference stays constant until an edge is gained or lost.
    logic [3:0] count_if, count_if_meta, count_if_s, div_meta, div_s, slips, slips_gray, slips_lo4;

    always_ff @(posedge ifd or negedge rst_if_n) begin
        if (!rst_if_n) count_if <= '0;
        else count_if <= count_if + 1'b1;
    end

    always_ff @(negedge ifd or negedge rst_if_n) begin
        if (!rst_if_n) begin
            count_if_meta <= '0;
            count_if_s    <= '0;
            div_meta      <= '0;
            div_s         <= '0;
            slips_gray    <= '0;
        end else begin
            count_if_meta <= count_if;
            count_if_s    <= count_if_meta;
            div_meta      <= gray_div;
            div_s         <= div_meta;
            slips_gray    <= to_gray(slips);
        end
    end

    assign slips = count_if_s - gray_to_binary(div_s);

    sync2 #(.WIDTH(4)) slip_sync (.clk, .rst_n, .d(slips_gray), .q(slips_lo4));

    logic [3:0] difference, reference;
    logic signed [3:0] offset;
    assign difference = gray_to_binary(slips_lo4);
    assign offset     = $signed(difference - reference);

    logic word_toggle, word_toggle_d;
    sync2 word_sync (.clk, .rst_n, .d(word_changed), .q(word_toggle));

    // Track the spread of the slip count
    typedef enum logic [2:0] {L_IDLE, L_SETTLE, L_OBSERVE, L_FROZEN, L_ARMED} state_t;
    state_t            state;
    logic [8:0]        timer;
    logic [1:0]        windows;
    logic signed [3:0] low, high;
    logic              discard;
    logic signed [4:0] spread;

    assign spread = 5'(high) - 5'(low);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= L_IDLE;
            timer         <= '0;
            windows       <= '0;
            reference     <= '0;
            low           <= '0;
            high          <= '0;
            check_pass    <= 1'b0;
            check_fail    <= 1'b0;
            loss          <= 1'b0;
            word_toggle_d <= 1'b0;
            discard       <= 1'b0;
        end else begin
            check_pass    <= 1'b0;
            check_fail    <= 1'b0;
            loss          <= 1'b0;
            word_toggle_d <= word_toggle;
            timer         <= timer - 1'b1;
            if (word_toggle != word_toggle_d) discard <= 1'b1;

            case (state)
                L_IDLE: begin
                    if (check_start) begin
                        timer <= 9'(SETTLE - 1);
                        state <= L_SETTLE;
                    end
                end

                L_SETTLE: if (timer == 0) begin
                    reference <= difference;
                    low       <= '0;
                    high      <= '0;
                    timer     <= 9'(OBSERVE - 1);
                    state     <= L_OBSERVE;
                end

                L_OBSERVE: begin
                    if (offset < low)  low  <= offset;
                    if (offset > high) high <= offset;
                    if (timer == 0) begin
                        if (spread > 5'(SPREAD) || offset < -4'sd1 || offset > 4'sd1) check_fail <= 1'b1;
                        else check_pass <= 1'b1;
                        timer   <= 9'(WINDOW - 1);
                        windows <= 2'(FROZEN - 1);
                        discard <= 1'b0;
                        state   <= L_FROZEN;
                    end
                end

                // Follow the count for a few windows without flagging
                L_FROZEN: begin
                    reference <= difference;
                    if (timer == 0) begin
                        timer <= 9'(WINDOW - 1);
                        if (windows == 0 && !discard) state <= L_ARMED;
                        else if (windows != 0) windows <= windows - 1'b1;
                        discard <= 1'b0;
                    end
                end

                // Flag any change of the count, except in a window after a word change
                L_ARMED: begin
                    if (discard) begin
                        reference <= difference;
                        if (timer == 0) discard <= 1'b0;
                    end else if (offset != 0) begin
                        loss  <= 1'b1;
                        state <= L_IDLE;
                    end
                    if (timer == 0) timer <= 9'(WINDOW - 1);
                end

                default: state <= L_IDLE;
            endcase

            if (!monitor && (state == L_FROZEN || state == L_ARMED)) state <= L_IDLE;
            if (check_start && state != L_IDLE) begin
                timer <= 9'(SETTLE - 1);
                state <= L_SETTLE;
            end
        end
    end
endmodule
