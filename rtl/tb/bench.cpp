// Self-checking bench of papyx_ctrl around the analog model
#include <cstdarg>

#include "Vpapyx_ctrl___024root.h"
#include "sim.h"
#include "verilated_cov.h"

namespace {

int passed = 0, failed = 0;

void check(bool ok, const char* format, ...) {
    va_list args;
    va_start(args, format);
    std::printf("  %s ", ok ? "ok  " : "FAIL");
    std::vprintf(format, args);
    std::printf("\n");
    va_end(args);
    (ok ? passed : failed)++;
}

constexpr uint8_t CTRL = 0x00, FRAC = 0x04, FLO = 0x08, BAND = 0x0C, ICP = 0x10, PRESET = 0x14,
                  GAIN = 0x18, DAC_LSB = 0x1C, STATUS = 0x20, RESULT = 0x24, KVCO = 0x28,
                  COUNT = 0x2C, RERUNS = 0x30, TRACK_PERIOD = 0x34, TRACK_WORD = 0x38,
                  BAND_MAX = 0x3C;
constexpr uint32_t ENABLE = 0x01, RECAL = 0x02, MEASURE = 0x04, BAND_OVR = 0x08, ICP_OVR = 0x10,
                   PRESET_OVR = 0x20, RERUN = 0x40, TRACK = 0x80;
constexpr uint32_t S_LOCK = 0x01, S_LOL = 0x02, S_CAL_VALID = 0x04, S_CAL_FAIL = 0x08,
                   S_BAD_WRITE = 0x10, S_BUSY = 0x20, S_ASLEEP = 0x40;
constexpr double GAIN_TARGET = 17.9;    // uA GHz/V
constexpr double TIMEOUT = 300e-6;

// Sequencer states, as numbered in seq.sv
constexpr int ST_FLL = 3, ST_TRIM = 4, ST_LOCKED = 8, ST_SAR = 10, ST_MEASURE = 13;

VerilatedContext* context;
std::map<std::string, Tuning> tunings;

// Keep every model until the coverage is written, because its counters live in the model
std::vector<std::unique_ptr<Sim>> models;

// Breaches of the tracking rules, counted over every case
struct TrackRules {
    int off_mid_in_search = 0, stray_clocks = 0, clocks_while_disabled = 0;
} rules;

// Watch the tracking word and the comparator clock against the sequencer's state
void observe(Sim* sim) {
    const auto* root = sim->dut->rootp;
    auto state = std::make_shared<int>(0);
    auto clock = std::make_shared<bool>(false);
    sim->observer = [sim, root, state, clock] {
        int now_state = root->papyx_ctrl__DOT__sequencer__DOT__state;
        if ((now_state == ST_FLL || now_state == ST_TRIM || now_state == ST_MEASURE) && sim->dut->track != TRACK_START)
            ++rules.off_mid_in_search;
        if (sim->dut->cmpclk && !*clock) {
            if (*state != ST_SAR && *state != ST_LOCKED) ++rules.stray_clocks;
            if (*state == ST_LOCKED && !root->papyx_ctrl__DOT__track_enable) ++rules.clocks_while_disabled;
        }
        *state = now_state;
        *clock = sim->dut->cmpclk;
    };
}

Sim* make_sim(const std::string& corner, double flo) {
    models.push_back(std::make_unique<Sim>(context, &tunings.at(corner), flo));
    observe(models.back().get());
    return models.back().get();
}

struct Result {
    int band, icp, word;
    double kvco;
};

Result result(Sim& sim) {
    uint32_t r = sim.read(RESULT);
    return {int(r & 0x1F), int((r >> 8) & 0x3F), int((r >> 16) & 0xFF), sim.read(KVCO) / 1000.0};
}

// Find the band whose mid-window frequency is nearest the target
int expected_band(const Sim& sim) {
    double vmid = sim.plant.dac_volts(120), target = sim.plant.target(), best = 1e99;
    int band = -1;
    for (int b = 0; b < 32; ++b) {
        double error = std::fabs(sim.plant.tuning->frequency(b, vmid) - target);
        if (error < best) { best = error; band = b; }
    }
    return band;
}

Sim* start(const std::string& corner, double flo, uint32_t frac) {
    Sim* sim = make_sim(corner, flo);
    sim->write(FRAC, frac);
    sim->write(FLO, uint32_t(std::lround(flo / 1e6)));
    sim->write(CTRL, ENABLE | RERUN | TRACK);
    return sim;
}

// Check band, reach, trim and preset word after power-up
Result power_up(const std::string& corner, double flo, uint32_t frac) {
    std::printf("case power-up, %s, f_LO %.2f GHz, word 0x%04X\n", corner.c_str(), flo / 1e9, frac);
    Sim* sim = start(corner, flo, frac);
    bool locked = sim->run_to_lock(TIMEOUT);
    Result r = result(*sim);
    const Tuning& tuning = *sim->plant.tuning;
    double target = sim->plant.target();
    int expected = expected_band(*sim);
    double near_expected = std::fabs(tuning.frequency(expected, sim->plant.dac_volts(120)) - target);
    double near_chosen = std::fabs(tuning.frequency(r.band, sim->plant.dac_volts(120)) - target);
    check(locked, "lock after %.1f us", sim->lock_time * 1e6);
    check(r.band == expected || near_chosen < near_expected + 0.002 * target,
          "band %d (nearest at mid-window %d)", r.band, expected);
    check(tuning.frequency(r.band, 0.2) <= target && tuning.frequency(r.band, 0.5) >= target,
          "band %d reaches %.4f GHz within 0.2-0.5 V", r.band, target / 1e9);
    check(sim->f_vco() > 4.0 * flo, "ring %.4f GHz above 4 f_LO %.4f GHz", sim->f_vco() / 1e9, 4 * flo / 1e9);
    double v_low = sim->plant.dac_volts(92), v_high = sim->plant.dac_volts(148);
    double kvco = (tuning.frequency(r.band, v_high) - tuning.frequency(r.band, v_low)) / (v_high - v_low) / 1e9;
    check(std::fabs(r.kvco / kvco - 1.0) < 0.03, "K_vco estimate %.3f GHz/V, model %.3f", r.kvco, kvco);
    check(std::fabs(r.icp - GAIN_TARGET / kvco) <= 0.6, "icp %d for %.2f uA GHz/V (I K = %.2f)",
          r.icp, GAIN_TARGET, r.icp * kvco);
    double f_preset = tuning.frequency(r.band, sim->plant.dac_volts(r.word));
    check(std::fabs(f_preset / target - 1.0) < 0.005, "preset word %d gives %.4f GHz for %.4f GHz",
          r.word, f_preset / 1e9, target / 1e9);
    sim->run(sim->now + 30e-6);
    check(sim->dut->lock && !sim->lol_seen && !(sim->read(STATUS) & S_LOL) && sim->read(RERUNS) == 0,
          "lock held for 30 us with no loss and no re-run");
    return r;
}

// Count a divider faster and slower than clk_lo4
void image_counts() {
    std::printf("case counts at the target and its image, f_LO 1.60 GHz\n");
    Sim* sim = make_sim("tt", 1.6e9);
    sim->write(FLO, 1600);
    uint32_t counts[2];
    const double ring[2] = {426.667e6 * 16, 373.333e6 * 16};
    for (int i = 0; i < 2; ++i) {
        sim->plant.forced_f = ring[i];
        sim->write(CTRL, RERUN | MEASURE | TRACK);
        sim->run(sim->now + 12e-6);
        counts[i] = sim->read(COUNT);
        double expected = 2048.0 * ring[i] / 16 / 400e6;
        check(std::fabs(counts[i] - expected) <= 2, "clk_div %.1f MHz: count %u, expected %.1f",
              ring[i] / 16e6, counts[i], expected);
    }
    double ratio = double(counts[0]) / counts[1];
    check(std::fabs(ratio - 1.1429) < 0.005, "counts differ by %.1f %%", (ratio - 1) * 100);
}

Sim* locked_at(double flo, uint32_t frac, Result& r, double cmp_offset = 0.002,
               uint32_t ctrl = ENABLE | RERUN | TRACK) {
    Sim* sim = make_sim("tt", flo);
    sim->plant.cmp_offset = cmp_offset;
    sim->write(FRAC, frac);
    sim->write(FLO, uint32_t(std::lround(flo / 1e6)));
    sim->write(CTRL, ctrl);
    bool locked = sim->run_to_lock(TIMEOUT);
    check(locked, "locked at %.2f GHz before the case", flo / 1e9);
    sim->run(sim->now + 5e-6);
    r = result(*sim);
    return sim;
}

// Comparator's threshold against the mid-window word
double track_threshold(const Sim& sim) { return sim.plant.dac_volts(120) + sim.plant.cmp_offset; }

// Run until tracking brings vctl to that threshold
bool settle_track(Sim* sim, double limit) {
    for (double end = sim->now + limit; sim->now < end;) {
        sim->run(sim->now + 0.5e-6);
        if (std::fabs(sim->plant.vctl - track_threshold(*sim)) < 0.5e-3) return true;
    }
    return false;
}

void standby_and_wake(double flo, int direction) {
    std::printf("case standby for 5 us and wake, f_LO %.2f GHz, comparator offset 8 mV, ring 0.5 %% slow\n", flo / 1e9);
    Result before;
    Sim* sim = locked_at(flo, 24123, before, 0.008);

    // Move the tracking word well away from mid first
    sim->plant.drift = 0.995;
    bool settled = settle_track(sim, 100e-6);
    int word = sim->dut->track;
    check(settled && (word - TRACK_START) * direction > 50, "tracking settled at word %d, vctl %.1f mV", word, sim->plant.vctl * 1e3);
    double vctl = sim->plant.vctl;
    sim->dut->standby = 1;
    sim->run(sim->now + 1e-6);
    int word_at_sleep = sim->dut->track;
    check(std::abs(word_at_sleep - word) <= 1, "word %d kept at standby entry", word_at_sleep);

    // Watch the gated clocks through the rest of standby
    const auto* root = sim->dut->rootp;
    int gated_edges = 0;
    bool core = false, divider = false, config = false;
    for (double end = sim->now + 4e-6; sim->now < end;) {
        sim->run(sim->now + 0.5e-9);
        gated_edges += (root->papyx_ctrl__DOT__clk_core && !core) +
                       (root->papyx_ctrl__DOT__clk_div_gated && !divider) +
                       (root->papyx_ctrl__DOT__registers__DOT__clk_config && !config);
        core = root->papyx_ctrl__DOT__clk_core;
        divider = root->papyx_ctrl__DOT__clk_div_gated;
        config = root->papyx_ctrl__DOT__registers__DOT__clk_config;
    }
    check(gated_edges == 0, "core, divider and configuration clocks stopped in standby (%d edges)", gated_edges);
    check(sim->dut->track == word_at_sleep && sim->read(TRACK_WORD) == uint32_t(word_at_sleep),
          "word %d held through standby and readable", int(sim->dut->track));
    uint32_t status = sim->read(STATUS);
    Result saved = result(*sim);
    check(!sim->lock_in_standby && !sim->dut->lock, "lock low in standby");
    check(!sim->outputs_on_in_standby, "bias, ring, mixer, pump, DAC and buffer off in standby");
    check(sim->dut->rst_div && !sim->plant.div_running, "divider stopped in standby");
    check((status & S_ASLEEP) && (status & S_CAL_VALID), "status asleep with calibration valid (0x%02X)", status);
    double captured = sim->plant.dac_volts(saved.word);
    check(std::fabs(captured - vctl) <= 1.5 * sim->plant.dac_lsb,
          "saved word %d (%.1f mV) for vctl %.1f mV", saved.word, captured * 1e3, vctl * 1e3);
    sim->lock_seen = false;
    double wake = sim->now;
    sim->dut->standby = 0;
    while (!sim->dut->en_vco && sim->now < wake + 1e-6) sim->run(sim->now + 0.5e-9);
    check(sim->dut->en_vco && sim->dut->track == word_at_sleep, "word %d drives the ring at the wake",
          int(sim->dut->track));
    sim->run(wake + 1e-6);
    check(sim->lock_seen && sim->lock_time - wake <= 1e-6, "lock %.0f ns after wake",
          sim->lock_seen ? (sim->lock_time - wake) * 1e9 : -1.0);
    sim->run(sim->now + 10e-6);
    Result after = result(*sim);
    check(!sim->lol_seen && !(sim->read(STATUS) & S_LOL), "no loss of lock");
    check(sim->read(RERUNS) == 0, "no re-run");
    check(after.band == before.band && after.icp == before.icp, "band %d and icp %d kept", after.band, after.icp);
}

void tracking_steps() {
    std::printf("case tracking steps towards mid-window\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 24123, r);
    double lo4 = 4.0 / 1.46e9;
    check(sim->dut->d == 120 && !sim->dut->preset, "DAC at word 120 with the preset switch open (word %d)",
          int(sim->dut->d));
    check(sim->read(TRACK_PERIOD) == 64, "TRACK_PERIOD 64 from reset");
    double vctl_lock = sim->plant.dac_volts(r.word);
    bool settled = settle_track(sim, 100e-6);
    int word = sim->dut->track;
    bool toward = (vctl_lock > track_threshold(*sim)) == (word > TRACK_START);
    check(settled && toward, "locked near %.1f mV, settled at %.1f mV (threshold %.1f mV) with word %d",
          vctl_lock * 1e3, sim->plant.vctl * 1e3, track_threshold(*sim) * 1e3, word);
    check(std::abs(int(sim->read(TRACK_WORD)) - int(sim->dut->track)) <= 1, "word readable in TRACK (%u)",
          sim->read(TRACK_WORD));

    // Move the ring both ways and count the steps in 3 us
    for (double factor : {0.997, 1.003 / 0.997}) {
        sim->plant.drift *= factor;
        sim->run(sim->now + 10e-9);
        double offset = sim->plant.vctl - track_threshold(*sim);
        int before = sim->dut->track;
        sim->run(sim->now + 3e-6);
        int moved = int(sim->dut->track) - before;
        int expected = int(3e-6 / (64 * lo4));
        bool right = offset > 0 ? moved >= expected - 1 && moved <= expected + 1
                                : moved <= -expected + 1 && moved >= -expected - 1;
        check(right, "vctl %+.1f mV from the threshold: word moved %+d in 3 us (%d periods)",
              offset * 1e3, moved, expected);
        settled = settle_track(sim, 100e-6);
        check(settled && sim->dut->lock, "settled again at word %d, lock held", int(sim->dut->track));
    }
    check(sim->read(RERUNS) == 0 && !sim->lol_seen, "no loss of lock, no re-run");
}

void tracking_ramp() {
    std::printf("case temperature ramp of 1.1 MHz/us, f_LO 1.32 GHz, 0.3 MHz a code\n");
    Result r;
    Sim* sim = locked_at(1.32e9, 24123, r);
    sim->plant.track_lsb = 0.3e6;
    check(settle_track(sim, 100e-6), "settled at word %d", int(sim->dut->track));
    double rate = 1.1e12 / sim->plant.target();
    for (double sign : {-1.0, 1.0}) {
        int before = sim->dut->track;
        double worst = 0;
        sim->plant.drift_rate = sign * rate;
        for (double end = sim->now + 20e-6; sim->now < end;) {
            sim->run(sim->now + 0.1e-6);
            worst = std::max(worst, std::fabs(sim->plant.vctl - track_threshold(*sim)));
        }
        sim->plant.drift_rate = 0;
        int moved = int(sim->dut->track) - before;
        check(worst < 1e-3 && moved * sign < -60 && sim->dut->lock,
              "ring %s: word moved %+d in 20 us, vctl within %.2f mV of the threshold", sign < 0 ? "slowing" : "speeding",
              moved, worst * 1e3);
    }
}

void tracking_disabled() {
    std::printf("case tracking disabled by its bit\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 24123, r, 0.002, ENABLE | RERUN);
    sim->plant.drift *= 0.997;
    int clocks = sim->cmp_clocks;
    sim->run(sim->now + 10e-6);
    check(sim->dut->track == TRACK_START && sim->read(TRACK_WORD) == TRACK_START && sim->cmp_clocks == clocks,
          "cleared: word %d, no comparator clock in 10 us", TRACK_START);
    check(sim->dut->d == r.word, "DAC kept at the preset word %d (%d)", r.word, int(sim->dut->d));
    sim->write(CTRL, ENABLE | RERUN | TRACK);
    sim->run(sim->now + 3e-6);
    check(sim->dut->track > TRACK_START + 10 && sim->dut->d == 120, "set: word %d after 3 us, DAC at word %d",
          int(sim->dut->track), int(sim->dut->d));
    sim->write(CTRL, ENABLE | RERUN);
    int held = sim->dut->track;
    sim->run(sim->now + 3e-6);
    check(sim->dut->track == held && sim->dut->d == r.word && sim->dut->lock,
          "cleared again: word held at %d, DAC back at the preset word", held);
}

void tracking_saturates() {
    std::printf("case tracking word saturates at both ends, TRACK_PERIOD 8\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 24123, r);
    sim->write(TRACK_PERIOD, 8);
    check(sim->read(TRACK_PERIOD) == 8, "TRACK_PERIOD reads 8");
    const int ends[2] = {TRACK_TOP, 0};
    const double drifts[2] = {0.70, 1.32};
    for (int i = 0; i < 2; ++i) {
        // Ramp the ring over 200 us, slower than the word can walk, so the loop stays locked
        const double ramp = 200e-6;
        double start = sim->now;
        sim->plant.drift_rate = (drifts[i] - sim->plant.drift) / ramp;
        sim->run(start + ramp);
        sim->plant.drift_rate = 0;
        sim->plant.drift = drifts[i];
        while (sim->dut->track != ends[i] && sim->now < start + 2 * ramp) sim->run(sim->now + 0.5e-6);
        double reached = sim->now - start;
        int moves = sim->track_moves;
        sim->run(sim->now + 5e-6);
        check(sim->dut->track == ends[i] && sim->track_moves == moves && sim->dut->lock,
              "ring x%.2f: word reaches %d after %.1f us and stays there for 5 us (word %d, lock %d)", drifts[i], ends[i],
              reached * 1e6, int(sim->dut->track), int(sim->dut->lock));
    }
}

void standby_during_comparison() {
    std::printf("case standby raised 0 to 7 cycles after a tracking comparison starts\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 24123, r, 0.004);
    double lo4 = 4.0 / 1.46e9;
    settle_track(sim, 100e-6);
    int bad_words = 0, bad_clocks = 0, moved_in_standby = 0, late_locks = 0, missed = 0;
    for (int k = 0; k < 8; ++k) {
        // Find the next tracking comparison, at most two periods away
        double end = sim->now + 128 * lo4;
        while (sim->dut->cmpclk && sim->now < end) sim->run(sim->now + lo4 / 4);
        while (!sim->dut->cmpclk && sim->now < end) sim->run(sim->now + lo4 / 4);
        if (!sim->dut->cmpclk) ++missed;
        sim->run(sim->now + k * lo4);
        double vctl = sim->plant.vctl;
        int word = sim->dut->track, clocks = sim->cmp_clocks;
        sim->dut->standby = 1;
        sim->run(sim->now + 2e-6);
        Result saved = result(*sim);
        if (std::fabs(sim->plant.dac_volts(saved.word) - vctl) > 1.5 * sim->plant.dac_lsb) ++bad_words;
        if (sim->cmp_clocks - clocks != 8) ++bad_clocks;
        if (std::abs(int(sim->dut->track) - word) > 1 || sim->read(TRACK_WORD) != sim->dut->track) ++moved_in_standby;
        sim->lock_seen = false;
        double wake = sim->now;
        sim->dut->standby = 0;
        sim->run(wake + 1e-6);
        if (!sim->lock_seen || sim->lock_time - wake > 1e-6) ++late_locks;
        sim->run(sim->now + 1e-6);
    }
    check(missed == 0, "a tracking comparison found before each standby (%d missed)", missed);
    check(bad_words == 0, "saved word within 1.5 codes of vctl at every phase (%d misses)", bad_words);
    check(bad_clocks == 0, "eight comparator clocks in each capture (%d captures otherwise)", bad_clocks);
    check(moved_in_standby == 0, "word kept through each standby (%d moved)", moved_in_standby);
    check(late_locks == 0 && sim->read(RERUNS) == 0, "lock within 1 us of each wake, no re-run (%d late)", late_locks);
}

void tracking_rules() {
    std::printf("case tracking rules over every case above\n");
    int moves = 0, unlocked = 0, jumps = 0;
    for (const auto& model : models) {
        moves += model->track_moves;
        unlocked += model->track_moves_unlocked;
        jumps += model->track_jumps;
    }
    check(rules.off_mid_in_search == 0, "word at the start word during every band search, trim and measure (%d breaches)",
          rules.off_mid_in_search);
    check(moves > 0 && unlocked == 0, "%d moves, none while unlocked (%d)", moves, unlocked);
    check(jumps == 0, "every move one code, no wrap (%d jumps)", jumps);
    check(rules.stray_clocks == 0, "comparator clocked only in captures and while locked (%d strays)",
          rules.stray_clocks);
    check(rules.clocks_while_disabled == 0, "no tracking comparison while disabled (%d)", rules.clocks_while_disabled);
}

void band_limit() {
    std::printf("case band search under a divider limit, f_LO 1.60 GHz\n");
    for (int limit : {26, 22}) {
        Sim* sim = make_sim("tt", 1.6e9);
        sim->write(BAND_MAX, limit);
        sim->write(FRAC, 24123);
        sim->write(FLO, 1600);
        sim->write(CTRL, ENABLE | RERUN | TRACK);
        bool locked = sim->run_to_lock(TIMEOUT);
        int highest = *std::max_element(sim->bands_visited.begin(), sim->bands_visited.end());
        uint32_t status = sim->read(STATUS);
        if (limit == 26)
            check(locked && sim->dut->band == 24 && highest <= limit, "BAND_MAX %d: lock in band %d, highest band visited %d",
                  limit, int(sim->dut->band), highest);
        else
            check(!locked && (status & S_CAL_FAIL) && highest <= limit,
                  "BAND_MAX %d: target out of reach flagged (0x%02X), highest band visited %d", limit, status, highest);
    }
}

void standby_during_calibration() {
    std::printf("case standby raised during the band search\n");
    Sim* sim = start("tt", 1.46e9, 24123);
    sim->run(sim->now + 20e-6);
    sim->dut->standby = 1;
    sim->run(sim->now + 1e-6);
    uint32_t status = sim->read(STATUS);
    check(!(status & S_CAL_VALID) && (status & S_ASLEEP), "asleep, calibration not valid (0x%02X)", status);
    sim->run(sim->now + 2e-6);
    sim->dut->standby = 0;
    bool locked = sim->run_to_lock(TIMEOUT);
    Result r = result(*sim);
    check(!sim->lock_in_standby, "no lock claimed in standby");
    check(locked && r.band == expected_band(*sim), "full calibration after wake: lock, band %d", r.band);
}

void word_step() {
    std::printf("case word steps while locked\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 0x0001, r);
    sim->write(FRAC, 0xFFFF);
    sim->run(sim->now + 20e-6);
    sim->write(FRAC, 0x0001);
    sim->run(sim->now + 20e-6);
    check(sim->dut->lock && !sim->lol_seen, "lock held, no lol");
    check(sim->read(RERUNS) == 0 && !(sim->read(STATUS) & S_LOL), "no re-run, status clear");
}

void injected_if_edge() {
    std::printf("case one injected IF edge\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 24123, r);
    sim->inject_if_edge();
    bool seen = false;
    for (int i = 0; i < 20 && !seen; ++i) {
        sim->run(sim->now + 0.5e-6);
        seen = sim->read(STATUS) & S_LOL;
    }
    check(seen, "lol seen in the status on the 50 MHz bus");
    bool relocked = sim->run_to_lock(TIMEOUT);
    sim->run(sim->now + 20e-6);
    check(relocked && sim->dut->lock && !sim->dut->lol, "locked again, lol pin low");
    check(sim->read(RERUNS) == 1, "exactly one re-run (%u)", sim->read(RERUNS));
    sim->write(STATUS, S_LOL);
    check(!(sim->read(STATUS) & S_LOL), "lol cleared by writing 1");
}

void calibration_impossible() {
    std::printf("case target outside every band\n");
    tunings["slow"] = tunings.at("tt");
    tunings["slow"].scale = 0.6;
    Sim* sim = start("slow", 1.6e9, 24123);
    bool locked = sim->run_to_lock(TIMEOUT);
    sim->run(sim->now + 2e-6);
    uint32_t status = sim->read(STATUS);
    check(!locked && !sim->lock_seen, "no lock claimed");
    check(status & S_CAL_FAIL, "calibration failure flagged (0x%02X)", status);
    check(!(status & S_BUSY), "the search has ended");
    check(!sim->dut->en_cp && !sim->dut->en_vco, "loop left open and the ring off");
}

void ring_without_gain() {
    std::printf("case a ring whose frequency does not move with vctl\n");
    Tuning& flat = tunings["flat"];
    flat = tunings.at("tt");
    for (auto& band : flat.points) {
        double middle = tunings.at("tt").frequency(band.first, 0.35);
        for (auto& point : band.second) point.second = middle;
    }
    Sim* sim = start("flat", 1.46e9, 24123);
    bool locked = sim->run_to_lock(TIMEOUT);
    uint32_t status = sim->read(STATUS);
    check(!locked && (status & S_CAL_FAIL) && !(status & S_BUSY), "trim failure flagged, no lock (0x%02X)", status);
}

void closing_fails() {
    std::printf("case closing gives no lock once, then twice\n");
    {
        Sim* sim = make_sim("tt", 1.46e9);
        sim->plant.fail_closes = 1;
        sim->write(FRAC, 24123);
        sim->write(CTRL, ENABLE | RERUN | TRACK);
        bool locked = sim->run_to_lock(TIMEOUT);
        uint32_t status = sim->read(STATUS);
        check(locked && !(status & (S_CAL_FAIL | S_LOL)), "band search retried, lock (0x%02X)", status);
    }
    {
        Sim* sim = make_sim("tt", 1.46e9);
        sim->plant.fail_closes = 2;
        sim->write(FRAC, 24123);
        sim->write(CTRL, ENABLE | RERUN | TRACK);
        bool locked = sim->run_to_lock(TIMEOUT);
        uint32_t status = sim->read(STATUS);
        check(!locked && (status & S_CAL_FAIL), "second failure flagged, no lock (0x%02X)", status);
    }
}

void wake_check_fails() {
    std::printf("case the ring drifts out of reach in standby\n");
    Result before;
    Sim* sim = locked_at(1.46e9, 24123, before);
    sim->dut->standby = 1;
    sim->run(sim->now + 3e-6);
    sim->plant.drift = 1.08;
    sim->dut->standby = 0;
    sim->run(sim->now + 1e-6);
    check(!sim->dut->lock, "no lock claimed after the wake");
    bool locked = sim->run_to_lock(TIMEOUT);
    Result after = result(*sim);
    check(locked && after.band != before.band, "re-run found band %d (was %d)", after.band, before.band);
    check(sim->read(STATUS) & S_LOL, "lol flagged");
    check(sim->read(RERUNS) == 1, "one re-run (%u)", sim->read(RERUNS));
}

void overrides_and_controls() {
    std::printf("case overrides, recalibration and disable\n");
    Sim* sim = make_sim("tt", 1.46e9);
    sim->write(FRAC, 24123);
    sim->write(BAND, 22);
    sim->write(ICP, 20);
    sim->write(PRESET, 136);
    sim->write(CTRL, ENABLE | RERUN | BAND_OVR | ICP_OVR | PRESET_OVR | TRACK);
    bool locked = sim->run_to_lock(TIMEOUT);
    Result r = result(*sim);
    check(locked && sim->dut->band == 22 && sim->dut->icp == 20 && r.word == 136,
          "overrides used: band %d, icp %d, word %d", int(sim->dut->band), int(sim->dut->icp), r.word);
    sim->dut->standby = 1;
    sim->run(sim->now + 2e-6);
    sim->dut->standby = 0;
    sim->run(sim->now + 2e-6);
    check(sim->dut->lock && result(*sim).word == 136, "standby keeps the preset override");
    sim->write(CTRL, ENABLE | RERUN | TRACK);
    sim->write(CTRL, ENABLE | RERUN | RECAL | TRACK);
    sim->run(sim->now + 2e-6);
    check(!sim->dut->lock, "recalibration drops lock");
    locked = sim->run_to_lock(TIMEOUT);
    check(locked && sim->dut->band == expected_band(*sim), "recalibrated to band %d", int(sim->dut->band));
    int icp = result(*sim).icp;
    sim->write(CTRL, RERUN | TRACK);
    sim->run(sim->now + 2e-6);
    check(!sim->dut->lock && !sim->dut->en_vco && !sim->dut->en_bias, "disable turns the core off");
    sim->write(GAIN, 2 * 4582);
    sim->write(DAC_LSB, 1755);
    sim->write(CTRL, ENABLE | TRACK);
    locked = sim->run_to_lock(TIMEOUT);
    check(locked && std::abs(result(*sim).icp - 2 * icp) <= 1, "double gain target doubles icp (%d, was %d)",
          result(*sim).icp, icp);
}

void reset_while_locked() {
    std::printf("case reset while locked\n");
    Result r;
    Sim* sim = locked_at(1.46e9, 24123, r);
    sim->dut->rst_n = 0;
    sim->drive();
    sim->run(sim->now + 50e-9);
    auto& d = *sim->dut;
    check(!d.lock && !d.lol && !d.en_bias && !d.en_vco && !d.en_hm && !d.en_cp && !d.en_obuf && !d.en_dac &&
          !d.preset && d.rst_div && d.m == 1 && d.track == TRACK_START, "every output back to its reset value");
    sim->dut->rst_n = 1;
    sim->drive();
    sim->run(sim->now + 1e-6);
    check(sim->read(FRAC) == 0x8000 && sim->read(RESULT) == 0 && sim->read(STATUS) == 0 &&
          sim->read(CTRL) == (RERUN | TRACK) && sim->read(TRACK_PERIOD) == 64 && sim->read(TRACK_WORD) == TRACK_START &&
          sim->read(BAND_MAX) == 31,
          "registers back to their reset values");
}

void bad_writes() {
    std::printf("case writes out of range\n");
    Sim* sim = make_sim("tt", 1.46e9);
    const uint8_t mapped[] = {CTRL, FRAC, FLO, BAND, ICP, PRESET, GAIN, DAC_LSB, RESULT, KVCO, COUNT, RERUNS,
                              TRACK_PERIOD, TRACK_WORD, BAND_MAX};
    auto snapshot = [&] {
        std::vector<uint32_t> values;
        for (uint8_t a : mapped) values.push_back(sim->read(a));
        values.push_back(sim->read(STATUS) & ~S_BAD_WRITE);
        return values;
    };
    struct Bad { uint8_t address; uint32_t data; const char* what; };
    const Bad cases[] = {
        {FRAC, 0x0000, "integer ratio"}, {FRAC, 0x10000, "word over 16 bits"},
        {BAND, 32, "band 32"}, {ICP, 64, "icp 64"}, {PRESET, 256, "preset word 256"},
        {FLO, 1319, "f_LO 1319 MHz"}, {FLO, 1601, "f_LO 1601 MHz"}, {0x40, 1, "unmapped address"},
        {RESULT, 0, "read-only result"}, {CTRL, 0x100, "control bit 8"}, {GAIN, 0, "gain target 0"},
        {DAC_LSB, 0, "DAC step 0"}, {STATUS, 0x01, "read-only status bit"},
        {TRACK_PERIOD, 7, "tracking period 7"}, {TRACK_PERIOD, 0x10000, "tracking period over 16 bits"},
        {TRACK_WORD, 2048, "read-only tracking word"}, {BAND_MAX, 32, "band limit 32"},
    };
    for (const Bad& bad : cases) {
        auto before = snapshot();
        bool error = false;
        sim->write(bad.address, bad.data, &error);
        sim->run(sim->now + 200e-9);
        auto after = snapshot();
        uint32_t status = sim->read(STATUS);
        check(error && (status & S_BAD_WRITE) && before == after, "%s refused, flagged, nothing changed", bad.what);
        sim->write(STATUS, S_BAD_WRITE);
        check(!(sim->read(STATUS) & S_BAD_WRITE), "flag cleared by writing 1");
    }
    bool error = false;
    sim->write(FLO, 1320, &error);
    check(!error && sim->read(FLO) == 1320 && !(sim->read(STATUS) & S_BAD_WRITE), "f_LO 1320 MHz accepted");
    sim->write(TRACK_PERIOD, 8, &error);
    check(!error && sim->read(TRACK_PERIOD) == 8, "tracking period 8 accepted");
    sim->read(0x40, &error);
    check(error, "read of an unmapped address answered with an error");
}

}  // namespace

int main(int argc, char** argv) {
    // Print each line as it comes, also into a pipe
    std::setvbuf(stdout, nullptr, _IOLBF, 0);

    std::string cases_dir = argc > 1 ? argv[1] : "tests/cases";
    std::string coverage = argc > 2 ? argv[2] : "";
    auto owner = std::make_unique<VerilatedContext>();
    context = owner.get();
    for (const char* corner : {"tt", "ss", "ff"}) {
        std::string error;
        if (!tunings[corner].read(cases_dir + "/tuning_" + corner + ".txt", error)) {
            std::fprintf(stderr, "bench: %s\n", error.c_str());
            return 2;
        }
    }

    // Power-up at both LO ends and the middle, then the corners' own rings
    for (double flo : {1.32e9, 1.46e9, 1.60e9}) power_up("tt", flo, 24123);
    power_up("tt", 1.60e9, 0xFFFF);
    power_up("tt", 1.42e9, 0x0001);
    for (const char* corner : {"ss", "ff"})
        for (double flo : {1.32e9, 1.60e9}) power_up(corner, flo, 24123);

    image_counts();
    // Run the wake at both LO ends and the middle; at 1.32 GHz the word settles below its start
    standby_and_wake(1.32e9, -1);
    standby_and_wake(1.46e9, 1);
    standby_and_wake(1.60e9, 1);
    tracking_steps();
    tracking_ramp();
    tracking_disabled();
    tracking_saturates();
    standby_during_comparison();
    band_limit();
    standby_during_calibration();
    word_step();
    injected_if_edge();
    calibration_impossible();
    ring_without_gain();
    closing_fails();
    wake_check_fails();
    overrides_and_controls();
    reset_while_locked();
    bad_writes();
    tracking_rules();

    if (!coverage.empty()) context->coveragep()->write(coverage.c_str());
    std::printf("%d passed, %d failed\n", passed, failed);
    models.clear();
    return 0;
}
