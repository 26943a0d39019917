// Stable input range and accumulator sizes of the third-order modulator, by bit-exact simulation

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <vector>

namespace {

struct State {
    int64_t a1 = 0, a2 = 0, a3 = 0;
    bool b = false;
};

// Same order of operations as rtl/modulator.sv: each stage adds the new value of the one before.
void step(State& s, int64_t k, int64_t m) {
    s.a1 += s.b ? k - m : k + m;
    s.a2 += s.a1 + (s.b ? -5 * m : 5 * m);
    s.a3 += s.a2 + (s.b ? -13 * m : 13 * m);
    s.b = s.a3 >= 0;
}

int64_t magnitude(int64_t x) { return x < 0 ? -x : x; }

struct Peak {
    int64_t a1 = 0, a2 = 0, a3 = 0;

    void take(const State& s) {
        a1 = std::max(a1, magnitude(s.a1));
        a2 = std::max(a2, magnitude(s.a2));
        a3 = std::max(a3, magnitude(s.a3));
    }
    void take(const Peak& p) {
        a1 = std::max(a1, p.a1);
        a2 = std::max(a2, p.a2);
        a3 = std::max(a3, p.a3);
    }
};

// Runaway limits, far above any orbit that stays bounded
constexpr int64_t kRunawayStates = 1024;
constexpr int64_t kRunawayCycles = 8;

struct Outcome {
    bool stable = true;
    Peak peak;
    int64_t error = 0;  // largest |a1(n) - a1(0)|, which is 2M times the running-sum error
};

Outcome run(State s, int64_t k, int64_t m, long cycles) {
    Outcome out;
    const int64_t first = s.a1;
    const int64_t limit = kRunawayStates * m;
    for (long n = 0; n < cycles; n++) {
        step(s, k, m);
        out.peak.take(s);
        out.error = std::max(out.error, magnitude(s.a1 - first));
        if (out.peak.a1 > limit || out.peak.a2 > limit || out.peak.a3 > limit ||
            out.error > 2 * m * kRunawayCycles) {
            out.stable = false;
            break;
        }
    }
    return out;
}

// splitmix64, so that the start states do not depend on the C++ library
uint64_t mix(uint64_t x) {
    x += 0x9e3779b97f4a7c15ULL;
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

int64_t draw(uint64_t& seed, int64_t range) {
    seed = mix(seed);
    return static_cast<int64_t>(seed % static_cast<uint64_t>(2 * range + 1)) - range;
}

// Random start box, a little wider than the orbits seen at |K| <= 0.4 M
constexpr int64_t kBox1 = 4, kBox2 = 16, kBox3 = 32;
constexpr int kRandomStarts = 3;
constexpr long kChangeCycles = 4096;

uint64_t seed_of(int64_t m, int64_t k, int index) {
    return (static_cast<uint64_t>(m) << 32) ^ (static_cast<uint64_t>(k + 4096) << 8) ^
           static_cast<uint64_t>(index);
}

State box_state(int64_t m, int64_t k, int index) {
    uint64_t seed = seed_of(m, k, index);
    State s;
    s.a1 = draw(seed, kBox1 * m);
    s.a2 = draw(seed, kBox2 * m);
    s.a3 = draw(seed, kBox3 * m);
    s.b = s.a3 >= 0;
    return s;
}

// State left by channel k after a number of steps from reset
State settled_state(int64_t m, int64_t k, long cycles = kChangeCycles) {
    State s;
    for (long n = 0; n < cycles; n++) step(s, k, m);
    return s;
}

// Channel changes into K: from channel 0 and channel -K after a long run, and from
// seeded channels with |K'| <= |K| after a seeded number of steps
std::vector<State> change_states(int64_t m, int64_t k) {
    std::vector<State> list{settled_state(m, 0), settled_state(m, -k)};
    const int64_t span = magnitude(k);
    for (int i = 0; i < kRandomStarts; i++) {
        uint64_t seed = seed_of(m, k, 16 + i);
        const int64_t previous = draw(seed, span);
        const long steps = 1 + static_cast<long>(magnitude(draw(seed, kChangeCycles)));
        list.push_back(settled_state(m, previous, steps));
    }
    return list;
}

int64_t kmax_rule(int64_t m) { return 2 * m / 5; }

int bits_for(int64_t peak) {
    int bits = 1;
    while ((int64_t{1} << (bits - 1)) <= peak) bits++;
    return bits;
}

int trace(int argc, char** argv) {
    if (argc != 5) {
        std::fprintf(stderr, "usage: kmax_search trace M K CYCLES\n");
        return 2;
    }
    const int64_t m = std::atoll(argv[2]), k = std::atoll(argv[3]);
    const long cycles = std::atol(argv[4]);
    if (m < 1 || cycles < 1) {
        std::fprintf(stderr, "kmax_search: bad M or CYCLES\n");
        return 2;
    }
    State s;
    for (long n = 0; n < cycles; n++) {
        step(s, k, m);
        std::printf("%d %lld %lld %lld\n", s.b ? 1 : 0, static_cast<long long>(s.a1),
                    static_cast<long long>(s.a2), static_cast<long long>(s.a3));
    }
    return 0;
}

int gain(int argc, char** argv) {
    if (argc != 5) {
        std::fprintf(stderr, "usage: kmax_search gain M K CYCLES\n");
        return 2;
    }
    const int64_t m = std::atoll(argv[2]), k = std::atoll(argv[3]);
    const long cycles = std::atol(argv[4]);
    if (m < 1 || cycles < 1) {
        std::fprintf(stderr, "kmax_search: bad M or CYCLES\n");
        return 2;
    }
    State s;
    double cross = 0, power = 0;
    for (long n = 0; n < cycles; n++) {
        step(s, k, m);
        const double a3 = static_cast<double>(s.a3) / m;
        cross += (s.b ? 1.0 : -1.0) * a3;
        power += a3 * a3;
    }
    std::printf("gain = %.4f\n", cross / power);
    return 0;
}

struct Edge {
    // largest K with every |K'| <= K bounded: from reset, after channel changes, from the box
    int64_t reset = 0, change = 0, box = 0;
    Peak accepted;      // peaks over |K| <= Kmax(M), from reset and after channel changes
    Peak disturbed;     // the same from the box states
    int64_t error = 0;  // largest running-sum excursion from reset over |K| <= Kmax(M), units of a1
};

Edge search(int64_t m, long cycles) {
    Edge edge;
    bool reset_ok = true, change_ok = true, box_ok = true;
    for (int64_t k = 0; k <= m && (reset_ok || change_ok || box_ok); k++) {
        const bool accepted = k <= kmax_rule(m);
        for (int64_t signed_k : {k, -k}) {
            if (reset_ok || accepted) {
                Outcome out = run(State{}, signed_k, m, cycles);
                reset_ok = reset_ok && out.stable;
                if (accepted) {
                    edge.accepted.take(out.peak);
                    edge.error = std::max(edge.error, out.error);
                }
            }
            if (change_ok || accepted) {
                for (const State& start : change_states(m, signed_k)) {
                    Outcome out = run(start, signed_k, m, cycles);
                    change_ok = change_ok && out.stable;
                    if (accepted) edge.accepted.take(out.peak);
                }
            }
            if (box_ok || accepted) {
                for (int i = 0; i < kRandomStarts; i++) {
                    Outcome out = run(box_state(m, signed_k, i), signed_k, m, cycles);
                    box_ok = box_ok && out.stable;
                    if (accepted) edge.disturbed.take(out.peak);
                }
            }
        }
        if (reset_ok) edge.reset = k;
        if (change_ok) edge.change = k;
        if (box_ok) edge.box = k;
    }
    return edge;
}

// Every M from 3 to 1600 at the two largest accepted |K|, from reset and after channel changes
Peak dense_sweep(long cycles, bool& stable) {
    Peak peak;
    for (int64_t m = 3; m <= 1600; m++) {
        const int64_t kmax = kmax_rule(m);
        for (int64_t k : {kmax, kmax - 1, -kmax, 1 - kmax}) {
            std::vector<State> list = change_states(m, k);
            list.push_back(State{});
            for (const State& start : list) {
                Outcome out = run(start, k, m, cycles);
                stable = stable && out.stable;
                peak.take(out.peak);
            }
        }
    }
    return peak;
}

int table(int argc, char** argv) {
    long cycles = 1L << 18;
    int widths[3] = {0, 0, 0};
    for (int i = 2; i < argc; i++) {
        if (!std::strcmp(argv[i], "--cycles") && i + 1 < argc) {
            cycles = std::atol(argv[++i]);
        } else if (!std::strcmp(argv[i], "--widths") && i + 1 < argc) {
            if (std::sscanf(argv[++i], "%d,%d,%d", &widths[0], &widths[1], &widths[2]) != 3) {
                std::fprintf(stderr, "kmax_search: --widths takes W1,W2,W3\n");
                return 2;
            }
        } else {
            std::fprintf(stderr, "usage: kmax_search table [--widths W1,W2,W3] [--cycles N]\n");
            return 2;
        }
    }
    if (cycles < kChangeCycles) {
        std::fprintf(stderr, "kmax_search: --cycles below %ld\n", kChangeCycles);
        return 2;
    }

    const std::vector<int64_t> moduli{3, 4, 5, 7, 10, 33, 100, 250, 333, 1000, 1023, 1597, 1600};
    std::printf("# Generated by tools/kmax_search.cpp: kmax_search table");
    for (int i = 2; i < argc; i++) std::printf(" %s", argv[i]);
    std::printf("\n# %ld cycles a run. Edges are the largest K with every |K'| <= K bounded, both signs:\n"
                "#   reset: from reset\n"
                "#   change: after channel 0 or -K ran %ld cycles, and after %d seeded channels\n"
                "#           |K'| <= |K| ran a seeded 1 to %ld cycles\n"
                "#   box: from %d seeded states with |a1|, |a2|, |a3| up to %lld, %lld, %lld M\n"
                "# kmax = floor(2M/5). Peaks (units of M) are over |K| <= kmax from reset and after\n"
                "# channel changes; sum_error is the largest running sum of b - (1/2 + K/2M) from reset.\n",
                cycles, kChangeCycles, kRandomStarts, kChangeCycles, kRandomStarts,
                static_cast<long long>(kBox1), static_cast<long long>(kBox2),
                static_cast<long long>(kBox3));
    std::printf("%6s %6s %6s %6s %6s %9s %7s %7s %7s %9s\n", "M", "reset", "change", "box", "kmax",
                "kmax/edge", "a1/M", "a2/M", "a3/M", "sum_error");

    bool failed = false;
    double ratio[3] = {0, 0, 0};
    Peak absolute, disturbed;
    for (int64_t m : moduli) {
        Edge edge = search(m, cycles);
        const int64_t kmax = kmax_rule(m);
        const int64_t lowest = std::min({edge.reset, edge.change, edge.box});
        if (lowest < kmax) failed = true;
        const double scale = static_cast<double>(m);
        const double r[3] = {edge.accepted.a1 / scale, edge.accepted.a2 / scale,
                             edge.accepted.a3 / scale};
        for (int i = 0; i < 3; i++) ratio[i] = std::max(ratio[i], r[i]);
        absolute.take(edge.accepted);
        disturbed.take(edge.disturbed);
        std::printf("%6lld %6lld %6lld %6lld %6lld %9.2f %7.2f %7.2f %7.2f %9.2f\n",
                    static_cast<long long>(m), static_cast<long long>(edge.reset),
                    static_cast<long long>(edge.change), static_cast<long long>(edge.box),
                    static_cast<long long>(kmax),
                    lowest ? static_cast<double>(kmax) / lowest : 99.0, r[0], r[1], r[2],
                    edge.error / (2.0 * scale));
        std::fflush(stdout);
    }

    bool dense_stable = true;
    Peak dense = dense_sweep(cycles / 4, dense_stable);
    absolute.take(dense);
    if (!dense_stable) failed = true;
    std::printf("# dense sweep, M = 3 to 1600 at |K| = kmax and kmax - 1, %ld cycles: %s, "
                "peaks %lld %lld %lld\n", cycles / 4, dense_stable ? "bounded" : "UNSTABLE",
                static_cast<long long>(dense.a1), static_cast<long long>(dense.a2),
                static_cast<long long>(dense.a3));

    // Peaks scale exactly with M at a given K/M, so the worst ratio at M = 1600 bounds the rest.
    const int64_t bound[3] = {std::max<int64_t>(absolute.a1, static_cast<int64_t>(ratio[0] * 1600 + 1)),
                              std::max<int64_t>(absolute.a2, static_cast<int64_t>(ratio[1] * 1600 + 1)),
                              std::max<int64_t>(absolute.a3, static_cast<int64_t>(ratio[2] * 1600 + 1))};
    std::printf("# sizing peaks at M = 1600: a1 %lld, a2 %lld, a3 %lld; signed bits needed %d, %d, %d\n",
                static_cast<long long>(bound[0]), static_cast<long long>(bound[1]),
                static_cast<long long>(bound[2]), bits_for(bound[0]), bits_for(bound[1]),
                bits_for(bound[2]));
    std::printf("# box starts over the accepted range: peaks %lld %lld %lld, signed bits %d, %d, %d\n",
                static_cast<long long>(disturbed.a1), static_cast<long long>(disturbed.a2),
                static_cast<long long>(disturbed.a3), bits_for(disturbed.a1),
                bits_for(disturbed.a2), bits_for(disturbed.a3));
    if (widths[0]) {
        bool fits = true;
        for (int i = 0; i < 3; i++) fits = fits && bits_for(bound[i]) <= widths[i];
        fits = fits && bits_for(disturbed.a1) <= widths[0] && bits_for(disturbed.a2) <= widths[1] &&
               bits_for(disturbed.a3) <= widths[2];
        std::printf("# widths %d, %d, %d: %s\n", widths[0], widths[1], widths[2],
                    fits ? "no overflow" : "OVERFLOW");
        if (!fits) failed = true;
    }
    std::printf("# result: %s\n", failed ? "FAIL" : "pass");
    return failed ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc >= 2 && !std::strcmp(argv[1], "trace")) return trace(argc, argv);
    if (argc >= 2 && !std::strcmp(argv[1], "gain")) return gain(argc, argv);
    if (argc >= 2 && !std::strcmp(argv[1], "table")) return table(argc, argv);
    std::fprintf(stderr, "usage: kmax_search trace M K CYCLES | gain M K CYCLES | "
                 "table [--widths W1,W2,W3] [--cycles N]\n");
    return 2;
}
