// Register block
`timescale 1ps/1fs
module regs (
    // bus
    input  logic        pclk,
    input  logic        rst_p_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // configuration, clk_lo4 domain
    input  logic        clk_lo4,
    input  logic        clk_core,       // clk_lo4, gated with the core
    input  logic        rst_lo4_n,
    output logic        enable,
    output logic        recal,
    output logic        measure,
    output logic        band_override_en,
    output logic        icp_override_en,
    output logic        preset_override_en,
    output logic        rerun_enable,
    output logic        track_enable,
    output logic [15:0] track_period,
    output logic [15:0] frac,
    output logic [10:0] flo_mhz,
    output logic [4:0]  band_override,
    output logic [4:0]  band_max,
    output logic [5:0]  icp_override,
    output logic [7:0]  preset_override,
    output logic [15:0] gain_target,
    output logic [11:0] dac_lsb_uv,

    // modulator word, divider domain
    input  logic        clk_div,
    input  logic        rst_div_n,
    output logic [15:0] frac_div,
    output logic        word_changed,

    // status, clk_lo4 domain
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_valid,
    input  logic        busy,
    input  logic        asleep,
    input  logic        lol_event,
    input  logic        fail_event,
    input  logic        rerun_event,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic [7:0]  preset_word,
    input  logic [15:0] kvco_mhz_per_v,
    input  logic [15:0] count,
    input  logic [12:0] track_word
);
    localparam logic [7:0] A_CTRL         = 8'h00;
    localparam logic [7:0] A_FRAC         = 8'h04;
    localparam logic [7:0] A_FLO          = 8'h08;
    localparam logic [7:0] A_BAND         = 8'h0C;
    localparam logic [7:0] A_ICP          = 8'h10;
    localparam logic [7:0] A_PRESET       = 8'h14;
    localparam logic [7:0] A_GAIN         = 8'h18;
    localparam logic [7:0] A_DAC_LSB      = 8'h1C;
    localparam logic [7:0] A_STATUS       = 8'h20;
    localparam logic [7:0] A_RESULT       = 8'h24;
    localparam logic [7:0] A_KVCO         = 8'h28;
    localparam logic [7:0] A_COUNT        = 8'h2C;
    localparam logic [7:0] A_RERUNS       = 8'h30;
    localparam logic [7:0] A_TRACK_PERIOD = 8'h34;
    localparam logic [7:0] A_TRACK        = 8'h38;
    localparam logic [7:0] A_BAND_MAX     = 8'h3C;

    // Bus registers
    logic [7:0]  ctrl;
    logic [15:0] frac_p, gain_p, period_p;
    logic [10:0] flo_p;
    logic [4:0]  band_p, band_max_p;
    logic [5:0]  icp_p;
    logic [7:0]  preset_p;
    logic [11:0] lsb_p;
    logic        config_toggle, recal_toggle, measure_toggle, frac_toggle;
    logic        lol_sticky, fail_sticky, bad_write;
    logic [71:0] results_p;

    logic write, read, accept;
    assign write = psel && penable && pwrite;
    assign read  = psel && penable && !pwrite;

    // Check the range of every write
    always_comb begin
        case (paddr)
            A_CTRL:    accept = pwdata[31:8] == 0;
            A_FRAC:    accept = pwdata[31:16] == 0 && pwdata[15:0] != 0;
            A_FLO:     accept = pwdata >= 32'd1320 && pwdata <= 32'd1600;
            A_BAND:    accept = pwdata <= 32'd31;
            A_BAND_MAX: accept = pwdata <= 32'd31;
            A_ICP:     accept = pwdata <= 32'd63;
            A_PRESET:  accept = pwdata <= 32'd255;
            A_GAIN:    accept = pwdata[31:16] == 0 && pwdata != 0;
            A_DAC_LSB: accept = pwdata[31:12] == 0 && pwdata != 0;
            A_STATUS:  accept = (pwdata & ~32'h1A) == 0;
            A_TRACK_PERIOD: accept = pwdata >= 32'd8 && pwdata <= 32'hFFFF;
            default:   accept = 1'b0;
        endcase
    end

    logic readable;
    assign readable = paddr <= A_BAND_MAX && paddr[1:0] == 2'b00;

    assign pready  = 1'b1;
    assign pslverr = psel && penable && (pwrite ? !accept : !readable);

    // Bring status across from clk_lo4
    logic [4:0] levels;
    logic [1:0] event_toggles, event_toggles_p, event_toggles_d;
    logic       results_toggle, results_toggle_p, results_toggle_d, results_ack;
    logic [71:0] results_lo4;

    sync2 #(.WIDTH(5)) level_sync (.clk(pclk), .rst_n(rst_p_n),
        .d({lock, lol, cal_valid, busy, asleep}), .q(levels));
    sync2 #(.WIDTH(2)) event_sync (.clk(pclk), .rst_n(rst_p_n),
        .d(event_toggles), .q(event_toggles_p));
    sync2 results_sync (.clk(pclk), .rst_n(rst_p_n), .d(results_toggle), .q(results_toggle_p));

    always_ff @(posedge pclk or negedge rst_p_n) begin
        if (!rst_p_n) begin
            ctrl             <= 8'b1100_0000;
            frac_p           <= 16'h8000;
            flo_p            <= 11'd1460;
            band_p           <= 5'd16;
            band_max_p       <= 5'd31;
            icp_p            <= 6'd8;
            preset_p         <= 8'd120;
            gain_p           <= 16'd4582;
            lsb_p            <= 12'd1755;
            period_p         <= 16'd64;
            config_toggle    <= 1'b0;
            recal_toggle     <= 1'b0;
            measure_toggle   <= 1'b0;
            frac_toggle      <= 1'b0;
            lol_sticky       <= 1'b0;
            fail_sticky      <= 1'b0;
            bad_write        <= 1'b0;
            event_toggles_d  <= '0;
            results_toggle_d <= 1'b0;
            results_p        <= {13'd4096, 59'd0};
            results_ack      <= 1'b0;
        end else begin
            event_toggles_d  <= event_toggles_p;
            results_toggle_d <= results_toggle_p;
            if (results_toggle_p != results_toggle_d) begin
                results_p   <= results_lo4;
                results_ack <= ~results_ack;
            end
            if (event_toggles_p[0] != event_toggles_d[0]) lol_sticky  <= 1'b1;
            if (event_toggles_p[1] != event_toggles_d[1]) fail_sticky <= 1'b1;

            if (write && !accept) bad_write <= 1'b1;
            if (write && accept) begin
                config_toggle <= ~config_toggle;
                case (paddr)
                    A_CTRL: begin
                        ctrl <= {pwdata[7:3], 2'b00, pwdata[0]};
                        if (pwdata[1]) recal_toggle   <= ~recal_toggle;
                        if (pwdata[2]) measure_toggle <= ~measure_toggle;
                    end
                    A_FRAC: begin
                        frac_p      <= pwdata[15:0];
                        frac_toggle <= ~frac_toggle;
                    end
                    A_FLO:     flo_p    <= pwdata[10:0];
                    A_BAND:    band_p   <= pwdata[4:0];
                    A_BAND_MAX: band_max_p <= pwdata[4:0];
                    A_ICP:     icp_p    <= pwdata[5:0];
                    A_PRESET:  preset_p <= pwdata[7:0];
                    A_GAIN:    gain_p   <= pwdata[15:0];
                    A_DAC_LSB: lsb_p    <= pwdata[11:0];
                    A_TRACK_PERIOD: period_p <= pwdata[15:0];
                    A_STATUS: begin
                        if (pwdata[1]) lol_sticky  <= 1'b0;
                        if (pwdata[3]) fail_sticky <= 1'b0;
                        if (pwdata[4]) bad_write   <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read back
    always_comb begin
        prdata = '0;
        if (read) begin
            case (paddr)
                A_CTRL:    prdata = {24'd0, ctrl};
                A_FRAC:    prdata = {16'd0, frac_p};
                A_FLO:     prdata = {21'd0, flo_p};
                A_BAND:    prdata = {27'd0, band_p};
                A_ICP:     prdata = {26'd0, icp_p};
                A_PRESET:  prdata = {24'd0, preset_p};
                A_GAIN:    prdata = {16'd0, gain_p};
                A_DAC_LSB: prdata = {20'd0, lsb_p};
                A_STATUS:  prdata = {24'd0, levels[3], levels[0], levels[1], bad_write, fail_sticky,
                                     levels[2], lol_sticky, levels[4]};
                A_RESULT:  prdata = {8'd0, results_p[18:11], 2'd0, results_p[10:5], 3'd0, results_p[4:0]};
                A_KVCO:    prdata = {16'd0, results_p[34:19]};
                A_COUNT:   prdata = {16'd0, results_p[50:35]};
                A_RERUNS:  prdata = {24'd0, results_p[58:51]};
                A_TRACK_PERIOD: prdata = {16'd0, period_p};
                A_TRACK:   prdata = {19'd0, results_p[71:59]};
                A_BAND_MAX: prdata = {27'd0, band_max_p};
                default:   prdata = '0;
            endcase
        end
    end

    // Commands and events on the free-running clk_lo4
    logic [2:0] command_toggles;
    logic [1:0] command_toggles_d;
    logic       config_seen, config_pending, clk_config;

    sync2 #(.WIDTH(3)) command_sync (.clk(clk_lo4), .rst_n(rst_lo4_n),
        .d({config_toggle, recal_toggle, measure_toggle}), .q(command_toggles));

    assign config_pending = command_toggles[2] != config_seen;

    always_ff @(posedge clk_lo4 or negedge rst_lo4_n) begin
        if (!rst_lo4_n) begin
            command_toggles_d <= '0;
            config_seen       <= 1'b0;
            recal             <= 1'b0;
            measure           <= 1'b0;
            event_toggles     <= '0;
        end else begin
            command_toggles_d <= command_toggles[1:0];
            config_seen       <= command_toggles[2];
            recal   <= command_toggles[1] != command_toggles_d[1];
            measure <= command_toggles[0] != command_toggles_d[0];
            if (lol_event)  event_toggles[0] <= ~event_toggles[0];
            if (fail_event) event_toggles[1] <= ~event_toggles[1];
        end
    end

    // Copy the configuration on one gated edge after each accepted write, so these flops
    // stay unclocked in standby
    clock_gate config_gate (.clk(clk_lo4), .enable(config_pending), .gclk(clk_config));

    always_ff @(posedge clk_config or negedge rst_lo4_n) begin
        if (!rst_lo4_n) begin
            enable             <= 1'b0;
            band_override_en   <= 1'b0;
            icp_override_en    <= 1'b0;
            preset_override_en <= 1'b0;
            rerun_enable       <= 1'b1;
            track_enable       <= 1'b1;
            track_period       <= 16'd64;
            frac               <= 16'h8000;
            flo_mhz            <= 11'd1460;
            band_override      <= 5'd16;
            band_max           <= 5'd31;
            icp_override       <= 6'd8;
            preset_override    <= 8'd120;
            gain_target        <= 16'd4582;
            dac_lsb_uv         <= 12'd1755;
        end else begin
            enable             <= ctrl[0];
            band_override_en   <= ctrl[3];
            icp_override_en    <= ctrl[4];
            preset_override_en <= ctrl[5];
            rerun_enable       <= ctrl[6];
            track_enable       <= ctrl[7];
            track_period       <= period_p;
            frac               <= frac_p;
            flo_mhz            <= flo_p;
            band_override      <= band_p;
            band_max           <= band_max_p;
            icp_override       <= icp_p;
            preset_override    <= preset_p;
            gain_target        <= gain_p;
            dac_lsb_uv         <= lsb_p;
        end
    end

    // Publish results once the bus side has taken the last set
    logic       results_ack_lo4;
    logic [7:0] reruns;

    sync2 ack_sync (.clk(clk_core), .rst_n(rst_lo4_n), .d(results_ack), .q(results_ack_lo4));

    always_ff @(posedge clk_core or negedge rst_lo4_n) begin
        if (!rst_lo4_n) begin
            results_toggle <= 1'b0;
            results_lo4    <= {13'd4096, 59'd0};
            reruns         <= '0;
        end else begin
            if (rerun_event) reruns <= reruns + 1'b1;
            if (results_toggle == results_ack_lo4 &&
                results_lo4 != {track_word, reruns, count, kvco_mhz_per_v, preset_word, icp, band}) begin
                results_lo4    <= {track_word, reruns, count, kvco_mhz_per_v, preset_word, icp, band};
                results_toggle <= ~results_toggle;
            end
        end
    end

    // Hand the modulator word to the divider domain
    logic frac_toggle_div, frac_toggle_div_d;
    sync2 frac_sync (.clk(clk_div), .rst_n(rst_div_n), .d(frac_toggle), .q(frac_toggle_div));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            frac_toggle_div_d <= 1'b0;
            frac_div          <= 16'h8000;
            word_changed      <= 1'b0;
        end else begin
            frac_toggle_div_d <= frac_toggle_div;
            if (frac_toggle_div != frac_toggle_div_d) begin
                frac_div     <= frac_p;
                word_changed <= ~word_changed;
            end
        end
    end
endmodule
