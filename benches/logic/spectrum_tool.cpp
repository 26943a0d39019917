// Measured output spectrum of a modulator stream against |NTF_k|^2 times the spectrum of its error

#include <cmath>
#include <cstdio>
#include <ctime>
#include <exception>

#include "spectrum.hpp"

using namespace spectrum;

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: spectrum STREAM\n");
        return 2;
    }
    try {
        const Stream stream = read_stream(argv[1]);
        const Analysis a = analyse(stream);
        const Comparison& c = a.comparison;
        std::printf("# spectrum of %s, %zu samples, y is +-%g\n", argv[1], stream.y.size(), std::abs(stream.y[0]));
        if (a.period)
            std::printf("# the stream repeats every %zu samples, more than one segment\n", a.period);
        else
            std::printf("# no period within half the stream\n");
        std::printf("# quantizer gain %.4f, least squares of y on v about their means\n", a.gain);
        std::printf("# Welch average of %zu periodic Hann segments of %zu samples, overlapping by half\n", a.segments,
                    kSegment);
        std::printf("# band from bin %zu to %zu, f from %.5f to 0.5 of the divider rate\n", kLowestBin, kSegment / 2,
                    static_cast<double>(kLowestBin) / kSegment);
        std::printf("# 10 log10(measured/predicted) has a mean of %+.3f dB and reaches %+.2f dB at f %.5f\n",
                    c.mean_db, c.worst_db, c.worst_f);
        std::printf("ntf_error_db = %.3f\n", c.rms_db);
        std::printf("# cpu %.2f s\n", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "spectrum: %s\n", e.what());
        return 1;
    }
    return 0;
}
