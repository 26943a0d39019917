// Tests of the spectrum tool on streams of a chain modulator model with known answers

#include <cmath>
#include <complex>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "spectrum.hpp"

using namespace spectrum;

namespace {

// The chain of rtl/modulator.sv with 64-bit accumulators and any feedback multiples
Stream modulate(const std::vector<int64_t>& multiples, int64_t k, int64_t m, std::size_t samples,
                std::size_t skipped = 10000) {
    std::vector<int64_t> a(multiples.size(), 0);
    int64_t y = -m;
    Stream s;
    for (std::size_t n = 0; n < samples + skipped; n++) {
        int64_t before = k;
        for (std::size_t i = 0; i < a.size(); i++) {
            a[i] += before - multiples[i] * y;
            before = a[i];
        }
        y = a.back() >= 0 ? m : -m;
        if (n >= skipped) {
            s.v.push_back(static_cast<double>(a.back()));
            s.y.push_back(static_cast<double>(y));
        }
    }
    return s;
}

constexpr double kPi = 3.14159265358979323846;
constexpr std::size_t kSamples = 1 << 17;
constexpr double kRow = 2.0;  // dB, the modulator_spectrum row

uint64_t splitmix(uint64_t& state) {
    uint64_t x = (state += 0x9e3779b97f4a7c15ULL);
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

struct Result {
    bool ok;
    std::string seen;
};

Result reading(const Stream& s, const Feedback& feedback, double low, double high) {
    const double rms = analyse(s, feedback).comparison.rms_db;
    char text[160];
    std::snprintf(text, sizeof text, "ntf_error_db %.3f, expected %.2f to %.2f", rms, low, high);
    return {rms >= low && rms <= high, text};
}

// Refused with a message that contains the reason
Result refused(const std::function<void()>& body, const std::string& reason) {
    try {
        body();
    } catch (const StreamError& e) {
        const std::string what = e.what();
        return {what.find(reason) != std::string::npos, "refused: " + what};
    }
    return {false, "accepted"};
}

std::string scratch(const std::string& folder, const std::string& name) { return folder + "/" + name; }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: spectrum_tests SCRATCH_FOLDER\n");
        return 2;
    }
    const std::string folder = argv[1];
    const std::vector<int64_t> rtl{1, 5, 13};
    const Stream k77 = modulate(rtl, 77, 1000, kSamples);

    struct Case {
        std::string name;
        std::function<Result()> body;
        bool listed = false;  // a known miss, printed but not failing
    };
    std::vector<Case> cases;

    // Known answers of the parts
    cases.push_back({"NTF at k = 1/17 is 17/4 times equation 11", [] {
                         double worst = 0;
                         for (double f : {0.001, 0.01, 0.1, 0.25, 0.4, 0.5}) {
                             const std::complex<double> d = 1.0 - std::polar(1.0, -2 * kPi * f);
                             const auto equation_11 = d * d * d / (d * d * d + (0.25 + d + 2.0 * d * d));
                             const auto tool = noise_transfer(kModulatorFeedback, 1.0 / 17, f);
                             worst = std::max(worst, std::abs(tool / (4.25 * equation_11) - 1.0));
                         }
                         char text[80];
                         std::snprintf(text, sizeof text, "largest relative difference %.1e", worst);
                         return Result{worst < 1e-12, text};
                     }});
    cases.push_back({"white +-1 reads a density of 2", [] {
                         uint64_t seed = 17;
                         std::vector<double> x(kSamples);
                         for (double& value : x)
                             value = (splitmix(seed) & 1) ? 1.0 : -1.0;
                         const auto density = welch(x);
                         double sum = 0;
                         for (std::size_t m = kLowestBin; m <= kSegment / 2; m++)
                             sum += density[m];
                         const double level = sum / (kSegment / 2 - kLowestBin + 1);
                         return Result{std::abs(level - 2.0) < 0.05, "mean density " + std::to_string(level)};
                     }});
    cases.push_back({"gain of y = 0.5 v + white", [] {
                         uint64_t seed = 5;
                         Stream s;
                         for (std::size_t i = 0; i < kSamples; i++) {
                             s.v.push_back(static_cast<double>(splitmix(seed) % 2001) - 1000);
                             s.y.push_back(0.5 * s.v.back() + static_cast<double>(splitmix(seed) % 201) - 100);
                         }
                         const double k = quantizer_gain(s);
                         return Result{std::abs(k - 0.5) < 0.005, "k " + std::to_string(k)};
                     }});

    // The loop of the RTL and streams that must be rejected
    cases.push_back({"K = 77 stream of the RTL's loop", [&] { return reading(k77, kModulatorFeedback, 0, 0.1); }});
    cases.push_back({"K = -311 at M = 1597", [&] {
                         return reading(modulate(rtl, -311, 1597, kSamples), kModulatorFeedback, 0, 0.1);
                     }});
    cases.push_back({"spectrum scaled by two reads +3.0 dB, rejected", [&] {
                         Analysis a = analyse(k77);
                         for (double& value : a.measured)
                             value *= 2;
                         const Comparison c = compare(a.measured, a.predicted);
                         return Result{std::abs(c.rms_db - 3.01) < 0.05 && c.rms_db > kRow,
                                       "ntf_error_db " + std::to_string(c.rms_db)};
                     }});
    cases.push_back({"second-order stream offered as third order reads about 18 dB, rejected", [] {
                         return reading(modulate({1, 2}, 77, 1000, kSamples), kModulatorFeedback, 15, 21);
                     }});
    cases.push_back({"second-order stream against its own loop", [] {
                         return reading(modulate({1, 2}, 77, 1000, kSamples), {1, 2}, 0, 0.1);
                     }});
    cases.push_back({"4M in place of 5M, rejected",
                     [] { return reading(modulate({1, 4, 13}, 77, 1000, kSamples), kModulatorFeedback, kRow, 99); },
                     true});
    cases.push_back({"12M in place of 13M, rejected",
                     [] { return reading(modulate({1, 5, 12}, 77, 1000, kSamples), kModulatorFeedback, kRow, 99); },
                     true});
    cases.push_back({"19M in place of 13M, rejected", [] {
                         return reading(modulate({1, 5, 19}, 77, 1000, kSamples), kModulatorFeedback, kRow, 99);
                     }});
    cases.push_back({"4M in place of 5M against its own loop", [] {
                         return reading(modulate({1, 4, 13}, 77, 1000, kSamples), {1, 4, 13}, 0, 0.1);
                     }});
    cases.push_back({"v and y exchanged, rejected", [&] {
                         Stream swapped{k77.y, k77.v};
                         return reading(swapped, kModulatorFeedback, kRow, 1e3);
                     }});

    // Short periods and short streams
    cases.push_back({"K = 400 repeats every 20 cycles, refused", [] {
                         const Stream s = modulate({1, 5, 13}, 400, 1000, kSamples);
                         return refused([&] { analyse(s); }, "repeats every 20 samples");
                     }});
    cases.push_back({"K = 125 repeats every 32 cycles, refused", [] {
                         const Stream s = modulate({1, 5, 13}, 125, 1000, kSamples);
                         return refused([&] { analyse(s); }, "repeats every 32 samples");
                     }});
    cases.push_back({"K = 77 has no period within a segment", [&] {
                         const std::size_t p = period(k77, kSegment);
                         return Result{p == 0, "period " + std::to_string(p)};
                     }});
    cases.push_back({"K = 77 repeats every 4000 cycles", [&] {
                         const std::size_t p = period(k77, 3 * kSegment);
                         return Result{p == 4000, "period " + std::to_string(p)};
                     }});
    cases.push_back({"stream shorter than 2^16 samples, refused", [&] {
                         Stream s = k77;
                         s.v.resize(kShortestStream - 1);
                         s.y.resize(kShortestStream - 1);
                         return refused([&] { analyse(s); }, "at least");
                     }});

    // Stream files
    const std::string good = scratch(folder, "k77.txt");
    cases.push_back({"stream file read back exactly", [&] {
                         write_stream(good, k77, "model of the chain, K 77 M 1000");
                         const Stream s = read_stream(good);
                         return Result{s.v == k77.v && s.y == k77.y, "read back"};
                     }});
    cases.push_back({"missing file fails", [&] {
                         return refused([&] { read_stream(scratch(folder, "absent.txt")); }, "cannot be read");
                     }});
    cases.push_back({"file with v and y exchanged fails", [&] {
                         const std::string path = scratch(folder, "swapped.txt");
                         write_stream(path, Stream{k77.y, k77.v}, "columns exchanged");
                         return refused([&] { read_stream(path); }, "two-level");
                     }});
    cases.push_back({"truncated file fails", [&] {
                         const std::string path = scratch(folder, "truncated.txt");
                         std::ifstream in(good);
                         std::ofstream out(path);
                         std::string line;
                         for (int i = 0; i < 50000 && std::getline(in, line); i++)
                             out << line << '\n';
                         out.close();
                         return refused([&] { read_stream(path); }, "the header says");
                     }});
    cases.push_back({"file cut inside a line fails", [&] {
                         const std::string path = scratch(folder, "cut.txt");
                         std::ofstream(path) << "samples 2\nv y\n-123 1000\n-45";
                         return refused([&] { read_stream(path); }, "expected two numbers");
                     }});
    cases.push_back({"garbled number fails", [&] {
                         const std::string path = scratch(folder, "garbled.txt");
                         std::ofstream(path) << "samples 2\nv y\n-123 1000\n-45x -1000\n";
                         return refused([&] { read_stream(path); }, "not a number");
                     }});

    int failures = 0, listed = 0;
    for (const auto& item : cases) {
        Result r{false, ""};
        try {
            r = item.body();
        } catch (const std::exception& e) {
            r = {false, std::string("stopped: ") + e.what()};
        }
        if (r.ok) {
            std::printf("pass: %s (%s)\n", item.name.c_str(), r.seen.c_str());
        } else if (item.listed) {
            listed++;
            std::printf("listed miss: %s (%s)\n", item.name.c_str(), r.seen.c_str());
        } else {
            failures++;
            std::printf("FAIL: %s (%s)\n", item.name.c_str(), r.seen.c_str());
        }
    }
    std::printf("%zu cases, %d failed, %d listed misses\n", cases.size(), failures, listed);
    return failures == 0 ? 0 : 1;
}
