// Papyx control logic
`timescale 1ps/1fs
module papyx_ctrl (
    // towards the core
    output logic        en_bias,
    output logic        en_vco,
    output logic        en_hm,
    output logic        en_cp,
    output logic        en_obuf,
    output logic        en_dac,
    output logic        en_lo4,
    output logic        preset,
    output logic        rst_div,
    output logic        cmpclk,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [7:0]  d,
    output logic [1:0]  m,
    output logic [12:0] track,

    // from the core
    input  logic        clk_div,
    input  logic        clk_lo4,
    input  logic        cmpq,
    input  logic        ifd,

    // IP pins
    input  logic        standby,
    input  logic        rst_n,
    output logic        lock,
    output logic        lol,

    // bus
    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);
    // Release reset in each domain
    logic rst_lo4_n, rst_p_n;
    sync2 lo4_reset (.clk(clk_lo4), .rst_n, .d(1'b1), .q(rst_lo4_n));
    sync2 bus_reset (.clk(pclk),    .rst_n, .d(1'b1), .q(rst_p_n));

    // The divider and IF domains take the clk_lo4 reset directly. Both clocks are stopped
    // while it is released, because rst_div and en_hm come up asserted and low.
    logic rst_div_n, rst_if_n;
    assign rst_div_n = rst_lo4_n;
    assign rst_if_n  = rst_lo4_n;

    // Gate the core and divider clocks
    logic core_enable, clk_core, div_gate, clk_div_gated;
    clock_gate core_gate    (.clk(clk_lo4), .enable(core_enable), .gclk(clk_core));
    clock_gate divider_gate (.clk(clk_div), .enable(div_gate),    .gclk(clk_div_gated));

    // Synchronise the asynchronous inputs
    logic standby_lo4, cmpq_lo4;
    sync2 standby_sync (.clk(clk_lo4), .rst_n(rst_lo4_n), .d(standby), .q(standby_lo4));
    sync2 cmpq_sync    (.clk(clk_lo4), .rst_n(rst_lo4_n), .d(cmpq),    .q(cmpq_lo4));

    // Registers
    logic        enable, recal, measure, band_override_en, icp_override_en, preset_override_en;
    logic        rerun_enable, word_changed, track_enable;
    logic [15:0] frac, frac_div, gain_target, kvco_mhz_per_v, count, track_period;
    logic [10:0] flo_mhz;
    logic [4:0]  band_override, band_max, fll_band;
    logic [5:0]  icp_override, trim_icp;
    logic [7:0]  preset_override, trim_word, trim_preset, saved_word, dac_word;
    logic [11:0] dac_lsb_uv;
    logic        cal_valid, busy, asleep, lol_event, fail_event, rerun_event;

    regs registers (
        .pclk, .rst_p_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .clk_lo4, .clk_core, .rst_lo4_n, .enable, .recal, .measure, .band_override_en, .icp_override_en,
        .preset_override_en, .rerun_enable, .track_enable, .track_period, .frac, .flo_mhz,
        .band_override, .band_max, .icp_override, .preset_override, .gain_target, .dac_lsb_uv,
        .clk_div(clk_div_gated), .rst_div_n, .frac_div, .word_changed,
        .lock, .lol, .cal_valid, .busy, .asleep, .lol_event, .fail_event, .rerun_event,
        .band, .icp, .preset_word(saved_word), .kvco_mhz_per_v, .count, .track_word(track)
    );

    // Band search and trim
    logic fll_start, fll_measure, fll_done, trim_start, trim_done, trim_fail;
    logic count_start, count_long, count_done;

    fll band_search (
        .clk(clk_core), .rst_n(rst_lo4_n), .clk_div(clk_div_gated), .rst_div_n,
        .start(fll_start), .measure(fll_measure), .band_fixed_en(band_override_en),
        .band_fixed(band_override), .band_max, .frac, .band(fll_band), .done(fll_done),
        .count_start, .count_long, .count_done, .count
    );

    assign count_long = 1'b1;

    trim gain_trim (
        .clk(clk_core), .rst_n(rst_lo4_n), .start(trim_start), .frac, .flo_mhz, .dac_lsb_uv,
        .gain_target, .count_start, .count_done, .count, .dac_word(trim_word),
        .done(trim_done), .fail(trim_fail), .icp(trim_icp), .preset_word(trim_preset),
        .kvco_mhz_per_v
    );

    // Lock detection
    logic check_start, check_pass, check_fail, monitor, loss;

    lockdet lock_detector (
        .clk(clk_core), .rst_n(rst_lo4_n), .ifd, .rst_if_n, .clk_div(clk_div_gated), .rst_div_n,
        .check_start, .check_pass, .check_fail, .monitor, .word_changed, .loss
    );

    // Release the divider two IF edges after the request
    logic div_release, div_free, released_meta, released, div_released, closed;

    // The request doubles as the flops' clear, so a stop takes effect without an IF edge
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge ifd or negedge div_release) begin
        if (!div_release) begin
            released_meta <= 1'b0;
            released      <= 1'b0;
        end else begin
            released_meta <= 1'b1;
            released      <= released_meta;
        end
    end
    /* verilator lint_on SYNCASYNCNET */

    sync2 release_sync (.clk(clk_lo4), .rst_n(rst_lo4_n), .d(released), .q(div_released));

    assign rst_div = !(released || div_free);

    // Sequencer
    logic seq_cmpclk, tracking, track_center, track_cmpclk;

    seq sequencer (
        .clk(clk_lo4), .rst_n(rst_lo4_n), .standby(standby_lo4), .enable, .recal,
        .measure_request(measure), .rerun_enable, .preset_override_en, .preset_override,
        .track_enable, .cmpq(cmpq_lo4), .core_enable, .fll_start, .fll_measure, .fll_done,
        .trim_start, .trim_done, .trim_fail, .trim_word, .trim_preset, .check_start, .check_pass,
        .check_fail, .monitor, .loss, .div_release, .div_free, .div_gate, .div_released,
        .closed, .en_obuf, .en_bias, .en_vco, .en_hm, .en_cp, .en_dac, .preset,
        .cmpclk(seq_cmpclk), .dac_word, .tracking, .track_center, .lock, .lol, .cal_valid,
        .busy, .asleep, .lol_event, .fail_event, .rerun_event, .saved_word
    );

    // Tracking word, back at mid before every band search
    track tracker (
        .clk(clk_core), .rst_n(rst_lo4_n), .center(track_center), .run(tracking),
        .period(track_period), .cmpq(cmpq_lo4), .cmpclk(track_cmpclk), .word(track)
    );

    // The sequencer clocks the comparator only in its captures and the tracker only while
    // locked. The tracker's pulse ends on the first edge out of lock, three cycles before a
    // capture's first pulse, so this OR never merges two pulses.
    assign cmpclk = seq_cmpclk || track_cmpclk;

    assign d      = dac_word;
    assign en_lo4 = 1'b1;
    assign band   = band_override_en ? band_override : fll_band;
    assign icp    = icp_override_en ? icp_override : trim_icp;

    // Hold ratio 16 while the loop is open
    logic              closed_div;
    logic [1:0]        mash_m;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [2:0] offset;
    /* verilator lint_on UNUSEDSIGNAL */

    mash2 modulator (
        .clk(clk_div_gated), .rst_n(rst_div_n), .en(1'b1), .frac(frac_div), .offset, .m(mash_m)
    );

    sync2 closed_sync (.clk(clk_div_gated), .rst_n(rst_div_n), .d(closed), .q(closed_div));

    assign m = closed_div ? mash_m : 2'd1;
endmodule
