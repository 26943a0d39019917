// Unit tests of the loop model

#include <unsupported/Eigen/MatrixFunctions>

#include <unistd.h>

#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <random>
#include <algorithm>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"
#include "measure.hpp"
#include "network.hpp"
#include "noise.hpp"
#include "parameters.hpp"

using namespace pllmodel;

namespace {

int failures = 0;
int checks = 0;

void check(bool ok, const std::string& what) {
    checks++;
    if (!ok) {
        failures++;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text << what << ": " << value << " against " << expected << " (tolerance " << tolerance << ")";
    check(std::abs(value - expected) <= tolerance, text.str());
}

std::string cases_dir;
std::string example() { return cases_dir + "/example_tt.txt"; }

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string scratch(const std::string& name, const std::string& text) {
    const auto dir = std::filesystem::temp_directory_path() / ("pllmodel_tests_" + std::to_string(getpid()));
    std::filesystem::create_directories(dir);
    const auto path = (dir / name).string();
    std::ofstream(path) << text;
    return path;
}

// Closed form of vctrl for a constant current into the filter from rest:
// V(s) = I (1 + s tau1) / (s^2 P(s)), P(s) = C2 (1 + s tau1)(1 + s tau3) + C1 (1 + s tau3) + C3 (1 + s tau1)
double analytic_vctrl(const FilterValues& f, double amps, double t) {
    const double tau1 = f.r1 * f.c1, tau3 = f.r3 * f.c3;
    const double a2 = f.c2 * tau1 * tau3;
    const double a1 = f.c2 * (tau1 + tau3) + f.c1 * tau3 + f.c3 * tau1;
    const double a0 = f.c1 + f.c2 + f.c3;
    const double root = std::sqrt(a1 * a1 - 4 * a2 * a0);
    const double poles[2] = {(-a1 + root) / (2 * a2), (-a1 - root) / (2 * a2)};

    const double ramp = 1 / a0;
    const double offset = (tau1 * a0 - a1) / (a0 * a0);
    double v = ramp * t + offset;
    for (double p : poles) v += (1 + p * tau1) / (p * p * (2 * a2 * p + a1)) * std::exp(p * t);
    return amps * v;
}

const std::vector<double> kTimes{0.3e-9, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6};

// Filter

void filter_step_response() {
    const Parameters params = read_parameters(example());
    const FilterValues nominal = params.filter[8];
    const double amps = 20e-6;

    // The network stepped in uneven pieces, as the loop does between events
    FilterNetwork net(nominal, 0.0);
    FilterState x;
    double t = 0;
    double worst = 0;
    for (double target : kTimes) {
        while (t < target) {
            const double h = std::min(target - t, 37e-12 + 0.013 * t);
            x = net.at(net.begin(x, amps), h);
            t += h;
        }
        const double expected = analytic_vctrl(nominal, amps, t);
        worst = std::max(worst, std::abs(x.vctrl - expected) / std::abs(expected));
        check_near(x.vctrl, expected, 1e-6 * std::abs(expected) + 1e-12, "vctrl at " + std::to_string(t * 1e9) + " ns");
    }
    std::printf("filter step response: worst relative error %.2e over %zu times\n", worst, kTimes.size());

    // Against the exponential of the augmented state matrix
    Eigen::Matrix4d a = Eigen::Matrix4d::Zero();
    const double g1 = 1 / nominal.r1, g3 = 1 / nominal.r3;
    a(0, 0) = -(g1 + g3) / nominal.c2;
    a(0, 1) = g1 / nominal.c2;
    a(0, 2) = g3 / nominal.c2;
    a(1, 0) = g1 / nominal.c1;
    a(1, 1) = -g1 / nominal.c1;
    a(2, 0) = g3 / nominal.c3;
    a(2, 2) = -g3 / nominal.c3;
    a(0, 3) = amps / nominal.c2;
    for (double when : {2e-9, 50e-9}) {
        const Eigen::Matrix4d step = (a * when).exp();
        const FilterState modal = net.at(net.begin(FilterState{}, amps), when);
        check_near(modal.vctrl, step(2, 3), 1e-9 * std::abs(step(2, 3)), "modal against expm, vctrl");
        check_near(modal.vin, step(0, 3), 1e-9 * std::abs(step(0, 3)), "modal against expm, vin");
    }

    // The tolerance above catches any element off by a factor of 2
    const std::vector<std::pair<std::string, std::function<void(FilterValues&)>>> doubled{
        {"R1", [](FilterValues& f) { f.r1 *= 2; }}, {"C1", [](FilterValues& f) { f.c1 *= 2; }},
        {"C2", [](FilterValues& f) { f.c2 *= 2; }}, {"R3", [](FilterValues& f) { f.r3 *= 2; }},
        {"C3", [](FilterValues& f) { f.c3 *= 2; }}};
    for (const auto& [name, change] : doubled) {
        FilterValues wrong = nominal;
        change(wrong);
        FilterNetwork model(wrong, 0.0);
        double gap = 0;
        for (double when : kTimes) {
            const double expected = analytic_vctrl(nominal, amps, when);
            const double got = model.vctrl_at(model.begin(FilterState{}, amps), when);
            gap = std::max(gap, std::abs(got - expected) / std::abs(expected));
        }
        check(gap > 1e-2, name + " doubled must miss the analytic response, gap " + std::to_string(gap));
    }
}

void preset_pulls_to_level() {
    const Parameters params = read_parameters(example());
    FilterNetwork net(params.filter[8], params.preset_ohms);
    FilterState x{0.1, 0.1, 0.1};
    const double level = 0.35;
    x = net.at(net.begin(x, level / params.preset_ohms), 5e-6);
    check_near(x.vctrl, level, 1e-6, "preset settles vctrl at vpre");
    check_near(x.vc1, level, 1e-6, "preset settles C1 at vpre");
}

// Parameter file

void expect_failure(const std::string& name, const std::string& text, const std::string& needle) {
    const std::string path = scratch(name, text);
    try {
        read_parameters(path);
        check(false, name + " was accepted");
    } catch (const ParameterError& e) {
        const std::string message = e.what();
        check(message.find(path) != std::string::npos && message.find(needle) != std::string::npos,
              name + " message '" + message + "' lacks '" + needle + "'");
    }
}

std::string replace_line(const std::string& text, const std::string& start, const std::string& with) {
    std::istringstream lines(text);
    std::string out, line;
    bool done = false;
    while (std::getline(lines, line)) {
        if (!done && line.rfind(start, 0) == 0) {
            done = true;
            if (!with.empty()) out += with + "\n";
            continue;
        }
        out += line + "\n";
    }
    check(done, "test file has a line starting '" + start + "'");
    return out;
}

int line_of(const std::string& text, const std::string& start) {
    std::istringstream lines(text);
    std::string line;
    for (int n = 1; std::getline(lines, line); n++)
        if (line.rfind(start, 0) == 0) return n;
    return 0;
}

void parameter_reader() {
    const Parameters params = read_parameters(example());
    check(params.corner == "tt", "corner name");
    check_near(params.filter[8].r1, 10e3, 1e-9, "R1 at ctrim 8");
    check_near(params.filter[8].c1, 16e-12, 1e-16, "C1 at ctrim 8");
    check_near(params.pfd_reset_s, 60e-12, 1e-18, "reset pulse");
    check_near(params.pump_up(9, 0.3), 22.5e-6, 0.05e-6, "up current at code 9, 0.3 V");
    check_near(params.pump_up(10, 0.3), 25e-6, 0.05e-6, "unmeasured code 10 scaled from its neighbour");
    check(params.pump_up(9, 0.69) < 0.2 * params.pump_up(9, 0.3), "up current falls near the supply");
    check(params.pump_down(9, 0.01) < 0.2 * params.pump_down(9, 0.3), "down current falls near ground");
    check(params.vco_hz(0, 0.325) > params.vco_hz(15, 0.325), "band 0 is the fastest");
    check_near(params.pump_forced(4, 0.25, false), 10e-6, 1e-9, "forced current at the burst code");
    check_near(params.pump_forced(4, 0.375, true), 0.5 * (10e-6 + 9.9842e-6), 1e-11,
               "forced current with dn high, between rows");
    check_near(params.pump_forced(4, 0.60, false), 9.9842e-6, 1e-12, "forced current held past the last row");
    try {
        params.pump_forced(5, 0.3, false);
        check(false, "a forced current at an unforced code was given");
    } catch (const std::invalid_argument&) {
    }

    check_near(params.pump_leak(0.30, true, false), 1.1e-10, 1e-15, "code 0 with up high");
    check_near(params.pump_leak(0.25, false, true), -2.1e-9, 1e-15, "code 0 with dn high, between rows");
    check_near(params.pump_leak(0.30, false, false), 1e-11, 1e-16, "code 0 with both low");
    check_near(params.pump_leak(0.30, true, true), 1.1e-10 - 2.2e-9 - 1e-11, 1e-15,
               "code 0 with both high adds each share to the idle current");
    check_near(params.pump_leak(0.60, false, true), -2.4e-9, 1e-15, "code 0 held past the last row");

    const std::string text = read_text(example());
    const int garbled_line = line_of(text, "pfd_reset_s");
    expect_failure("garbled.txt", replace_line(text, "pfd_reset_s", "pfd_reset_s 60e-12x"),
                   ":" + std::to_string(garbled_line) + ": '60e-12x' is not a number");
    expect_failure("short_row.txt", replace_line(text, "filter  3", "filter 3 10e3 1e-12 1e-13 6e3"),
                   "takes 6 values, found 5");
    expect_failure("unknown_key.txt", text + "ripple 3\n", "unknown key 'ripple'");
    expect_failure("missing_key.txt", replace_line(text, "divider_delay_s", ""), "missing key 'divider_delay_s'");
    expect_failure("missing_trim.txt", replace_line(text, "filter 15", ""), "trim code 15");
    expect_failure("unsorted_vco.txt", replace_line(text, "vco  4 0.15", "vco  4 0.95 5e9"), "not sorted");
    expect_failure("empty.txt", "", "missing key");
    expect_failure("no_force.txt", replace_line(replace_line(replace_line(text, "force 4 0.20", ""), "force 4 0.30", ""),
                                                "force 4 0.45", ""),
                   "missing key 'force'");
    expect_failure("unsorted_force.txt", replace_line(text, "force 4 0.45", "force 4 0.10 1e-5 1e-5"),
                   "force rows of code 4 not sorted");
    expect_failure("no_leak.txt", replace_line(replace_line(replace_line(text, "leak 0.20", ""), "leak 0.30", ""),
                                               "leak 0.45", ""),
                   "missing key 'leak'");
    expect_failure("unsorted_leak.txt", replace_line(text, "leak 0.45", "leak 0.10 1e-10 -2e-9 1e-11"),
                   "leak rows not sorted");
    expect_failure("one_leak.txt", replace_line(replace_line(text, "leak 0.20", ""), "leak 0.30", ""),
                   "two or more levels");
    expect_failure("short_leak.txt", replace_line(text, "leak 0.30", "leak 0.30 1e-10 -2e-9"),
                   "'leak' takes 4 values, found 3");
    const Parameters sinking = read_parameters(scratch(
        "force_sinking.txt", replace_line(text, "force 4 0.30", "force 4 0.30 1.00000e-05 0.00000e+00")));
    check_near(sinking.pump_forced(4, 0.30, true), 0.0, 1e-12, "the sink's share with dn high is read as given");
    check_near(sinking.pump_forced(4, 0.30, false), 10e-6, 1e-12, "dn low keeps the forced current");
    try {
        read_parameters(cases_dir + "/nofile.txt");
        check(false, "a missing file was accepted");
    } catch (const ParameterError& e) {
        check(std::string(e.what()).find("nofile.txt") != std::string::npos, "missing file is named");
    }
}

void monotone_table() {
    const MonotoneTable table({0.0, 1.0, 2.0, 3.0}, {0.0, 1.0, 1.1, 4.0});
    double last = -1;
    for (double x = 0; x <= 3.0; x += 0.01) {
        check(table.value(x) >= last, "monotone between points");
        last = table.value(x);
    }
    check_near(table.value(1.0), 1.0, 1e-12, "passes through its points");
    check_near(table.value(5.0), 4.0 + 2 * 2.9, 1e-12, "holds the end slope above");
    check_near(table.value(-1.0), -1.0, 1e-12, "holds the end slope below");
    check_near(table.inverse(table.value(2.5)), 2.5, 1e-9, "inverse");
}

// Detector and pump law

// The example's law at code 8 with every charge scaled and the zero moved by shift
std::string shifted_law(double shift, double scale) {
    const Parameters params = read_parameters(example());
    std::istringstream lines(read_text(example()));
    std::string out;
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("law  8 ", 0) == 0) {
            const double offset = std::stod(line.substr(7, line.find(' ', 7) - 7));
            std::ostringstream row;
            row.precision(9);
            row << "law  8 " << offset << " " << scale * params.pump_up(8, 0.35) * (offset - shift);
            line = row.str();
        }
        out += line + "\n";
    }
    return out;
}

void law_reader_and_zero() {
    const Parameters ideal = read_parameters(example());
    check_near(ideal.law_zero(8), 0, 1e-15, "a law without switching charge crosses zero at 0");
    check_near(ideal.law_excess(12, 100e-12), 0, 1e-20, "no excess between two codes without one");

    for (double shift : {4e-12, -4e-12}) {
        const Parameters params = read_parameters(scratch("law_shift.txt", shifted_law(shift, 1.0)));
        check_near(params.law_zero(8), shift, 0.02e-12, "zero of a law moved by " + std::to_string(shift * 1e12) + " ps");
        // Halfway to code 16, whose law has no excess, the excess halves
        const double excess = -params.pump_up(8, 0.35) * shift / 2;
        check_near(params.law_excess(12, 0), excess, 1e-3 * std::abs(excess), "excess at code 12 from codes 8 and 16");
        check_near(params.law_zero(12), -excess / params.pump_up(12, 0.35), 0.02e-12, "zero at code 12");
        check_near(params.law_excess(4, 0), 0.5 * params.law_excess(8, 0), 1e-22, "code 4 scales code 8's excess");
        check_near(params.law_excess(8, 900e-12), params.law_excess(8, 450e-12), 1e-22, "excess held past the rows");
    }
    // Scatter of 0.01 fC on the rows near zero must not set the small-signal slope
    std::string scattered = read_text(example());
    scattered = replace_line(scattered, "law  8 -1.000e-11", "law  8 -1.000e-11 -1.899820e-16");
    scattered = replace_line(scattered, "law  8 0.000e+00", "law  8 0.000e+00 -1.0e-17");
    scattered = replace_line(scattered, "law  8 1.000e-11", "law  8 1.000e-11 2.099820e-16");
    const Parameters noisy = read_parameters(scratch("law_scatter.txt", scattered));
    const double amps = ideal.pump_up(8, 0.35);
    check_near((noisy.law_charge(8, 3e-12) - noisy.law_charge(8, -3e-12)) / 6e-12, amps, 5e-3 * amps,
               "slope near zero through scattered rows");
    check_near(noisy.law_zero(8), -1e-17 / 3 / amps, 0.01e-12, "zero of the line through scattered rows");

    const Parameters doubled = read_parameters(scratch("law_double.txt", shifted_law(0, 2.0)));
    check_near(doubled.law_charge(8, 100e-12), 2 * ideal.law_charge(8, 100e-12), 1e-3 * ideal.law_charge(8, 100e-12),
               "a law of twice the slope");

    const std::string text = read_text(example());
    std::string lawless;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("law ", 0) != 0) lawless += line + "\n";
    expect_failure("no_law.txt", lawless, "missing key 'law'");
    expect_failure("no_law_vout.txt", replace_line(text, "law_vout", ""), "missing key 'law_vout'");
    expect_failure("law_vout_outside.txt", replace_line(text, "law_vout", "law_vout 0.8"), "law_vout");
    expect_failure("law_unsorted.txt", replace_line(text, "law  8 -1.000e-11", "law  8 -6.000e-11 -1.2e-15"),
                   "not sorted by offset");
    expect_failure("law_falling.txt", replace_line(text, "law  8 -1.000e-11", "law  8 -1.000e-11 -1.0e-14"),
                   "does not rise");
    expect_failure("law_short.txt", replace_line(text, "law  8 4.500e-10", ""), "must span 400 ps");
    expect_failure("law_one_sign.txt", shifted_law(500e-12, 1.0), "does not change sign");
    expect_failure("law_fields.txt", replace_line(text, "law  8 0.000e+00", "law  8 0.000e+00"), "takes 3 values");
}

// Detector

struct Pulse {
    double up = 0, dn = 0;
};

Pulse detector_pulses(double ref_at, double div_at) {
    const Parameters params = read_parameters(example());
    Detector detector(params.pfd_up_delay_s, params.pfd_dn_delay_s, params.pfd_reset_s);
    std::vector<std::pair<double, int>> inputs{{ref_at, 0}, {div_at, 1}};
    std::sort(inputs.begin(), inputs.end());
    double up_rise = NAN, dn_rise = NAN;
    Pulse pulse;
    bool up = false, dn = false;
    std::size_t next = 0;
    for (int i = 0; i < 100; i++) {
        const double input_at = next < inputs.size() ? inputs[next].first : Detector::kNever;
        const double at = std::min(input_at, detector.next_event());
        if (at == Detector::kNever) break;
        if (at == input_at) {
            if (inputs[next].second == 0) detector.reference_edge(at);
            else detector.divider_edge(at);
            next++;
        } else {
            detector.process(at);
        }
        if (detector.up() && !up) up_rise = at;
        if (!detector.up() && up) pulse.up = at - up_rise;
        if (detector.dn() && !dn) dn_rise = at;
        if (!detector.dn() && dn) pulse.dn = at - dn_rise;
        up = detector.up();
        dn = detector.dn();
    }
    return pulse;
}

void detector_pulse_widths() {
    const double reset = 60e-12;
    const Pulse lead = detector_pulses(1e-9, 1e-9 + 150e-12);
    check_near(lead.up, 150e-12 + reset, 1e-15, "reference leading 150 ps: up width");
    check_near(lead.dn, reset, 1e-15, "reference leading 150 ps: dn width");
    const Pulse lag = detector_pulses(1e-9 + 70e-12, 1e-9);
    check_near(lag.dn, 70e-12 + reset, 1e-15, "divider leading 70 ps: dn width");
    check_near(lag.up, reset, 1e-15, "divider leading 70 ps: up width");
}

void detector_hold() {
    Detector detector(30e-12, 32e-12, 60e-12);
    detector.reference_edge(1e-9);
    detector.process(1.05e-9);
    check(detector.up() && !detector.dn(), "up rises after a reference edge");
    detector.hold(true);
    check(!detector.up() && !detector.dn() && detector.next_event() == Detector::kNever,
          "hold clears up and its pending events");
    detector.divider_edge(1.1e-9);
    detector.reference_edge(5e-9);
    check(detector.next_event() == Detector::kNever, "a held detector takes no edge");
    detector.hold(false);
    detector.divider_edge(9e-9);
    detector.process(9.1e-9);
    check(detector.dn() && !detector.up(), "released, dn rises after a divider edge");
    check(!detector.take_finished_cycle(), "no cycle finished across the hold");
}

// Closed loop with the stand-in

Loop closed_loop(const Channel& channel, double phase_error, const std::string& file = example()) {
    const Parameters params = read_parameters(file);
    const Codes codes = table_codes(params, channel.ratio());
    auto logic = std::make_unique<StandInLogic>();
    logic->start_closed(channel, static_cast<unsigned>(codes.band), static_cast<unsigned>(codes.icp),
                        static_cast<unsigned>(codes.ctrim));
    Loop loop(params, std::move(logic));
    const double v = codes.vlock;
    loop.set_filter_state({v, v, v});
    loop.place_divider_edge(loop.reference_edge_time(0) + phase_error);
    return loop;
}

void loop_corrects_phase() {
    Channel channel;
    channel.integer = true;
    channel.n = 18;
    for (double start : {-100e-12, 100e-12}) {
        Loop loop = closed_loop(channel, start);
        loop.run_cycles(3);
        const double vctrl = loop.filter_state().vctrl;
        const double initial = loop.vctrl_at_reference().front();
        // A late divider means a slow oscillator, which up pulses must speed up
        check(start > 0 ? vctrl > initial : vctrl < initial, "first pulses push vctrl the right way");
        loop.run_cycles(1000);
        const auto errors = loop.phase_error_per_reference();
        check_near(errors.front(), start, 2e-12, "starting phase error as placed");
        check(std::abs(errors.back()) < 1e-12, "phase error settles, last " + std::to_string(errors.back() * 1e12) + " ps");
        check(loop.divider_ratios().back() == 18, "integer channel divides by n");
    }
}

// The loop settles where the law's charge is zero, on either side of the reference
void loop_settles_at_law_zero() {
    Channel channel;
    channel.integer = true;
    channel.n = 18;
    for (double shift : {4e-12, -4e-12}) {
        const std::string file = scratch("law_loop.txt", shifted_law(shift, 1.0));
        Loop loop = closed_loop(channel, 0, file);
        loop.run_cycles(1500);
        const int code = static_cast<int>(loop.outputs().icp);
        const double zero = loop.parameters().law_zero(code);
        check(std::abs(zero) > 1e-12 && (zero > 0) == (shift > 0), "law zero at the code in use has the shift's sign");
        // the last reference edge has no divider edge after it yet
        const auto errors = loop.phase_error_per_reference();
        check_near(errors[errors.size() - 2], zero, 0.05e-12, "phase error settles at the law's zero");
    }
}

void fractional_mean_ratio() {
    Channel channel;
    channel.n = 18;
    channel.k = 77;
    channel.m = 1000;
    Loop loop = closed_loop(channel, 0);
    loop.run_cycles(2000);
    const auto& ratios = loop.divider_ratios();
    double sum = 0;
    for (std::size_t i = 1; i < ratios.size(); i++) sum += ratios[i];
    check_near(sum / (ratios.size() - 1), channel.ratio(), 2e-3, "mean divide ratio of n 18 K 77 M 1000");
    const double hz = loop.frequency_hz();
    check_near(hz, channel.ratio() * 250e6, 2e-3 * hz, "locked oscillator frequency");
}

// Phase step response of the event loop to a 5 ps reference step
Response event_step_response(const Channel& channel) {
    const double step = 5e-12;
    const long step_cycle = 20;
    Loop still = closed_loop(channel, 0);
    Loop stepped = closed_loop(channel, 0);
    stepped.step_reference(step, step_cycle);
    still.run_cycles(700);
    stepped.run_cycles(700);
    std::vector<double> response;
    const auto& a = stepped.divider_edges();
    const auto& b = still.divider_edges();
    const double from = still.reference_edge_time(step_cycle) - 0.5 * still.reference_period();
    for (std::size_t j = 0; j < std::min(a.size(), b.size()); j++)
        if (b[j] >= from) response.push_back((a[j] - b[j]) / step);
    return phase_step_response(response, still.reference_period());
}

// The event loop against the continuous linear loop with the same filter, gain and pump current
void loop_matches_linear_model() {
    const Parameters params = read_parameters(example());
    Channel channel;
    channel.integer = true;
    channel.n = 18;
    const Codes codes = table_codes(params, channel.ratio());
    const Response event = event_step_response(channel);

    const FilterValues& f = params.filter[codes.ctrim];
    const double amps = params.pump_up(codes.icp, codes.vlock);
    const double kvco = params.vco_slope(codes.band, codes.vlock);
    double bandwidth = 0, peak = 0;
    for (double hz = 10e3; hz < 100e6; hz += 10e3) {
        const std::complex<double> s(0, 2 * M_PI * hz);
        const std::complex<double> in = 1.0 / (s * f.c2 + 1.0 / (f.r1 + 1.0 / (s * f.c1)) + 1.0 / (f.r3 + 1.0 / (s * f.c3)));
        const std::complex<double> open = amps * kvco * in / (1.0 + s * f.r3 * f.c3) / (channel.ratio() * s);
        const double gain = std::abs(open / (1.0 + open));
        peak = std::max(peak, gain);
        if (gain < M_SQRT1_2) {
            bandwidth = hz;
            break;
        }
    }
    std::printf("event loop %.2f MHz %.2f dB, linear loop %.2f MHz %.2f dB\n", event.bandwidth_hz * 1e-6,
                event.peaking_db, bandwidth * 1e-6, 20 * std::log10(peak));
    check_near(event.final_value, 1.0, 1e-3, "divider follows a reference step");
    check_near(event.bandwidth_hz, bandwidth, 0.05 * bandwidth, "bandwidth against the linear loop");
    check_near(event.peaking_db, 20 * std::log10(peak), 0.15, "peaking against the linear loop");
}

// The stand-in's modulator against the first bits of the RTL's Icarus trace for K = 77, M = 1000
void standin_modulator_bits() {
    const std::vector<int> trace{1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0,
                                 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1};
    StandInLogic logic;
    LogicInputs in;
    LogicOutputs out;
    in.rst_n = true;
    auto reference_cycle = [&] {
        in.ref = true;
        logic.eval(in, out);
        in.ref = false;
        logic.eval(in, out);
    };
    in.reg_write = true;
    in.reg_addr = kModulus;
    in.reg_wdata = 1000;
    reference_cycle();
    in.reg_write = false;
    Channel channel;
    channel.n = 18;
    channel.k = 77;
    in.channel = channel.word();
    in.channel_load = true;
    reference_cycle();

    std::vector<int> bits;
    for (std::size_t i = 0; i < trace.size(); i++) {
        in.div = true;
        logic.eval(in, out);
        in.div = false;
        logic.eval(in, out);
        bits.push_back(static_cast<int>(out.p) - 2);
    }
    check(bits == trace, "stand-in modulator matches the RTL trace");

    in.channel_load = false;
    reference_cycle();
    in.reg_read = true;
    in.reg_addr = kStatus;
    reference_cycle();
    check(!Status(out.reg_rdata).reg_error, "legal channel raises no reg_error");
}

void stopped_reference_raises_lol() {
    Channel channel;
    channel.integer = true;
    channel.n = 18;
    Loop loop = closed_loop(channel, 0);
    loop.run_cycles(1300);
    check(loop.lock() && !loop.lol(), "stand-in locks");
    loop.oscillator().pinned_hz = channel.ratio() * 250e6 - 10e6;
    loop.run_cycles(2000);
    check(!loop.lock() && loop.lol(), "an oscillator pinned 10 MHz short raises lol");
    check(Status(loop.status()).lol, "STATUS shows lol");
    check(!loop.lol(), "reading STATUS clears lol");

    Loop stopped = closed_loop(channel, 0);
    stopped.run_cycles(1300);
    stopped.stop_reference();
    stopped.run_cycles(20);
    check(!stopped.lock() && stopped.lol(), "the watchdog drops lock when the reference stops");
}

// Figures from synthetic responses

void step_response_figures() {
    const double period = 4e-9;
    // Second order with zeta 0.5: peaking 1.249 dB, -3 dB at 1.272 fn
    const double fn = 5e6, zeta = 0.5, wn = 2 * M_PI * fn, wd = wn * std::sqrt(1 - zeta * zeta);
    std::vector<double> step;
    for (int k = 0; k < 2000; k++) {
        const double t = k * period;
        step.push_back(1 - std::exp(-zeta * wn * t) * (std::cos(wd * t) + zeta * wn / wd * std::sin(wd * t)));
    }
    const Response r = phase_step_response(step, period);
    check_near(r.bandwidth_hz, 1.272 * fn, 0.03 * 1.272 * fn, "bandwidth of a known second-order response");
    check_near(r.peaking_db, 1.249, 0.05, "peaking of a known second-order response");

    std::vector<double> slow;
    const double tau = 1 / (2 * M_PI * 2e6);
    for (int k = 0; k < 3000; k++) slow.push_back(1 - std::exp(-k * period / tau));
    const Response first = phase_step_response(slow, period);
    check_near(first.bandwidth_hz, 2e6, 0.03 * 2e6, "bandwidth of a first-order response");
    check(first.peaking_db < 0.01, "no peaking in a first-order response");
}

void settling_figure() {
    std::vector<double> edges, a, b;
    for (int j = 0; j < 400; j++) {
        edges.push_back(j * 4e-9);
        b.push_back(1e-12 * std::sin(j));
        a.push_back(b.back() + (j < 100 ? 10e-12 : j == 150 ? 1.5e-12 : 0.2e-12));
    }
    check_near(settling_time(edges, a, edges, b, 0, 1e-12, 50), 151 * 4e-9, 1e-15, "settling after the last miss");
    check_near(settling_time(edges, b, edges, a, 0, 1e-12, 50), 151 * 4e-9, 1e-15, "settling in either order");
    a[380] = b[380] + 5e-12;
    check(settling_time(edges, a, edges, b, 0, 1e-12, 50) < 0, "a miss near the end is no settling");
    a[380] = b[380];
    std::vector<double> late = b;
    late.insert(late.begin(), 0.0);
    check_near(settling_time(edges, a, 0, late, 1, 0, 1e-12, 50), 151 * 4e-9, 1e-15, "settling with given first edges");
    bool thrown = false;
    try {
        settling_time(edges, a, edges, std::vector<double>(b.begin(), b.end() - 1), 0, 1e-12, 50);
    } catch (const std::invalid_argument&) {
        thrown = true;
    }
    check(thrown, "errors shorter than their edges are refused");
}

// Window ends of a band whose bottom falls between integer n = 17 and the fractional range of n = 17
void window_channels() {
    Parameters params = read_parameters(example());
    params.vco[8] = MonotoneTable({0.1, 0.45}, {4.30e9 - 2.2e9 * 0.105, 4.30e9 + 2.2e9 * 0.245});
    const Channel near = channel_near(4.30e9 / params.ref_hz, 1000);
    check(near.integer && near.n == 17, "the nearest channel of all is integer n 17, outside the window");
    const Channel bottom = channel_in_window(params, 8, 0.205, 1000);
    check(!bottom.integer && bottom.n == 17 && bottom.k == -400, "window bottom takes n 17, K -400 inside the window");
    const Channel top = channel_in_window(params, 8, 0.445, 1000);
    const double v = params.vco[8].inverse(top.ratio() * params.ref_hz);
    check(v >= 0.43 && v <= 0.45, "window top locks within 20 mV of it");
}

// Window ends of bands that reach past 4.0 and 5.0 GHz, which the relock figure takes as its changes
void range_end_channels() {
    Parameters params = read_parameters(example());
    params.vco[12] = MonotoneTable({0.1, 0.45}, {3.80e9, 4.40e9});
    params.vco[3] = MonotoneTable({0.1, 0.45}, {4.70e9, 5.30e9});
    const Channel lowest = channel_in_window(params, 12, 0.205, 1000);
    check(lowest.integer && lowest.n == 16, "window bottom below 4.0 GHz takes integer n 16");
    const Channel highest = channel_in_window(params, 3, 0.445, 1000);
    check(highest.integer && highest.n == 20, "window top above 5.0 GHz takes integer n 20");
    const Channel below_top = channel_in_window(params, 12, 0.445, 1000);
    check_near(below_top.ratio() * params.ref_hz, 4.3914e9, 2e6, "window top below 5.0 GHz stays on its own channel");
}

// Modulator bits of two runs that restart one divider cycle apart
void modulator_alignment() {
    std::vector<int> a, b;
    unsigned state = 12345;
    for (int j = 0; j < 600; j++) {
        state = state * 1103515245u + 12345u;
        a.push_back(j < 8 ? 17 : 19 + static_cast<int>((state >> 16) & 1));
    }
    b = a;
    b.insert(b.begin(), 20);
    const auto forward = modulator_shift(a, 5, b, 5, 32, 4);
    const auto backward = modulator_shift(b, 5, a, 5, 32, 4);
    check(forward && *forward == 1, "modulator shift of a run one cycle late");
    check(backward && *backward == -1, "modulator shift in the other order");
    const std::vector<int> steady(600, 17);
    const auto integer = modulator_shift(steady, 0, steady, 5, 32, 4);
    check(integer && *integer == 0, "integer channels need no shift");
    std::vector<int> other = a;
    other[300] = other[300] == 19 ? 20 : 19;
    check(!modulator_shift(a, 0, other, 0, 32, 4), "bits that never line up give no shift");
}


// Noise measurement

constexpr double kRate = 250e6;
constexpr std::size_t kSegment = 25000;

std::vector<double> white(double sigma, std::size_t count, unsigned seed) {
    std::mt19937 generator(seed);
    std::normal_distribution<double> normal(0.0, sigma);
    std::vector<double> x(count);
    for (double& value : x) value = normal(generator);
    return x;
}

void add_line(std::vector<double>& x, double peak, double hz) {
    for (std::size_t i = 0; i < x.size(); i++) x[i] += peak * std::sin(2 * M_PI * hz * static_cast<double>(i) / kRate + 0.3);
}

void white_noise_integrates() {
    const double sigma = 1e-3;
    const auto x = white(sigma, 100000, 7);
    const Spectrum s = welch(x, kRate, kSegment);
    check(s.segments == 7, "seven half-overlapped segments in 100000 samples");
    check_near(s.resolution, 10e3, 1e-6, "bin spacing");
    // A white sequence puts sigma^2 evenly over 0 to half the rate
    const double expected = sigma * sigma * (100e6 - 10e3) / (0.5 * kRate);
    const double rms = std::sqrt(integrate(s, s.density, 10e3, 100e6));
    check_near(rms, std::sqrt(expected), 0.02 * std::sqrt(expected), "white phase noise integrates to its rms");
    const double doubled = std::sqrt(integrate(s, s.density, 10e3, 100e6) * 4);
    check(std::abs(doubled - std::sqrt(expected)) > 0.5 * std::sqrt(expected), "twice the amplitude is told apart");
    const LineSearch search = find_lines(s, 10e3, 120e6);
    check(search.lines.empty(), "white noise has no line, found " + std::to_string(search.lines.size()));
}

void line_integrates() {
    for (double hz : {12.5e6, 12.3456e6, 77.77e6}) {
        const double peak = 0.02;
        auto x = white(1e-5, 100000, 11);
        add_line(x, peak, hz);
        const Spectrum s = welch(x, kRate, kSegment);
        const LineSearch search = find_lines(s, 10e3, 120e6);
        check(search.lines.size() == 1, "one line at " + std::to_string(hz) + " Hz, found " +
                                            std::to_string(search.lines.size()));
        if (search.lines.empty()) continue;
        const Line& line = search.lines.front();
        check_near(line.hz, hz, 1e3, "line frequency");
        check_near(std::sqrt(line.power), peak / M_SQRT2, 0.01 * peak / M_SQRT2, "line integrates to its rms");
        const double whole = integrate(s, s.density, 10e3, 100e6);
        check_near(std::sqrt(whole), peak / M_SQRT2, 0.02 * peak / M_SQRT2, "spectrum with a line integrates to its rms");
        const double floor = integrate(s, search.floor, 10e3, 100e6);
        check(floor < 1e-3 * line.power, "the floor keeps none of the line");
    }
}

// A phase line of peak p has sidebands of (p/2)^2 each
void spur_reads_back() {
    const double peak = 2 * std::pow(10.0, -30.0 / 20);
    for (double hz : {3.125e6, 31.25e6, 45.678e6}) {
        auto x = white(1e-6, 100000, 5);
        add_line(x, peak, hz);
        Spectrum s = welch(x, kRate, kSegment);
        LineSearch search = find_lines(s, 10e3, 120e6);
        check(search.lines.size() == 1, "one spur line");
        if (search.lines.empty()) continue;
        const double dbc = line_dbc(search.lines.front().power);
        check_near(dbc, -30, 0.5, "a -30 dBc line reads back");

        auto y = white(1e-6, 100000, 5);
        add_line(y, 2 * peak, hz);
        s = welch(y, kRate, kSegment);
        search = find_lines(s, 10e3, 120e6);
        const double doubled = search.lines.empty() ? 0 : line_dbc(search.lines.front().power);
        check_near(doubled, -30 + 20 * std::log10(2.0), 0.5, "twice the peak reads 6 dB up");
        check(std::abs(doubled - -30) > 5, "twice the peak is told apart");
    }
    check_near(line_dbc(2e-3), -30, 1e-9, "line_dbc of 1e-3 rad^2 a sideband");
}

void two_lines_in_both_orders() {
    for (bool larger_first : {true, false}) {
        auto x = white(1e-6, 100000, 3);
        add_line(x, larger_first ? 0.02 : 0.01, 10e6);
        add_line(x, larger_first ? 0.01 : 0.02, 30e6);
        const Spectrum s = welch(x, kRate, kSegment);
        const LineSearch search = find_lines(s, 10e3, 120e6);
        check(search.lines.size() == 2, "two lines");
        if (search.lines.size() != 2) continue;
        const Line& big = search.lines[0].power > search.lines[1].power ? search.lines[0] : search.lines[1];
        check_near(big.hz, larger_first ? 10e6 : 30e6, 1e3, "the larger line is where it was put");
    }
}

LinearLoop example_linear_loop() {
    const Parameters params = read_parameters(example());
    const Codes codes = table_codes(params, 18.0);
    return linear_loop(params, codes.band, codes.icp, codes.ctrim, codes.vlock, 18.0);
}

void transfers_at_the_ends() {
    const LinearLoop loop = example_linear_loop();
    const double n = loop.ratio;
    check(loop.icp > 0 && loop.kvco_hz > 0, "linear loop gains are positive");
    check_near(loop.oscillator_gain(100e6), 1.0, 0.1, "oscillator noise passes at 100 MHz");
    check_near(loop.oscillator_gain(1e9), 1.0, 0.01, "oscillator noise passes far outside the loop");
    check(loop.oscillator_gain(10e3) < 1e-4, "oscillator noise is suppressed inside the loop");
    check_near(loop.reference_gain(10e3), n * n, 0.01 * n * n, "reference noise times N^2 inside the loop");
    check(loop.reference_gain(100e6) < 0.01 * n * n, "reference noise is filtered far outside the loop");
    const double pump = std::pow(2 * M_PI * n / loop.icp, 2);
    check_near(loop.pump_gain(10e3), pump, 0.01 * pump, "pump noise as (2 pi N / Icp)^2 inside the loop");
    const double resistor = std::pow(loop.kvco_hz / 1e9, 2);
    check_near(loop.resistor_gain(1e9), resistor, 0.01 * resistor, "resistor noise as (Kvco / f)^2 outside");
    check(loop.resistor_gain(10e3) < loop.resistor_gain(loop.bandwidth_hz()), "resistor noise is suppressed inside");
    // The oscillator and reference paths add to one at every offset: H + (1 - H) = 1
    for (double hz : {1e5, 5e6, 2e7}) {
        const std::complex<double> h = loop.closed(hz);
        check_near(std::abs(h + 1.0 / (1.0 + loop.open(hz))), 1.0, 1e-12, "H and 1 - H add to one");
    }
}

// The linear loop's H against the event loop's step response on the same channel and codes
void linear_loop_matches_event_loop() {
    const Parameters params = read_parameters(example());
    Channel channel;
    channel.integer = true;
    channel.n = 18;
    const Codes codes = table_codes(params, channel.ratio());
    const Response event = event_step_response(channel);
    const LinearLoop loop = linear_loop(params, codes.band, codes.icp, codes.ctrim, codes.vlock, channel.ratio());
    std::printf("event loop %.2f MHz %.2f dB, noise transfer %.2f MHz %.2f dB\n", event.bandwidth_hz * 1e-6,
                event.peaking_db, loop.bandwidth_hz() * 1e-6, loop.peaking_db());
    check_near(loop.bandwidth_hz(), event.bandwidth_hz, 0.05 * event.bandwidth_hz, "noise transfer bandwidth");
    check_near(loop.peaking_db(), event.peaking_db, 0.2, "noise transfer peaking");
}

void source_tables() {
    const std::string good = scratch("good.csv", "# comment\noffset_hz,a2_per_hz\n1e4,4e-24\n1e6,1e-24\n1e8,1e-24\n");
    const SourceTable table = read_source_table(good, "a2_per_hz", 10e3, 100e6);
    check_near(table.at(1e5), 2e-24, 1e-30, "log-log interpolation halfway");
    const std::string dbc = scratch("dbc.csv", "offset_hz,dbc_per_hz\n1e4,-100\n1e8,-140\n");
    check_near(read_source_table(dbc, "dbc_per_hz", 10e3, 100e6).at(1e4), 2e-10, 1e-16,
               "L(f) becomes the one-sided phase density, twice 10^(L/10)");
    const auto refused = [](const std::string& name, const std::string& text, const std::string& needle) {
        const std::string path = scratch(name, text);
        try {
            read_source_table(path, "a2_per_hz", 10e3, 100e6);
            check(false, name + " was accepted");
        } catch (const ParameterError& e) {
            const std::string message = e.what();
            check(message.find(path) != std::string::npos && message.find(needle) != std::string::npos,
                  name + " refused with '" + message + "'");
        }
    };
    refused("header.csv", "offset_hz,v2_per_hz\n1e4,1\n1e8,1\n", "header");
    refused("garbled.csv", "offset_hz,a2_per_hz\n1e4,1e-24\n1e6,one\n1e8,1e-24\n", "not a number");
    refused("short.csv", "offset_hz,a2_per_hz\n1e4,1e-24\n1e7,1e-24\n", "span");
    refused("fields.csv", "offset_hz,a2_per_hz\n1e4,1e-24,3\n1e8,1e-24\n", "two fields");
    refused("order.csv", "offset_hz,a2_per_hz\n1e4,1e-24\n1e4,1e-24\n1e8,1e-24\n", "rise");
    refused("negative.csv", "offset_hz,a2_per_hz\n1e4,-1e-24\n1e8,1e-24\n", "positive");
    refused("empty.csv", "", "header");
    refused("missing.csv", "", "");
    std::filesystem::remove(scratch("missing2.csv", ""));
    try {
        read_source_table(scratch("gone.csv", "") + ".absent", "a2_per_hz", 10e3, 100e6);
        check(false, "a missing source table was accepted");
    } catch (const ParameterError& e) {
        check(std::string(e.what()).find("cannot open") != std::string::npos, "a missing source table is named");
    }
}

// Edges of an oscillator at 4.5 GHz whose phase carries a known sine, divided by 18
void output_phase_of_edges() {
    const double hz = 4.5e9, peak = 0.05, fm = 5e6;
    std::vector<double> edges;
    std::vector<int> ratios;
    for (int j = 0; j < 2000; j++) {
        const double t0 = j * 18 / hz;
        double t = t0;
        for (int i = 0; i < 4; i++) t = t0 - peak * std::sin(2 * M_PI * fm * t) / (2 * M_PI * hz);
        edges.push_back(t);
        ratios.push_back(18);
    }
    const auto phase = output_phase(edges, ratios, hz, 10);
    const auto [low, high] = std::minmax_element(phase.begin(), phase.end());
    check_near(0.5 * (*high - *low), peak, 0.01 * peak, "output phase swings with the oscillator's own phase");
    check(phase.front() == 0, "output phase starts at zero");
}

void pump_on_share_known() {
    Parameters params = read_parameters(example());
    params.pfd_up_delay_s = params.pfd_dn_delay_s = 20e-12;
    params.pfd_reset_s = 50e-12;
    check_near(pump_on_share(params, {0.0, 0.0}), 50e-12 * params.ref_hz, 1e-12, "both sources on for the reset");
    // 100 ps either way: one source on for 150 ps, the other for 50 ps
    check_near(pump_on_share(params, {100e-12, -100e-12}), 100e-12 * params.ref_hz, 1e-12,
               "each source on for its own pulse");
}

void dither_keeps_the_mean() {
    Channel channel;
    channel.n = 18;
    channel.k = 400;
    channel.m = 1000;
    for (int bits : {0, 2}) {
        Loop loop = closed_loop(channel, 0);
        dynamic_cast<StandInLogic&>(loop.logic()).set_dither(bits);
        loop.run_cycles(4200);
        const auto& ratios = loop.divider_ratios();
        long sum = 0, changes = 0;
        for (std::size_t i = 200; i < 4200; i++) {
            sum += ratios[i];
            changes += ratios[i] != ratios[i - 20];
        }
        check(std::abs(static_cast<double>(sum) / 4000 - channel.ratio()) < 2e-3,
              "mean ratio with " + std::to_string(bits) + " dither bits");
        check(bits == 0 ? changes == 0 : changes > 100,
              bits == 0 ? "K 400 repeats every 20 cycles without dither" : "dither breaks the 20-cycle period");
    }
}
}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_tests CASES_DIR\n");
        return 2;
    }
    cases_dir = argv[1];
    try {
        filter_step_response();
        preset_pulls_to_level();
        parameter_reader();
        monotone_table();
        detector_pulse_widths();
        detector_hold();
        law_reader_and_zero();
        loop_settles_at_law_zero();
        loop_corrects_phase();
        fractional_mean_ratio();
        loop_matches_linear_model();
        stopped_reference_raises_lol();
        standin_modulator_bits();
        step_response_figures();
        settling_figure();
        modulator_alignment();
        window_channels();
        range_end_channels();
        white_noise_integrates();
        line_integrates();
        spur_reads_back();
        two_lines_in_both_orders();
        transfers_at_the_ends();
        linear_loop_matches_event_loop();
        source_tables();
        output_phase_of_edges();
        pump_on_share_known();
        dither_keeps_the_mean();
    } catch (const std::exception& e) {
        std::printf("FAIL unexpected exception: %s\n", e.what());
        failures++;
    }
    std::error_code ignored;
    std::filesystem::remove_all(std::filesystem::temp_directory_path() / ("pllmodel_tests_" + std::to_string(getpid())), ignored);
    std::printf("%d checks, %d failures\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
