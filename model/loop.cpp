#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pllmodel {

// Detector

void Detector::reference_edge(double t) {
    if (held_ || up_set_ || reset_at_ != kNever) return;
    up_set_ = true;
    up_at_ = t + up_delay_;
    reference_at_ = t;
}

void Detector::divider_edge(double t) {
    if (held_ || dn_set_ || reset_at_ != kNever) return;
    dn_set_ = true;
    dn_at_ = t + dn_delay_;
    divider_at_ = t;
}

void Detector::hold(bool on) {
    held_ = on;
    if (!on) return;
    up_ = dn_ = up_set_ = dn_set_ = false;
    up_at_ = dn_at_ = reset_at_ = kNever;
    finished_.reset();
}

std::optional<double> Detector::take_finished_cycle() {
    std::optional<double> offset;
    std::swap(offset, finished_);
    return offset;
}

double Detector::next_event() const { return std::min({up_at_, dn_at_, reset_at_}); }

void Detector::process(double t) {
    for (int handled = 0; next_event() <= t; handled++) {
        if (handled > 8) throw std::runtime_error("detector stalled");
        const double at = next_event();
        if (at == reset_at_) {
            up_ = dn_ = up_set_ = dn_set_ = false;
            reset_at_ = kNever;
            finished_ = divider_at_ - reference_at_;
            continue;
        }
        if (at == up_at_) {
            up_ = true;
            up_at_ = kNever;
        } else {
            dn_ = true;
            dn_at_ = kNever;
        }
        if (up_ && dn_) reset_at_ = at + reset_pulse_;
    }
}

// Loop

namespace {

// Gauss-Legendre, four points on [-1, 1]
constexpr std::array<double, 4> kNodes{-0.8611363115940526, -0.3399810435848563,
                                       0.3399810435848563, 0.8611363115940526};
constexpr std::array<double, 4> kWeights{0.3478548451374538, 0.6521451548625461,
                                         0.6521451548625461, 0.3478548451374538};

constexpr double kWindowMiddle = 0.5 * (Loop::kWindowLow + Loop::kWindowHigh);
constexpr double kLowestHz = 1e6;

}  // namespace

Loop::Loop(Parameters params, std::unique_ptr<Logic> logic)
    : params_(std::move(params)),
      logic_(std::move(logic)),
      period_(1.0 / params_.ref_hz),
      ref_rise_at_(0.5 / params_.ref_hz),
      detector_(params_.pfd_up_delay_s, params_.pfd_dn_delay_s, params_.pfd_reset_s) {
    in_.rst_n = true;
    eval();
    count_ = 16 + static_cast<int>(out_.p & 0xf);
    x_.vin = x_.vc1 = x_.vctrl = params_.vpre[out_.vsel & 7];
}

double Loop::reference_edge_time(long k) const {
    return (k + 0.5) * period_ + (k >= step_cycle_ ? step_s_ : 0.0);
}

void Loop::step_reference(double seconds, long at_cycle) {
    step_s_ = seconds;
    step_cycle_ = at_cycle;
    if (ref_rise_at_ != Detector::kNever) ref_rise_at_ = reference_edge_time(ref_index_);
}

void Loop::stop_reference(long at_cycle) {
    stop_cycle_ = at_cycle;
    if (ref_index_ >= stop_cycle_) ref_rise_at_ = Detector::kNever;
}

double Loop::frequency(double vctrl) const {
    if (override_.pinned_hz) return *override_.pinned_hz;
    const int band = static_cast<int>(out_.band & 0xf);
    const double middle = params_.vco_hz(band, kWindowMiddle);
    const double hz = middle + override_.kvco_scale * (params_.vco_hz(band, vctrl) - middle) +
                      override_.offset_hz;
    return std::max(hz, kLowestHz);
}

const FilterNetwork& Loop::network() {
    const unsigned trim = out_.ctrim & 0xf;
    auto& slot = networks_[trim + (out_.preset ? Parameters::kTrimCodes : 0)];
    if (!slot) slot.emplace(params_.filter[trim], out_.preset ? params_.preset_ohms : 0.0);
    return *slot;
}

bool Loop::pump_varies() const {
    return out_.icp != 0 && (detector_.up() || detector_.dn() || out_.force);
}

// Under force the pump bench's forced currents hold, with dn low or high as the detector has it,
// and at code 0 the leakage that up and dn let through
double Loop::pump_current(double vout) const {
    const int code = static_cast<int>(out_.icp & 0x1f);
    double amps = 0;
    if (out_.force) {
        amps = params_.pump_forced(code, vout, detector_.dn());
    } else if (code == 0) {
        amps = params_.pump_leak(vout, detector_.up(), detector_.dn());
    } else {
        if (detector_.up()) amps += params_.pump_up(code, vout);
        if (detector_.dn()) amps -= params_.pump_down(code, vout);
    }
    if (out_.preset) amps += params_.vpre[out_.vsel & 7] / params_.preset_ohms;
    return amps;
}

// The law's excess over the zero-time pulses lands on C2 as the reset ends
void Loop::add_law_excess(double offset) {
    const int code = static_cast<int>(out_.icp & 0x1f);
    if (code == 0 || out_.force) return;
    x_.vin += params_.law_excess(code, offset) / params_.filter[out_.ctrim & 0xf].c2;
}

double Loop::phase_advance(const FilterNetwork& net, const FilterNetwork::Interval& interval,
                           double h) const {
    if (h <= 0) return 0;
    if (override_.pinned_hz) return *override_.pinned_hz * h;
    const int pieces = std::max(1, static_cast<int>(std::ceil(h / kPhasePiece)));
    const double width = h / pieces;
    double cycles = 0;
    for (int piece = 0; piece < pieces; piece++) {
        const double middle = (piece + 0.5) * width;
        for (std::size_t i = 0; i < kNodes.size(); i++) {
            const double t = middle + 0.5 * width * kNodes[i];
            cycles += 0.5 * width * kWeights[i] * frequency(net.vctrl_at(interval, t));
        }
    }
    return cycles;
}

// Newton on the phase, kept inside its bracket
double Loop::crossing(const FilterNetwork& net, const FilterNetwork::Interval& interval, double h,
                      double remaining) const {
    double lo = 0, hi = h;
    double t = std::clamp(remaining / frequency(net.vctrl_at(interval, 0)), lo, hi);
    for (int i = 0; i < 60; i++) {
        const double error = phase_advance(net, interval, t) - remaining;
        if (std::abs(error) < 1e-10) break;
        if (error > 0) hi = t;
        else lo = t;
        double next = t - error / frequency(net.vctrl_at(interval, t));
        if (!(next > lo && next < hi)) next = 0.5 * (lo + hi);
        t = next;
    }
    return t;
}

double Loop::next_event() const {
    double at = std::min({ref_rise_at_, ref_fall_at_, detector_.next_event()});
    if (!divider_out_.empty()) at = std::min(at, divider_out_.front().first);
    return at;
}

void Loop::eval() {
    logic_->eval(in_, out_);
    detector_.hold(out_.pfd_hold);
}

void Loop::count_edge() {
    div_ratios_.push_back(count_);
    phase_ -= count_;
    count_ = 16 + static_cast<int>(out_.p & 0xf);
    const double rise = t_ + params_.divider_delay_s;
    divider_out_.emplace_back(rise, true);
    divider_out_.emplace_back(rise + kDividerHigh, false);
}

void Loop::process_events() {
    const double slack = 1e-18;
    for (int handled = 0; next_event() <= t_ + slack; handled++) {
        if (handled > kMaxEventsAtOnce) throw std::runtime_error("loop model stalled: events do not advance in time");
        const double at = next_event();
        if (detector_.next_event() == at) {
            detector_.process(at);
            if (auto offset = detector_.take_finished_cycle()) add_law_excess(*offset);
        } else if (ref_rise_at_ == at) {
            ref_edges_.push_back(at);
            vctrl_at_ref_.push_back(x_.vctrl);
            detector_.reference_edge(at);
            in_.ref = true;
            eval();
            ref_fall_at_ = at + 0.5 * period_;
            ref_index_++;
            ref_rise_at_ = ref_index_ >= stop_cycle_ ? Detector::kNever : reference_edge_time(ref_index_);
        } else if (ref_fall_at_ == at) {
            in_.ref = false;
            eval();
            ref_fall_at_ = Detector::kNever;
        } else {
            const bool rise = divider_out_.front().second;
            divider_out_.pop_front();
            if (rise) {
                div_edges_.push_back(at);
                detector_.divider_edge(at);
            }
            in_.div = rise;
            eval();
        }
    }
}

void Loop::run_until(double t_end) {
    process_events();
    while (t_ < t_end) {
        const double t_next = std::min(next_event(), t_end);
        double h = t_next - t_;
        const bool varies = pump_varies();
        if (varies) h = std::min(h, kPumpSubstep);

        // Source at the middle of the step
        const FilterNetwork& net = network();
        double amps = pump_current(x_.vin);
        if (varies) {
            const double middle = net.at(net.begin(x_, amps), 0.5 * h).vin;
            amps = pump_current(middle);
        }
        const FilterNetwork::Interval interval = net.begin(x_, amps);

        // Divider count edge inside the step
        const double remaining = count_ - phase_;
        const double advance = phase_advance(net, interval, h);
        if (advance >= remaining) {
            const double tc = crossing(net, interval, h, remaining);
            x_ = net.at(interval, tc);
            t_ += tc;
            phase_ = count_;
            count_edge();
            process_events();
            continue;
        }

        x_ = net.at(interval, h);
        t_ = h == t_next - t_ ? t_next : t_ + h;
        phase_ += advance;
        process_events();
    }
}

void Loop::run_cycles(long cycles) {
    for (long i = 0; i < cycles; i++) {
        if (ref_rise_at_ == Detector::kNever) {
            run_until(t_ + period_);
        } else {
            run_until(ref_rise_at_);
        }
    }
}

void Loop::place_divider_edge(double t) {
    const double ahead = t - params_.divider_delay_s - t_;
    count_ = 16 + static_cast<int>(out_.p & 0xf);
    phase_ = count_ - frequency(x_.vctrl) * std::max(ahead, 0.0);
}

// The logic synchronizes its reset to the reference, so it takes no write for a few cycles after
void Loop::reset() {
    in_.rst_n = false;
    eval();
    run_cycles(2);
    in_.rst_n = true;
    eval();
    run_cycles(4);
}

void Loop::write_register(unsigned address, unsigned data) {
    in_.reg_addr = address;
    in_.reg_wdata = data;
    in_.reg_write = true;
    eval();
    run_cycles(1);
    in_.reg_write = false;
    eval();
}

// The data is taken just before the reference edge that ends the read, since reading STATUS
// clears lol on that edge
unsigned Loop::read_register(unsigned address) {
    in_.reg_addr = address;
    in_.reg_read = true;
    eval();
    if (ref_rise_at_ != Detector::kNever) run_until(ref_rise_at_ - 0.25 * period_);
    const unsigned value = out_.reg_rdata;
    run_cycles(1);
    in_.reg_read = false;
    eval();
    return value;
}

unsigned Loop::status() { return read_register(kStatus); }

// The load is held for two reference cycles, so a synchronizer in the logic sees it
void Loop::load_channel(const Channel& channel) {
    in_.channel = channel.word();
    in_.channel_load = true;
    eval();
    run_cycles(1);
    last_load_time_ = ref_edges_.empty() ? t_ : ref_edges_.back();
    run_cycles(1);
    in_.channel_load = false;
    eval();
}

std::vector<double> Loop::phase_error_per_reference() const {
    std::vector<double> errors;
    errors.reserve(ref_edges_.size());
    std::size_t j = 0;
    for (double t : ref_edges_) {
        if (div_edges_.empty()) {
            errors.push_back(std::nan(""));
            continue;
        }
        while (j + 1 < div_edges_.size() && std::abs(div_edges_[j + 1] - t) <= std::abs(div_edges_[j] - t)) j++;
        errors.push_back(div_edges_[j] - t);
    }
    return errors;
}

std::unique_ptr<Loop> make_loop(const std::string& parameter_file, std::unique_ptr<Logic> logic) {
    if (!logic) logic = make_verilated_logic();
    if (!logic) logic = std::make_unique<StandInLogic>();
    return std::make_unique<Loop>(read_parameters(parameter_file), std::move(logic));
}

}  // namespace pllmodel
