// Tests of the logic bench's known answers, on the example tables and on garbled inputs

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>

#include "known_answers.hpp"

using namespace pllmodel;
using namespace logicbench;

namespace {

int checks = 0, failed = 0;

void expect(bool ok, const std::string& what) {
    checks++;
    if (ok)
        return;
    failed++;
    std::printf("FAIL %s\n", what.c_str());
}

void expect_near(double value, double expected, double tolerance, const std::string& what) {
    expect(std::abs(value - expected) <= tolerance,
           format("%s: %.6g, expected %.6g +- %.2g", what.c_str(), value, expected, tolerance));
}

bool throws(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

std::string write_file(const std::string& folder, const std::string& name, const std::string& text) {
    const std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: known_answers_tests INPUTS SCRATCH_FOLDER\n");
        return 2;
    }
    const BenchInputs inputs = read_inputs(argv[1]);
    const std::string scratch = argv[2];
    const Parameters& tt = inputs.set("example").params;
    const Oscillator plain(tt, OscillatorOverride{});

    // Example table: 10 kOhm with 16.0 pF at code 8, and the passives x1.2 of ss_like
    expect_near(trim_code_for(tt, 160e-9), 8.0, 0.01, "trim code for 160 ns at tt");
    expect_near(trim_code_for(inputs.set("ss_like").params, 160e-9), (16.0 / 1.44 - 8.0899) / 0.98878, 0.01,
                "trim code for 160 ns with passives x1.2");
    expect_near(trim_code_for(inputs.set("rc_large").params, inputs.nominal_r1c1_s), -1.5, 1e-6, "rc_large");
    expect_near(trim_code_for(inputs.set("rc_small").params, inputs.nominal_r1c1_s), 16.5, 1e-6, "rc_small");

    // Searched bands, worked by hand from the rows at 0.30 and 0.35 V
    expect(plain.search_bands(4.5e9, 18) == std::vector<int>{8}, "4.5 GHz searches to band 8");
    expect(plain.search_bands(4.0e9, 16) == std::vector<int>{11}, "4.0 GHz searches to band 11");
    expect(plain.reaching_bands(5.0e9).size() > 1, "several bands reach 5.0 GHz on the plain table");

    // Sets that leave one end band alone
    const Parameters& low = inputs.set("band0_only").params;
    const Parameters& high = inputs.set("band15_only").params;
    expect(Oscillator(low, {}).reaching_bands(5.0e9) == std::vector<int>{0}, "band 0 alone reaches 5.0 GHz");
    expect(Oscillator(high, {}).reaching_bands(4.0e9) == std::vector<int>{15}, "band 15 alone reaches 4.0 GHz");
    expect(throws([&] { isolating_factor(tt, 8, 4.5e9); }), "band 8 cannot be left alone");

    // Overrides as the loop applies them
    OscillatorOverride slow;
    slow.kvco_scale = 0.7;
    expect_near(Oscillator(tt, slow).slope(8, 0.3), 0.7 * tt.vco_slope(8, 0.3), 1.0, "Kvco x0.7");
    expect_near(Oscillator(tt, slow).hz(8, kWindowMiddle), tt.vco_hz(8, kWindowMiddle), 1.0,
                "pivot at the window middle");
    OscillatorOverride offset;
    offset.offset_hz = -1.5e9;
    expect(Oscillator(tt, offset).search_bands(4.5e9, 18) == std::vector<int>{2}, "4.5 GHz with -1.5 GHz in band 2");

    // 25 uA (code 10 from code 9), 10 kOhm and 2.65 to 2.85 GHz/V near 0.30 V, at N = 18
    const double hz = crossover_hz(tt, plain, integer_channel(18), 8, 10, 8);
    expect(hz > 25e-6 * 10e3 * 2.65e9 / (2 * M_PI * 18) && hz < 25e-6 * 10e3 * 2.85e9 / (2 * M_PI * 18),
           format("crossover %.3f MHz at code 10", hz * 1e-6));
    expect_near(crossover_hz(tt, plain, integer_channel(18), 8, 20, 8) / hz, 2.0, 0.01,
                "crossover doubles with the code");

    // Mean ratio tolerance
    expect(ratio_tolerance(integer_channel(18), 100) < 1e-6, "integer channels are exact");
    expect_near(ratio_tolerance(fractional_channel(18, 77, 1000), 2048), 3.0 / 2048, 1e-12,
                "3/W on a fractional channel");

    // Garbled or missing inputs
    const std::string good = "crossover_hz 5.7e6\nnominal_r1c1_s 160e-9\ncorners tt\n";
    const std::string sets =
        "set band0_only tests/cases/model/example_tt.txt only_band 0 5.0e9\n"
        "set band15_only tests/cases/model/example_tt.txt only_band 15 4.0e9\n"
        "set rc_large tests/cases/model/example_tt.txt trim_code -1.5\n"
        "set rc_small tests/cases/model/example_tt.txt trim_code 16.5\n";
    const std::string tt_line = "set tt tests/cases/model/example_tt.txt\n";
    expect(!throws([&] { read_inputs(write_file(scratch, "whole.txt", good + tt_line + sets)); }), "whole input read");
    expect(throws([&] { read_inputs(write_file(scratch, "no_tt.txt", good + sets)); }), "missing tt set");
    expect(throws([&] {
               read_inputs(write_file(scratch, "typo.txt",
                                      good + tt_line + sets + "set x tests/cases/model/example_tt.txt frequncy 2\n"));
           }),
           "unknown scaling");
    expect(throws([&] { read_inputs(write_file(scratch, "number.txt", "crossover_hz 5.7x6\n" + tt_line + sets)); }),
           "garbled number");
    expect(throws([&] { read_inputs(write_file(scratch, "twice.txt", good + tt_line + tt_line + sets)); }),
           "set twice");
    expect(throws([&] {
               read_inputs(write_file(scratch, "file.txt", good + "set tt tests/cases/model/none.txt\n" + sets));
           }),
           "missing parameter file");
    expect(throws([&] { read_inputs(scratch + "/absent.txt"); }), "missing input file");

    std::printf("known_answers_tests: %d checks, %d failed\n", checks, failed);
    return failed == 0 ? 0 : 1;
}
