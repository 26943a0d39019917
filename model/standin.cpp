#include <cstdlib>
#include <stdexcept>

#include "logic.hpp"

namespace pllmodel {

uint32_t Channel::word() const {
    return (integer ? 1u << 17 : 0u) | (static_cast<uint32_t>(n & 0x1f) << 12) |
           (static_cast<uint32_t>(k) & 0xfffu);
}

double Channel::ratio() const {
    if (integer) return n;
    return n + 0.5 + static_cast<double>(k) / (2.0 * m);
}

unsigned Control::word() const {
    return (autorelock ? 1u : 0u) | (icp_override ? 2u : 0u) | (band_override ? 4u : 0u) |
           (ctrim_override ? 8u : 0u) | (band & 0xf) << 4 | (icp & 0x1f) << 8;
}

Status::Status(unsigned word)
    : lock(word & 1), lol(word & 2), cal_fail(word & 4), reg_error(word & 8), trim_at_end(word & 16),
      band((word >> 5) & 0xf), icp((word >> 9) & 0x1f) {}

namespace {

Channel decode(uint32_t word, int modulus) {
    Channel c;
    c.integer = (word >> 17) & 1;
    c.n = static_cast<int>((word >> 12) & 0x1f);
    c.k = static_cast<int>(word & 0xfff);
    if (c.k >= 2048) c.k -= 4096;
    c.m = modulus;
    return c;
}

bool legal(const Channel& c) {
    if (c.n < 16 || c.n > 20) return false;
    if (c.integer) return true;
    return c.n < 20 && c.m >= 3 && 5 * std::abs(c.k) <= 2 * c.m;
}

constexpr int kLockWindow = 256;
constexpr int kSteadyWindows = 4;
constexpr int kWatchdogEdges = 8;

}  // namespace

void StandInLogic::reset() {
    const std::vector<int> bits = std::move(bits_);
    const bool use_bits = use_bits_;
    const int dither_bits = dither_bits_;
    *this = StandInLogic();
    bits_ = bits;
    use_bits_ = use_bits;
    dither_bits_ = dither_bits;
}

void StandInLogic::set_dither(int bits) {
    if (bits < 0 || bits > 8) throw std::invalid_argument("dither takes 0 to 8 bits");
    dither_bits_ = bits;
}

// Fibonacci LFSR of x^23 + x^18 + 1, maximal length
int64_t StandInLogic::next_dither() {
    const uint32_t feedback = ((lfsr_ >> 22) ^ (lfsr_ >> 17)) & 1u;
    lfsr_ = ((lfsr_ << 1) | feedback) & 0x7fffffu;
    const int64_t r = static_cast<int64_t>(lfsr_ & ((1u << dither_bits_) - 1));
    const int64_t d = r - dither_last_;
    dither_last_ = r;
    return d;
}

void StandInLogic::start_closed(const Channel& channel, unsigned band, unsigned icp, unsigned ctrim) {
    channel_ = channel;
    modulus_ = channel.m;
    Control control;
    control.band = band;
    control.icp = icp;
    control_ = control.word();
    trim_ = ctrim & 0xf;
    loaded_ = true;
    closed_ = true;
    pending_words_ = true;
    p_ = static_cast<unsigned>(channel.n - 16);
    last_.rst_n = true;
}

void StandInLogic::reference_edge(const LogicInputs& in) {
    divider_since_reference_ = 0;

    // Register port
    if (in.reg_write) {
        if (in.reg_addr == kModulus) modulus_ = static_cast<int>(in.reg_wdata & 0xfff);
        if (in.reg_addr == kControl) control_ = in.reg_wdata & 0x1fff;
        if (in.reg_addr == kTrim) trim_ = in.reg_wdata & 0xf;
    }
    if (in.reg_read && in.reg_addr == kStatus) lol_ = false;

    // Channel load
    if (in.channel_load && !channel_load_seen_) {
        const Channel next = decode(in.channel, modulus_);
        if (!legal(next)) {
            reg_error_ = true;
        } else {
            reg_error_ = false;
            channel_ = next;
            pending_words_ = true;
            lock_ = false;
            steady_windows_ = 0;
            window_cycles_ = 0;
            window_value_ = running_count_;
            if (!loaded_) {
                loaded_ = true;
                preset_count_ = kPresetCycles;
            }
        }
    }
    channel_load_seen_ = in.channel_load;

    // Sequencer
    if (loaded_ && !closed_ && --preset_count_ <= 0) {
        closed_ = true;
        running_count_ = 0;
        window_value_ = 0;
        window_cycles_ = 0;
    }

    // Running-count lock detector
    if (!closed_) return;
    running_count_--;
    if (++window_cycles_ < kLockWindow) return;
    window_cycles_ = 0;
    steady_windows_ = std::llabs(running_count_ - window_value_) <= 1 ? steady_windows_ + 1 : 0;
    window_value_ = running_count_;
    if (!lock_ && steady_windows_ >= kSteadyWindows && !pending_words_) {
        lock_ = true;
        lock_value_ = running_count_;
    }
    if (lock_ && std::llabs(running_count_ - lock_value_) > 2) {
        lock_ = false;
        lol_ = true;
        steady_windows_ = 0;
    }
}

void StandInLogic::divider_edge() {
    if (closed_) running_count_++;
    if (++divider_since_reference_ >= kWatchdogEdges && lock_) {
        lock_ = false;
        lol_ = true;
    }

    // Modulator, cleared in the cycle that loads new words
    if (pending_words_) {
        pending_words_ = false;
        a1_ = a2_ = a3_ = 0;
        b_ = false;
        lfsr_ = kDitherSeed;
        dither_last_ = 0;
    }
    const int64_t k = channel_.k, m = channel_.m;
    if (channel_.integer) {
        b_ = false;
    } else if (use_bits_) {
        b_ = bit_index_ < bits_.size() && bits_[bit_index_] != 0;
        bit_index_++;
    } else {
        a1_ += (b_ ? k - m : k + m) + (dither_bits_ > 0 ? next_dither() : 0);
        a2_ += a1_ + (b_ ? -5 * m : 5 * m);
        a3_ += a2_ + (b_ ? -13 * m : 13 * m);
        b_ = a3_ >= 0;
    }
    p_ = static_cast<unsigned>(channel_.n - 16 + (b_ ? 1 : 0));
}

void StandInLogic::eval(const LogicInputs& in, LogicOutputs& out) {
    if (!in.rst_n) {
        reset();
    } else {
        if (in.ref && !last_.ref) reference_edge(in);
        if (in.div && !last_.div) divider_edge();
    }
    last_ = in;
    update_outputs(out);
}

void StandInLogic::update_outputs(LogicOutputs& out) const {
    out.p = p_;
    out.icp = closed_ ? (control_ >> 8) & 0x1f : 0;
    out.band = (control_ >> 4) & 0xf;
    out.ctrim = trim_;
    out.vsel = 3;
    out.preset = !closed_;
    out.force = false;
    out.pfd_hold = false;
    out.lock = lock_;
    out.lol = lol_;
    const unsigned status = (lock_ ? 1u : 0u) | (lol_ ? 2u : 0u) | (reg_error_ ? 8u : 0u) |
                            ((control_ >> 4) & 0xf) << 5 | (out.icp & 0x1f) << 9;
    out.reg_rdata = last_.reg_addr == kModulus ? static_cast<unsigned>(modulus_)
                  : last_.reg_addr == kControl ? control_
                  : last_.reg_addr == kTrim ? (trim_ << 8 | trim_)
                  : status;
}

}  // namespace pllmodel
