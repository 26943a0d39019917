#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

#include "loop.hpp"

namespace pllmodel {

Response phase_step_response(const std::vector<double>& step, double period) {
    Response response;
    if (step.size() < 16) return response;
    response.final_value = step.back();

    constexpr double kStepHz = 10e3;
    const double nyquist = 0.5 / period;
    const double reference = std::abs(step.back());
    double peak = 0;
    double previous_gain = 1;
    bool found = false;
    for (double f = kStepHz; f < nyquist; f += kStepHz) {
        std::complex<double> h = 0;
        double last = 0;
        for (std::size_t k = 0; k < step.size(); k++) {
            h += (step[k] - last) * std::polar(1.0, -2 * M_PI * f * period * static_cast<double>(k));
            last = step[k];
        }
        const double gain = std::abs(h) / reference;
        peak = std::max(peak, gain);
        if (!found && gain < M_SQRT1_2) {
            const double share = (previous_gain - M_SQRT1_2) / (previous_gain - gain);
            response.bandwidth_hz = f - kStepHz + share * kStepHz;
            found = true;
            break;
        }
        previous_gain = gain;
    }
    response.peaking_db = 20 * std::log10(std::max(peak, 1.0));
    return response;
}

std::vector<double> divider_phase_errors(const std::vector<double>& reference_edges,
                                         const std::vector<double>& divider_edges) {
    std::vector<double> errors;
    errors.reserve(divider_edges.size());
    std::size_t j = 0;
    for (double t : divider_edges) {
        if (reference_edges.empty()) {
            errors.push_back(std::nan(""));
            continue;
        }
        while (j + 1 < reference_edges.size() &&
               std::abs(reference_edges[j + 1] - t) <= std::abs(reference_edges[j] - t))
            j++;
        errors.push_back(t - reference_edges[j]);
    }
    return errors;
}

double settling_time(const std::vector<double>& edges_a, const std::vector<double>& errors_a,
                     const std::vector<double>& edges_b, const std::vector<double>& errors_b,
                     double from, double tolerance, std::size_t hold) {
    const std::size_t first_a = std::lower_bound(edges_a.begin(), edges_a.end(), from) - edges_a.begin();
    const std::size_t first_b = std::lower_bound(edges_b.begin(), edges_b.end(), from) - edges_b.begin();
    if (errors_b.size() != edges_b.size()) throw std::invalid_argument("settling_time: edges and errors differ in length");
    return settling_time(edges_a, errors_a, first_a, errors_b, first_b, from, tolerance, hold);
}

double settling_time(const std::vector<double>& edges_a, const std::vector<double>& errors_a, std::size_t first_a,
                     const std::vector<double>& errors_b, std::size_t first_b, double from, double tolerance,
                     std::size_t hold) {
    if (errors_a.size() != edges_a.size()) throw std::invalid_argument("settling_time: edges and errors differ in length");
    if (first_a > edges_a.size() || first_b > errors_b.size()) return -1;
    const std::size_t count = std::min(edges_a.size() - first_a, errors_b.size() - first_b);
    if (count <= hold) return -1;

    std::size_t last_miss = 0;
    bool missed = false;
    for (std::size_t j = 0; j < count; j++) {
        const double gap = errors_a[first_a + j] - errors_b[first_b + j];
        if (!(std::abs(gap) <= tolerance)) {
            last_miss = j;
            missed = true;
        }
    }
    if (!missed) return edges_a[first_a] - from;
    if (last_miss + hold >= count) return -1;
    return edges_a[first_a + last_miss + 1] - from;
}

std::optional<int> modulator_shift(const std::vector<int>& ratios_a, std::size_t first_a,
                                   const std::vector<int>& ratios_b, std::size_t first_b, std::size_t skip,
                                   int reach) {
    constexpr std::size_t kLeast = 100;
    for (int distance = 0; distance <= reach; distance++) {
        for (int d : {distance, -distance}) {
            const long start_b = static_cast<long>(first_b) + d;
            if (start_b < 0 || first_a > ratios_a.size() || static_cast<std::size_t>(start_b) > ratios_b.size())
                continue;
            const std::size_t count =
                std::min(ratios_a.size() - first_a, ratios_b.size() - static_cast<std::size_t>(start_b));
            if (count < skip + kLeast) continue;
            bool same = true;
            for (std::size_t i = skip; i < count && same; i++) same = ratios_a[first_a + i] == ratios_b[start_b + i];
            if (same) return d;
            if (distance == 0) break;
        }
    }
    return std::nullopt;
}

Channel channel_near(double ratio, int modulus) {
    Channel channel;
    channel.m = modulus;
    const int n = static_cast<int>(std::floor(ratio - 0.3));
    const double fraction = ratio - n - 0.5;
    const int kmax = 2 * modulus / 5;
    const int k = static_cast<int>(std::lround(fraction * 2 * modulus));
    if (n >= 16 && n <= 19 && std::abs(k) <= kmax) {
        channel.n = n;
        channel.k = k;
        return channel;
    }
    channel.integer = true;
    channel.n = static_cast<int>(std::lround(ratio));
    channel.k = 0;
    return channel;
}

Channel channel_in_window(const Parameters& params, int band, double volts, int modulus) {
    const auto& curve = params.vco.at(band);
    const double ratio = curve.value(volts) / params.ref_hz;
    const int kmax = 2 * modulus / 5;
    std::vector<Channel> candidates;
    for (int n = 16; n <= 20; n++) {
        Channel c;
        c.integer = true;
        c.n = n;
        c.m = modulus;
        candidates.push_back(c);
        if (n == 20) break;
        c.integer = false;
        c.k = std::clamp(static_cast<int>(std::lround((ratio - n - 0.5) * 2 * modulus)), -kmax, kmax);
        candidates.push_back(c);
    }
    Channel best = channel_near(ratio, modulus);
    double best_distance = INFINITY;
    for (const Channel& c : candidates) {
        const double v = curve.inverse(c.ratio() * params.ref_hz);
        if (v < Loop::kWindowLow || v > Loop::kWindowHigh) continue;
        if (std::abs(v - volts) < best_distance) best_distance = std::abs(v - volts), best = c;
    }
    return best;
}

int nearest_band(const Parameters& params, double hz) {
    const double middle = params.vpre[Parameters::kPresetLevels / 2 - 1];
    int best = 0;
    for (int band = 1; band < Parameters::kBands; band++)
        if (std::abs(params.vco_hz(band, middle) - hz) < std::abs(params.vco_hz(best, middle) - hz))
            best = band;
    return best;
}

Codes table_codes(const Parameters& params, double ratio) {
    return table_codes(params, ratio, nearest_band(params, ratio * params.ref_hz));
}

Codes table_codes(const Parameters& params, double ratio, int band) {
    Codes codes;
    const double hz = ratio * params.ref_hz;
    codes.band = band;
    codes.vlock = params.vco[codes.band].inverse(hz);

    // Filter trim nearest the nominal zero
    for (int code = 0; code < Parameters::kTrimCodes; code++) {
        const auto& f = params.filter[code];
        const auto& best = params.filter[codes.ctrim];
        if (std::abs(f.r1 * f.c1 - kNominalZeroSeconds) < std::abs(best.r1 * best.c1 - kNominalZeroSeconds))
            codes.ctrim = code;
    }

    // Pump code for the target crossover at the local slope
    const double slope = params.vco_slope(codes.band, codes.vlock);
    const double r1 = params.filter[codes.ctrim].r1;
    double best_error = INFINITY;
    for (int code = 1; code < 32; code++) {
        const double amps = 0.5 * (params.pump_up(code, codes.vlock) + params.pump_down(code, codes.vlock));
        const double crossover = amps * slope * r1 / (2 * M_PI * ratio);
        const double error = std::abs(std::log(crossover / kTargetCrossoverHz));
        if (error < best_error) {
            best_error = error;
            codes.icp = code;
        }
    }

    int level = 0;
    for (int i = 1; i < Parameters::kPresetLevels; i++)
        if (std::abs(params.vpre[i] - codes.vlock) < std::abs(params.vpre[level] - codes.vlock)) level = i;
    codes.vsel = level;
    return codes;
}

}  // namespace pllmodel
