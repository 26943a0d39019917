// Self-checking testbench of pll_logic, closed around the loop model

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "known_answers.hpp"
#include "loop.hpp"

using namespace pllmodel;
using namespace logicbench;

namespace {

constexpr long kStartLimitCycles = 62500;  // 250 us
constexpr std::size_t kSteadyCycles = 2048;
constexpr double kGainTolerance = 0.10;
constexpr double kSteadyFrequencyTolerance = 2e-5;
constexpr int kTrimMargin = 2;  // codes kept free at either end of the trim on the measured corners

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

// Logic with a probe on its pins

class ProbedLogic : public Logic {
public:
    explicit ProbedLogic(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    void eval(const LogicInputs& in, LogicOutputs& out) override {
        LogicInputs seen = in;
        if (word_ && !in.channel_load)
            seen.channel = *word_;
        inner_->eval(seen, out);
        lock_seen_ = lock_seen_ || out.lock;
        lock_dropped_ = lock_dropped_ || !out.lock;
        lol_seen_ = lol_seen_ || out.lol;
    }

    std::string name() const override { return inner_->name(); }

    // A word on the channel pins with no load
    void present_word(const Channel& c) { word_ = c.word(); }
    void release_word() { word_.reset(); }

    void watch() { lock_seen_ = lock_dropped_ = lol_seen_ = false; }
    bool lock_seen() const { return lock_seen_; }
    bool lock_dropped() const { return lock_dropped_; }
    bool lol_seen() const { return lol_seen_; }

private:
    std::unique_ptr<Logic> inner_;
    std::optional<uint32_t> word_;
    bool lock_seen_ = false, lock_dropped_ = false, lol_seen_ = false;
};

// Case record

class Check {
public:
    void expect(bool ok, const std::string& seen) {
        if (!ok)
            misses_.push_back(seen);
    }
    void note(const std::string& text) { notes_.push_back(text); }
    const std::vector<std::string>& misses() const { return misses_; }
    const std::vector<std::string>& notes() const { return notes_; }

private:
    std::vector<std::string> misses_, notes_;
};

// One loop around the Verilated logic

struct Window {
    std::size_t cycles = 0;
    double mean_ratio = 0;
    double hz = 0;
    int low = 0, high = 0;
};

class Run {
public:
    explicit Run(const ParameterSet& set) : set_(set) {
        auto inner = make_verilated_logic();
        if (!inner)
            throw std::runtime_error("the bench was built without the Verilated logic");
        auto probe = std::make_unique<ProbedLogic>(std::move(inner));
        probe_ = probe.get();
        loop_ = std::make_unique<Loop>(set.params, std::move(probe));
    }

    Loop& loop() { return *loop_; }
    ProbedLogic& probe() { return *probe_; }
    const Parameters& params() const { return set_.params; }
    const LogicOutputs& out() const { return loop_->outputs(); }
    Oscillator oscillator() { return Oscillator(set_.params, loop_->oscillator()); }
    double us() const { return loop_->time() * 1e6; }

    bool closed() const { return !out().preset && !out().force && out().icp != 0; }

    // Reset, CONTROL, MODULUS and the channel load, then cycles until lock. The hook runs once,
    // in the first cycle with the loop closed.
    bool start(const Channel& c, unsigned control = Control().word(), long limit = kStartLimitCycles,
               const std::function<void(Run&)>& at_closure = {}) {
        loop_->reset();
        if (control != Control().word())
            loop_->write_register(kControl, control);
        loop_->write_register(kModulus, static_cast<unsigned>(c.m));
        loop_->load_channel(c);
        closure_cycle_ = -1;
        while (!out().lock && loop_->reference_cycle() < limit) {
            loop_->run_cycles(1);
            if (closure_cycle_ < 0 && closed()) {
                closure_cycle_ = loop_->reference_cycle();
                if (at_closure)
                    at_closure(*this);
            }
        }
        lock_us_ = us();
        return out().lock;
    }

    // Cycles until lock rises or the limit passes, true on lock
    bool run_to_lock(long cycles) {
        for (long i = 0; i < cycles && !out().lock; i++)
            loop_->run_cycles(1);
        return out().lock;
    }

    long closure_cycle() const { return closure_cycle_; }
    double lock_us() const { return lock_us_; }

    Window last(std::size_t cycles) const {
        const auto& ratios = loop_->divider_ratios();
        const auto& edges = loop_->divider_edges();
        const std::size_t end = std::min(ratios.size(), edges.size());
        if (end < cycles + 1)
            throw std::runtime_error("fewer divider cycles than the window");
        return between(end - cycles - 1, end - 1);
    }

    // Divider cycles whose output edges lie after t
    Window after(double t, std::size_t cycles) const {
        const auto& edges = loop_->divider_edges();
        const std::size_t first = std::upper_bound(edges.begin(), edges.end(), t) - edges.begin();
        const std::size_t end = std::min(loop_->divider_ratios().size(), edges.size());
        if (first + cycles >= end)
            throw std::runtime_error("fewer divider cycles than the window");
        return between(first, first + cycles);
    }

    Status status() { return Status(loop_->status()); }

private:
    // Edges a to b: the ratio counted at edge j ends at output edge j
    Window between(std::size_t a, std::size_t b) const {
        const auto& ratios = loop_->divider_ratios();
        const auto& edges = loop_->divider_edges();
        Window w;
        w.cycles = b - a;
        long sum = 0;
        w.low = 99;
        for (std::size_t j = a + 1; j <= b; j++) {
            sum += ratios[j];
            w.low = std::min(w.low, ratios[j]);
            w.high = std::max(w.high, ratios[j]);
        }
        w.mean_ratio = static_cast<double>(sum) / static_cast<double>(w.cycles);
        w.hz = static_cast<double>(sum) / (edges[b] - edges[a]);
        return w;
    }

    const ParameterSet& set_;
    ProbedLogic* probe_ = nullptr;
    std::unique_ptr<Loop> loop_;
    long closure_cycle_ = -1;
    double lock_us_ = 0;
};

// Shared checks

void expect_ratio(Check& check, const Window& w, const Channel& c, const std::string& where) {
    const double tolerance = ratio_tolerance(c, w.cycles);
    check.expect(std::abs(w.mean_ratio - c.ratio()) <= tolerance,
                 format("%s mean ratio %.5f over %zu divider cycles, expected %.5f +- %.5f", where.c_str(),
                        w.mean_ratio, w.cycles, c.ratio(), tolerance));
    if (c.integer)
        check.expect(w.low == c.n && w.high == c.n,
                     format("%s ratios %d to %d on integer n %d", where.c_str(), w.low, w.high, c.n));
    else
        check.expect(w.low >= c.n && w.high <= c.n + 1,
                     format("%s ratios %d to %d, outside n and n+1 for n %d", where.c_str(), w.low, w.high, c.n));
}

void expect_locked_on(Check& check, Run& run, const Channel& c, const std::string& where) {
    run.loop().run_cycles(static_cast<long>(kSteadyCycles) + 8);
    const Window w = run.last(kSteadyCycles);
    expect_ratio(check, w, c, where);
    const double target = c.ratio() * run.params().ref_hz;
    check.expect(std::abs(w.hz / target - 1) <= kSteadyFrequencyTolerance,
                 format("%s oscillator %.6f GHz, target %.6f GHz", where.c_str(), w.hz * 1e-9, target * 1e-9));
    check.expect(run.out().lock, where + " lock fell during the steady window");
}

void expect_gain(Check& check, const BenchInputs& inputs, Run& run, const Channel& c) {
    const auto& out = run.out();
    const double hz = crossover_hz(run.params(), run.oscillator(), c, static_cast<int>(out.band),
                                   static_cast<int>(out.icp), static_cast<int>(out.ctrim));
    const double error = hz / inputs.crossover_hz - 1;
    check.note(format("Icp*R1*Kvco/(2 pi N) %.2f MHz at icp %u (%+.1f%% of %.2f MHz)", hz * 1e-6, out.icp, 100 * error,
                      inputs.crossover_hz * 1e-6));
    check.expect(std::abs(error) <= kGainTolerance,
                 format("Icp*R1*Kvco/(2 pi N) %+.1f%% off its target at icp %u", 100 * error, out.icp));
}

// Trim code from the set's R1*C1, with a rounding margin either way
void expect_trim(Check& check, const BenchInputs& inputs, Run& run, Status status) {
    const double ideal = trim_code_for(run.params(), inputs.nominal_r1c1_s);
    const int code = static_cast<int>(run.out().ctrim);
    const int expected = std::clamp(static_cast<int>(std::lround(ideal)), 0, 15);
    check.note(format("ctrim %d, %.2f from the tables, trim_at_end %d", code, ideal, status.trim_at_end ? 1 : 0));
    check.expect(std::abs(code - expected) <= 1, format("ctrim %d, expected %d (%.2f)", code, expected, ideal));
    const bool past = ideal < -0.5 || ideal > 15.5;
    const bool near_edge = std::abs(ideal + 0.5) < 0.5 || std::abs(ideal - 15.5) < 0.5;
    if (!near_edge)
        check.expect(status.trim_at_end == past,
                     format("trim_at_end %d with the ideal code at %.2f", status.trim_at_end ? 1 : 0, ideal));
}

void expect_inside_window(Check& check, Run& run) {
    const double v = run.loop().filter_state().vctrl;
    check.expect(v >= Loop::kWindowLow && v <= Loop::kWindowHigh, format("vctrl %.3f V outside the window", v));
}

void expect_band(Check& check, Run& run, const std::vector<int>& expected) {
    const int band = static_cast<int>(run.out().band);
    check.expect(contains(expected, band), format("band %d, expected %s", band, list(expected).c_str()));
}

// Cases

struct Case {
    std::string name;
    std::function<void(Check&)> body;
};

void cold_start(Check& check, const BenchInputs& inputs, const ParameterSet& set, const Channel& c) {
    Run run(set);
    const double target = c.ratio() * set.params.ref_hz;
    const auto bands = run.oscillator().search_bands(target, c.n);
    const bool locked = run.start(c);
    const Status status = run.status();
    check.note(format("%s, %s (%.4f GHz): lock %d at %.1f us, band %u, icp %u, ctrim %u, vctrl %.3f V",
                      set.name.c_str(), describe(c).c_str(), target * 1e-9, locked ? 1 : 0, run.lock_us(),
                      run.out().band, run.out().icp, run.out().ctrim, run.loop().filter_state().vctrl));
    check.expect(locked, format("no lock within %.0f us", kStartLimitCycles / set.params.ref_hz * 1e6));
    check.expect(!status.cal_fail && !status.reg_error,
                 format("cal_fail %d, reg_error %d", status.cal_fail, status.reg_error));
    check.expect(!run.probe().lol_seen(), "lol rose during the start");
    expect_band(check, run, bands);
    expect_trim(check, inputs, run, status);
    if (!locked)
        return;
    expect_gain(check, inputs, run, c);
    expect_inside_window(check, run);
    expect_locked_on(check, run, c, "after lock");
}

// Target inside the window of one band alone, which the search must still visit
void lone_band(Check& check, const BenchInputs& inputs, const ParameterSet& set, const Channel& c, int band) {
    const double target = c.ratio() * set.params.ref_hz;
    Run run(set);
    const auto reaching = run.oscillator().reaching_bands(target);
    check.expect(reaching.size() == 1 && reaching[0] == band,
                 format("set %s: bands %s reach %.3f GHz, not band %d alone", set.name.c_str(), list(reaching).c_str(),
                        target * 1e-9, band));
    const bool locked = run.start(c);
    const Status status = run.status();
    check.note(format("%s, %s: lock %d at %.1f us, band %u, icp %u, ctrim %u, vctrl %.3f V", set.description.c_str(),
                      describe(c).c_str(), locked ? 1 : 0, run.lock_us(), run.out().band, run.out().icp,
                      run.out().ctrim, run.loop().filter_state().vctrl));
    check.expect(!status.cal_fail, "cal_fail set");
    expect_band(check, run, {band});
    check.expect(locked, "no lock");
    if (!locked)
        return;
    expect_gain(check, inputs, run, c);
    expect_inside_window(check, run);
    expect_locked_on(check, run, c, "after lock");
}

// Channel whose lock voltage in `band` lies nearest `vctrl`
Channel channel_at(const Parameters& p, int band, double vctrl, int modulus) {
    const double ratio = p.vco_hz(band, vctrl) / p.ref_hz;
    Channel best = integer_channel(static_cast<int>(std::lround(ratio)));
    for (int n = 16; n <= 19; n++) {
        const int k = static_cast<int>(std::lround((ratio - n - 0.5) * 2 * modulus));
        if (5 * std::abs(k) > 2 * modulus)
            continue;
        const Channel c = fractional_channel(n, k, modulus);
        if (std::abs(c.ratio() - ratio) < std::abs(best.ratio() - ratio))
            best = c;
    }
    return best;
}

void window_end(Check& check, const BenchInputs& inputs, const ParameterSet& set, double vctrl) {
    const Parameters& p = set.params;

    // Band whose nearest channel puts the lock closest to the wanted end, with 4.0 to 5.0 GHz in reach
    int band = -1;
    Channel c;
    double best = INFINITY;
    for (int b = 0; b < Parameters::kBands; b++) {
        const Channel candidate = channel_at(p, b, vctrl, 1000);
        if (candidate.n < 16 || candidate.n > 20)
            continue;
        const double v = p.vco[b].inverse(candidate.ratio() * p.ref_hz);
        if (std::abs(v - vctrl) < best)
            best = std::abs(v - vctrl), band = b, c = candidate;
    }
    check.expect(band >= 0 && best < 0.01, format("no channel locks within 10 mV of %.3f V", vctrl));
    if (band < 0)
        return;

    Run run(set);
    const double expected_v = p.vco[band].inverse(c.ratio() * p.ref_hz);
    Control control;
    control.band_override = true;
    control.band = static_cast<unsigned>(band);
    const bool locked = run.start(c, control.word());
    check.note(format("band %d forced, %s: lock %d at %.1f us, icp %u, vctrl %.3f V, %.3f V from the table", band,
                      describe(c).c_str(), locked ? 1 : 0, run.lock_us(), run.out().icp,
                      run.loop().filter_state().vctrl, expected_v));
    check.expect(locked, "no lock");
    check.expect(!run.status().cal_fail, "cal_fail set");
    if (!locked)
        return;
    check.expect(std::abs(run.loop().filter_state().vctrl - expected_v) < 0.01,
                 format("vctrl %.3f V, expected %.3f V", run.loop().filter_state().vctrl, expected_v));
    expect_gain(check, inputs, run, c);
    expect_locked_on(check, run, c, "after lock");
}

// Cold start on a measured corner, whose nominal die must leave the trim two codes from either end
void trim_margin(Check& check, const BenchInputs& inputs, const ParameterSet& set, const Channel& c) {
    Run run(set);
    const double ideal = trim_code_for(set.params, inputs.nominal_r1c1_s);
    const bool locked = run.start(c);
    const Status status = run.status();
    const int code = static_cast<int>(run.out().ctrim);
    check.note(format("%s, %s: lock %d, ctrim %d, %.2f from the tables, trim_at_end %d", set.name.c_str(),
                      describe(c).c_str(), locked ? 1 : 0, code, ideal, status.trim_at_end ? 1 : 0));
    check.expect(locked, "no lock");
    check.expect(!status.cal_fail, "cal_fail set");
    check.expect(!status.trim_at_end, "trim_at_end set");
    check.expect(code >= kTrimMargin && code <= 15 - kTrimMargin,
                 format("ctrim %d outside %d to %d", code, kTrimMargin, 15 - kTrimMargin));
}

void trim_end(Check& check, const BenchInputs& inputs, const ParameterSet& set, const Channel& c, int end) {
    Run run(set);
    const double ideal = trim_code_for(set.params, inputs.nominal_r1c1_s);
    const bool past = end == 0 ? ideal < -0.5 && ideal > -2.5 : ideal > 15.5 && ideal < 17.5;
    check.expect(
        past, format("set %s puts the ideal code at %.2f, not within two codes past %d", set.name.c_str(), ideal, end));
    const bool locked = run.start(c);
    const Status status = run.status();
    check.note(format("%s, %s: lock %d, ctrim %u, %.2f from the tables, trim_at_end %d, icp %u",
                      set.description.c_str(), describe(c).c_str(), locked ? 1 : 0, run.out().ctrim, ideal,
                      status.trim_at_end ? 1 : 0, run.out().icp));
    check.expect(!status.cal_fail, "cal_fail set");
    check.expect(static_cast<int>(run.out().ctrim) == end,
                 format("ctrim %u, expected end code %d", run.out().ctrim, end));
    check.expect(status.trim_at_end, "trim_at_end clear");
    check.expect(locked, "no lock");
    if (!locked)
        return;
    expect_gain(check, inputs, run, c);
    expect_inside_window(check, run);
    expect_locked_on(check, run, c, "after lock");
}

void low_kvco(Check& check, const BenchInputs& inputs, const ParameterSet& set) {
    const Channel c = integer_channel(20);
    Run run(set);
    run.loop().oscillator().kvco_scale = 0.7;
    const auto bands = run.oscillator().search_bands(c.ratio() * set.params.ref_hz, c.n);
    const bool locked = run.start(c);
    check.note(format("Kvco x0.7, %s: lock %d at %.1f us, band %u, icp %u, ctrim %u", describe(c).c_str(),
                      locked ? 1 : 0, run.lock_us(), run.out().band, run.out().icp, run.out().ctrim));
    expect_band(check, run, bands);
    check.expect(locked, "no lock");
    check.expect(!run.status().cal_fail, "cal_fail set");
    if (!locked)
        return;
    expect_gain(check, inputs, run, c);

    // The code that full Kvco would need, for the log
    const Oscillator full(set.params, OscillatorOverride{});
    const int band = static_cast<int>(run.out().band), ctrim = static_cast<int>(run.out().ctrim);
    const double per_code = crossover_hz(set.params, full, c, band, 1, ctrim);
    check.note(format("full Kvco would take icp %.1f", inputs.crossover_hz / per_code));
    expect_locked_on(check, run, c, "after lock");
}

// A calibration that cannot succeed leaves the last good channel running with the loop open
void calibration_fails(Check& check, const ParameterSet& set, const Channel& good, const Channel& next) {
    Run run(set);
    check.expect(run.start(good), "no lock on the first channel");
    if (!run.out().lock)
        return;
    const unsigned band = run.out().band, ctrim = run.out().ctrim;

    // No band comes within an eighth of the target, which lies beyond the band in use
    run.loop().oscillator().pinned_hz = 3.2e9;
    run.loop().load_channel(next);
    run.loop().run_cycles(4);
    run.probe().watch();
    run.loop().run_cycles(8000);
    const bool lol = run.out().lol;
    const Status status = run.status();
    const auto& out = run.out();
    check.note(
        format("oscillator pinned at 3.2 GHz, %s loaded: cal_fail %d, lol %d, preset %d, icp %u, band %u, "
               "ctrim %u",
               describe(next).c_str(), status.cal_fail ? 1 : 0, lol ? 1 : 0, out.preset ? 1 : 0, out.icp, out.band,
               out.ctrim));
    check.expect(status.cal_fail, "cal_fail clear");
    check.expect(lol, "lol low");
    check.expect(!status.reg_error, "reg_error set");
    check.expect(!run.probe().lock_seen(), "lock rose");
    check.expect(out.preset && out.icp == 0 && !out.force,
                 format("loop not open: preset %d, icp %u, force %d", out.preset, out.icp, out.force));
    check.expect(out.band == band && out.ctrim == ctrim,
                 format("band %u and ctrim %u, the good channel had %u and %u", out.band, out.ctrim, band, ctrim));
    expect_ratio(check, run.last(1024), good, "with the loop open,");

    // Still open a while later
    run.loop().run_cycles(5000);
    check.expect(run.out().preset && run.out().icp == 0, "loop closed again without a new channel");
    check.expect(!run.probe().lock_seen(), "lock rose later");
}

void pinned_short(Check& check, const ParameterSet& set, const Channel& c, bool after_lock) {
    Run run(set);
    const double pinned = c.ratio() * set.params.ref_hz - 10e6;
    if (!after_lock) {
        const bool locked = run.start(c, Control().word(), kStartLimitCycles, [pinned](Run& r) {
            r.loop().oscillator().pinned_hz = pinned;
            r.probe().watch();
        });
        const long closure = run.closure_cycle();
        check.note(format("pinned at %.4f GHz from the loop closure at %.1f us, run to %.1f us: lol %d", pinned * 1e-9,
                          closure / set.params.ref_hz * 1e6, run.us(), run.out().lol ? 1 : 0));
        check.expect(closure >= 0, "the loop never closed");
        check.expect(!locked && !run.probe().lock_seen(), "lock rose");
        check.expect(run.out().lol, "lol low");
        return;
    }

    check.expect(run.start(c), "no lock before the oscillator was pinned");
    if (!run.out().lock)
        return;
    run.loop().run_cycles(500);
    run.loop().oscillator().pinned_hz = pinned;
    const double from = run.us();
    long cycles = 0;
    while (run.out().lock && cycles < 10000)
        run.loop().run_cycles(1), cycles++;
    const double fell = run.us() - from;
    check.expect(!run.out().lock, "lock held for 40 us");
    run.loop().run_cycles(2);
    check.note(format("pinned at %.4f GHz after lock: lock fell %.2f us later, lol %d two cycles after", pinned * 1e-9,
                      fell, run.out().lol ? 1 : 0));
    check.expect(run.out().lol, "lol low two cycles after lock fell");
    run.probe().watch();
    run.loop().run_cycles(10000);
    check.expect(!run.probe().lock_seen(), "lock rose again");
}

void reference_stops(Check& check, const ParameterSet& set, const Channel& c) {
    Run run(set);
    check.expect(run.start(c), "no lock before the reference stopped");
    if (!run.out().lock)
        return;
    run.loop().run_cycles(500);
    run.loop().stop_reference(run.loop().reference_cycle() + 1);
    run.loop().run_cycles(1);
    const double last_reference = run.loop().reference_edges().back();

    const double step = 0.25e-9;
    double t = run.loop().time();
    while (run.out().lock && t < last_reference + 2e-6)
        run.loop().run_until(t += step);
    const auto& edges = run.loop().divider_edges();
    const long quiet = std::count_if(edges.begin(), edges.end(), [&](double e) { return e > last_reference; });
    check.note(
        format("reference stopped: lock fell %.1f ns and %ld divider edges after the last reference edge, lol %d",
               (t - last_reference) * 1e9, quiet, run.out().lol ? 1 : 0));
    check.expect(!run.out().lock, "lock held for 2 us");
    check.expect(run.out().lol, "lol low when lock fell");
    check.expect(quiet >= 8 && quiet <= 14, format("lock fell after %ld divider edges, expected 8 to 14", quiet));

    run.probe().watch();
    run.loop().run_until(t + 1e-6);
    check.expect(!run.probe().lock_seen(), "lock rose with the reference stopped");
    check.expect(run.out().lol, "lol fell with the reference stopped");
}

// Channel change inside the band in use, then the divider cycles right after it
void modulus_change(Check& check, const ParameterSet& set, const Channel& from, const Channel& to) {
    Run run(set);
    check.expect(run.start(from), "no lock on the first channel");
    if (!run.out().lock)
        return;
    const unsigned band = run.out().band;
    const double v = run.oscillator().vlock(static_cast<int>(band), to.ratio() * set.params.ref_hz);
    check.expect(v > Loop::kWindowLow && v < Loop::kWindowHigh,
                 format("the new channel locks at %.3f V in band %u, outside the window", v, band));

    run.loop().write_register(kModulus, static_cast<unsigned>(to.m));
    run.loop().load_channel(to);
    const double load = run.loop().last_channel_load();
    run.loop().run_cycles(16 + 96 + 16);
    const Window right_after = run.after(load + 16 * run.loop().reference_period(), 96);
    check.note(
        format("%s to %s in band %u: mean ratio %.4f over the 96 divider cycles from 16 cycles after the "
               "load, %.4f expected",
               describe(from).c_str(), describe(to).c_str(), band, right_after.mean_ratio, to.ratio()));
    expect_ratio(check, right_after, to, "right after the load,");
    const Status status = run.status();
    check.expect(!status.reg_error && !status.cal_fail,
                 format("reg_error %d, cal_fail %d", status.reg_error, status.cal_fail));
    check.expect(run.run_to_lock(5000), "no lock within 20 us of the change");
    check.expect(run.out().band == band, format("band moved from %u to %u", band, run.out().band));
    if (run.out().lock)
        expect_locked_on(check, run, to, "after relock");
}

// Both orders of MODULUS and the channel word give the new set, with nothing in between
void modulus_order(Check& check, const ParameterSet& set, const Channel& from, const Channel& to) {
    Run run(set);
    check.expect(run.start(from), "no lock on the first channel");
    if (!run.out().lock)
        return;
    const unsigned band = run.out().band;
    Loop& loop = run.loop();

    auto finish = [&](const std::string& order) {
        run.probe().release_word();
        loop.load_channel(to);
        const double load = loop.last_channel_load();
        loop.run_cycles(16 + 512 + 16);
        expect_ratio(check, run.after(load + 16 * loop.reference_period(), 512), to, order + ", right after the load,");
        const Status status = run.status();
        check.expect(!status.reg_error, order + ": reg_error set");
        check.expect(run.run_to_lock(5000), order + ": no lock within 20 us");
        check.expect(run.out().band == band,
                     format("%s: band moved from %u to %u", order.c_str(), band, run.out().band));
        expect_locked_on(check, run, to, order + ", after relock");
    };

    // M first
    loop.write_register(kModulus, static_cast<unsigned>(to.m));
    loop.run_cycles(200);
    expect_ratio(check, run.last(192), from, "M first, before the load,");
    run.probe().present_word(to);
    loop.run_cycles(50);
    finish("M first");

    // Back, then the word first
    loop.write_register(kModulus, static_cast<unsigned>(from.m));
    loop.load_channel(from);
    check.expect(run.run_to_lock(5000), "no lock on the way back");
    run.probe().present_word(to);
    loop.run_cycles(200);
    expect_ratio(check, run.last(192), from, "K first, before the M write,");
    loop.write_register(kModulus, static_cast<unsigned>(to.m));
    loop.run_cycles(200);
    expect_ratio(check, run.last(192), from, "K first, after the M write,");
    finish("K first");
    check.note(format("%s to %s, both orders, band %u", describe(from).c_str(), describe(to).c_str(), band));
}

void illegal_set(Check& check, const ParameterSet& set, const Channel& good, const Channel& bad) {
    Run run(set);
    check.expect(run.start(good), "no lock on the first channel");
    if (!run.out().lock)
        return;
    const unsigned band = run.out().band;
    run.probe().watch();
    if (!bad.integer)
        run.loop().write_register(kModulus, static_cast<unsigned>(bad.m));
    run.loop().load_channel(bad);
    run.loop().run_cycles(300);
    const Status status = run.status();
    check.note(format("%s loaded while locked on %s: reg_error %d, lock %d", describe(bad).c_str(),
                      describe(good).c_str(), status.reg_error ? 1 : 0, run.out().lock ? 1 : 0));
    check.expect(status.reg_error, "reg_error clear");
    check.expect(!run.probe().lock_dropped(), "lock fell");
    check.expect(run.out().band == band, "band moved");
    expect_ratio(check, run.last(256), good, "after the load,");
}

// Loads at +Kmax and -Kmax, which must be taken. With M = 1000, 5|K| equals 2M.
void kmax_accepted(Check& check, const ParameterSet& set, const Channel& good) {
    Run run(set);
    check.expect(run.start(good), "no lock on the first channel");
    if (!run.out().lock)
        return;
    for (const auto& [m, sign] : {std::pair{1000, 1}, std::pair{1000, -1}, std::pair{1023, 1}, std::pair{1023, -1}}) {
        run.loop().write_register(kModulus, static_cast<unsigned>(m));
        const Channel edge = fractional_channel(good.n, sign * (2 * m / 5), m);
        run.loop().load_channel(edge);
        run.loop().run_cycles(300);
        const Status status = run.status();
        const bool locked = run.run_to_lock(6000);
        check.note(format("%s loaded: reg_error %d, lock %d at %.1f us", describe(edge).c_str(),
                          status.reg_error ? 1 : 0, locked ? 1 : 0, run.us()));
        check.expect(!status.reg_error, describe(edge) + ": reg_error set");
        check.expect(locked, describe(edge) + ": no lock within 24 us");
        if (locked)
            expect_locked_on(check, run, edge, describe(edge) + ",");
    }
}

void lock_during_change(Check& check, const ParameterSet& set, const Channel& from, const Channel& to) {
    Run run(set);
    check.expect(run.start(from), "no lock on the first channel");
    if (!run.out().lock)
        return;
    const unsigned band = run.out().band;
    Loop& loop = run.loop();
    loop.run_cycles(200);

    run.probe().watch();
    loop.load_channel(to);
    const long load = loop.reference_cycle();
    check.expect(!run.out().lock, "lock high two cycles after the load");
    bool searched = false;
    long cycles = 0;
    while (!run.out().lock && cycles < 6000) {
        loop.run_cycles(1);
        cycles++;
        searched = searched || run.out().preset;
    }
    const long rise = loop.reference_cycle() - load;
    const Window w = run.last(256);
    const double target = to.ratio() * run.params().ref_hz;
    check.note(
        format("%s to %s in band %u: lock rose %ld cycles after the load, oscillator %+.1f ppm over the "
               "256 cycles before",
               describe(from).c_str(), describe(to).c_str(), band, rise, (w.hz / target - 1) * 1e6));
    check.expect(run.out().lock, "no lock within 24 us");
    check.expect(rise >= 1024 && rise <= 1024 + 1250,
                 format("lock rose %ld cycles after the load, expected 1024 to 2274", rise));
    check.expect(std::abs(w.hz / target - 1) <= 1e-4,
                 format("oscillator %+.1f ppm off when lock rose", (w.hz / target - 1) * 1e6));
    check.expect(!run.probe().lol_seen(), "lol rose");
    check.expect(!searched && run.out().band == band, "the change searched again");
    expect_ratio(check, w, to, "before lock rose,");
}

void loss_of_lock(Check& check, const ParameterSet& set, const Channel& c, bool autorelock) {
    Run run(set);
    Control control;
    control.autorelock = autorelock;
    check.expect(run.start(c, control.word()), "no lock at first");
    if (!run.out().lock)
        return;
    const unsigned band = run.out().band;
    Loop& loop = run.loop();
    loop.run_cycles(200);

    // Beyond what the band in use reaches from the pump's output range
    loop.oscillator().offset_hz = -1.5e9;
    const auto bands = run.oscillator().search_bands(c.ratio() * set.params.ref_hz, c.n);
    long cycles = 0;
    while (run.out().lock && cycles < 10000)
        loop.run_cycles(1), cycles++;
    check.expect(!run.out().lock, "lock held 40 us after the oscillator moved 1.5 GHz");
    loop.run_cycles(2);
    check.expect(run.out().lol, "lol low two cycles after lock fell");
    const double lost = run.us();

    run.probe().watch();
    bool searched = false;
    if (autorelock) {
        for (long i = 0; i < kStartLimitCycles && !run.out().lock; i++) {
            loop.run_cycles(1);
            searched = searched || run.out().preset;
        }
        check.note(format("autorelock: lock lost at %.1f us, band %u, relock %d at %.1f us in band %u", lost, band,
                          run.out().lock ? 1 : 0, run.us(), run.out().band));
        check.expect(searched, "no new search");
        check.expect(run.out().lock, "no relock within 250 us");
        expect_band(check, run, bands);
        check.expect(run.out().lol, "lol cleared without a read");
        if (run.out().lock)
            expect_locked_on(check, run, c, "after relock");
        return;
    }

    for (long i = 0; i < 10000; i++) {
        loop.run_cycles(1);
        searched = searched || run.out().preset;
    }
    const bool lol_before = run.out().lol;
    const Status first = run.status();
    const Status second = run.status();
    check.note(format("no autorelock: lock lost at %.1f us, 40 us later band %u, lol %d, STATUS lol %d then %d", lost,
                      run.out().band, lol_before ? 1 : 0, first.lol ? 1 : 0, second.lol ? 1 : 0));
    check.expect(!searched && run.out().band == band, "searched again without autorelock");
    check.expect(!run.probe().lock_seen(), "lock rose again");
    check.expect(lol_before && first.lol, "lol not held until read");
    check.expect(!second.lol && !run.out().lol, "lol not cleared by the read");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench INPUTS\n");
        return 2;
    }
    const double start = cpu_seconds();
    BenchInputs inputs;
    try {
        inputs = read_inputs(argv[1]);
        if (!make_verilated_logic())
            throw std::runtime_error("built without the Verilated logic");
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 1;
    }
    std::printf("# logic bench: pll_logic Verilated, closed around the loop model, inputs %s\n", argv[1]);
    for (const auto& [name, set] : inputs.sets)
        std::printf("# set %s: %s\n", name.c_str(), set.description.c_str());

    // Case list
    std::vector<Case> cases;
    const Channel loop_channel = fractional_channel(18, 77, 1000);
    const ParameterSet& tt = inputs.set("tt");
    for (const auto& corner : inputs.corners) {
        const ParameterSet& set = inputs.set(corner);
        cases.push_back({"cold_start_" + corner + "_integer",
                         [&, &set = set](Check& c) { cold_start(c, inputs, set, integer_channel(18)); }});
        cases.push_back({"cold_start_" + corner + "_fractional",
                         [&, &set = set](Check& c) { cold_start(c, inputs, set, loop_channel); }});
    }
    cases.push_back(
        {"band_0_only", [&](Check& c) { lone_band(c, inputs, inputs.set("band0_only"), integer_channel(20), 0); }});
    cases.push_back(
        {"band_15_only", [&](Check& c) { lone_band(c, inputs, inputs.set("band15_only"), integer_channel(16), 15); }});
    cases.push_back({"lock_near_window_low", [&](Check& c) { window_end(c, inputs, tt, 0.215); }});
    cases.push_back({"lock_near_window_high", [&](Check& c) { window_end(c, inputs, tt, 0.435); }});
    cases.push_back({"calibration_fails", [&](Check& c) {
                         calibration_fails(c, tt, fractional_channel(16, 77, 1000), integer_channel(20));
                     }});
    for (const char* corner : {"tt", "ss", "ff"}) {
        const ParameterSet& set = inputs.set(corner);
        cases.push_back({std::string("trim_margin_") + corner,
                         [&, &set = set](Check& c) { trim_margin(c, inputs, set, loop_channel); }});
    }
    cases.push_back({"trim_low_end", [&](Check& c) { trim_end(c, inputs, inputs.set("rc_large"), loop_channel, 0); }});
    cases.push_back(
        {"trim_high_end", [&](Check& c) { trim_end(c, inputs, inputs.set("rc_small"), loop_channel, 15); }});
    cases.push_back({"kvco_minus_30_n20", [&](Check& c) { low_kvco(c, inputs, tt); }});
    cases.push_back({"oscillator_10mhz_short", [&](Check& c) { pinned_short(c, tt, loop_channel, false); }});
    cases.push_back({"oscillator_10mhz_short_after_lock", [&](Check& c) { pinned_short(c, tt, loop_channel, true); }});
    cases.push_back({"reference_stopped", [&](Check& c) { reference_stops(c, tt, loop_channel); }});
    cases.push_back({"modulus_1600_to_3", [&](Check& c) {
                         modulus_change(c, tt, fractional_channel(18, -640, 1600), fractional_channel(18, 1, 3));
                     }});
    cases.push_back({"modulus_before_and_after_k", [&](Check& c) {
                         modulus_order(c, tt, fractional_channel(18, 400, 1000), fractional_channel(18, 38, 100));
                     }});
    const std::vector<std::pair<std::string, Channel>> illegal{
        {"illegal_integer_n15", integer_channel(15)},
        {"illegal_integer_n21", integer_channel(21)},
        {"illegal_fractional_n15", fractional_channel(15, 77, 1000)},
        {"illegal_fractional_n20", fractional_channel(20, 1, 1000)},
        {"illegal_m2", fractional_channel(18, 0, 2)},
        {"illegal_k_above_kmax", fractional_channel(18, 410, 1023)},
        {"illegal_k_below_minus_kmax", fractional_channel(18, -410, 1023)},
    };
    for (const auto& [name, bad] : illegal)
        cases.push_back({name, [&, bad = bad](Check& c) { illegal_set(c, tt, loop_channel, bad); }});
    cases.push_back({"kmax_accepted", [&](Check& c) { kmax_accepted(c, tt, loop_channel); }});
    cases.push_back({"lock_low_during_change",
                     [&](Check& c) { lock_during_change(c, tt, loop_channel, fractional_channel(18, -300, 1000)); }});
    cases.push_back({"loss_of_lock_without_autorelock", [&](Check& c) { loss_of_lock(c, tt, loop_channel, false); }});
    cases.push_back({"loss_of_lock_with_autorelock", [&](Check& c) { loss_of_lock(c, tt, loop_channel, true); }});

    // Run and report
    int failures = 0;
    for (const auto& item : cases) {
        Check check;
        const double case_start = cpu_seconds();
        try {
            item.body(check);
        } catch (const std::exception& e) {
            check.expect(false, std::string("stopped: ") + e.what());
        }
        for (const auto& text : check.notes())
            std::printf("#   %s\n", text.c_str());
        std::printf("#   cpu %.2f s\n", cpu_seconds() - case_start);
        if (check.misses().empty()) {
            std::printf("# case %s: pass\n", item.name.c_str());
        } else {
            failures++;
            std::string seen;
            for (const auto& text : check.misses())
                seen += (seen.empty() ? "" : "; ") + text;
            std::printf("# case %s: MISS %s\n", item.name.c_str(), seen.c_str());
        }
        std::fflush(stdout);
    }
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("# cpu %.1f s\n", cpu_seconds() - start);
    return 0;
}
