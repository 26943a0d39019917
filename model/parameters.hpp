// Corner parameters of the loop, as the block benches write them
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace pllmodel {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct FilterValues {
    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
};

// Monotone cubic (Fritsch-Carlson) through sorted points, straight past both ends
class MonotoneTable {
public:
    MonotoneTable() = default;
    MonotoneTable(std::vector<double> x, std::vector<double> y);
    double value(double x) const;
    double slope(double x) const;
    double inverse(double y) const;
    const std::vector<double>& xs() const { return x_; }
    const std::vector<double>& ys() const { return y_; }

private:
    std::size_t segment(double x) const;
    std::vector<double> x_, y_, d_;
};

struct PumpPoint {
    double vout, up, down;
};

struct ForcePoint {
    double vout, amps, amps_dn;
};

// Pump code 0 with force low: current into out with up high, with dn high, and with both low
struct LeakPoint {
    double vout, up, dn, idle;
};

struct LawPoint {
    double offset, charge;
};

struct Parameters {
    static constexpr int kTrimCodes = 16;
    static constexpr int kBands = 16;
    static constexpr int kPresetLevels = 8;
    // The law must cover the modulator's phase swing on a fractional channel
    static constexpr double kLawSpan = 400e-12;
    // Rows this close to zero are fitted by a line
    static constexpr double kLawFine = 25e-12;

    std::string source;
    std::string corner;
    double vdd = 0;
    double ref_hz = 0;
    std::array<FilterValues, kTrimCodes> filter{};
    std::array<MonotoneTable, kBands> vco{};
    std::map<int, std::vector<PumpPoint>> pump;
    std::map<int, std::vector<ForcePoint>> force;
    std::vector<LeakPoint> leak;
    std::map<int, std::vector<LawPoint>> law;
    double law_vout = 0;
    std::array<double, kPresetLevels> vpre{};
    double preset_ohms = 0;
    double pfd_reset_s = 0;
    double pfd_up_delay_s = 0;
    double pfd_dn_delay_s = 0;
    double divider_delay_s = 0;

    double vco_hz(int band, double vctrl) const { return vco.at(band).value(vctrl); }
    double vco_slope(int band, double vctrl) const { return vco.at(band).slope(vctrl); }

    // Pump currents at any code 0 to 31; an unmeasured code scales the nearest measured one
    double pump_up(int code, double vout) const;
    double pump_down(int code, double vout) const;

    // Current into out while force is high, with dn low or high, at a code the pump bench forced.
    // The logic forces one code alone, so no other code is scaled from it.
    double pump_forced(int code, double vout, bool dn) const;

    // Current into out at code 0 with force low, the disabled slices' leakage through the
    // switches that up and dn close; with both high each adds its own share to the idle current
    double pump_leak(double vout, bool up, bool dn) const;

    // Detector and pump law: net charge of one reference cycle against the divider edge
    // minus the reference edge. The pulses switch the table currents at law_vout in zero
    // time, and the excess is the measured switching charge and offset that they lack.
    double pulse_charge(int code, double offset) const;
    double law_excess(int code, double offset) const;
    double law_charge(int code, double offset) const { return pulse_charge(code, offset) + law_excess(code, offset); }
    // Offset at which the law's charge crosses zero, the static phase error
    double law_zero(int code) const;
};

Parameters read_parameters(const std::string& path);

}  // namespace pllmodel
