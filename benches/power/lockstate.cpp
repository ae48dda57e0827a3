// papyx_ctrl locked and in standby, for the power bench
#include "sim.h"
#include "verilated_vcd_c.h"

static void usage() {
    std::fprintf(stderr,
        "usage: lockstate --tuning FILE --flo-ghz F --frac W --window S --vcd FILE\n"
        "                 [--dac-zero-v V] [--dac-lsb-v V] [--seed S]\n");
    std::exit(2);
}

// Dump every change through one window, at the simulator's own events
static double record(Sim& sim, VerilatedVcdC& vcd, double window) {
    const double step = 1e-12;
    double start = sim.now;
    vcd.dump(static_cast<uint64_t>(std::llround(start * 1e15)));
    while (sim.now < start + window) {
        sim.run(sim.now + step);
        vcd.dump(static_cast<uint64_t>(std::llround(sim.now * 1e15)));
    }
    return start;
}

int main(int argc, char** argv) {
    std::string tuning_path, vcd_path;
    double flo_ghz = 0, window = 0, dac_zero = 0.1402, dac_lsb = 0.001755, frac_in = -1, seed_in = 1;
    if (!read_options("lockstate", argc, argv, {
            {"--tuning", nullptr, &tuning_path}, {"--vcd", nullptr, &vcd_path}, {"--flo-ghz", &flo_ghz, nullptr},
            {"--frac", &frac_in, nullptr}, {"--window", &window, nullptr}, {"--dac-zero-v", &dac_zero, nullptr},
            {"--dac-lsb-v", &dac_lsb, nullptr}, {"--seed", &seed_in, nullptr}}))
        usage();
    long frac = static_cast<long>(frac_in);
    unsigned seed = static_cast<unsigned>(seed_in);
    if (tuning_path.empty() || vcd_path.empty() || flo_ghz <= 0 || frac < 1 || frac > 65535 ||
        window <= 0 || window > 1e-6)
        usage();

    Tuning tuning;
    std::string error;
    if (!tuning.read(tuning_path, error)) {
        std::fprintf(stderr, "lockstate: %s\n", error.c_str());
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    context->traceEverOn(true);
    Sim sim(context.get(), &tuning, flo_ghz * 1e9, seed);
    sim.plant.dac_zero = dac_zero;
    sim.plant.dac_lsb = dac_lsb;
    sim.plant.frac = static_cast<uint32_t>(frac);

    // Program and calibrate as the calibration tool does
    sim.write(0x04, static_cast<uint32_t>(frac));
    sim.write(0x08, static_cast<uint32_t>(std::lround(flo_ghz * 1000.0)));
    sim.write(0x1C, static_cast<uint32_t>(std::lround(dac_lsb * 1e6)));
    sim.write(0x18, static_cast<uint32_t>(std::lround(17.9 * 256.0)));
    sim.write(0x00, 0xC1);  // enable, tracking on (the reset value of bit 7)
    for (int step = 0; step < 400 && !sim.dut->lock; ++step) sim.run(sim.now + 1e-6);
    if (!sim.dut->lock) {
        std::fprintf(stderr, "lockstate: no lock after %.1f us\n", sim.now * 1e6);
        return 1;
    }
    std::printf("lockstate: locked after %.2f us, band %d\n", sim.now * 1e6, int(sim.dut->band));

    // Let the lock detector arm and the tracking path settle, then record the locked window
    sim.run(sim.now + 5e-6);
    if (!sim.dut->lock) {
        std::fprintf(stderr, "lockstate: lock lost after %.1f us\n", sim.now * 1e6);
        return 1;
    }
    VerilatedVcdC vcd;
    sim.dut->trace(&vcd, 99);
    vcd.open(vcd_path.c_str());
    double locked = record(sim, vcd, window);
    std::printf("locked_start_s = %.12e\n", locked);

    // Enter standby and record once the sequencer sleeps
    sim.dut->standby = 1;
    sim.run(sim.now + 5e-6);
    if (!sim.dut->rst_div || sim.dut->en_vco || sim.dut->en_bias || sim.dut->lock) {
        std::fprintf(stderr, "lockstate: the core is not in standby 5 us after the request\n");
        return 1;
    }
    double standby = record(sim, vcd, window);
    std::printf("standby_start_s = %.12e\n", standby);
    vcd.close();
    return 0;
}
