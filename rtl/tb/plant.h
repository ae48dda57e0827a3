// Analog model around papyx_ctrl
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vpapyx_ctrl.h"
#include "verilated.h"

// Tracking word: the search's start and the top code
const int TRACK_START = 4096, TRACK_TOP = 8191;

struct Tuning {
    std::map<int, std::vector<std::pair<double, double>>> points;  // band -> (vctl V, f Hz)
    double scale = 1.0;

    // Read lines "band vctl_v f_ghz"; '#' starts a comment
    bool read(const std::string& path, std::string& error) {
        std::ifstream in(path);
        if (!in) { error = "cannot open tuning file " + path; return false; }
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            auto hash = line.find('#');
            if (hash != std::string::npos) line.erase(hash);
            std::istringstream fields(line);
            int band; double vctl, ghz;
            if (!(fields >> band)) continue;
            std::string rest;
            if (!(fields >> vctl >> ghz) || (fields >> rest) || band < 0 || band > 31 || ghz <= 0) {
                error = path + ":" + std::to_string(number) + ": expected 'band vctl_v f_ghz'";
                return false;
            }
            points[band].push_back({vctl, ghz * 1e9});
        }
        for (auto& entry : points) {
            std::sort(entry.second.begin(), entry.second.end());
            if (entry.second.size() < 2) {
                error = path + ": band " + std::to_string(entry.first) + " has fewer than two points";
                return false;
            }
        }
        if (points.empty()) { error = path + ": no tuning points"; return false; }
        return true;
    }

    bool has(int band) const { return points.count(band) != 0; }

    // Linear in vctl, extended past the end points by the end segments
    double frequency(int band, double vctl) const {
        const auto& curve = points.at(band);
        size_t i = 1;
        while (i + 1 < curve.size() && vctl > curve[i].first) ++i;
        const auto& a = curve[i - 1];
        const auto& b = curve[i];
        double f = a.second + (b.second - a.second) * (vctl - a.first) / (b.first - a.first);
        return scale * f;
    }

    double vctl_for(int band, double f) const {
        double low = -0.5, high = 1.5;
        for (int i = 0; i < 60; ++i) {
            double middle = 0.5 * (low + high);
            if (frequency(band, middle) < f) low = middle; else high = middle;
        }
        return 0.5 * (low + high);
    }
};

// The model is ideal. It has no noise and no PFD, so the closed loop settles in frequency
// with one time constant and never pulls a slip back.
struct Plant {
    // settings
    const Tuning* tuning = nullptr;
    double flo = 1.46e9;
    uint32_t frac = 0x8000;
    double dac_zero = 0.1402, dac_lsb = 0.001755;
    double cmp_offset = 0.002;
    double tau = 25e-9;             // closed-loop settling
    double forced_f = 0.0;          // open-loop override of the ring, 0 = tuning
    double window_low = 0.2, window_high = 0.5;
    int fail_closes = 0;            // closings that will not lock
    double drift = 1.0;             // multiplies the ring
    double drift_rate = 0.0;        // change of drift a second
    double track_lsb = 0.44e6;      // Hz a code of the tracking word, added to the ring

    // state
    double vctl = 0.35;
    bool closed = false, reachable = false;
    double f_start = 0, f_target = 0, t_close = 0, vctl_start = 0, rail = 0;
    double phase_vco = 0, phase_if = 0;
    double next_div_cycles = 0;     // VCO cycles to the next divider edge
    bool div_running = false, div_high = false, if_high = false;
    bool last_rst_div = true, last_cmpclk = false, last_en_vco = false, last_en_cp = false;
    bool cmpq = false;
    int last_track = TRACK_START;
    std::string missing;            // a band the tuning lacks
    std::mt19937 random{1};

    double target() const {
        double n = 16.0 + frac / 65536.0;
        return 4.0 * flo * n / (n - 1.0);
    }

    double track_offset(int word) const { return (word - TRACK_START) * track_lsb; }

    double ring(int band, double v, int word) {
        if (forced_f > 0) return forced_f;
        if (!tuning->has(band)) {
            if (missing.empty()) missing = std::to_string(band);
            return 4.0 * flo;
        }
        return drift * tuning->frequency(band, v) + track_offset(word);
    }

    double dac_volts(int word) const { return dac_zero + dac_lsb * word; }
};
