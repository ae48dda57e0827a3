// Gain trim
`timescale 1ps/1fs
module trim #(
    parameter int TRIM_WINDOW = 8192,
    parameter logic [7:0] WORD_MID  = 8'd120,
    parameter logic [7:0] WORD_STEP = 8'd28,      // about 50 mV at 1.755 mV a code
    parameter logic [7:0] WORD_MIN  = 8'd34,      // 0.2 V
    parameter logic [7:0] WORD_MAX  = 8'd205      // 0.5 V
) (
    input  logic        clk,            // clk_lo4, gated with the core
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] frac,
    input  logic [10:0] flo_mhz,
    input  logic [11:0] dac_lsb_uv,
    input  logic [15:0] gain_target,    // I_cp K_vco in uA GHz/V, 8 fraction bits

    // counts through the band search's counter
    output logic        count_start,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic [7:0]  dac_word,

    output logic        done,
    output logic        fail,
    output logic [5:0]  icp,
    output logic [7:0]  preset_word,
    output logic [15:0] kvco_mhz_per_v
);
    localparam logic [7:0] WORD_LOW  = WORD_MID - WORD_STEP;
    localparam logic [7:0] WORD_HIGH = WORD_MID + WORD_STEP;
    localparam logic [47:0] BASE_HIGH = 48'd1048576;
    localparam logic [47:0] BASE_LOW  = 48'd983040;

    typedef enum logic [3:0] {
        T_IDLE, T_TARGET, T_COUNT_LOW, T_COUNT_HIGH, T_GAIN, T_PRODUCT, T_GAIN_NUMERATOR,
        T_CURRENT, T_CURRENT_NUMERATOR, T_WORD, T_WORD_NUMERATOR, T_CHECK
    } state_t;
    state_t state;

    logic        div_start, div_done;
    logic [47:0] numerator, denominator, quotient;
    logic [19:0] target;
    logic [15:0] count_low, count_high, delta_count;
    logic        offset_negative;
    logic        mul_start, mul_done;
    logic [47:0] mul_a, mul_c, product;
    logic [23:0] mul_b;

    divider #(.WIDTH(48)) arithmetic (
        .clk, .rst_n, .start(div_start), .numerator, .denominator,
        .quotient, .done(div_done)
    );

    // Every product of the trim takes a bit of its factor a clock (clk_lo4 cannot carry a
    // 48-bit product of three operands in one period at the slow corner). The multiplier
    // latches its operands on start, the clock after the state that asks for the product.
    always_comb begin
        mul_a = '0;
        mul_b = '0;
        mul_c = '0;
        case (state)
            T_PRODUCT: begin
                mul_a = 48'(delta_count);
                mul_b = 24'(flo_mhz);
            end
            T_GAIN_NUMERATOR: begin
                mul_a = product;
                mul_b = 24'd4_000_000;
                mul_c = 48'(TRIM_WINDOW * 2 * WORD_STEP) * 48'(dac_lsb_uv) / 2;
            end
            T_CURRENT_NUMERATOR: begin
                mul_a = 48'(gain_target);
                mul_b = 24'd1000;
                mul_c = 48'(quotient[15:0]) * 48'd128;
            end
            T_WORD_NUMERATOR: begin
                mul_a = offset_negative ? 48'({1'b0, count_low, 4'd0} - {1'b0, target})
                                        : 48'({1'b0, target} - {1'b0, count_low, 4'd0});
                mul_b = 24'(2 * WORD_STEP);
                mul_c = 48'(delta_count) * 48'd8;
            end
            default: ;
        endcase
    end

    // The divider latches its operands on start too, in the state after the one that asks
    always_comb begin
        numerator   = product;
        denominator = 48'd1;
        case (state)
            T_TARGET: begin
                numerator   = (BASE_HIGH + {32'd0, frac}) * 48'(16 * TRIM_WINDOW)
                              + ((BASE_LOW + {32'd0, frac}) >> 1);
                denominator = BASE_LOW + {32'd0, frac};
            end
            T_CURRENT: denominator = 48'(TRIM_WINDOW * 2 * WORD_STEP) * 48'(dac_lsb_uv);
            T_WORD:    denominator = (quotient[15:0] == 0) ? 48'd256 : 48'(quotient[15:0]) * 48'd256;
            T_CHECK:   denominator = 48'(delta_count) * 48'd16;
            default: ;
        endcase
    end

    multiplier #(.WIDTH(48), .B_WIDTH(24)) products (
        .clk, .rst_n, .start(mul_start), .a(mul_a), .b(mul_b), .c(mul_c),
        .product, .done(mul_done)
    );

    assign delta_count = count_high - count_low;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= T_IDLE;
            div_start      <= 1'b0;
            mul_start      <= 1'b0;
            target         <= '0;
            count_low      <= '0;
            count_high     <= '0;
            count_start    <= 1'b0;
            dac_word       <= WORD_MID;
            done           <= 1'b0;
            fail           <= 1'b0;
            icp            <= 6'd8;
            preset_word    <= WORD_MID;
            kvco_mhz_per_v <= '0;
            offset_negative <= 1'b0;
        end else begin
            div_start   <= 1'b0;
            mul_start   <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
            case (state)
                // Compute the long window's target count, with four fraction bits
                T_IDLE: if (start) begin
                    fail        <= 1'b0;
                    div_start   <= 1'b1;
                    state       <= T_TARGET;
                end

                T_TARGET: if (div_done) begin
                    target      <= quotient[19:0];
                    dac_word    <= WORD_LOW;
                    count_start <= 1'b1;
                    state       <= T_COUNT_LOW;
                end

                T_COUNT_LOW: if (count_done) begin
                    count_low   <= count;
                    dac_word    <= WORD_HIGH;
                    count_start <= 1'b1;
                    state       <= T_COUNT_HIGH;
                end

                // Estimate the gain in MHz/V as dC 4 f_LO / (W dWord LSB)
                T_COUNT_HIGH: if (count_done) begin
                    count_high <= count;
                    dac_word   <= WORD_MID;
                    state      <= T_GAIN;
                end

                T_GAIN: begin
                    if (count_high <= count_low) begin
                        fail  <= 1'b1;
                        done  <= 1'b1;
                        state <= T_IDLE;
                    end else begin
                        mul_start <= 1'b1;
                        state     <= T_PRODUCT;
                    end
                end

                T_PRODUCT: if (mul_done) begin
                    mul_start   <= 1'b1;
                    state       <= T_GAIN_NUMERATOR;
                end

                T_GAIN_NUMERATOR: if (mul_done) begin
                    div_start <= 1'b1;
                    state     <= T_CURRENT;
                end

                // Set the pump code to target / K, 1 uA a code
                T_CURRENT: if (div_done) begin
                    kvco_mhz_per_v <= (quotient > 48'hFFFF) ? 16'hFFFF : quotient[15:0];
                    mul_start      <= 1'b1;
                    state          <= T_CURRENT_NUMERATOR;
                end

                T_CURRENT_NUMERATOR: if (mul_done) begin
                    div_start <= 1'b1;
                    state     <= T_WORD;
                end

                // Interpolate the preset word between the two counts
                T_WORD: if (div_done) begin
                    icp <= (quotient == 0) ? 6'd1 : (quotient > 48'd63) ? 6'd63 : quotient[5:0];
                    offset_negative <= {1'b0, target} < {1'b0, count_low, 4'd0};
                    mul_start   <= 1'b1;
                    state       <= T_WORD_NUMERATOR;
                end

                T_WORD_NUMERATOR: if (mul_done) begin
                    div_start <= 1'b1;
                    state     <= T_CHECK;
                end

                // Refuse a word outside the vctl window
                T_CHECK: if (div_done) begin
                    if (offset_negative) begin
                        if (quotient > 48'(WORD_LOW - WORD_MIN)) fail <= 1'b1;
                        else preset_word <= WORD_LOW - quotient[7:0];
                    end else begin
                        if (quotient > 48'(WORD_MAX - WORD_LOW)) fail <= 1'b1;
                        else preset_word <= WORD_LOW + quotient[7:0];
                    end
                    done  <= 1'b1;
                    state <= T_IDLE;
                end

                default: state <= T_IDLE;
            endcase
        end
    end
endmodule
