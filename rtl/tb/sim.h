// Event loop of papyx_ctrl and its analog model
#pragma once
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <initializer_list>
#include <string>

#include "plant.h"

// One --name value option of a tool: its value goes to a number or to a text
struct Option {
    const char* name;
    double* number;
    std::string* text;
};

// Read the command line as --name value pairs; an unknown name, a missing value or a number that
// does not parse prints why and returns false
inline bool read_options(const char* tool, int argc, char** argv, std::initializer_list<Option> options) {
    for (int i = 1; i < argc; i += 2) {
        std::string name = argv[i];
        const Option* found = nullptr;
        for (const Option& option : options)
            if (name == option.name) found = &option;
        if (!found || i + 1 >= argc) {
            std::fprintf(stderr, "%s: %s\n", tool, found ? "a value is missing" : ("unknown option " + name).c_str());
            return false;
        }
        std::string value = argv[i + 1];
        if (found->text) {
            *found->text = value;
            continue;
        }
        char* end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end) {
            std::fprintf(stderr, "%s: %s takes a number, not '%s'\n", tool, name.c_str(), value.c_str());
            return false;
        }
        *found->number = number;
    }
    return true;
}

struct Sim {
    VerilatedContext* context;
    std::unique_ptr<Vpapyx_ctrl> dut;
    Plant plant;

    double now = 0;                         // s
    double lo4_half, pclk_half = 10e-9;     // 50 MHz bus clock
    double next_lo4 = 0, next_pclk = 0;
    bool lo4 = false, pclk = false;
    int lo4_edges = 0;
    bool glitch = false;

    // watch
    bool lock_seen = false, lol_seen = false, lock_in_standby = false, outputs_on_in_standby = false;
    double lock_time = -1, standby_since = -1;
    std::vector<int> bands_visited;
    int track_last = TRACK_START, track_moves = 0, track_moves_unlocked = 0, track_jumps = 0, cmp_clocks = 0;
    bool lock_last = false, cmpclk_last = false;
    std::function<void()> observer;

    Sim(VerilatedContext* ctx, const Tuning* tuning, double flo_hz, uint32_t seed = 1)
        : context(ctx), dut(new Vpapyx_ctrl{ctx}) {
        plant.tuning = tuning;
        plant.flo = flo_hz;
        plant.random.seed(seed);
        lo4_half = 2.0 / flo_hz;
        dut->rst_n = 1;
        dut->standby = 0;
        dut->psel = dut->penable = dut->pwrite = 0;
        dut->paddr = 0;
        dut->pwdata = 0;
        dut->clk_div = dut->clk_lo4 = dut->ifd = dut->cmpq = dut->pclk = 0;
        dut->eval();

        // Reset with an edge, so the asynchronous branches of the unclocked domains run
        // Let the reset synchronisers release first, or their outputs start low and the
        // flops behind them never see an edge.
        run(30e-9);
        dut->rst_n = 0;
        dut->eval();
        run(100e-9);
        dut->rst_n = 1;
        dut->eval();
        run(now + 200e-9);
        track_last = dut->track;
        track_moves = track_moves_unlocked = track_jumps = cmp_clocks = 0;
    }

    ~Sim() { dut->final(); }

    void set_lo(double flo_hz) { plant.flo = flo_hz; lo4_half = 2.0 / flo_hz; }

    double f_vco() {
        if (!dut->en_vco) return 0.0;
        return plant.ring(dut->band, plant.vctl, dut->track);
    }

    // Model state at time t, before any edge there
    void settle_plant(double t) {
        double dt = t - now;
        if (dt < 0) dt = 0;
        double f = f_vco();
        if (dut->en_vco) {
            plant.phase_vco += f * dt;
            if (plant.div_running) plant.next_div_cycles -= f * dt;
            if (dut->en_hm) plant.phase_if += std::fabs(f - 4.0 * plant.flo) * dt;
        }
        now = t;
        plant.drift += plant.drift_rate * dt;

        // Loop filter voltage
        if (plant.closed) {
            loop_vctl();
        } else if (dut->preset && dut->en_dac) {
            plant.vctl = plant.dac_volts(dut->d);
        }
    }

    void loop_vctl() {
        double decay = std::exp(-(now - plant.t_close) / plant.tau);
        if (plant.reachable) {
            double target = plant.target();
            double fnow = target + (plant.f_start - target) * decay;
            double ring = fnow - plant.track_offset(dut->track);
            plant.vctl = plant.forced_f > 0 ? plant.vctl
                       : plant.tuning->vctl_for(dut->band, ring / plant.drift);
        } else {
            plant.vctl = plant.rail + (plant.vctl_start - plant.rail) * decay;
        }
    }

    // React to the logic's outputs after an evaluation
    void follow_outputs() {
        // ring start
        if (dut->en_vco && !plant.last_en_vco) {
            std::uniform_real_distribution<double> u(0.0, 1.0);
            plant.phase_vco = u(plant.random);
        }
        plant.last_en_vco = dut->en_vco;

        // loop closing
        if (dut->en_cp && !plant.last_en_cp) {
            plant.closed = true;
            plant.t_close = now;
            plant.vctl_start = plant.vctl;
            plant.f_start = f_vco();
            double target = plant.target();
            plant.reachable = plant.ring(dut->band, plant.window_low, dut->track) <= target &&
                              plant.ring(dut->band, plant.window_high, dut->track) >= target;
            if (plant.fail_closes > 0) { plant.reachable = false; --plant.fail_closes; }
            plant.rail = plant.ring(dut->band, 0.35, dut->track) < target ? 0.65 : 0.05;
        }
        if (!dut->en_cp) plant.closed = false;
        plant.last_en_cp = dut->en_cp;

        // The loop takes up a step of the tracking word at once, so it never slips for it
        if (plant.closed && dut->track != plant.last_track) loop_vctl();
        plant.last_track = dut->track;

        // divider start and stop
        bool rst_div = dut->rst_div;
        if (!rst_div && plant.last_rst_div && dut->en_vco) {
            plant.div_running = true;
            plant.div_high = false;
            plant.next_div_cycles = 15 + dut->m;
        }
        if (rst_div) { plant.div_running = false; plant.div_high = false; }
        plant.last_rst_div = rst_div;

        // comparator
        if (dut->cmpclk && !plant.last_cmpclk)
            plant.cmpq = plant.vctl > plant.dac_volts(dut->d) + plant.cmp_offset;
        plant.last_cmpclk = dut->cmpclk;

        if (dut->en_vco && (bands_visited.empty() || bands_visited.back() != dut->band))
            bands_visited.push_back(dut->band);
    }

    void drive() {
        dut->clk_lo4 = lo4;
        dut->pclk = pclk;
        dut->clk_div = plant.div_high;
        dut->ifd = plant.if_high || glitch;
        dut->cmpq = plant.cmpq;
        dut->eval();
        follow_outputs();
    }

    double time_of_div() {
        double f = f_vco();
        if (!plant.div_running || f <= 0) return 1e9;
        return now + std::max(plant.next_div_cycles, 0.0) / f;
    }

    double time_of_if() {
        double f = f_vco();
        double fif = std::fabs(f - 4.0 * plant.flo);
        if (!dut->en_hm || !dut->en_vco || fif <= 0) return 1e9;
        double to_next = std::floor(plant.phase_if * 2.0 + 1.0) / 2.0 - plant.phase_if;
        if (to_next <= 1e-12) to_next += 0.5;
        return now + to_next / fif;
    }

    // Advance every clock up to time t
    void run(double until) {
        while (true) {
            double t_div = time_of_div();
            double t_if = time_of_if();
            double t = std::min({next_lo4, next_pclk, t_div, t_if});
            if (t > until) {
                settle_plant(until);
                drive();
                return;
            }
            settle_plant(t);
            if (t == next_lo4) {
                lo4 = !lo4;
                next_lo4 += lo4_half;
                if (lo4) ++lo4_edges;
            } else if (t == next_pclk) {
                pclk = !pclk;
                next_pclk += pclk_half;
            } else if (t == t_div) {
                plant.div_high = !plant.div_high;
                plant.next_div_cycles = plant.div_high ? 8.0 : 15.0 + dut->m - 8.0;
                // Put the IF's rising edge on the divider's once the loop has settled, as the
                // PFD does, because the lock detector samples its count half an IF period away.
                if (plant.div_high && plant.closed && plant.reachable && dut->en_hm &&
                    now - plant.t_close > 5.0 * plant.tau) {
                    plant.phase_if = std::round(plant.phase_if);
                    plant.if_high = true;
                }
            } else {
                double half = std::floor(plant.phase_if * 2.0 + 0.5);
                plant.phase_if = half / 2.0;
                plant.if_high = (static_cast<long long>(half) % 2) == 0;
            }
            drive();
            watch();
        }
    }

    // One extra limiter pulse of 100 ps between two IF edges
    void inject_if_edge() {
        double end = now + 1e-6;
        while ((dut->ifd || time_of_if() - now < 0.5e-9) && now < end) run(now + 50e-12);
        glitch = true;
        drive();
        run(now + 100e-12);
        glitch = false;
        drive();
    }

    void watch() {
        // Count moves of the tracking word, other than its return to mid before a search
        if (dut->track != track_last) {
            bool centering = (dut->track == TRACK_START && !lock_last) || !dut->rst_n;
            if (!centering) {
                ++track_moves;
                if (!lock_last) ++track_moves_unlocked;
                if (std::abs(int(dut->track) - track_last) != 1) ++track_jumps;
            }
            track_last = dut->track;
        }
        lock_last = dut->lock;
        if (dut->cmpclk && !cmpclk_last) ++cmp_clocks;
        cmpclk_last = dut->cmpclk;
        if (observer) observer();

        if (dut->lock && !lock_seen) { lock_seen = true; lock_time = now; }
        if (dut->lol) lol_seen = true;
        if (dut->standby) {
            if (standby_since < 0) standby_since = now;
            if (now - standby_since > 20e-9 && dut->lock) lock_in_standby = true;
            if (now - standby_since > 1e-6 &&
                (dut->en_bias || dut->en_vco || dut->en_cp || dut->en_hm || dut->en_dac || dut->en_obuf))
                outputs_on_in_standby = true;
        } else {
            standby_since = -1;
        }
    }

    // Bus cycles, driven between pclk edges
    void to_pclk_fall() {
        if (pclk) { run(next_pclk); }
        else { run(next_pclk); run(next_pclk); }
    }

    uint32_t apb(bool write, uint8_t address, uint32_t data, bool* error = nullptr) {
        to_pclk_fall();
        dut->psel = 1; dut->pwrite = write; dut->paddr = address; dut->pwdata = data; dut->penable = 0;
        drive();
        to_pclk_fall();
        dut->penable = 1;
        drive();
        uint32_t value = dut->prdata;
        bool slverr = dut->pslverr;
        to_pclk_fall();
        dut->psel = 0; dut->penable = 0; dut->pwrite = 0;
        drive();
        if (error) *error = slverr;
        return value;
    }

    // The model takes a new word when the modulator does, a few ns after the bus
    void write(uint8_t address, uint32_t data, bool* error = nullptr) {
        apb(true, address, data, error);
        if (address == 0x04 && data != 0 && data <= 0xFFFF) plant.frac = data;
    }
    uint32_t read(uint8_t address, bool* error = nullptr) { return apb(false, address, 0, error); }

    // Run until the status shows lock or a failed calibration, in steps of 1 us
    bool run_to_lock(double limit) {
        double end = now + limit;
        while (now < end) {
            run(now + 1e-6);
            if (dut->lock) return true;
            uint32_t status = read(0x20);
            if (status & 0x8) return false;
        }
        return dut->lock;
    }
};
