// pllmodel: loop figures and closed-loop trajectories from a corner's parameters

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "loop.hpp"
#include "measure.hpp"
#include "noise.hpp"

using namespace pllmodel;

namespace {

constexpr int kModulus = 1000;
constexpr long kLockLimitCycles = 200000;
constexpr long kSettleCycles = 256;
constexpr long kStepRunCycles = 600;
constexpr double kStepSeconds = 5e-12;
constexpr long kRelockRunCycles = 1250;
constexpr long kSteadyRunCycles = 2500;
constexpr double kRelockTolerance = 1e-12;
constexpr std::size_t kRelockHold = 50;
constexpr double kRelockMargin = 0.005;
constexpr double kRelockTargetsHz[] = {4.0e9, 4.5e9, 5.0e9};

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::unique_ptr<Logic> make_logic() {
    if (auto logic = make_verilated_logic()) return logic;
    return std::make_unique<StandInLogic>();
}

bool logic_is_standin() {
    static const bool standin = make_verilated_logic() == nullptr;
    return standin;
}

void wait_for_lock(Loop& loop) {
    const long limit = loop.reference_cycle() + kLockLimitCycles;
    while (!loop.lock() && loop.reference_cycle() < limit) loop.run_cycles(16);
}

std::string describe(const Channel& c) {
    std::ostringstream text;
    if (c.integer) text << "integer n " << c.n;
    else text << "n " << c.n << " K " << c.k << " M " << c.m;
    return text.str();
}

// Reset, channel load and calibration, then the wait for lock. The stand-in takes the table codes,
// and the logic takes only the band when it is forced.
std::unique_ptr<Loop> cold_start(const Parameters& params, const Channel& channel, const Codes& codes,
                                 bool force_band = false) {
    auto loop = std::make_unique<Loop>(params, make_logic());
    loop->reset();
    Control control;
    control.band = static_cast<unsigned>(codes.band);
    if (logic_is_standin()) {
        control.icp = static_cast<unsigned>(codes.icp);
        loop->write_register(kControl, control.word());
        loop->write_register(kTrim, static_cast<unsigned>(codes.ctrim));
    } else if (force_band) {
        control.band_override = true;
        loop->write_register(kControl, control.word());
    }
    loop->write_register(kModulus, static_cast<unsigned>(channel.m));
    loop->load_channel(channel);
    wait_for_lock(*loop);
    return loop;
}

void print_codes(const Loop& loop, const Channel& channel) {
    const auto& out = loop.outputs();
    std::printf("# %s (%.4f GHz): band %u, icp %u, ctrim %u, vctrl %.3f V, lock %d after %.1f us\n",
                describe(channel).c_str(), channel.ratio() * loop.parameters().ref_hz * 1e-9, out.band,
                out.icp, out.ctrim, loop.filter_state().vctrl, out.lock ? 1 : 0, loop.time() * 1e6);
    if (out.icp != 0)
        std::printf("# static phase %.3f ps at icp %u (zero of the detector and pump law)\n",
                    loop.parameters().law_zero(static_cast<int>(out.icp)) * 1e12, out.icp);
}

// Two loops in the same state, one of them given a small reference step
Response step_response(Loop& still, Loop& stepped) {
    const long step_cycle = still.reference_cycle() + kSettleCycles;
    stepped.step_reference(kStepSeconds, step_cycle);
    for (Loop* loop : {&still, &stepped}) loop->run_cycles(kSettleCycles + kStepRunCycles);

    const double step_time = still.reference_edge_time(step_cycle) - 0.5 * still.reference_period();
    const auto& a = stepped.divider_edges();
    const auto& b = still.divider_edges();
    const std::size_t first = std::lower_bound(b.begin(), b.end(), step_time) - b.begin();
    std::vector<double> response;
    for (std::size_t j = first; j < std::min(a.size(), b.size()); j++)
        response.push_back((a[j] - b[j]) / kStepSeconds);
    return phase_step_response(response, still.reference_period());
}

// Step response of one channel, after a cold start on it, or after a change to it from a prior
// channel of the same band once the loop has locked again
Response bandwidth_run(const Parameters& params, const Channel& channel, const Codes& codes,
                       const Channel* prior = nullptr) {
    auto still = cold_start(params, prior ? *prior : channel, codes, prior != nullptr);
    auto stepped = cold_start(params, prior ? *prior : channel, codes, prior != nullptr);
    if (prior) {
        for (Loop* loop : {still.get(), stepped.get()}) {
            loop->load_channel(channel);
            wait_for_lock(*loop);
        }
    }
    print_codes(*still, channel);
    if (!still->lock()) return Response{};

    return step_response(*still, *stepped);
}

// A channel without lock gets no figures, and the command fails at the end
bool print_response(const Channel& channel, const Response& r) {
    if (r.bandwidth_hz <= 0) {
        std::printf("# %s: no lock or no -3 dB point, so no bandwidth or peaking\n", describe(channel).c_str());
        std::fflush(stdout);
        return false;
    }
    std::printf("# %s: settled step response %.3f\n", describe(channel).c_str(), r.final_value);
    std::printf("bandwidth_mhz = %.3f\n", r.bandwidth_hz * 1e-6);
    std::printf("peaking_db = %.3f\n", r.peaking_db);
    std::fflush(stdout);
    return true;
}

// Time from the load until the phase errors of the changed run and the steady run stay within the
// tolerance, matched by divider cycle once their modulator bits are lined up. Negative when they
// never settle, or when no shift lines the bits up.
double relock_time(const Loop& changed, const Loop& steady) {
    constexpr std::size_t kRestartCycles = 32;
    constexpr int kShiftReach = 4;
    const double from = changed.last_channel_load();
    const auto first_after = [from](const Loop& loop) {
        const auto& edges = loop.divider_edges();
        return static_cast<std::size_t>(std::lower_bound(edges.begin(), edges.end(), from) - edges.begin());
    };
    const std::size_t first_changed = first_after(changed), first_steady = first_after(steady);
    const auto shift = modulator_shift(changed.divider_ratios(), first_changed, steady.divider_ratios(),
                                       first_steady, kRestartCycles, kShiftReach);
    if (!shift) {
        std::printf("# the two runs' modulator bits never line up after the load\n");
        return -1;
    }
    if (*shift != 0) std::printf("# modulator restarts %+d divider cycles apart, matched by bits\n", *shift);
    const auto errors_changed = divider_phase_errors(changed.reference_edges(), changed.divider_edges());
    const auto errors_steady = divider_phase_errors(steady.reference_edges(), steady.divider_edges());
    return settling_time(changed.divider_edges(), errors_changed, first_changed, errors_steady,
                         static_cast<std::size_t>(static_cast<long>(first_steady) + *shift), from, kRelockTolerance,
                         kRelockHold);
}

// Relock from one end of a band's window to the other, against a run that has locked on the new
// channel and loads it again in the same cycle
double relock_run(const Parameters& params, const Channel& from, const Channel& to, int band) {
    const Codes codes = table_codes(params, from.ratio(), band);
    auto changed = cold_start(params, from, codes, true);
    auto steady = cold_start(params, from, codes, true);
    print_codes(*changed, from);

    steady->load_channel(to);
    wait_for_lock(*steady);
    const long load_cycle = steady->reference_cycle() + kSteadyRunCycles;
    steady->run_cycles(load_cycle - steady->reference_cycle());
    changed->run_cycles(load_cycle - changed->reference_cycle());
    for (Loop* loop : {changed.get(), steady.get()}) loop->load_channel(to);
    steady->run_cycles(kRelockRunCycles);
    bool reopened = false;
    for (long k = 0; k < kRelockRunCycles; k++) {
        changed->run_cycles(1);
        reopened = reopened || changed->outputs().preset;
    }
    print_codes(*changed, to);
    if (reopened) std::printf("# the logic opened the loop after the change to calibrate again\n");

    return relock_time(*changed, *steady);
}

// Band that a cold start on the channel nearest each frequency settles in, -1 where it does not lock
std::vector<std::pair<double, int>> relock_bands(const Parameters& params) {
    std::vector<std::pair<double, int>> bands;
    for (const double hz : kRelockTargetsHz) {
        const Channel channel = channel_near(hz / params.ref_hz, kModulus);
        auto loop = cold_start(params, channel, table_codes(params, channel.ratio()));
        print_codes(*loop, channel);
        bands.emplace_back(hz, loop->lock() ? static_cast<int>(loop->outputs().band) : -1);
    }
    return bands;
}

// Cold starts from reset on every fractional n with fractions across the accepted range, and on
// every integer channel. Each channel that ends without lock counts once.
constexpr int kColdStartFractions[] = {-400, -300, -200, -100, 0, 77, 100, 200, 300, 400};

int cold_start_failures(const Parameters& params) {
    std::vector<Channel> channels;
    for (int n = 16; n <= 19; n++)
        for (const int k : kColdStartFractions) {
            Channel channel;
            channel.n = n;
            channel.k = k;
            channel.m = kModulus;
            channels.push_back(channel);
        }
    for (int n = 16; n <= 20; n++) {
        Channel channel;
        channel.integer = true;
        channel.n = n;
        channels.push_back(channel);
    }

    int failures = 0;
    for (const Channel& channel : channels) {
        auto loop = cold_start(params, channel, table_codes(params, channel.ratio()));
        const Status status(loop->status());
        const auto& out = loop->outputs();
        std::printf("# cold start on %s: band %u, icp %u, ctrim %u, lock %d, cal_fail %d, trim_at_end %d\n",
                    describe(channel).c_str(), out.band, out.icp, out.ctrim, loop->lock() ? 1 : 0,
                    status.cal_fail ? 1 : 0, status.trim_at_end ? 1 : 0);
        if (!loop->lock()) failures++;
    }
    return failures;
}

int figures(const std::string& path) {
    const Parameters params = read_parameters(path);
    const double start = cpu_seconds();
    std::printf("# model run: pllmodel figures, corner %s, parameters %s, logic: %s\n", params.corner.c_str(),
                path.c_str(), make_logic()->name().c_str());
    if (logic_is_standin())
        std::printf("# codes come from the parameter tables, not from the logic's calibration\n");

    bool complete = true;

    // Channel set: both ends of the range, and the cold-start channels that lock lowest and highest.
    // Those lie where the band search changes band, so we try a channel either side of the point
    // halfway between the middle frequencies of each pair of neighbouring bands.
    const double low = 4.0e9 / params.ref_hz, high = 5.0e9 / params.ref_hz;
    std::map<double, Channel> set;
    set[low] = channel_near(low, kModulus);
    set[high] = channel_near(high, kModulus);
    const double middle = params.vpre[Parameters::kPresetLevels / 2 - 1];
    Channel lowest_lock, highest_lock;
    double lowest = INFINITY, highest = -INFINITY;
    std::set<uint32_t> tried;
    for (int band = 0; band + 1 < Parameters::kBands; band++) {
        const double faster = params.vco_hz(band, middle), slower = params.vco_hz(band + 1, middle);
        for (double share : {0.35, 0.65}) {
            const double hz = slower + share * (faster - slower);
            if (hz < 4.0e9 || hz > 5.0e9) continue;
            const Channel channel = channel_near(hz / params.ref_hz, kModulus);
            if (!tried.insert(channel.word()).second) continue;
            auto loop = cold_start(params, channel, table_codes(params, channel.ratio()));
            if (!loop->lock()) {
                std::printf("# cold start on %s does not lock\n", describe(channel).c_str());
                complete = false;
                continue;
            }
            const double vlock = loop->filter_state().vctrl;
            std::printf("# cold start on %s locks at %.3f V in band %u\n", describe(channel).c_str(), vlock,
                        loop->outputs().band);
            if (vlock < lowest) lowest = vlock, lowest_lock = channel;
            if (vlock > highest) highest = vlock, highest_lock = channel;
        }
    }
    if (lowest <= highest) {
        set[lowest_lock.ratio()] = lowest_lock;
        set[highest_lock.ratio()] = highest_lock;
    }

    std::printf("# bandwidth and peaking: %.0f ps reference step after lock, %ld cycles, with and without "
                "the step on the same modulator bits\n",
                kStepSeconds * 1e12, kStepRunCycles);
    for (const auto& [ratio, channel] : set)
        complete &= print_response(channel, bandwidth_run(params, channel, table_codes(params, channel.ratio())));

    // Both ends of one band's window, reached by a change inside the band from the other end
    const int band = nearest_band(params, 4.5e9);
    const Channel bottom = channel_in_window(params, band, Loop::kWindowLow + kRelockMargin, kModulus);
    const Channel top = channel_in_window(params, band, Loop::kWindowHigh - kRelockMargin, kModulus);
    std::printf("# window ends of band %d, each after a change from the other end\n", band);
    complete &= print_response(top, bandwidth_run(params, top, table_codes(params, bottom.ratio(), band), &bottom));
    complete &= print_response(bottom, bandwidth_run(params, bottom, table_codes(params, top.ratio(), band), &top));

    // Relock across the whole window of the bands that the calibration picks for 4.0, 4.5 and 5.0 GHz,
    // both ways
    std::printf("# relock: whole window of each band, tolerance 1 ps against a run on the new channel all "
                "along, %ld cycles after the load\n",
                kRelockRunCycles);
    for (const auto& [hz, picked] : relock_bands(params)) {
        if (picked < 0) {
            std::printf("# relock: cold start on %.1f GHz does not lock, so its band has no relock figure\n",
                        hz * 1e-9);
            complete = false;
            continue;
        }
        const Channel low_end = channel_in_window(params, picked, Loop::kWindowLow + kRelockMargin, kModulus);
        const Channel high_end = channel_in_window(params, picked, Loop::kWindowHigh - kRelockMargin, kModulus);
        for (const auto& [from, to, name] :
             {std::tuple{low_end, high_end, "up"}, std::tuple{high_end, low_end, "down"}}) {
            const double seconds = relock_run(params, from, to, picked);
            std::printf("# relock band %d (picked for %.1f GHz), %s, %s to %s, %.1f MHz\n", picked, hz * 1e-9,
                        name, describe(from).c_str(), describe(to).c_str(),
                        (to.ratio() - from.ratio()) * params.ref_hz * 1e-6);
            if (seconds < 0) {
                std::printf("# not relocked within the %.1f us run\n", kRelockRunCycles / params.ref_hz * 1e6);
                std::printf("relock_ns = %.1f\n", kRelockRunCycles / params.ref_hz * 1e9);
            } else {
                std::printf("relock_ns = %.1f\n", seconds * 1e9);
            }
            std::fflush(stdout);
        }
    }
    std::printf("# cold starts: %zu fractional channels (n 16 to 19, M %d) and 5 integer channels\n",
                std::size(kColdStartFractions) * 4, kModulus);
    std::printf("cold_start_failures = %d\n", cold_start_failures(params));
    std::printf("# cpu %.1f s\n", cpu_seconds() - start);
    if (!complete) {
        std::fprintf(stderr, "pllmodel: a channel did not lock, so its figures are missing\n");
        return 1;
    }
    return 0;
}

// Trajectory options

struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string& key) const { return values.count(key) != 0; }
    double number(const std::string& key, double fallback) const {
        auto it = values.find(key);
        if (it == values.end()) return fallback;
        char* end = nullptr;
        const double value = std::strtod(it->second.c_str(), &end);
        if (end == it->second.c_str() || *end != '\0' || !std::isfinite(value))
            throw UsageError("--" + key + " takes a number, not '" + it->second + "'");
        return value;
    }
};

Options parse_options(int argc, char** argv, int first) {
    static const std::set<std::string> known{"cycles", "vctrl", "vin", "vc1", "frequency", "phase-error",
                                             "band", "icp", "ctrim", "channel", "modulus", "step",
                                             "step-cycle", "bits", "out", "oscillator", "pump", "resistors",
                                             "reference-dbc", "dither", "c3-scale", "logic"};
    Options options;
    for (int i = first; i < argc; i++) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || !known.count(key.substr(2)))
            throw UsageError("unknown option '" + key + "'");
        if (i + 1 >= argc) throw UsageError(key + " needs a value");
        options.values[key.substr(2)] = argv[++i];
    }
    return options;
}

Channel parse_channel(const std::string& text, int modulus) {
    Channel channel;
    channel.m = modulus;
    int n = 0, k = 0;
    char tail = 0;
    if (std::sscanf(text.c_str(), "%d:%d%c", &n, &k, &tail) == 2) {
        channel.n = n;
        channel.k = k;
    } else if (std::sscanf(text.c_str(), "%d%c", &n, &tail) == 1) {
        channel.integer = true;
        channel.n = n;
    } else {
        throw UsageError("--channel takes N:K or N, not '" + text + "'");
    }
    return channel;
}

std::vector<int> read_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw UsageError(path + ": cannot open the bit file");
    std::vector<int> bits;
    std::string token;
    while (file >> token) {
        if (token != "0" && token != "1") throw UsageError(path + ": '" + token + "' is not a bit");
        bits.push_back(token == "1");
    }
    if (bits.empty()) throw UsageError(path + ": no bits");
    return bits;
}

int trajectory(const std::string& path, const Options& options) {
    const Parameters params = read_parameters(path);
    const double start = cpu_seconds();
    if (!options.has("out")) throw UsageError("--out FILE is required");
    if (!options.has("channel")) throw UsageError("--channel is required");
    const int modulus = static_cast<int>(options.number("modulus", kModulus));
    const Channel channel = parse_channel(options.values.at("channel"), modulus);
    const Codes table = table_codes(params, channel.ratio());
    const int band = static_cast<int>(options.number("band", table.band));
    const int icp = static_cast<int>(options.number("icp", table.icp));
    const int ctrim = static_cast<int>(options.number("ctrim", table.ctrim));
    const long cycles = static_cast<long>(options.number("cycles", 300));

    const std::vector<int> bits = options.has("bits") ? read_bits(options.values.at("bits")) : std::vector<int>{};
    auto logic = bits.empty() ? std::make_unique<StandInLogic>() : std::make_unique<StandInLogic>(bits);
    logic->start_closed(channel, static_cast<unsigned>(band), static_cast<unsigned>(icp),
                        static_cast<unsigned>(ctrim));
    Loop loop(params, std::move(logic));

    FilterState x;
    x.vctrl = options.number("vctrl", params.vco[band].inverse(channel.ratio() * params.ref_hz));
    x.vin = options.number("vin", x.vctrl);
    x.vc1 = options.number("vc1", x.vctrl);
    loop.set_filter_state(x);
    if (options.has("frequency")) loop.oscillator().offset_hz = options.number("frequency", 0) - loop.frequency_hz();
    if (options.has("step"))
        loop.step_reference(options.number("step", 0), static_cast<long>(options.number("step-cycle", 0)));
    loop.place_divider_edge(loop.reference_edge_time(0) + options.number("phase-error", 0));
    loop.run_cycles(cycles);
    // Bit i sets divider cycle i + 2, so the last two bits drawn never reach a recorded edge
    if (!bits.empty() && bits.size() + 2 < loop.divider_edges().size())
        throw UsageError(options.values.at("bits") + ": fewer bits than divider cycles in the run");

    std::ofstream out(options.values.at("out"));
    if (!out) throw UsageError(options.values.at("out") + ": cannot write");
    out << "# cycle reference_edge_s phase_error_ps vctrl_v\n";
    const auto errors = loop.phase_error_per_reference();
    char row[160];
    for (std::size_t k = 0; k < errors.size(); k++) {
        std::snprintf(row, sizeof row, "%zu %.12e %.4f %.6f\n", k, loop.reference_edges()[k], errors[k] * 1e12,
                      loop.vctrl_at_reference()[k]);
        out << row;
    }
    if (!out) throw UsageError(options.values.at("out") + ": write failed");

    std::printf("# model run: pllmodel trajectory, corner %s, parameters %s, %s, band %d, icp %d, ctrim %d\n",
                params.corner.c_str(), path.c_str(), describe(channel).c_str(), band, icp, ctrim);
    std::printf("cycles = %zu\n", errors.size());
    std::printf("final_vctrl_v = %.6f\n", loop.filter_state().vctrl);
    std::printf("# cpu %.2f s\n", cpu_seconds() - start);
    return 0;
}

// Relock across a band's window at fixed codes, with the stand-in, for trying the loop's levers
std::unique_ptr<Loop> closed_at(const Parameters& params, const Channel& channel, const Codes& codes,
                                int dither_bits = 0) {
    auto logic = std::make_unique<StandInLogic>();
    logic->set_dither(dither_bits);
    logic->start_closed(channel, static_cast<unsigned>(codes.band), static_cast<unsigned>(codes.icp),
                        static_cast<unsigned>(codes.ctrim));
    auto loop = std::make_unique<Loop>(params, std::move(logic));
    const double v = params.vco[codes.band].inverse(channel.ratio() * params.ref_hz);
    loop->set_filter_state({v, v, v});
    loop->place_divider_edge(loop->reference_edge_time(0));
    loop->run_cycles(kSteadyRunCycles);
    return loop;
}

// Third pole lever: C3 of every trim code scaled
void scale_third_pole(Parameters& params, const Options& options) {
    const double scale = options.number("c3-scale", 1.0);
    if (!(scale > 0)) throw UsageError("--c3-scale must be positive");
    for (FilterValues& values : params.filter) values.c3 *= scale;
}

int dither_option(const Options& options) {
    const double bits = options.number("dither", 0);
    if (bits != std::floor(bits) || bits < 0 || bits > 8) throw UsageError("--dither takes 0 to 8 bits");
    return static_cast<int>(bits);
}

std::string lever_text(const Options& options) {
    std::ostringstream text;
    if (options.has("c3-scale")) text << ", C3 x" << options.number("c3-scale", 1.0);
    if (dither_option(options) > 0)
        text << ", " << dither_option(options) << "-bit LFSR dither on the stand-in modulator's input";
    return text.str();
}

int relock(const std::string& path, const Options& options) {
    Parameters params = read_parameters(path);
    scale_third_pole(params, options);
    const int dither = dither_option(options);
    const double start = cpu_seconds();
    const int band = static_cast<int>(options.number("band", nearest_band(params, 4.5e9)));
    if (band < 0 || band >= Parameters::kBands) throw UsageError("--band takes 0 to 15");
    const Channel bottom = channel_in_window(params, band, Loop::kWindowLow + kRelockMargin, kModulus);
    const Channel top = channel_in_window(params, band, Loop::kWindowHigh - kRelockMargin, kModulus);
    std::printf("# model run: pllmodel relock, corner %s, parameters %s, stand-in at fixed codes, band %d%s\n",
                params.corner.c_str(), path.c_str(), band, lever_text(options).c_str());

    for (const auto& [from, to, name] : {std::tuple{bottom, top, "up"}, std::tuple{top, bottom, "down"}}) {
        Codes codes = table_codes(params, from.ratio(), band);
        codes.icp = static_cast<int>(options.number("icp", codes.icp));
        codes.ctrim = static_cast<int>(options.number("ctrim", codes.ctrim));
        auto changed = closed_at(params, from, codes, dither);
        auto steady = closed_at(params, to, codes, dither);
        for (Loop* loop : {changed.get(), steady.get()}) {
            loop->load_channel(to);
            loop->run_cycles(kRelockRunCycles);
        }
        const double seconds = relock_time(*changed, *steady);
        std::printf("# %s to %s, icp %d, ctrim %d%s\n", describe(from).c_str(), describe(to).c_str(), codes.icp,
                    codes.ctrim, seconds < 0 ? ", not relocked within the run" : "");
        std::printf("relock_%s_ns = %.1f\n", name, (seconds < 0 ? kRelockRunCycles / params.ref_hz : seconds) * 1e9);

        const Response r =
            step_response(*closed_at(params, to, codes, dither), *closed_at(params, to, codes, dither));
        std::printf("# %s after the change\n", describe(to).c_str());
        std::printf("bandwidth_mhz = %.3f\npeaking_db = %.3f\n", r.bandwidth_hz * 1e-6, r.peaking_db);
    }
    std::printf("# cpu %.2f s\n", cpu_seconds() - start);
    return 0;
}

// Relock against the size of the change: from the bottom of the window up by a share of its
// span and back, with the logic's own calibration as in the figures run
int relock_sizes(const std::string& path, const Options& options) {
    const Parameters params = read_parameters(path);
    const double start = cpu_seconds();
    const int band = static_cast<int>(options.number("band", nearest_band(params, 4.5e9)));
    if (band < 0 || band >= Parameters::kBands) throw UsageError("--band takes 0 to 15");
    const double low = Loop::kWindowLow + kRelockMargin, high = Loop::kWindowHigh - kRelockMargin;
    const Channel bottom = channel_in_window(params, band, low, kModulus);
    std::printf("# model run: pllmodel relock-sizes, corner %s, parameters %s, logic: %s, band %d\n",
                params.corner.c_str(), path.c_str(), make_logic()->name().c_str(), band);
    std::printf("# share of the window, change in MHz, relock up and down in ns (1 ps tolerance, "
                "%.1f us run)\n", kRelockRunCycles / params.ref_hz * 1e6);

    bool complete = true;
    for (double share : {0.125, 0.25, 0.5, 0.75, 1.0}) {
        const Channel top = channel_in_window(params, band, low + share * (high - low), kModulus);
        const double up = relock_run(params, bottom, top, band);
        const double down = relock_run(params, top, bottom, band);
        complete &= up >= 0 && down >= 0;
        std::printf("relock_size share %.3f change_mhz %.1f up_ns %.1f down_ns %.1f\n", share,
                    (top.ratio() - bottom.ratio()) * params.ref_hz * 1e-6, up < 0 ? NAN : up * 1e9,
                    down < 0 ? NAN : down * 1e9);
        std::fflush(stdout);
    }
    std::printf("# cpu %.1f s\n", cpu_seconds() - start);
    if (!complete) {
        std::fprintf(stderr, "pllmodel: a change did not relock within the run\n");
        return 1;
    }
    return 0;
}

// Codes for the closed-loop bench: a cold start of the Verilated logic on the channel
int codes(const std::string& path, const Options& options) {
    const Parameters params = read_parameters(path);
    if (!options.has("channel")) throw UsageError("--channel is required");
    if (logic_is_standin()) throw UsageError("codes needs the Verilated logic; this build has the stand-in");
    const int modulus = static_cast<int>(options.number("modulus", kModulus));
    const Channel channel = parse_channel(options.values.at("channel"), modulus);
    const auto loop = cold_start(params, channel, table_codes(params, channel.ratio()));
    std::printf("# model run: pllmodel codes, corner %s, parameters %s, cold start of the Verilated logic\n",
                params.corner.c_str(), path.c_str());
    print_codes(*loop, channel);
    if (!loop->lock()) {
        std::fprintf(stderr, "pllmodel: %s did not lock after its cold start\n", describe(channel).c_str());
        return 1;
    }
    const auto& out = loop->outputs();
    std::printf("band = %u\nicp = %u\nctrim = %u\nvctrl_v = %.6f\n", out.band, out.icp, out.ctrim,
                loop->filter_state().vctrl);
    return 0;
}

// Phase noise

constexpr long kNoiseSettleCycles = 2500;
constexpr std::size_t kNoiseSegment = 25000;
constexpr std::size_t kNoiseSegments = 7;
constexpr double kJitterLowHz = 10e3;
constexpr double kJitterHighHz = 100e6;
constexpr double kReferenceDbc = -150;
constexpr std::size_t kLinesShown = 12;
// The crossing's tolerance of 1e-10 cycles leaves peaks near -190 dBc in a noiseless run, so a
// line must also reach this level
constexpr double kLineLowestDbc = -160;

struct Source {
    const char* name;  // also its option
    const char* column;
    std::vector<double> density;  // output phase, rad^2/Hz, on the spectrum's bins
};

double jitter_ps(double power, double hz) { return std::sqrt(std::max(power, 0.0)) / (2 * M_PI * hz) * 1e12; }

struct Split {
    double floor = 0, lines = 0;
    std::vector<Line> found;
};

// Power of a density from low to high, the lines whole and apart from the floor under them
Split split_power(const Spectrum& spectrum, const std::vector<double>& density, double low, double high) {
    Spectrum copy = spectrum;
    copy.density = density;
    const LineSearch search = find_lines(copy, low, high);
    Split split;
    split.floor = integrate(copy, search.floor, low, high);
    for (const Line& line : search.lines) {
        if (line.hz < low || line.hz > high) continue;
        if (line_dbc(line.power) < kLineLowestDbc) {
            split.floor += line.power;
            continue;
        }
        split.lines += line.power;
        split.found.push_back(line);
    }
    return split;
}

int noise(const std::string& path, const Options& options) {
    Parameters params = read_parameters(path);
    scale_third_pole(params, options);
    const double start = cpu_seconds();
    if (!options.has("channel")) throw UsageError("--channel is required");
    if (logic_is_standin()) throw UsageError("noise needs the Verilated logic; this build has the stand-in");
    const int modulus = static_cast<int>(options.number("modulus", kModulus));
    const Channel channel = parse_channel(options.values.at("channel"), modulus);
    const int dither = dither_option(options);

    std::vector<Source> sources{{"oscillator", "dbc_per_hz", {}},
                                {"pump", "a2_per_hz", {}},
                                {"resistors", "v2_per_hz", {}}};
    int given = 0;
    for (const Source& source : sources) given += options.has(source.name) ? 1 : 0;
    if (given != 0 && given != 3) throw UsageError("--oscillator, --pump and --resistors go together");
    const bool with_sources = given == 3;
    std::vector<SourceTable> tables;
    if (with_sources)
        for (const Source& source : sources)
            tables.push_back(read_source_table(options.values.at(source.name), source.column, kJitterLowHz,
                                               kJitterHighHz));

    // Codes from the logic's own cold start
    auto cold = cold_start(params, channel, table_codes(params, channel.ratio()));
    if (!cold->lock()) {
        std::fprintf(stderr, "pllmodel: %s did not lock after its cold start\n", describe(channel).c_str());
        return 1;
    }
    Codes codes;
    codes.band = static_cast<int>(cold->outputs().band);
    codes.icp = static_cast<int>(cold->outputs().icp);
    codes.ctrim = static_cast<int>(cold->outputs().ctrim);
    const double cold_vctrl = cold->filter_state().vctrl;
    const bool standin = options.has("icp") || options.has("ctrim") || options.has("c3-scale") || dither > 0 ||
                         (options.has("logic") && options.values.at("logic") == "standin");
    if (options.has("logic") && options.values.at("logic") != "standin" && options.values.at("logic") != "verilated")
        throw UsageError("--logic takes verilated or standin");
    codes.icp = static_cast<int>(options.number("icp", codes.icp));
    codes.ctrim = static_cast<int>(options.number("ctrim", codes.ctrim));
    if (codes.icp < 1 || codes.icp > 31 || codes.ctrim < 0 || codes.ctrim >= Parameters::kTrimCodes)
        throw UsageError("--icp takes 1 to 31 and --ctrim 0 to 15");

    std::printf("# model run: pllmodel noise, corner %s, parameters %s, %s (%.4f GHz)\n", params.corner.c_str(),
                path.c_str(), describe(channel).c_str(), channel.ratio() * params.ref_hz * 1e-9);
    print_codes(*cold, channel);

    // The locked run, on the logic after its cold start or on the stand-in at the codes
    std::unique_ptr<Loop> owned;
    Loop* loop = nullptr;
    if (standin) {
        owned = closed_at(params, channel, codes, dither);
        loop = owned.get();
        std::printf("# stand-in logic at fixed codes band %d, icp %d, ctrim %d%s, started at the lock voltage\n",
                    codes.band, codes.icp, codes.ctrim, lever_text(options).c_str());
    } else {
        loop = cold.get();
        std::printf("# Verilated logic, run on after its own cold start\n");
    }
    loop->run_cycles(kNoiseSettleCycles);
    const std::size_t first = loop->divider_edges().size();
    const std::size_t samples = kNoiseSegment / 2 * (kNoiseSegments + 1);
    while (loop->divider_edges().size() < first + samples + 1) loop->run_cycles(static_cast<long>(samples / 4));
    if (!standin && !loop->lock()) {
        std::fprintf(stderr, "pllmodel: %s lost lock during the noise record\n", describe(channel).c_str());
        return 1;
    }
    const double vlock = loop->filter_state().vctrl;
    const double carrier = channel.ratio() * params.ref_hz;
    std::vector<double> phase = output_phase(loop->divider_edges(), loop->divider_ratios(), carrier, first);
    phase.resize(samples);
    const Spectrum spectrum = welch(phase, params.ref_hz, kNoiseSegment);
    const auto offsets_all = divider_phase_errors(loop->reference_edges(), loop->divider_edges());
    const std::vector<double> offsets(offsets_all.begin() + static_cast<long>(first),
                                      offsets_all.begin() + static_cast<long>(first + samples));
    const double on_share = pump_on_share(params, offsets);
    std::printf("# record: %zu divider edges (%.0f us) from %ld reference cycles after lock, the oscillator's phase "
                "at each edge; Welch with Hann segments of %zu edges (%.1f kHz bins), overlapped by half, %d "
                "segments\n",
                samples, samples / params.ref_hz * 1e6, kNoiseSettleCycles, kNoiseSegment,
                spectrum.resolution * 1e-3, spectrum.segments);

    const LinearLoop linear = linear_loop(params, codes.band, codes.icp, codes.ctrim, vlock, channel.ratio());
    std::printf("# linear loop at the lock point: Icp %.2f uA (slope of the detector and pump law at its zero), "
                "Kvco %.3f GHz/V at %.4f V in band %d, N %.4f, ctrim %d, C3 %.4g F: bandwidth %.3f MHz, "
                "peaking %.3f dB\n",
                linear.icp * 1e6, linear.kvco_hz * 1e-9, vlock, codes.band, linear.ratio, codes.ctrim,
                linear.filter.c3, linear.bandwidth_hz() * 1e-6, linear.peaking_db());

    std::printf("band = %d\nicp = %d\nctrim = %d\nvctrl_v = %.6f\n", codes.band, codes.icp, codes.ctrim, vlock);
    std::printf("# pump on-time: the mean time that each pump source conducts in a reference cycle of the record, "
                "from its own rise to the end of the reset\n");
    std::printf("pump_on_time_ps = %.3f\n", on_share / params.ref_hz * 1e12);
    if (!standin && std::abs(vlock - cold_vctrl) > 5e-3)
        std::printf("# vctrl moved %.1f mV since lock\n", (vlock - cold_vctrl) * 1e3);

    // Quantization, exact bits, from the noiseless run
    const double nyquist = 0.5 * params.ref_hz;
    const double spur_high = nyquist - 4 * spectrum.resolution;
    const Split quantization = split_power(spectrum, spectrum.density, kJitterLowHz, kJitterHighHz);
    const Split spurs = split_power(spectrum, spectrum.density, kJitterLowHz, spur_high);
    std::printf("# quantization of the modulator, from the noiseless model with the exact bits, %.0f kHz to %.0f "
                "MHz, lines whole\n",
                kJitterLowHz * 1e-3, kJitterHighHz * 1e-6);
    std::printf("quantization_jitter_ps = %.4f\n", jitter_ps(quantization.floor + quantization.lines, carrier));
    std::printf("quantization_periodic_ps = %.4f\n", jitter_ps(quantization.lines, carrier));

    std::vector<Line> lines = spurs.found;
    std::sort(lines.begin(), lines.end(), [](const Line& a, const Line& b) { return a.power > b.power; });
    std::printf("# lines of the noiseless run, %.0f kHz to %.2f MHz, more than %.0f dB over the local floor and "
                "above %.0f dBc: %zu\n",
                kJitterLowHz * 1e-3, spur_high * 1e-6, kLineThresholdDb, kLineLowestDbc, lines.size());
    for (std::size_t i = 0; i < std::min(lines.size(), kLinesShown); i++)
        std::printf("# line %.4f MHz %.2f dBc\n", lines[i].hz * 1e-6, line_dbc(lines[i].power));
    if (lines.empty()) {
        std::printf("# no line, so no spur figure\n");
    } else {
        std::printf("spur_dbc = %.2f\nspur_mhz = %.4f\n", line_dbc(lines.front().power), lines.front().hz * 1e-6);
    }

    // Random sources through their transfers, and the total
    std::vector<double> reference(spectrum.density.size(), 0.0), total = spectrum.density;
    if (with_sources) {
        const double reference_density = phase_density(kReferenceDbc);
        for (std::size_t k = 1; k < spectrum.density.size(); k++) {
            const double hz = spectrum.hz(k);
            reference[k] = linear.reference_gain(hz) * reference_density;
            total[k] += reference[k];
        }
        for (std::size_t i = 0; i < sources.size(); i++) {
            Source& source = sources[i];
            source.density.assign(spectrum.density.size(), 0.0);
            for (std::size_t k = 1; k < spectrum.density.size(); k++) {
                const double hz = spectrum.hz(k);
                const double gain = i == 0 ? linear.oscillator_gain(hz) : i == 1 ? linear.pump_gain(hz)
                                                                                  : linear.resistor_gain(hz);
                source.density[k] = gain * tables[i].at(hz);
                total[k] += source.density[k];
            }
        }
        std::printf("# random jitter is an estimate from simulated sensitivities and device noise: oscillator %s, "
                    "pump %s (averaged over its on-time), resistors %s, reference a clean source at %.0f dBc/Hz\n",
                    tables[0].path.c_str(), tables[1].path.c_str(), tables[2].path.c_str(), kReferenceDbc);
        for (const Source& source : sources)
            std::printf("%s_jitter_ps = %.4f\n", source.name,
                        jitter_ps(integrate(spectrum, source.density, kJitterLowHz, kJitterHighHz), carrier));
        std::printf("reference_jitter_ps = %.4f\n",
                    jitter_ps(integrate(spectrum, reference, kJitterLowHz, kJitterHighHz), carrier));
        const Split whole = split_power(spectrum, total, kJitterLowHz, kJitterHighHz);
        std::printf("# whole output spectrum, %.0f kHz to %.0f MHz, lines included: an estimate with the random "
                    "sources above and the exact bits\n",
                    kJitterLowHz * 1e-3, kJitterHighHz * 1e-6);
        std::printf("jitter_ps = %.4f\n", jitter_ps(whole.floor + whole.lines, carrier));
        std::printf("periodic_jitter_ps = %.4f\n", jitter_ps(whole.lines, carrier));
        std::printf("# the rest of the spectrum, random sources and the quantization floor (estimate)\n");
        std::printf("floor_jitter_ps = %.4f\n", jitter_ps(whole.floor, carrier));
    } else {
        std::printf("# no random sources given, so no jitter estimate: the quantization alone is not random "
                    "jitter\n");
    }

    // Output phase noise by source, L(f) in dBc/Hz on the bins
    if (options.has("out")) {
        std::ofstream out(options.values.at("out"));
        if (!out) throw UsageError(options.values.at("out") + ": cannot write");
        out << (with_sources ? "offset_hz,oscillator,pump,resistors,reference,modulator,total\n"
                             : "offset_hz,modulator\n");
        char row[256];
        for (std::size_t k = 1; k < spectrum.density.size(); k++) {
            const double hz = spectrum.hz(k);
            if (hz < kJitterLowHz * (1 - 1e-9) || hz > kJitterHighHz * (1 + 1e-9)) continue;
            if (with_sources)
                std::snprintf(row, sizeof row, "%.0f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f\n", hz,
                              dbc_per_hz(sources[0].density[k]), dbc_per_hz(sources[1].density[k]),
                              dbc_per_hz(sources[2].density[k]), dbc_per_hz(reference[k]),
                              dbc_per_hz(spectrum.density[k]), dbc_per_hz(total[k]));
            else
                std::snprintf(row, sizeof row, "%.0f,%.3f\n", hz, dbc_per_hz(spectrum.density[k]));
            out << row;
        }
        if (!out) throw UsageError(options.values.at("out") + ": write failed");
    }
    std::printf("# cpu %.2f s\n", cpu_seconds() - start);
    return 0;
}

void usage() {
    std::fprintf(stderr,
                 "usage: pllmodel figures PARAMS\n"
                 "       pllmodel codes PARAMS --channel N:K|N [--modulus M]\n"
                 "       pllmodel trajectory PARAMS --channel N:K|N --out FILE [options]\n"
                 "       pllmodel noise PARAMS --channel N:K|N [--modulus M] [--oscillator CSV --pump CSV "
                 "--resistors CSV] [--out CSV] [--icp C] [--ctrim T] [--c3-scale X] [--dither BITS] "
                 "[--logic verilated|standin]\n"
                 "       pllmodel relock PARAMS [--band B] [--icp C] [--ctrim T] [--c3-scale X] [--dither BITS]\n"
                 "       pllmodel relock-sizes PARAMS [--band B]\n");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        usage();
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "figures" && argc == 3) return figures(argv[2]);
        if (command == "codes") return codes(argv[2], parse_options(argc, argv, 3));
        if (command == "trajectory") return trajectory(argv[2], parse_options(argc, argv, 3));
        if (command == "noise") return noise(argv[2], parse_options(argc, argv, 3));
        if (command == "relock") return relock(argv[2], parse_options(argc, argv, 3));
        if (command == "relock-sizes") return relock_sizes(argv[2], parse_options(argc, argv, 3));
        usage();
        return 2;
    } catch (const ParameterError& e) {
        std::fprintf(stderr, "pllmodel: %s\n", e.what());
        return 1;
    } catch (const UsageError& e) {
        std::fprintf(stderr, "pllmodel: %s\n", e.what());
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pllmodel: %s\n", e.what());
        return 1;
    }
}
