// Event-driven model of the loop around its logic
#pragma once

#include <array>
#include <deque>
#include <limits>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "logic.hpp"
#include "network.hpp"
#include "parameters.hpp"

namespace pllmodel {

// Tri-state detector: up rises a delay after a reference edge, dn a delay after a divider edge,
// and both fall one reset pulse after both are high. While held it stays cleared and takes no edge.
class Detector {
public:
    static constexpr double kNever = std::numeric_limits<double>::infinity();

    Detector(double up_delay, double dn_delay, double reset_pulse)
        : up_delay_(up_delay), dn_delay_(dn_delay), reset_pulse_(reset_pulse) {}

    void reference_edge(double t);
    void divider_edge(double t);
    double next_event() const;
    void process(double t);  // every change due at or before t
    void hold(bool on);

    bool up() const { return up_; }
    bool dn() const { return dn_; }

    // Divider edge minus reference edge of the cycle whose reset has just ended, once
    std::optional<double> take_finished_cycle();

private:
    double up_delay_, dn_delay_, reset_pulse_;
    bool held_ = false;
    bool up_set_ = false, dn_set_ = false;
    bool up_ = false, dn_ = false;
    double up_at_ = kNever, dn_at_ = kNever, reset_at_ = kNever;
    double reference_at_ = kNever, divider_at_ = kNever;
    std::optional<double> finished_;
};

// Oscillator overrides for the logic bench
struct OscillatorOverride {
    double kvco_scale = 1.0;  // slope scaled about the window middle
    double offset_hz = 0.0;
    std::optional<double> pinned_hz;
};

class Loop {
public:
    static constexpr double kWindowLow = 0.20;
    static constexpr double kWindowHigh = 0.45;
    static constexpr double kPumpSubstep = 25e-12;
    static constexpr double kPhasePiece = 0.5e-9;
    static constexpr double kDividerHigh = 1e-9;
    static constexpr int kMaxEventsAtOnce = 1000;

    Loop(Parameters params, std::unique_ptr<Logic> logic);

    const Parameters& parameters() const { return params_; }
    Logic& logic() { return *logic_; }

    // Oscillator
    OscillatorOverride& oscillator() { return override_; }
    double frequency_hz() const { return frequency(x_.vctrl); }
    double frequency(double vctrl) const;

    // Reference
    void step_reference(double seconds, long at_cycle);
    void stop_reference(long at_cycle);
    void stop_reference() { stop_reference(ref_index_); }
    double reference_period() const { return period_; }
    double reference_edge_time(long k) const;

    // Logic port
    void reset();
    void write_register(unsigned address, unsigned data);
    unsigned read_register(unsigned address);
    void load_channel(const Channel& channel);
    void run_cycles(long cycles);
    void run_until(double t_end);

    const LogicOutputs& outputs() const { return out_; }
    bool lock() const { return out_.lock; }
    bool lol() const { return out_.lol; }
    unsigned status();

    // State
    double time() const { return t_; }
    long reference_cycle() const { return ref_index_; }
    const FilterState& filter_state() const { return x_; }
    void set_filter_state(const FilterState& x) { x_ = x; }
    // Places the next divider count edge at time t, from the present frequency
    void place_divider_edge(double t);
    double last_channel_load() const { return last_load_time_; }

    // Records
    const std::vector<double>& reference_edges() const { return ref_edges_; }
    const std::vector<double>& divider_edges() const { return div_edges_; }
    const std::vector<int>& divider_ratios() const { return div_ratios_; }
    const std::vector<double>& vctrl_at_reference() const { return vctrl_at_ref_; }
    // Divider edge minus the nearest reference edge, for each reference edge
    std::vector<double> phase_error_per_reference() const;

private:
    const FilterNetwork& network();
    double pump_current(double vout) const;
    void add_law_excess(double offset);
    bool pump_varies() const;
    double phase_advance(const FilterNetwork& net, const FilterNetwork::Interval& interval, double h) const;
    double crossing(const FilterNetwork& net, const FilterNetwork::Interval& interval, double h,
                    double remaining) const;
    double next_event() const;
    void process_events();
    void count_edge();
    void eval();

    Parameters params_;
    std::unique_ptr<Logic> logic_;
    LogicInputs in_{};
    LogicOutputs out_{};
    OscillatorOverride override_{};
    std::array<std::optional<FilterNetwork>, 2 * Parameters::kTrimCodes> networks_{};

    double period_;
    double t_ = 0;
    FilterState x_{};

    // Reference
    long ref_index_ = 0;
    long step_cycle_ = std::numeric_limits<long>::max();
    double step_s_ = 0;
    long stop_cycle_ = std::numeric_limits<long>::max();
    double ref_rise_at_;
    double ref_fall_at_ = Detector::kNever;

    // Detector
    Detector detector_;

    // Oscillator and divider
    double phase_ = 0;
    int count_ = 18;
    std::deque<std::pair<double, bool>> divider_out_;

    double last_load_time_ = -1;
    std::vector<double> ref_edges_, div_edges_, vctrl_at_ref_;
    std::vector<int> div_ratios_;
};

// A loop from a corner's parameter file, around pll_logic when the build links it and the
// stand-in otherwise, unless a logic is given
std::unique_ptr<Loop> make_loop(const std::string& parameter_file, std::unique_ptr<Logic> logic = nullptr);

}  // namespace pllmodel
