#include "known_answers.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace logicbench {

using namespace pllmodel;

std::string format(const char* pattern, ...) {
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

std::string describe(const Channel& c) {
    if (c.integer)
        return format("integer n %d", c.n);
    return format("n %d K %d M %d", c.n, c.k, c.m);
}

Channel integer_channel(int n) {
    Channel c;
    c.integer = true;
    c.n = n;
    c.k = 0;
    return c;
}

Channel fractional_channel(int n, int k, int m) {
    Channel c;
    c.n = n;
    c.k = k;
    c.m = m;
    return c;
}

// Bench inputs

const ParameterSet& BenchInputs::set(const std::string& name) const {
    auto it = sets.find(name);
    if (it == sets.end())
        throw InputError("no parameter set '" + name + "' in the bench inputs");
    return it->second;
}

void scale_frequency(Parameters& p, double factor) {
    for (auto& table : p.vco) {
        std::vector<double> hz = table.ys();
        for (double& f : hz)
            f *= factor;
        table = MonotoneTable(table.xs(), hz);
    }
}

// R and C move together and the bias holds Icp*R1, so the pump current moves the other way
void scale_passives(Parameters& p, double factor) {
    for (auto& f : p.filter) {
        f.r1 *= factor;
        f.c1 *= factor;
        f.c2 *= factor;
        f.r3 *= factor;
        f.c3 *= factor;
    }
    for (auto& [code, rows] : p.pump)
        for (auto& row : rows) {
            row.up /= factor;
            row.down /= factor;
        }
    for (auto& [code, rows] : p.force)
        for (auto& row : rows) {
            row.amps /= factor;
            row.amps_dn /= factor;
        }
}

// vpre is a ladder on the supply, and the pump rows span 0 V to the supply
void scale_supply(Parameters& p, double factor) {
    p.vdd *= factor;
    for (double& v : p.vpre)
        v *= factor;
    for (auto& [code, rows] : p.pump)
        for (auto& row : rows)
            row.vout *= factor;
    for (auto& [code, rows] : p.force)
        for (auto& row : rows)
            row.vout *= factor;
}

// R1*C1 against the trim code, a straight line through codes 0 and 15
double trim_code_for(const Parameters& p, double r1c1) {
    const double first = p.filter[0].r1 * p.filter[0].c1;
    const double last = p.filter[15].r1 * p.filter[15].c1;
    return 15.0 * (r1c1 - first) / (last - first);
}

double rc_at_code(const Parameters& p, double code) {
    const double first = p.filter[0].r1 * p.filter[0].c1;
    const double last = p.filter[15].r1 * p.filter[15].c1;
    return first + (last - first) * code / 15.0;
}

// Frequency factor that leaves `hz` inside the window of `band` alone, midway in the allowed span.
// Band 0 is the fastest.
double isolating_factor(const Parameters& p, int band, double hz) {
    double low = hz / p.vco_hz(band, Loop::kWindowHigh);
    double high = hz / p.vco_hz(band, Loop::kWindowLow);
    for (int other = 0; other < Parameters::kBands; other++) {
        if (other == band)
            continue;
        const double top = p.vco_hz(other, Loop::kWindowHigh), bottom = p.vco_hz(other, Loop::kWindowLow);
        if (other > band)
            high = std::min(high, hz / top);
        else
            low = std::max(low, hz / bottom);
    }
    if (!(high > low * 1.01))
        throw InputError(format("no frequency factor isolates band %d at %.3f GHz", band, hz * 1e-9));
    return std::sqrt(low * high);
}

BenchInputs read_inputs(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open the bench inputs");
    BenchInputs inputs;
    std::map<std::string, Parameters> files;
    std::string text;
    int line = 0;
    auto fail = [&](const std::string& message) { throw InputError(format("%s:%d: ", path.c_str(), line) + message); };
    auto number = [&](const std::string& token) {
        char* end = nullptr;
        const double value = std::strtod(token.c_str(), &end);
        if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
            fail("'" + token + "' is not a number");
        return value;
    };

    while (std::getline(file, text)) {
        line++;
        if (const auto hash = text.find('#'); hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        if (tokens.empty())
            continue;

        const std::string& key = tokens[0];
        if (key == "crossover_hz" && tokens.size() == 2) {
            inputs.crossover_hz = number(tokens[1]);
        } else if (key == "nominal_r1c1_s" && tokens.size() == 2) {
            inputs.nominal_r1c1_s = number(tokens[1]);
        } else if (key == "corners" && tokens.size() >= 2) {
            inputs.corners.assign(tokens.begin() + 1, tokens.end());
        } else if (key == "set" && tokens.size() >= 3) {
            ParameterSet set;
            set.name = tokens[1];
            if (inputs.sets.count(set.name))
                fail("set '" + set.name + "' given twice");
            if (!files.count(tokens[2]))
                files.emplace(tokens[2], read_parameters(tokens[2]));
            set.params = files.at(tokens[2]);
            set.description = tokens[2];

            // Scalings, applied in the order written
            for (std::size_t i = 3; i < tokens.size(); i += 2) {
                const std::string& what = tokens[i];
                if (what == "only_band") {
                    if (i + 2 >= tokens.size())
                        fail("only_band takes a band and a frequency");
                    const int band = static_cast<int>(number(tokens[i + 1]));
                    const double hz = number(tokens[i + 2]);
                    const double factor = isolating_factor(set.params, band, hz);
                    scale_frequency(set.params, factor);
                    set.description +=
                        format(", frequencies x%.4f (band %d alone at %.3f GHz)", factor, band, hz * 1e-9);
                    i++;
                    continue;
                }
                if (i + 1 >= tokens.size())
                    fail("'" + what + "' takes a value");
                const double value = number(tokens[i + 1]);
                if (what == "frequency") {
                    scale_frequency(set.params, value);
                    set.description += format(", frequencies x%.3f", value);
                } else if (what == "passives") {
                    scale_passives(set.params, value);
                    set.description += format(", passives x%.3f", value);
                } else if (what == "supply") {
                    scale_supply(set.params, value);
                    set.description += format(", supply x%.3f", value);
                } else if (what == "trim_code") {
                    if (inputs.nominal_r1c1_s <= 0)
                        fail("trim_code needs nominal_r1c1_s first");
                    const double factor = std::sqrt(inputs.nominal_r1c1_s / rc_at_code(set.params, value));
                    scale_passives(set.params, factor);
                    set.description += format(", passives x%.4f (nominal R1*C1 at trim code %.2f)", factor, value);
                } else {
                    fail("unknown scaling '" + what + "'");
                }
            }
            inputs.sets.emplace(set.name, std::move(set));
        } else {
            fail("cannot read '" + key + "' with " + std::to_string(tokens.size() - 1) + " values");
        }
    }

    if (inputs.crossover_hz <= 0)
        throw InputError(path + ": crossover_hz missing");
    if (inputs.nominal_r1c1_s <= 0)
        throw InputError(path + ": nominal_r1c1_s missing");
    if (inputs.corners.empty())
        throw InputError(path + ": corners missing");
    for (const auto& name : inputs.corners)
        inputs.set(name);
    for (const char* name : {"tt", "band0_only", "band15_only", "rc_large", "rc_small"})
        inputs.set(name);
    return inputs;
}

// Oscillator, with the overrides as loop.hpp defines them

double Oscillator::hz(int band, double vctrl) const {
    if (o_.pinned_hz)
        return *o_.pinned_hz;
    const double middle = p_.vco_hz(band, kWindowMiddle);
    return middle + o_.kvco_scale * (p_.vco_hz(band, vctrl) - middle) + o_.offset_hz;
}

double Oscillator::slope(int band, double vctrl) const { return o_.kvco_scale * p_.vco_slope(band, vctrl); }

double Oscillator::vlock(int band, double target) const {
    double low = -0.5, high = 1.5;
    for (int i = 0; i < 100; i++) {
        const double middle = 0.5 * (low + high);
        (hz(band, middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// Bands nearest the target at the middle vpre level, within one count of the search
std::vector<int> Oscillator::search_bands(double target, int n) const {
    const double level = p_.vpre[kMiddleLevel];
    const double count_hz = n * p_.ref_hz / kSearchCycles;
    double best = INFINITY;
    for (int band = 0; band < Parameters::kBands; band++)
        best = std::min(best, std::abs(hz(band, level) - target));
    std::vector<int> bands;
    for (int band = 0; band < Parameters::kBands; band++)
        if (std::abs(hz(band, level) - target) <= best + count_hz)
            bands.push_back(band);
    return bands;
}

// Bands whose window holds the target
std::vector<int> Oscillator::reaching_bands(double target) const {
    std::vector<int> bands;
    for (int band = 0; band < Parameters::kBands; band++)
        if (hz(band, Loop::kWindowLow) <= target && target <= hz(band, Loop::kWindowHigh))
            bands.push_back(band);
    return bands;
}

std::string list(const std::vector<int>& values) {
    std::string text;
    for (int v : values)
        text += (text.empty() ? "" : " or ") + std::to_string(v);
    return text.empty() ? "none" : text;
}

bool contains(const std::vector<int>& values, int v) {
    return std::find(values.begin(), values.end(), v) != values.end();
}

// Icp*R1*Kvco/(2*pi*N) at the lock voltage
double crossover_hz(const Parameters& p, const Oscillator& osc, const Channel& c, int band, int icp, int ctrim) {
    const double target = c.ratio() * p.ref_hz;
    const double v = osc.vlock(band, target);
    const double amps = 0.5 * (p.pump_up(icp, v) + p.pump_down(icp, v));
    return amps * p.filter[ctrim].r1 * osc.slope(band, v) / (2 * M_PI * c.ratio());
}

// The running sum of b minus the fraction is the first accumulator over 2M. Its span stayed under
// 1.8 on every channel used here, so any window of W divider cycles holds its mean within 3/W.
double ratio_tolerance(const Channel& c, std::size_t cycles) {
    return c.integer ? 1e-9 : 3.0 / static_cast<double>(cycles);
}

}  // namespace logicbench
