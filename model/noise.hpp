// Output phase noise of the locked loop by source, and the lines in it
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "parameters.hpp"

namespace pllmodel {

// Continuous-time linear loop at one lock point. It has no half-period delay for the detector,
// because the pump delivers its charge as a short pulse at the edge rather than holding it: the
// event loop's step response agrees with it within 2% of bandwidth, and is 10% under it with the delay.
struct LinearLoop {
    double icp = 0;      // detector and pump gain, amps per 2 pi of reference phase
    double kvco_hz = 0;  // oscillator slope at the lock voltage, Hz/V
    double ratio = 0;    // mean divide ratio N
    FilterValues filter;

    std::complex<double> impedance(double hz) const;  // pump current to vctrl
    std::complex<double> open(double hz) const;
    std::complex<double> closed(double hz) const;  // H = G / (1 + G)

    // Squared magnitude of each source's transfer to the output phase
    double oscillator_gain(double hz) const;  // |1 - H|^2
    double pump_gain(double hz) const;        // |2 pi N / Icp H|^2, rad^2 per A^2
    double resistor_gain(double hz) const;    // |Kvco / f (1 - H)|^2, rad^2 per V^2
    double reference_gain(double hz) const;   // N^2 |H|^2

    double bandwidth_hz() const;  // first -3 dB point of H
    double peaking_db() const;
};

// The loop's small-signal gains at its codes and lock voltage. Icp is the slope of the model's own
// detector and pump law at its zero, with the pump currents taken at the lock voltage.
LinearLoop linear_loop(const Parameters& params, int band, int icp, int ctrim, double vlock, double ratio);

// Mean share of the reference period for which each pump source conducts, from the divider edge
// minus the reference edge of each cycle: each source is on from its own rise to the end of the reset
double pump_on_share(const Parameters& params, const std::vector<double>& offsets);

// One-sided density on bins k * resolution, k = 0 up to half the sample rate
struct Spectrum {
    double resolution = 0;
    std::vector<double> density;
    int segments = 0;

    double hz(std::size_t k) const { return resolution * static_cast<double>(k); }
};

// Welch estimate: Hann segments overlapped by half, each less its own mean
Spectrum welch(const std::vector<double>& samples, double rate, std::size_t segment);

struct Line {
    double hz = 0;
    double power = 0;  // mean square of the line
};

struct LineSearch {
    std::vector<Line> lines;
    std::vector<double> floor;  // density with every line taken out
};

// A line is a run of bins more than threshold_db over the median of the bins around them, widened
// by the Hann main lobe. Its power is its bins' excess over that median.
constexpr double kLineThresholdDb = 10;
LineSearch find_lines(const Spectrum& spectrum, double low_hz, double high_hz,
                      double threshold_db = kLineThresholdDb);

// Trapezoid over the bins from low_hz to high_hz
double integrate(const Spectrum& spectrum, const std::vector<double>& density, double low_hz, double high_hz);

// Sideband of a phase line with mean square power rad^2, in dBc: 20 log10(peak / 2)
double line_dbc(double power);

// L(f) in dBc/Hz is half the one-sided phase density in rad^2/Hz
double phase_density(double dbc_per_hz);
double dbc_per_hz(double density);

// Source table, offset_hz then one value column, interpolated log-log. It must cover low_hz to
// high_hz, and '#' lines are comments.
struct SourceTable {
    std::string path;
    std::vector<double> hz, value;

    double at(double hz) const;
};

SourceTable read_source_table(const std::string& path, const std::string& column, double low_hz, double high_hz);

// Oscillator phase in rad at each divider edge from `first` on, against an ideal oscillator at hz.
// The divider counts whole oscillator cycles, so edge j comes exactly when the phase has run
// through the sum of the ratios up to j.
std::vector<double> output_phase(const std::vector<double>& divider_edges, const std::vector<int>& ratios,
                                  double hz, std::size_t first);

}  // namespace pllmodel
