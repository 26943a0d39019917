// Loop figures from recorded edges, and codes read off the parameter tables
#pragma once

#include <optional>
#include <vector>

#include "logic.hpp"
#include "parameters.hpp"

namespace pllmodel {

struct Response {
    double bandwidth_hz = 0;
    double peaking_db = 0;
    double final_value = 0;  // settled step response, 1 when the divider follows the reference
};

// Closed-loop phase transfer from a phase step response sampled once a reference period.
// The response starts at the stepped reference cycle and is divided by the step already.
Response phase_step_response(const std::vector<double>& step, double period);

// Each divider edge minus the nearest reference edge
std::vector<double> divider_phase_errors(const std::vector<double>& reference_edges,
                                         const std::vector<double>& divider_edges);

// Time after `from` at which the divider phase errors of two runs come within `tolerance` for
// good, matched by divider cycle from their first edges after `from`. Negative when the last
// `hold` cycles of the record do not agree.
double settling_time(const std::vector<double>& edges_a, const std::vector<double>& errors_a,
                     const std::vector<double>& edges_b, const std::vector<double>& errors_b,
                     double from, double tolerance, std::size_t hold);

// The same from given first edges, errors_a[first_a + j] against errors_b[first_b + j]
double settling_time(const std::vector<double>& edges_a, const std::vector<double>& errors_a, std::size_t first_a,
                     const std::vector<double>& errors_b, std::size_t first_b, double from, double tolerance,
                     std::size_t hold);

// Shift d within +-reach for which ratios_b[first_b + d + i] equals ratios_a[first_a + i] for every
// i from skip to the end of the shorter record, the smallest |d| first. A new channel reaches each
// run's divider domain through its own synchronizer, so two runs loaded in the same reference cycle
// can restart their modulators one divider cycle apart. Empty when no shift matches.
std::optional<int> modulator_shift(const std::vector<int>& ratios_a, std::size_t first_a,
                                   const std::vector<int>& ratios_b, std::size_t first_b, std::size_t skip,
                                   int reach);

// Nearest channel to a divide ratio: fractional at M when the fraction is accepted, else integer
Channel channel_near(double ratio, int modulus);

// Accepted channel whose lock voltage in a band is nearest the given one, among those that lock
// inside the window. channel_near can return an integer channel outside the window when the
// ratio falls in the gap between it and the fractional range.
Channel channel_in_window(const Parameters& params, int band, double volts, int modulus);

// Codes that the logic's calibration aims at, taken straight from the tables
struct Codes {
    int band = 8;
    int icp = 0;
    int ctrim = kNominalTrim;
    int vsel = 3;
    double vlock = 0;
};

constexpr double kTargetCrossoverHz = 7.0e6;
constexpr double kNominalZeroSeconds = 120e-9;

int nearest_band(const Parameters& params, double hz);
Codes table_codes(const Parameters& params, double ratio);
Codes table_codes(const Parameters& params, double ratio, int band);

}  // namespace pllmodel
