// Calibration of papyx_ctrl against the analog model
#include "sim.h"

static void usage() {
    std::fprintf(stderr,
        "usage: calibrate --tuning FILE --flo-ghz F --frac W [--dac-zero-v V] [--dac-lsb-v V]\n"
        "                 [--icp-ua-per-code I] [--seed S]\n");
    std::exit(2);
}

int main(int argc, char** argv) {
    std::string tuning_path;
    double flo_ghz = 0, dac_zero = 0.1402, dac_lsb = 0.001755, icp_per_code = 1.0, frac_in = -1, seed_in = 1;
    if (!read_options("calibrate", argc, argv, {
            {"--tuning", nullptr, &tuning_path}, {"--flo-ghz", &flo_ghz, nullptr}, {"--frac", &frac_in, nullptr},
            {"--dac-zero-v", &dac_zero, nullptr}, {"--dac-lsb-v", &dac_lsb, nullptr},
            {"--icp-ua-per-code", &icp_per_code, nullptr}, {"--seed", &seed_in, nullptr}}))
        usage();
    long frac = static_cast<long>(frac_in);
    unsigned seed = static_cast<unsigned>(seed_in);
    if (tuning_path.empty() || flo_ghz <= 0 || frac < 0) usage();
    if (frac < 1 || frac > 65535 || flo_ghz < 1.32 || flo_ghz > 1.60 || dac_lsb <= 0 || icp_per_code <= 0) {
        std::fprintf(stderr, "calibrate: frac 1..65535, f_LO 1.32..1.60 GHz, positive DAC step and pump step\n");
        return 2;
    }

    Tuning tuning;
    std::string error;
    if (!tuning.read(tuning_path, error)) {
        std::fprintf(stderr, "calibrate: %s\n", error.c_str());
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    Sim sim(context.get(), &tuning, flo_ghz * 1e9, seed);
    sim.plant.dac_zero = dac_zero;
    sim.plant.dac_lsb = dac_lsb;
    std::uniform_real_distribution<double> offset(-0.005, 0.005);
    sim.plant.cmp_offset = offset(sim.plant.random);

    // Program the word, f_LO, the DAC step and the gain target in the pump's own steps
    // Tracking stays off, so the codes printed are those of the search and trim at the mid word.
    std::fprintf(stderr, "calibrate: f_LO %.4f GHz, frac %ld, tuning %s\n", flo_ghz, frac, tuning_path.c_str());
    sim.write(0x04, static_cast<uint32_t>(frac));
    sim.write(0x08, static_cast<uint32_t>(std::lround(flo_ghz * 1000.0)));
    sim.write(0x1C, static_cast<uint32_t>(std::lround(dac_lsb * 1e6)));
    sim.write(0x18, static_cast<uint32_t>(std::lround(17.9 * 256.0 / icp_per_code)));
    sim.write(0x00, 0x41);

    // Search, trim and close: about 80 us of the model
    bool locked = false;
    for (int step = 0; step < 400; ++step) {
        sim.run(sim.now + 1e-6);
        if (!sim.plant.missing.empty()) {
            std::fprintf(stderr, "calibrate: the search visited band %s, which the tuning file lacks\n",
                         sim.plant.missing.c_str());
            return 2;
        }
        if (sim.dut->lock) { locked = true; break; }
        uint32_t status = sim.read(0x20);
        if (status & 0x8) break;
        if (step % 20 == 19) std::fprintf(stderr, "calibrate: %d us, band %d\n", step + 1, sim.dut->band);
    }
    sim.run(sim.now + 2e-6);

    uint32_t result = sim.read(0x24);
    uint32_t kvco = sim.read(0x28);
    uint32_t track = sim.read(0x38);
    std::printf("band = %u\n", result & 0x1F);
    std::printf("icp = %u\n", (result >> 8) & 0x3F);
    std::printf("preset = %u\n", (result >> 16) & 0xFF);
    std::printf("kvco_ghz_per_v = %.3f\n", kvco / 1000.0);
    std::printf("track = %u\n", track & 0xFFF);
    std::printf("cal_ok = %d\n", locked ? 1 : 0);
    std::fprintf(stderr, "calibrate: %s after %.1f us\n", locked ? "locked" : "no lock", sim.now * 1e6);
    return locked ? 0 : 1;
}
