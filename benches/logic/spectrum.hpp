// Output spectrum of the modulator against its noise transfer function
#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace spectrum {

struct StreamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Quantizer input v and output y, one pair a divider cycle
struct Stream {
    std::vector<double> v, y;
};

Stream read_stream(const std::string& path);
void write_stream(const std::string& path, const Stream& stream, const std::string& comment);

// Welch averaging and the band that is compared
constexpr std::size_t kSegment = 2048;
constexpr std::size_t kLowestBin = 16;
constexpr std::size_t kShortestStream = 1 << 16;

// Feedback multiples of the stages in units of M, first stage first, as K-M or K+M, -5M or +5M
// and -13M or +13M in rtl/modulator.sv
using Feedback = std::vector<double>;
const Feedback kModulatorFeedback{1, 5, 13};

std::complex<double> noise_transfer(const Feedback& feedback, double gain, double f);

// Shortest period of the whole stream up to the longest given, 0 when there is none
std::size_t period(const Stream& stream, std::size_t longest);

double quantizer_gain(const Stream& stream);

// One-sided density per unit of f (cycles a divider cycle), bins 0 to kSegment/2
std::vector<double> welch(const std::vector<double>& x);

struct Comparison {
    double rms_db = 0;
    double mean_db = 0;
    double worst_db = 0;
    double worst_f = 0;
    std::size_t bins = 0;
};

// 10 log10(measured/predicted) over bins kLowestBin to kSegment/2
Comparison compare(const std::vector<double>& measured, const std::vector<double>& predicted);

struct Analysis {
    std::size_t period = 0;  // up to half the stream, 0 for none
    double gain = 0;
    std::size_t segments = 0;
    std::vector<double> measured, predicted;
    Comparison comparison;
};

// Refuses a stream shorter than kShortestStream or with a period of one segment or less
Analysis analyse(const Stream& stream, const Feedback& feedback = kModulatorFeedback);

}  // namespace spectrum
