// Band search
`timescale 1ps/1fs
module fll #(
    parameter int FLL_WINDOW  = 2048,
    parameter int TRIM_WINDOW = 8192,
    parameter int DAC_SETTLE  = 32
) (
    input  logic        clk,            // clk_lo4, gated with the core
    input  logic        rst_n,
    input  logic        clk_div,        // gated divider clock
    input  logic        rst_div_n,

    // search control
    input  logic        start,
    input  logic        measure,        // one count at band_fixed
    input  logic        band_fixed_en,
    input  logic [4:0]  band_fixed,
    input  logic [4:0]  band_max,
    input  logic [15:0] frac,
    output logic [4:0]  band,
    output logic        done,

    // counts for the trim
    input  logic        count_start,
    input  logic        count_long,
    output logic        count_done,
    output logic [15:0] count
);
    localparam logic [47:0] BASE_HIGH = 48'd1048576;   // 16 * 2^16
    localparam logic [47:0] BASE_LOW  = 48'd983040;    // 15 * 2^16

    // Count in the divider's own domain
    logic        window_open, window_div, window_div_d;
    logic        done_toggle_div, done_toggle_lo4, done_toggle_lo4_d;
    logic [15:0] counter_div;

    sync2 open_sync (.clk(clk_div), .rst_n(rst_div_n), .d(window_open), .q(window_div));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            window_div_d    <= 1'b0;
            counter_div     <= '0;
            done_toggle_div <= 1'b0;
        end else begin
            window_div_d <= window_div;
            if (window_div && !window_div_d) counter_div <= 16'd1;
            else if (window_div) counter_div <= counter_div + 1'b1;
            if (!window_div && window_div_d) done_toggle_div <= ~done_toggle_div;
        end
    end

    sync2 done_sync (.clk(clk), .rst_n(rst_n), .d(done_toggle_div), .q(done_toggle_lo4));

    // Time the window from clk_lo4 and read the count by handshake
    typedef enum logic [2:0] {C_IDLE, C_SETTLE, C_OPEN, C_WAIT} count_state_t;
    count_state_t count_state;
    logic [13:0]  count_timer;
    logic         count_request, count_is_long, count_ready;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_state       <= C_IDLE;
            count_timer       <= '0;
            window_open       <= 1'b0;
            done_toggle_lo4_d <= 1'b0;
            count             <= '0;
            count_ready       <= 1'b0;
            count_is_long     <= 1'b0;
        end else begin
            done_toggle_lo4_d <= done_toggle_lo4;
            count_ready       <= 1'b0;
            case (count_state)
                C_IDLE: if (count_request) begin
                    count_is_long <= count_long && count_start;
                    count_timer   <= 14'(DAC_SETTLE);
                    count_state   <= C_SETTLE;
                end
                C_SETTLE: begin
                    count_timer <= count_timer - 1'b1;
                    if (count_timer == 0) begin
                        window_open <= 1'b1;
                        count_timer <= count_is_long ? 14'(TRIM_WINDOW - 1) : 14'(FLL_WINDOW - 1);
                        count_state <= C_OPEN;
                    end
                end
                C_OPEN: begin
                    count_timer <= count_timer - 1'b1;
                    if (count_timer == 0) begin
                        window_open <= 1'b0;
                        count_state <= C_WAIT;
                    end
                end
                C_WAIT: if (done_toggle_lo4 != done_toggle_lo4_d) begin
                    count       <= counter_div;
                    count_ready <= 1'b1;
                    count_state <= C_IDLE;
                end
                default: count_state <= C_IDLE;
            endcase
        end
    end

    assign count_done = count_ready;

    // Compute the target count W N/(N-1), with four fraction bits
    logic        target_start, target_done;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [47:0] target_quotient;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [19:0] target;

    divider #(.WIDTH(48)) target_divider (
        .clk, .rst_n, .start(target_start),
        .numerator((BASE_HIGH + {32'd0, frac}) * 48'(16 * FLL_WINDOW) + ((BASE_LOW + {32'd0, frac}) >> 1)),
        .denominator(BASE_LOW + {32'd0, frac}),
        .quotient(target_quotient), .done(target_done)
    );

    // Search from the middle code, then take the nearer of two neighbours
    typedef enum logic [2:0] {S_IDLE, S_TARGET, S_SEARCH, S_LOWER, S_UPPER, S_MEASURE} search_state_t;
    search_state_t state;
    logic [4:0]    trial, result;
    logic [2:0]    bit_index;
    logic [15:0]   count_lower;
    logic          search_count;
    logic          allowed, below, decided;
    logic [4:0]    next_trial;

    assign count_request = search_count || count_start;

    // Take a band above the divider's limit as too fast, without counting it
    assign allowed    = trial <= band_max;
    assign below      = allowed && {count, 4'd0} <= target;
    assign decided    = count_ready || !allowed;
    assign next_trial = (below ? trial : result) | (5'd1 << (bit_index - 1'b1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= S_IDLE;
            trial        <= 5'd16;
            result       <= 5'd16;
            bit_index    <= 3'd4;
            count_lower  <= '0;
            target       <= '0;
            target_start <= 1'b0;
            search_count <= 1'b0;
            done         <= 1'b0;
        end else begin
            target_start <= 1'b0;
            search_count <= 1'b0;
            done         <= 1'b0;
            case (state)
                S_IDLE: begin
                    if (start && band_fixed_en) begin
                        result <= band_fixed;
                        done   <= 1'b1;
                    end else if (start) begin
                        trial        <= 5'd16;
                        target_start <= 1'b1;
                        state        <= S_TARGET;
                    end else if (measure) begin
                        result       <= band_fixed;
                        search_count <= 1'b1;
                        state        <= S_MEASURE;
                    end
                end

                S_TARGET: if (target_done) begin
                    target       <= target_quotient[19:0];
                    result       <= 5'd0;
                    bit_index    <= 3'd4;
                    search_count <= allowed;
                    state        <= S_SEARCH;
                end

                // Keep a bit while the band stays at or below the target
                S_SEARCH: if (decided) begin
                    if (below) result <= trial;
                    if (bit_index == 0) begin
                        trial        <= below ? trial : result;
                        search_count <= 1'b1;
                        state        <= S_LOWER;
                    end else begin
                        bit_index    <= bit_index - 1'b1;
                        trial        <= next_trial;
                        search_count <= next_trial <= band_max;
                    end
                end

                S_LOWER: if (count_ready) begin
                    count_lower <= count;
                    if (result >= band_max || {count, 4'd0} > target) begin
                        done  <= 1'b1;
                        state <= S_IDLE;
                    end else begin
                        trial        <= result + 1'b1;
                        search_count <= 1'b1;
                        state        <= S_UPPER;
                    end
                end

                S_UPPER: if (count_ready) begin
                    if ({count, 4'd0} - target < target - {count_lower, 4'd0}) result <= trial;
                    done  <= 1'b1;
                    state <= S_IDLE;
                end

                S_MEASURE: if (count_ready) begin
                    done  <= 1'b1;
                    state <= S_IDLE;
                end

                default: state <= S_IDLE;
            endcase
        end
    end

    // Show the limit instead of a band above it while that band is skipped
    assign band = (state == S_TARGET || state == S_SEARCH || state == S_LOWER || state == S_UPPER)
                ? (allowed ? trial : band_max) : result;
endmodule
