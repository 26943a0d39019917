// Pins of the loop's logic and the controllers that can drive them
#pragma once

#include <cstdint>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace pllmodel {

// ctrim at reset, the nominal filter (NOMINAL_TRIM of the sequencer)
constexpr unsigned kNominalTrim = 6;

struct LogicInputs {
    bool ref = false;
    bool div = false;
    bool rst_n = false;
    uint32_t channel = 0;  // {integer, n[4:0], K[11:0]}
    bool channel_load = false;
    unsigned reg_addr = 0;
    unsigned reg_wdata = 0;
    bool reg_write = false;
    bool reg_read = false;
};

struct LogicOutputs {
    unsigned p = 0;
    unsigned band = 8;
    unsigned icp = 0;
    unsigned ctrim = kNominalTrim;
    unsigned vsel = 3;
    bool preset = true;
    bool force = false;
    bool pfd_hold = false;
    bool lock = false;
    bool lol = false;
    unsigned reg_rdata = 0;
};

// Modulator quantizer: its input (the last accumulator) and its output bit
struct ModulatorSample {
    int32_t a3 = 0;
    bool b = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    // Settles the logic after any input change, like a Verilated eval()
    virtual void eval(const LogicInputs& in, LogicOutputs& out) = 0;
    virtual std::string name() const = 0;
    // The modulator's quantizer as it stands, where the logic lets it be read
    virtual std::optional<ModulatorSample> modulator() const { return std::nullopt; }
};

// Channel word fields
struct Channel {
    bool integer = false;
    int n = 18;
    int k = 0;
    int m = 1000;

    uint32_t word() const;
    double ratio() const;  // mean divide ratio
};

// Register map of pll_logic, which the stand-in shares
enum Register : unsigned { kModulus = 0, kControl = 1, kTrim = 2, kStatus = 3 };

struct Control {
    bool autorelock = false;
    bool icp_override = false;
    bool band_override = false;
    bool ctrim_override = false;
    unsigned band = 8;
    unsigned icp = 0;

    unsigned word() const;
};

struct Status {
    bool lock, lol, cal_fail, reg_error, trim_at_end;
    unsigned band, icp;

    explicit Status(unsigned word);
};

// Fixed-code controller with the bit-exact modulator and the running-count lock detector.
// It holds the preset for a number of reference cycles after the first channel load and then
// closes the loop at the band, icp and ctrim values written to CONTROL and TRIM, whatever the
// override bits say. A bit list, when given, replaces the modulator, one bit a divider cycle.
class StandInLogic : public Logic {
public:
    static constexpr int kPresetCycles = 64;

    StandInLogic() = default;
    explicit StandInLogic(std::vector<int> bits) : bits_(std::move(bits)), use_bits_(true) {}

    void eval(const LogicInputs& in, LogicOutputs& out) override;
    std::string name() const override { return "stand-in controller, fixed codes"; }

    // Start closed at the given codes, as if the loop had locked before
    void start_closed(const Channel& channel, unsigned band, unsigned icp, unsigned ctrim);

    // Dither of the modulator's input, which pll_logic does not have: each divider cycle the first
    // accumulator also takes r(k) - r(k-1), with r the low `bits` bits of a fixed-seed LFSR. The
    // sum of the dither is r(k) itself, so the mean ratio stays exact. The LFSR restarts with
    // the modulator on every new channel.
    static constexpr uint32_t kDitherSeed = 0x2b3c5du;
    void set_dither(int bits);

private:
    void reset();
    void reference_edge(const LogicInputs& in);
    void divider_edge();
    void update_outputs(LogicOutputs& out) const;
    int64_t next_dither();

    LogicInputs last_{};

    // Channel and modulator
    Channel channel_{};
    int modulus_ = 1000;
    bool pending_words_ = false;
    bool channel_load_seen_ = false;
    int64_t a1_ = 0, a2_ = 0, a3_ = 0;
    bool b_ = false;
    unsigned p_ = 2;
    std::vector<int> bits_;
    bool use_bits_ = false;
    std::size_t bit_index_ = 0;
    int dither_bits_ = 0;
    uint32_t lfsr_ = kDitherSeed;
    int64_t dither_last_ = 0;

    // Sequencer
    unsigned control_ = Control().word();
    unsigned trim_ = kNominalTrim;
    bool loaded_ = false;
    bool closed_ = false;
    int preset_count_ = 0;

    // Lock detector
    int64_t running_count_ = 0;
    int64_t window_value_ = 0;
    int window_cycles_ = 0;
    int steady_windows_ = 0;
    int64_t lock_value_ = 0;
    bool lock_ = false;
    bool lol_ = false;
    int divider_since_reference_ = 0;
    bool reg_error_ = false;
};

// The Verilated pll_logic when the build has it, else null
std::unique_ptr<Logic> make_verilated_logic();

}  // namespace pllmodel
