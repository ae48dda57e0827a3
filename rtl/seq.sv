// Power-up, standby and wake sequencer
`timescale 1ps/1fs
module seq #(
    parameter int BIAS_WAIT   = 20,     // 50 ns at 400 MHz
    parameter int PRESET_WAIT = 40,     // 100 ns
    parameter int RING_WAIT   = 8,
    parameter int SAR_STEP    = 8,
    parameter logic [7:0] WORD_MID = 8'd120
) (
    input  logic       clk,             // clk_lo4, never gated
    input  logic       rst_n,
    input  logic       standby,         // synchronised
    input  logic       enable,
    input  logic       recal,           // pulse
    input  logic       measure_request, // pulse
    input  logic       rerun_enable,
    input  logic       preset_override_en,
    input  logic [7:0] preset_override,
    input  logic       track_enable,
    input  logic       cmpq,            // synchronised

    // core machines
    output logic       core_enable,
    output logic       fll_start,
    output logic       fll_measure,
    input  logic       fll_done,
    output logic       trim_start,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic [7:0] trim_word,
    input  logic [7:0] trim_preset,
    output logic       check_start,
    input  logic       check_pass,
    input  logic       check_fail,
    output logic       monitor,
    input  logic       loss,

    // divider release on an IF edge
    output logic       div_release,
    output logic       div_free,
    output logic       div_gate,
    input  logic       div_released,    // synchronised
    output logic       closed,
    output logic       en_obuf,

    // analog controls
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_hm,
    output logic       en_cp,
    output logic       en_dac,
    output logic       preset,
    output logic       cmpclk,
    output logic [7:0] dac_word,
    output logic       tracking,
    output logic       track_center,

    // status
    output logic       lock,
    output logic       lol,
    output logic       cal_valid,
    output logic       busy,
    output logic       asleep,
    output logic       lol_event,       // pulse
    output logic       fail_event,      // pulse
    output logic       rerun_event,     // pulse
    output logic [7:0] saved_word
);
    typedef enum logic [3:0] {
        S_OFF, S_BIAS, S_RING, S_FLL, S_TRIM, S_PRESET, S_CLOSE, S_CHECK,
        S_LOCKED, S_FAIL, S_SAR, S_STOP, S_SLEEP, S_MEASURE, S_REOPEN
    } state_t;
    state_t     state;
    logic [7:0] timer;
    logic       full_run, retried, measuring, waking;
    logic [7:0] sar_word;
    logic [2:0] sar_bit;
    logic [3:0] sar_phase;

    logic want_off, failed, running, sar_offset;
    logic [7:0]        sar_result;
    logic signed [8:0] offset_code;
    logic signed [9:0] corrected;

    assign sar_result = cmpq ? dac_word : sar_word;
    assign corrected  = $signed({2'b00, sar_result}) - 10'(offset_code);
    assign want_off = (!enable && !measuring) || standby;
    assign running  = !(state == S_OFF || state == S_FAIL || state == S_SAR || state == S_STOP ||
                        state == S_SLEEP);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_OFF;
            timer       <= '0;
            full_run    <= 1'b1;
            retried     <= 1'b0;
            measuring   <= 1'b0;
            waking      <= 1'b0;
            sar_word    <= '0;
            sar_bit     <= '0;
            sar_phase   <= '0;
            sar_offset  <= 1'b0;
            offset_code <= '0;
            core_enable <= 1'b0;
            fll_start   <= 1'b0;
            fll_measure <= 1'b0;
            trim_start  <= 1'b0;
            check_start <= 1'b0;
            monitor     <= 1'b0;
            div_release <= 1'b0;
            div_free    <= 1'b0;
            div_gate    <= 1'b0;
            closed      <= 1'b0;
            en_bias     <= 1'b0;
            en_vco      <= 1'b0;
            en_hm       <= 1'b0;
            en_cp       <= 1'b0;
            en_dac      <= 1'b0;
            preset      <= 1'b0;
            cmpclk      <= 1'b0;
            dac_word    <= WORD_MID;
            lock        <= 1'b0;
            lol         <= 1'b0;
            cal_valid   <= 1'b0;
            lol_event   <= 1'b0;
            fail_event  <= 1'b0;
            rerun_event <= 1'b0;
            saved_word  <= WORD_MID;
        end else begin
            fll_start   <= 1'b0;
            fll_measure <= 1'b0;
            trim_start  <= 1'b0;
            check_start <= 1'b0;
            lol_event   <= 1'b0;
            fail_event  <= 1'b0;
            rerun_event <= 1'b0;
            timer       <= (timer == 0) ? 8'd0 : timer - 1'b1;
            if (standby) lock <= 1'b0;

            case (state)
                S_OFF: begin
                    if (!enable) cal_valid <= 1'b0;
                    if (!standby && (enable || measure_request)) begin
                        measuring   <= !enable;
                        full_run    <= !cal_valid || !enable;
                        waking      <= cal_valid && enable;
                        core_enable <= 1'b1;
                        en_bias     <= 1'b1;
                        en_dac      <= 1'b1;
                        preset      <= 1'b1;
                        dac_word    <= (cal_valid && enable) ? saved_word
                                     : preset_override_en ? preset_override : WORD_MID;
                        timer       <= 8'(BIAS_WAIT);
                        state       <= S_BIAS;
                    end
                end

                // Bias, then the ring with vctl preset
                S_BIAS: if (timer == 0) begin
                    en_vco <= 1'b1;
                    timer  <= full_run ? 8'(RING_WAIT) : 8'(PRESET_WAIT);
                    state  <= S_RING;
                end

                S_RING: if (timer == 0) begin
                    div_gate <= 1'b1;
                    if (full_run) begin
                        div_free <= 1'b1;
                        if (measuring) begin
                            fll_measure <= 1'b1;
                            state       <= S_MEASURE;
                        end else begin
                            cal_valid <= 1'b0;
                            fll_start <= 1'b1;
                            state     <= S_FLL;
                        end
                    end else begin
                        en_hm <= 1'b1;
                        timer <= 8'(RING_WAIT);
                        state <= S_CLOSE;
                    end
                end

                S_MEASURE: if (fll_done) state <= S_STOP;

                S_FLL: begin
                    dac_word <= WORD_MID;
                    if (fll_done) begin
                        trim_start <= 1'b1;
                        state      <= S_TRIM;
                    end
                end

                S_TRIM: begin
                    dac_word <= trim_word;
                    if (trim_done && trim_fail) begin
                        fail_event <= 1'b1;
                        state      <= S_STOP;
                    end else if (trim_done) begin
                        saved_word <= preset_override_en ? preset_override : trim_preset;
                        dac_word   <= preset_override_en ? preset_override : trim_preset;
                        timer      <= 8'(PRESET_WAIT);
                        state      <= S_PRESET;
                    end
                end

                // Stop the divider, then restart it on an IF edge
                // Open the preset switch and capture the held vctl, which gives the
                // comparator's offset against the preset word
                S_PRESET: if (timer == 0) begin
                    div_free   <= 1'b0;
                    en_hm      <= 1'b1;
                    preset     <= 1'b0;
                    sar_offset <= 1'b1;
                    sar_word   <= '0;
                    sar_bit    <= 3'd7;
                    sar_phase  <= '0;
                    state      <= S_SAR;
                end

                S_CLOSE: begin
                    if (timer == 0) div_release <= 1'b1;
                    if (div_release && div_released) begin
                        closed      <= 1'b1;
                        en_cp       <= 1'b1;
                        preset      <= 1'b0;
                        check_start <= 1'b1;
                        monitor     <= 1'b1;
                        state       <= S_CHECK;
                    end
                end

                S_CHECK: begin
                    if (check_pass) begin
                        lock      <= 1'b1;
                        lol       <= 1'b0;
                        cal_valid <= 1'b1;
                        retried   <= 1'b0;
                        waking    <= 1'b0;
                        state     <= S_LOCKED;
                    end else if (check_fail) begin
                        monitor <= 1'b0;
                        if (waking) begin
                            lol       <= 1'b1;
                            lol_event <= 1'b1;
                        end
                        if (retried) begin
                            fail_event <= 1'b1;
                            state      <= S_STOP;
                        end else begin
                            retried     <= 1'b1;
                            rerun_event <= waking;
                            state       <= S_REOPEN;
                        end
                    end
                end

                // Hold the DAC at mid-window for the tracking comparisons
                S_LOCKED: begin
                    dac_word <= track_enable ? WORD_MID : saved_word;
                    if (loss) begin
                        lock      <= 1'b0;
                        lol       <= 1'b1;
                        lol_event <= 1'b1;
                        monitor   <= 1'b0;
                        if (rerun_enable) begin
                            rerun_event <= 1'b1;
                            retried     <= 1'b1;
                            state       <= S_REOPEN;
                        end
                    end
                end

                // Open the loop for another band search
                S_REOPEN: begin
                    en_cp       <= 1'b0;
                    en_hm       <= 1'b0;
                    closed      <= 1'b0;
                    div_release <= 1'b0;
                    preset      <= 1'b1;
                    dac_word    <= WORD_MID;
                    waking      <= 1'b0;
                    full_run    <= 1'b1;
                    timer       <= 8'(PRESET_WAIT);
                    state       <= S_RING;
                end

                // Capture vctl into the preset word, MSB first
                S_SAR: begin
                    sar_phase <= sar_phase + 1'b1;
                    case (sar_phase)
                        4'd0: dac_word <= sar_word | (8'd1 << sar_bit);
                        4'd3: cmpclk <= 1'b1;
                        4'd4: cmpclk <= 1'b0;
                        4'(SAR_STEP - 1): begin
                            if (cmpq) sar_word <= dac_word;
                            sar_phase <= '0;
                            if (sar_bit == 0 && sar_offset) begin
                                offset_code <= $signed({1'b0, sar_result}) - $signed({1'b0, saved_word});
                                dac_word    <= saved_word;
                                preset      <= 1'b1;
                                sar_offset  <= 1'b0;
                                timer       <= 8'(RING_WAIT);
                                state       <= S_CLOSE;
                            end else if (sar_bit == 0) begin
                                saved_word <= corrected[9] ? 8'd0 : corrected[8] ? 8'd255 : corrected[7:0];
                                state      <= S_STOP;
                            end else begin
                                sar_bit <= sar_bit - 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end

                // Pump off, divider stopped and gated, then everything else
                S_STOP: begin
                    en_cp    <= 1'b0;
                    preset   <= 1'b0;
                    cmpclk   <= 1'b0;
                    monitor  <= 1'b0;
                    closed   <= 1'b0;
                    lock     <= 1'b0;
                    div_release <= 1'b0;
                    div_free    <= 1'b0;
                    if (!div_release && !div_free && !div_released) begin
                        div_gate    <= 1'b0;
                        en_hm       <= 1'b0;
                        en_vco      <= 1'b0;
                        en_bias     <= 1'b0;
                        en_dac      <= 1'b0;
                        core_enable <= 1'b0;
                        dac_word    <= saved_word;
                        if (fail_event || failed) state <= S_FAIL;
                        else state <= S_SLEEP;
                    end
                end

                S_SLEEP: if (!standby) state <= S_OFF;

                S_FAIL: if (!enable || recal) state <= S_OFF;

                default: state <= S_OFF;
            endcase

            // Standby, disable or recalibration from any running state
            if (running) begin
                if (state == S_LOCKED && standby && enable && !preset_override_en) begin
                    lock      <= 1'b0;
                    monitor   <= 1'b0;
                    sar_word   <= '0;
                    sar_bit    <= 3'd7;
                    sar_phase  <= '0;
                    sar_offset <= 1'b0;
                    state      <= S_SAR;
                end else if (want_off || (recal && !measuring)) begin
                    if (recal) cal_valid <= 1'b0;
                    state <= S_STOP;
                end
            end
            if (state == S_SLEEP && !enable) cal_valid <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) failed <= 1'b0;
        else if (fail_event) failed <= 1'b1;
        else if (state == S_OFF) failed <= 1'b0;
    end

    assign tracking     = state == S_LOCKED && track_enable && !standby;
    assign track_center = state == S_RING && full_run;
    assign en_obuf  = closed;
    assign busy   = (running && state != S_LOCKED) || (state == S_SAR && sar_offset);
    assign asleep = (state == S_SLEEP);
endmodule
