#include "spectrum.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <numeric>
#include <sstream>

namespace spectrum {

namespace {

constexpr double kPi = 3.14159265358979323846;

double number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw StreamError(where + ": '" + text + "' is not a number");
    return value;
}

double mean(const std::vector<double>& x) { return std::accumulate(x.begin(), x.end(), 0.0) / x.size(); }

}  // namespace

// Stream files

Stream read_stream(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw StreamError(path + ": cannot be read");

    std::string line;
    std::size_t line_number = 0;
    auto next = [&]() {
        while (std::getline(file, line)) {
            line_number++;
            if (!line.empty() && line[0] != '#')
                return true;
        }
        return false;
    };
    auto where = [&]() { return path + ":" + std::to_string(line_number); };

    // Header
    std::size_t samples = 0;
    {
        std::string key, count, extra;
        if (!next())
            throw StreamError(path + ": empty");
        std::istringstream words(line);
        if (!(words >> key >> count) || key != "samples" || (words >> extra))
            throw StreamError(where() + ": expected 'samples N'");
        samples = static_cast<std::size_t>(number(count, where()));
        if (samples == 0 || std::to_string(samples) != count)
            throw StreamError(where() + ": bad sample count '" + count + "'");
        if (!next() || line != "v y")
            throw StreamError(path + ": expected the column line 'v y' after the count");
    }

    // Pairs
    Stream stream;
    stream.v.reserve(samples);
    stream.y.reserve(samples);
    while (next()) {
        std::istringstream words(line);
        std::string v, y, extra;
        if (!(words >> v >> y) || (words >> extra))
            throw StreamError(where() + ": expected two numbers, v and y");
        stream.v.push_back(number(v, where()));
        stream.y.push_back(number(y, where()));
    }
    if (stream.v.size() != samples)
        throw StreamError(path + ": " + std::to_string(stream.v.size()) + " samples, the header says " +
                          std::to_string(samples));

    // A single-bit quantizer gives +A or -A and nothing else
    const double level = std::abs(stream.y.front());
    for (double y : stream.y)
        if (level == 0 || std::abs(y) != level)
            throw StreamError(path + ": y is not a two-level stream +-A (found " + std::to_string(y) + " after " +
                              std::to_string(level) + ")");
    return stream;
}

void write_stream(const std::string& path, const Stream& stream, const std::string& comment) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw StreamError(path + ": cannot be written");
    std::fprintf(file, "# %s\nsamples %zu\nv y\n", comment.c_str(), stream.v.size());
    for (std::size_t i = 0; i < stream.v.size(); i++)
        std::fprintf(file, "%.17g %.17g\n", stream.v[i], stream.y[i]);
    if (std::fclose(file) != 0)
        throw StreamError(path + ": write failed");
}

// Loop of rtl/modulator.sv with the quantizer as y = k v + e and D = 1 - z^-1. Stage i adds the
// new value of the stage before it (K for the first) and takes c_i M for every y = +-M:
//
//   D A1 = K  - c1 z^-1 Y
//   D A2 = A1 - c2 z^-1 Y
//   D V  = A2 - c3 z^-1 Y          (V = A3)
//
// so D^3 V = K - z^-1 (c1 + c2 D + c3 D^2) Y, and with V = (Y - E)/k
//
//   NTF_k = D^3 / (D^3 + k z^-1 (c1 + c2 D + c3 D^2))
//
// With c = 1, 5, 13 and k = 1/17 the denominator is 4/17 of that of equation 11 in Riley, Copeland
// and Kwasniewski, "Delta-Sigma Modulation in Fractional-N Frequency Synthesis", Section IV-B.
// A chain of two stages, or of any other number, follows the same pattern.
std::complex<double> noise_transfer(const Feedback& feedback, double gain, double f) {
    const std::complex<double> delay = std::polar(1.0, -2 * kPi * f);
    const std::complex<double> d = 1.0 - delay;
    std::complex<double> fed = 0, d_power = 1;
    for (double multiple : feedback) {
        fed += multiple * d_power;
        d_power *= d;
    }
    return d_power / (d_power + gain * delay * fed);
}

std::size_t period(const Stream& stream, std::size_t longest) {
    const std::size_t n = stream.v.size();
    for (std::size_t p = 1; p <= longest && p < n; p++) {
        std::size_t i = p;
        while (i < n && stream.v[i] == stream.v[i - p] && stream.y[i] == stream.y[i - p])
            i++;
        if (i == n)
            return p;
    }
    return 0;
}

// Least squares of y on v about their means
double quantizer_gain(const Stream& stream) {
    const double v_mean = mean(stream.v), y_mean = mean(stream.y);
    double cross = 0, power = 0;
    for (std::size_t i = 0; i < stream.v.size(); i++) {
        cross += (stream.v[i] - v_mean) * (stream.y[i] - y_mean);
        power += (stream.v[i] - v_mean) * (stream.v[i] - v_mean);
    }
    if (power == 0)
        throw StreamError("v does not vary");
    return cross / power;
}

// Periodic Hann window, segments overlapping by half, the mean of the whole record removed
std::vector<double> welch(const std::vector<double>& x) {
    const std::size_t n = kSegment, hop = kSegment / 2, bins = kSegment / 2 + 1;
    if (x.size() < n)
        throw StreamError("fewer samples than one segment");

    std::vector<double> window(n);
    double window_power = 0;
    for (std::size_t i = 0; i < n; i++) {
        window[i] = 0.5 - 0.5 * std::cos(2 * kPi * i / n);
        window_power += window[i] * window[i];
    }

    using Buffer = std::unique_ptr<void, decltype(&fftw_free)>;
    Buffer in_buffer(fftw_malloc(sizeof(double) * n), fftw_free);
    Buffer out_buffer(fftw_malloc(sizeof(fftw_complex) * bins), fftw_free);
    auto* in = static_cast<double*>(in_buffer.get());
    auto* out = static_cast<fftw_complex*>(out_buffer.get());
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(n), in, out, FFTW_ESTIMATE);

    const double offset = mean(x);
    std::vector<double> density(bins, 0.0);
    std::size_t segments = 0;
    for (std::size_t start = 0; start + n <= x.size(); start += hop, segments++) {
        for (std::size_t i = 0; i < n; i++)
            in[i] = (x[start + i] - offset) * window[i];
        fftw_execute(plan);
        for (std::size_t m = 0; m < bins; m++)
            density[m] += out[m][0] * out[m][0] + out[m][1] * out[m][1];
    }
    fftw_destroy_plan(plan);

    for (std::size_t m = 0; m < bins; m++) {
        const double sides = (m == 0 || m == bins - 1) ? 1.0 : 2.0;
        density[m] *= sides / (window_power * segments);
    }
    return density;
}

Comparison compare(const std::vector<double>& measured, const std::vector<double>& predicted) {
    const std::size_t last = kSegment / 2;
    if (measured.size() != last + 1 || predicted.size() != last + 1)
        throw StreamError("spectra of the wrong length");
    Comparison c;
    double sum = 0, squares = 0;
    for (std::size_t m = kLowestBin; m <= last; m++) {
        if (!(measured[m] > 0) || !(predicted[m] > 0))
            throw StreamError("a spectrum is zero or not finite at bin " + std::to_string(m));
        const double db = 10 * std::log10(measured[m] / predicted[m]);
        sum += db;
        squares += db * db;
        if (std::abs(db) > std::abs(c.worst_db)) {
            c.worst_db = db;
            c.worst_f = static_cast<double>(m) / kSegment;
        }
        c.bins++;
    }
    c.mean_db = sum / c.bins;
    c.rms_db = std::sqrt(squares / c.bins);
    return c;
}

Analysis analyse(const Stream& stream, const Feedback& feedback) {
    if (stream.v.size() != stream.y.size())
        throw StreamError("v and y differ in length");
    if (stream.v.size() < kShortestStream)
        throw StreamError(std::to_string(stream.v.size()) + " samples, at least " + std::to_string(kShortestStream) +
                          " are needed");

    // Within one segment the lines of a periodic stream fall between the bins
    Analysis a;
    a.period = period(stream, stream.v.size() / 2);
    if (a.period != 0 && a.period <= kSegment)
        throw StreamError("the stream repeats every " + std::to_string(a.period) + " samples, within one segment of " +
                          std::to_string(kSegment));

    a.gain = quantizer_gain(stream);
    std::vector<double> error(stream.y.size());
    for (std::size_t i = 0; i < error.size(); i++)
        error[i] = stream.y[i] - a.gain * stream.v[i];

    a.segments = (stream.y.size() - kSegment) / (kSegment / 2) + 1;
    a.measured = welch(stream.y);
    a.predicted = welch(error);
    for (std::size_t m = 0; m < a.predicted.size(); m++)
        a.predicted[m] *= std::norm(noise_transfer(feedback, a.gain, static_cast<double>(m) / kSegment));
    a.comparison = compare(a.measured, a.predicted);
    return a;
}

}  // namespace spectrum
