// MASH offset sequences of many words
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "Vmash2.h"
#include "verilated.h"

// Clocks rtl/mash2.sv as model/mash2_seq.sv does: frac set, a reset pulse, then offset + 1 read
// just after each rising edge, 64 digits to a line. Each word runs from its own reset after a
// line "word F", and a line "end" follows the last word.
static void usage() {
    std::fprintf(stderr, "usage: mash2_words COUNT WORD [WORD ...]\n");
    std::exit(2);
}

static long number(const char* text, long low, long high) {
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(text, &end, 10);
    if (errno != 0 || end == text || *end != '\0' || value < low || value > high) {
        std::fprintf(stderr, "mash2_words: %s is not a whole number in %ld..%ld\n", text, low, high);
        std::exit(2);
    }
    return value;
}

int main(int argc, char** argv) {
    if (argc < 3) usage();
    long count = number(argv[1], 1, 1L << 24);
    std::vector<long> words;
    for (int index = 2; index < argc; ++index) words.push_back(number(argv[index], 0, 65535));

    auto context = std::make_unique<VerilatedContext>();
    auto mash = std::make_unique<Vmash2>(context.get());
    std::string line;
    for (long word : words) {
        // set the word, then pulse the asynchronous reset
        mash->frac = static_cast<uint16_t>(word);
        mash->en = 1;
        mash->clk = 0;
        mash->rst_n = 1;
        mash->eval();
        mash->rst_n = 0;
        mash->eval();
        mash->rst_n = 1;
        mash->eval();

        // one offset a clock
        std::printf("word %ld\n", word);
        for (long clock = 0; clock < count; ++clock) {
            mash->clk = 1;
            mash->eval();
            line.push_back(static_cast<char>('0' + ((mash->offset + 1) & 7)));
            if (clock % 64 == 63 || clock == count - 1) {
                line.push_back('\n');
                std::fputs(line.c_str(), stdout);
                line.clear();
            }
            mash->clk = 0;
            mash->eval();
        }
    }
    std::printf("end\n");
    mash->final();
    return std::fflush(stdout) == 0 ? 0 : 1;
}
