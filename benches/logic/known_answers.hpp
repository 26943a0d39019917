// Inputs of the logic bench and the answers it expects, worked out from the tables alone
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"

namespace logicbench {

constexpr double kWindowMiddle = 0.5 * (pllmodel::Loop::kWindowLow + pllmodel::Loop::kWindowHigh);
constexpr int kMiddleLevel = 3;  // vpre level of the band search
constexpr int kSearchCycles = 512;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string describe(const pllmodel::Channel& c);
pllmodel::Channel integer_channel(int n);
pllmodel::Channel fractional_channel(int n, int k, int m);

// Bench inputs

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct ParameterSet {
    std::string name;
    std::string description;
    pllmodel::Parameters params;
};

struct BenchInputs {
    double crossover_hz = 0;
    double nominal_r1c1_s = 0;
    std::vector<std::string> corners;
    std::map<std::string, ParameterSet> sets;

    const ParameterSet& set(const std::string& name) const;
};

BenchInputs read_inputs(const std::string& path);

void scale_frequency(pllmodel::Parameters& p, double factor);
void scale_passives(pllmodel::Parameters& p, double factor);
void scale_supply(pllmodel::Parameters& p, double factor);

// Trim code that puts R1*C1 at a value, and R1*C1 at a code
double trim_code_for(const pllmodel::Parameters& p, double r1c1);
double rc_at_code(const pllmodel::Parameters& p, double code);

double isolating_factor(const pllmodel::Parameters& p, int band, double hz);

// The oscillator of the tables with the overrides as the loop applies them

class Oscillator {
public:
    Oscillator(const pllmodel::Parameters& p, const pllmodel::OscillatorOverride& o) : p_(p), o_(o) {}

    double hz(int band, double vctrl) const;
    double slope(int band, double vctrl) const;
    double vlock(int band, double target) const;
    std::vector<int> search_bands(double target, int n) const;
    std::vector<int> reaching_bands(double target) const;

private:
    const pllmodel::Parameters& p_;
    pllmodel::OscillatorOverride o_;
};

// Icp*R1*Kvco/(2*pi*N) at the lock voltage
double crossover_hz(const pllmodel::Parameters& p, const Oscillator& osc, const pllmodel::Channel& c, int band, int icp,
                    int ctrim);

double ratio_tolerance(const pllmodel::Channel& c, std::size_t cycles);

std::string list(const std::vector<int>& values);
bool contains(const std::vector<int>& values, int v);

}  // namespace logicbench
