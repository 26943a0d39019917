#include "noise.hpp"

#include <unsupported/Eigen/FFT>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pllmodel {

// Linear loop

std::complex<double> LinearLoop::impedance(double hz) const {
    const std::complex<double> s(0, 2 * M_PI * hz);
    const FilterValues& f = filter;
    const std::complex<double> in =
        1.0 / (s * f.c2 + 1.0 / (f.r1 + 1.0 / (s * f.c1)) + 1.0 / (f.r3 + 1.0 / (s * f.c3)));
    return in / (1.0 + s * f.r3 * f.c3);
}

std::complex<double> LinearLoop::open(double hz) const {
    const std::complex<double> s(0, 2 * M_PI * hz);
    return icp * kvco_hz * impedance(hz) / (ratio * s);
}

std::complex<double> LinearLoop::closed(double hz) const {
    const std::complex<double> g = open(hz);
    return g / (1.0 + g);
}

double LinearLoop::oscillator_gain(double hz) const { return std::norm(1.0 / (1.0 + open(hz))); }

double LinearLoop::pump_gain(double hz) const { return std::norm(2 * M_PI * ratio / icp * closed(hz)); }

double LinearLoop::resistor_gain(double hz) const { return std::norm(kvco_hz / hz / (1.0 + open(hz))); }

double LinearLoop::reference_gain(double hz) const { return ratio * ratio * std::norm(closed(hz)); }

namespace {

constexpr double kScanStepHz = 10e3;
constexpr double kScanEndHz = 100e6;

}  // namespace

double LinearLoop::bandwidth_hz() const {
    double previous = std::abs(closed(kScanStepHz));
    for (double hz = 2 * kScanStepHz; hz <= kScanEndHz; hz += kScanStepHz) {
        const double gain = std::abs(closed(hz));
        if (gain < M_SQRT1_2) return hz - kScanStepHz * (M_SQRT1_2 - gain) / (previous - gain);
        previous = gain;
    }
    return 0;
}

double LinearLoop::peaking_db() const {
    double peak = 1;
    for (double hz = kScanStepHz; hz <= kScanEndHz; hz += kScanStepHz) peak = std::max(peak, std::abs(closed(hz)));
    return 20 * std::log10(peak);
}

LinearLoop linear_loop(const Parameters& params, int band, int icp, int ctrim, double vlock, double ratio) {
    if (icp <= 0) throw std::invalid_argument("the linear loop needs a pump code above 0");
    constexpr double kStep = 1e-12;
    const double zero = params.law_zero(icp);
    const double excess_slope =
        (params.law_excess(icp, zero + kStep) - params.law_excess(icp, zero - kStep)) / (2 * kStep);
    LinearLoop loop;
    loop.icp = 0.5 * (params.pump_up(icp, vlock) + params.pump_down(icp, vlock)) + excess_slope;
    loop.kvco_hz = params.vco_slope(band, vlock);
    loop.ratio = ratio;
    loop.filter = params.filter.at(static_cast<std::size_t>(ctrim));
    return loop;
}

double pump_on_share(const Parameters& params, const std::vector<double>& offsets) {
    if (offsets.empty()) throw std::invalid_argument("pump_on_share: no cycles");
    double sum = 0;
    for (double offset : offsets) {
        const double up_rise = params.pfd_up_delay_s, dn_rise = offset + params.pfd_dn_delay_s;
        const double fall = std::max(up_rise, dn_rise) + params.pfd_reset_s;
        sum += 0.5 * ((fall - up_rise) + (fall - dn_rise));
    }
    return sum / static_cast<double>(offsets.size()) * params.ref_hz;
}

// Spectra

Spectrum welch(const std::vector<double>& samples, double rate, std::size_t segment) {
    if (segment < 16 || segment % 2 != 0) throw std::invalid_argument("welch: segment must be even and 16 or more");
    if (samples.size() < segment) throw std::invalid_argument("welch: fewer samples than one segment");
    const std::size_t hop = segment / 2;

    std::vector<double> window(segment);
    double power = 0;
    for (std::size_t i = 0; i < segment; i++) {
        window[i] = 0.5 - 0.5 * std::cos(2 * M_PI * static_cast<double>(i) / static_cast<double>(segment));
        power += window[i] * window[i];
    }

    Spectrum spectrum;
    spectrum.resolution = rate / static_cast<double>(segment);
    spectrum.density.assign(segment / 2 + 1, 0.0);
    Eigen::FFT<double> fft;
    std::vector<double> piece(segment);
    std::vector<std::complex<double>> bins;
    for (std::size_t start = 0; start + segment <= samples.size(); start += hop) {
        double mean = 0;
        for (std::size_t i = 0; i < segment; i++) mean += samples[start + i];
        mean /= static_cast<double>(segment);
        for (std::size_t i = 0; i < segment; i++) piece[i] = (samples[start + i] - mean) * window[i];
        fft.fwd(bins, piece);
        for (std::size_t k = 0; k < spectrum.density.size(); k++) {
            const double one_sided = k == 0 || k == segment / 2 ? 1.0 : 2.0;
            spectrum.density[k] += one_sided * std::norm(bins[k]) / (rate * power);
        }
        spectrum.segments++;
    }
    for (double& d : spectrum.density) d /= spectrum.segments;
    return spectrum;
}

namespace {

constexpr std::size_t kMedianReach = 64;
constexpr std::size_t kMainLobe = 3;

std::size_t bin_at_or_above(const Spectrum& s, double hz) {
    return static_cast<std::size_t>(std::max(1.0, std::ceil(hz / s.resolution - 1e-9)));
}

std::size_t bin_at_or_below(const Spectrum& s, double hz) {
    return std::min(s.density.size() - 1, static_cast<std::size_t>(std::floor(hz / s.resolution + 1e-9)));
}

}  // namespace

LineSearch find_lines(const Spectrum& spectrum, double low_hz, double high_hz, double threshold_db) {
    const std::vector<double>& d = spectrum.density;
    if (d.size() < 2 * kMedianReach) throw std::invalid_argument("find_lines: too few bins");
    const std::size_t first = bin_at_or_above(spectrum, low_hz), last = bin_at_or_below(spectrum, high_hz);
    const std::size_t top = d.size() - 1;

    // Local floor: the median of the bins around each bin. The window stays centred near DC and the
    // top, since a one-sided window on a sloping density would read a line where there is none.
    std::vector<double> median(d.size(), 0.0);
    std::vector<double> around;
    const std::size_t from = first > kMainLobe + 1 ? first - kMainLobe : 1;
    const std::size_t to = std::min(top, last + kMainLobe);
    for (std::size_t k = from; k <= to; k++) {
        const std::size_t reach = std::min({kMedianReach, k - 1, top - k});
        const std::size_t a = k - reach, b = k + reach;
        around.assign(d.begin() + static_cast<long>(a), d.begin() + static_cast<long>(b) + 1);
        auto middle = around.begin() + static_cast<long>(around.size() / 2);
        std::nth_element(around.begin(), middle, around.end());
        median[k] = *middle;
    }

    // Runs of bins over the threshold, widened by the main lobe and merged where they touch
    const double factor = std::pow(10.0, threshold_db / 10);
    std::vector<std::pair<std::size_t, std::size_t>> runs;
    for (std::size_t k = first; k <= last; k++) {
        if (!(d[k] > factor * median[k])) continue;
        const std::size_t a = k > kMainLobe ? std::max<std::size_t>(1, k - kMainLobe) : 1;
        const std::size_t b = std::min(to, k + kMainLobe);
        if (!runs.empty() && a <= runs.back().second + 1) runs.back().second = std::max(runs.back().second, b);
        else runs.emplace_back(a, b);
    }

    LineSearch search;
    search.floor = d;
    for (const auto& [a, b] : runs) {
        Line line;
        double weighted = 0;
        for (std::size_t k = a; k <= b; k++) {
            const double excess = (d[k] - median[k]) * spectrum.resolution;
            line.power += excess;
            weighted += std::max(excess, 0.0) * spectrum.hz(k);
            search.floor[k] = median[k];
        }
        if (line.power <= 0) continue;
        line.hz = weighted / line.power;
        search.lines.push_back(line);
    }
    return search;
}

double integrate(const Spectrum& spectrum, const std::vector<double>& density, double low_hz, double high_hz) {
    if (density.size() != spectrum.density.size()) throw std::invalid_argument("integrate: density of another spectrum");
    if (!(high_hz > low_hz) || low_hz < 0 || high_hz > spectrum.hz(density.size() - 1))
        throw std::invalid_argument("integrate: range outside the spectrum");
    double sum = 0;
    for (std::size_t k = 0; k + 1 < density.size(); k++) {
        const double f0 = spectrum.hz(k), f1 = spectrum.hz(k + 1);
        const double a = std::max(f0, low_hz), b = std::min(f1, high_hz);
        if (b <= a) continue;
        const double slope = (density[k + 1] - density[k]) / (f1 - f0);
        const double da = density[k] + slope * (a - f0), db = density[k] + slope * (b - f0);
        sum += 0.5 * (da + db) * (b - a);
    }
    return sum;
}

double line_dbc(double power) { return 10 * std::log10(power / 2); }

double phase_density(double dbc_per_hz) { return 2 * std::pow(10.0, dbc_per_hz / 10); }

double dbc_per_hz(double density) { return density > 0 ? 10 * std::log10(density / 2) : -INFINITY; }

// Source tables

double SourceTable::at(double f) const {
    if (f <= hz.front()) return value.front();
    if (f >= hz.back()) return value.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(hz.begin(), hz.end(), f) - hz.begin()) - 1;
    const double t = std::log(f / hz[i]) / std::log(hz[i + 1] / hz[i]);
    return std::exp(std::log(value[i]) + t * std::log(value[i + 1] / value[i]));
}

SourceTable read_source_table(const std::string& path, const std::string& column, double low_hz, double high_hz) {
    std::ifstream file(path);
    if (!file) throw ParameterError(path + ": cannot open the source table");
    const bool decibels = column == "dbc_per_hz";
    const auto fail = [&path](int line, const std::string& message) {
        throw ParameterError(path + ":" + std::to_string(line) + ": " + message);
    };

    SourceTable table;
    table.path = path;
    bool header = false;
    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        line++;
        if (!text.empty() && text.back() == '\r') text.pop_back();
        if (text.empty() || text[0] == '#') continue;
        if (!header) {
            if (text != "offset_hz," + column) fail(line, "header must be 'offset_hz," + column + "', found '" + text + "'");
            header = true;
            continue;
        }
        const auto comma = text.find(',');
        if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos)
            fail(line, "row must hold two fields");
        double fields[2];
        const std::string parts[2] = {text.substr(0, comma), text.substr(comma + 1)};
        for (int i = 0; i < 2; i++) {
            const char* begin = parts[i].c_str();
            char* end = nullptr;
            errno = 0;
            fields[i] = std::strtod(begin, &end);
            while (end && (*end == ' ' || *end == '\t')) end++;
            if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(fields[i]))
                fail(line, "'" + parts[i] + "' is not a number");
        }
        if (!(fields[0] > 0)) fail(line, "offset must be positive");
        if (!table.hz.empty() && !(fields[0] > table.hz.back())) fail(line, "offsets must rise");
        if (!decibels && !(fields[1] > 0)) fail(line, "density must be positive");
        table.hz.push_back(fields[0]);
        table.value.push_back(decibels ? phase_density(fields[1]) : fields[1]);
    }
    if (!header) fail(line, "no header line");
    if (table.hz.size() < 2) fail(line, "fewer than two rows");
    if (table.hz.front() > low_hz * (1 + 1e-9) || table.hz.back() < high_hz * (1 - 1e-9)) {
        std::ostringstream message;
        message << "rows span " << table.hz.front() << " to " << table.hz.back() << " Hz, not " << low_hz << " to "
                << high_hz << " Hz";
        fail(line, message.str());
    }
    return table;
}

// Output phase

std::vector<double> output_phase(const std::vector<double>& divider_edges, const std::vector<int>& ratios,
                                 double hz, std::size_t first) {
    const std::size_t count = std::min(divider_edges.size(), ratios.size());
    if (first >= count) throw std::invalid_argument("output_phase: no divider edge after the first");
    std::vector<double> phase;
    phase.reserve(count - first);
    const double start = divider_edges[first];
    double cycles = 0;
    for (std::size_t j = first; j < count; j++) {
        if (j > first) cycles += ratios[j];
        phase.push_back(2 * M_PI * (cycles - hz * (divider_edges[j] - start)));
    }
    return phase;
}

}  // namespace pllmodel
