#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace pllmodel {

// Monotone table

MonotoneTable::MonotoneTable(std::vector<double> x, std::vector<double> y)
    : x_(std::move(x)), y_(std::move(y)) {
    const std::size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw std::invalid_argument("table needs two or more points");
    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; i++) {
        if (!(x_[i + 1] > x_[i])) throw std::invalid_argument("table abscissae not increasing");
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    }

    d_.assign(n, 0.0);
    d_[0] = secant[0];
    d_[n - 1] = secant[n - 2];
    for (std::size_t i = 1; i + 1 < n; i++) {
        const double a = secant[i - 1], b = secant[i];
        if (a * b <= 0) continue;
        const double h0 = x_[i] - x_[i - 1], h1 = x_[i + 1] - x_[i];
        const double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        d_[i] = (w0 + w1) / (w0 / a + w1 / b);
    }
}

std::size_t MonotoneTable::segment(double x) const {
    auto it = std::upper_bound(x_.begin(), x_.end(), x);
    std::size_t i = it == x_.begin() ? 0 : static_cast<std::size_t>(it - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double MonotoneTable::value(double x) const {
    if (x <= x_.front()) return y_.front() + (x - x_.front()) * d_.front();
    if (x >= x_.back()) return y_.back() + (x - x_.back()) * d_.back();
    const std::size_t i = segment(x);
    const double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    const double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * d_[i] +
           (-2 * t3 + 3 * t2) * y_[i + 1] + (t3 - t2) * h * d_[i + 1];
}

double MonotoneTable::slope(double x) const {
    if (x <= x_.front()) return d_.front();
    if (x >= x_.back()) return d_.back();
    const std::size_t i = segment(x);
    const double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    const double t2 = t * t;
    return ((6 * t2 - 6 * t) * y_[i] + (-6 * t2 + 6 * t) * y_[i + 1]) / h +
           (3 * t2 - 4 * t + 1) * d_[i] + (3 * t2 - 2 * t) * d_[i + 1];
}

// Bisection, because the table is monotone and callers need no more than a few ulp of speed
double MonotoneTable::inverse(double y) const {
    const bool rising = y_.back() >= y_.front();
    double lo = x_.front() - (x_.back() - x_.front());
    double hi = x_.back() + (x_.back() - x_.front());
    for (int i = 0; i < 200; i++) {
        const double mid = 0.5 * (lo + hi);
        if ((value(mid) < y) == rising) lo = mid;
        else hi = mid;
    }
    return 0.5 * (lo + hi);
}

// Pump currents

namespace {

// Straight lines between rows sorted by vout, held past both ends
template <typename Row, typename Field>
double interpolate_rows(const std::vector<Row>& rows, double v, Field field) {
    if (v <= rows.front().vout) return field(rows.front());
    if (v >= rows.back().vout) return field(rows.back());
    auto it = std::upper_bound(rows.begin(), rows.end(), v, [](double x, const Row& p) { return x < p.vout; });
    const Row& b = *it;
    const Row& a = *(it - 1);
    const double t = (v - a.vout) / (b.vout - a.vout);
    return field(a) + t * (field(b) - field(a));
}

double interpolate_pump(const std::vector<PumpPoint>& rows, double v, bool up) {
    return interpolate_rows(rows, v, [up](const PumpPoint& p) { return up ? p.up : p.down; });
}

}  // namespace

double Parameters::pump_forced(int code, double vout, bool dn) const {
    auto rows = force.find(code);
    if (rows == force.end())
        throw std::invalid_argument("no forced current measured at pump code " + std::to_string(code));
    return interpolate_rows(rows->second, vout, [dn](const ForcePoint& p) { return dn ? p.amps_dn : p.amps; });
}

double Parameters::pump_leak(double vout, bool up, bool dn) const {
    if (leak.empty()) throw std::invalid_argument("no code-0 current measured");
    const double idle = interpolate_rows(leak, vout, [](const LeakPoint& p) { return p.idle; });
    double amps = idle;
    if (up) amps += interpolate_rows(leak, vout, [](const LeakPoint& p) { return p.up; }) - idle;
    if (dn) amps += interpolate_rows(leak, vout, [](const LeakPoint& p) { return p.dn; }) - idle;
    return amps;
}

double Parameters::pump_up(int code, double vout) const {
    if (code <= 0) return 0.0;
    auto exact = pump.find(code);
    if (exact != pump.end()) return interpolate_pump(exact->second, vout, true);
    auto nearest = std::min_element(pump.begin(), pump.end(), [code](const auto& a, const auto& b) {
        return std::abs(a.first - code) < std::abs(b.first - code);
    });
    return interpolate_pump(nearest->second, vout, true) * code / nearest->first;
}

double Parameters::pump_down(int code, double vout) const {
    if (code <= 0) return 0.0;
    auto exact = pump.find(code);
    if (exact != pump.end()) return interpolate_pump(exact->second, vout, false);
    auto nearest = std::min_element(pump.begin(), pump.end(), [code](const auto& a, const auto& b) {
        return std::abs(a.first - code) < std::abs(b.first - code);
    });
    return interpolate_pump(nearest->second, vout, false) * code / nearest->first;
}

// Detector and pump law

double Parameters::pulse_charge(int code, double offset) const {
    const double up_rise = pfd_up_delay_s;
    const double dn_rise = offset + pfd_dn_delay_s;
    const double fall = std::max(up_rise, dn_rise) + pfd_reset_s;
    return pump_up(code, law_vout) * (fall - up_rise) - pump_down(code, law_vout) * (fall - dn_rise);
}

namespace {

// Excess of each row over the pulses. The rows near zero scatter by about 0.01 fC, the
// simulator's step, which would otherwise set the loop's small-signal gain there, so
// they take their least-squares line.
std::vector<LawPoint> excess_rows(const Parameters& params, int code, const std::vector<LawPoint>& rows) {
    std::vector<LawPoint> excess;
    for (const LawPoint& row : rows) excess.push_back({row.offset, row.charge - params.pulse_charge(code, row.offset)});

    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (const LawPoint& p : excess) {
        if (std::abs(p.offset) > Parameters::kLawFine) continue;
        n += 1;
        sx += p.offset;
        sy += p.charge;
        sxx += p.offset * p.offset;
        sxy += p.offset * p.charge;
    }
    const double spread = n * sxx - sx * sx;
    if (n < 3 || spread <= 0) return excess;
    const double slope = (n * sxy - sx * sy) / spread;
    const double intercept = (sy - slope * sx) / n;
    for (LawPoint& p : excess)
        if (std::abs(p.offset) <= Parameters::kLawFine) p.charge = intercept + slope * p.offset;
    return excess;
}

// Linear between the rows, held at both ends
double interpolate_excess(const Parameters& params, int code, const std::vector<LawPoint>& rows,
                          double offset) {
    const std::vector<LawPoint> excess = excess_rows(params, code, rows);
    if (offset <= excess.front().offset) return excess.front().charge;
    if (offset >= excess.back().offset) return excess.back().charge;
    auto it = std::upper_bound(excess.begin(), excess.end(), offset,
                               [](double x, const LawPoint& p) { return x < p.offset; });
    const LawPoint& b = *it;
    const LawPoint& a = *(it - 1);
    const double t = (offset - a.offset) / (b.offset - a.offset);
    return a.charge + t * (b.charge - a.charge);
}

}  // namespace

// Between measured codes the excess is linear in the code; outside them the nearest
// code's excess scales with the code, as the pump currents do.
double Parameters::law_excess(int code, double offset) const {
    if (code <= 0 || law.empty()) return 0.0;
    auto above = law.lower_bound(code);
    if (above != law.end() && above->first == code)
        return interpolate_excess(*this, code, above->second, offset);
    if (above == law.begin())
        return interpolate_excess(*this, above->first, above->second, offset) * code / above->first;
    auto below = std::prev(above);
    if (above == law.end())
        return interpolate_excess(*this, below->first, below->second, offset) * code / below->first;
    const double low = interpolate_excess(*this, below->first, below->second, offset);
    const double high = interpolate_excess(*this, above->first, above->second, offset);
    const double t = static_cast<double>(code - below->first) / (above->first - below->first);
    return low + t * (high - low);
}

// Bisection over the measured span, in which the law rises
double Parameters::law_zero(int code) const {
    if (code <= 0 || law.empty()) throw std::invalid_argument("no law at pump code " + std::to_string(code));
    double lo = law.begin()->second.front().offset;
    double hi = law.begin()->second.back().offset;
    if (!(law_charge(code, lo) < 0 && law_charge(code, hi) > 0))
        throw std::invalid_argument("the law at pump code " + std::to_string(code) + " does not cross zero");
    for (int i = 0; i < 100; i++) {
        const double mid = 0.5 * (lo + hi);
        if (law_charge(code, mid) < 0) lo = mid;
        else hi = mid;
    }
    return 0.5 * (lo + hi);
}

// Reader

namespace {

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        std::ostringstream text;
        text << path_;
        if (line > 0) text << ":" << line;
        text << ": " << message;
        throw ParameterError(text.str());
    }

    double number(int line, const std::string& token) const {
        const char* begin = token.c_str();
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line, "'" + token + "' is not a number");
        return value;
    }

    int index(int line, const std::string& token, int count, const char* what) const {
        const double value = number(line, token);
        if (value != std::floor(value) || value < 0 || value >= count)
            fail(line, std::string(what) + " '" + token + "' is not an integer from 0 to " +
                           std::to_string(count - 1));
        return static_cast<int>(value);
    }

private:
    std::string path_;
};

const std::map<std::string, std::size_t>& fields_of_key() {
    static const std::map<std::string, std::size_t> fields{
        {"corner", 1},         {"vdd", 1},          {"ref_hz", 1},
        {"filter", 6},         {"vco", 3},          {"pump", 4},
        {"vpre", 2},           {"preset_ohms", 1},  {"pfd_reset_s", 1},
        {"pfd_up_delay_s", 1}, {"pfd_dn_delay_s", 1}, {"divider_delay_s", 1},
        {"law", 3},            {"law_vout", 1},     {"force", 4},
        {"leak", 4}};
    return fields;
}

}  // namespace

Parameters read_parameters(const std::string& path) {
    Reader reader(path);
    std::ifstream file(path);
    if (!file) reader.fail(0, "cannot open the parameter file");

    Parameters params;
    params.source = path;
    std::set<std::string> seen;
    std::array<int, Parameters::kTrimCodes> filter_line{};
    std::array<int, Parameters::kPresetLevels> vpre_line{};
    std::array<std::vector<std::pair<double, double>>, Parameters::kBands> vco_rows;
    std::array<int, Parameters::kBands> vco_first_line{};
    std::map<int, int> pump_first_line;
    std::map<int, int> force_first_line;
    std::map<int, int> law_first_line;
    int leak_first_line = 0;

    std::string text;
    int line = 0;
    while (std::getline(file, text)) {
        line++;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) continue;

        const std::string& key = tokens[0];
        auto known = fields_of_key().find(key);
        if (known == fields_of_key().end()) reader.fail(line, "unknown key '" + key + "'");
        if (tokens.size() != known->second + 1)
            reader.fail(line, "'" + key + "' takes " + std::to_string(known->second) +
                                  " values, found " + std::to_string(tokens.size() - 1));
        const bool table =
            key == "filter" || key == "vco" || key == "pump" || key == "force" || key == "leak" || key == "law" ||
            key == "vpre";
        if (!table && !seen.insert(key).second) reader.fail(line, "'" + key + "' given twice");
        seen.insert(key);

        if (key == "corner") {
            params.corner = tokens[1];
        } else if (key == "vdd") {
            params.vdd = reader.number(line, tokens[1]);
        } else if (key == "ref_hz") {
            params.ref_hz = reader.number(line, tokens[1]);
        } else if (key == "preset_ohms") {
            params.preset_ohms = reader.number(line, tokens[1]);
        } else if (key == "pfd_reset_s") {
            params.pfd_reset_s = reader.number(line, tokens[1]);
        } else if (key == "pfd_up_delay_s") {
            params.pfd_up_delay_s = reader.number(line, tokens[1]);
        } else if (key == "pfd_dn_delay_s") {
            params.pfd_dn_delay_s = reader.number(line, tokens[1]);
        } else if (key == "divider_delay_s") {
            params.divider_delay_s = reader.number(line, tokens[1]);
        } else if (key == "law_vout") {
            params.law_vout = reader.number(line, tokens[1]);
        } else if (key == "law") {
            const int code = reader.index(line, tokens[1], 32, "pump code");
            if (code == 0) reader.fail(line, "pump code 0 carries no current and has no law");
            LawPoint point{reader.number(line, tokens[2]), reader.number(line, tokens[3])};
            auto& rows = params.law[code];
            if (!rows.empty() && !(point.offset > rows.back().offset))
                reader.fail(line, "law rows of code " + tokens[1] + " not sorted by offset");
            if (!rows.empty() && !(point.charge > rows.back().charge))
                reader.fail(line, "law of code " + tokens[1] + " does not rise with the offset");
            if (rows.empty()) law_first_line[code] = line;
            rows.push_back(point);
        } else if (key == "filter") {
            const int code = reader.index(line, tokens[1], Parameters::kTrimCodes, "trim code");
            if (filter_line[code]) reader.fail(line, "filter code " + tokens[1] + " given twice");
            filter_line[code] = line;
            FilterValues& f = params.filter[code];
            f.r1 = reader.number(line, tokens[2]);
            f.c1 = reader.number(line, tokens[3]);
            f.c2 = reader.number(line, tokens[4]);
            f.r3 = reader.number(line, tokens[5]);
            f.c3 = reader.number(line, tokens[6]);
            if (f.r1 <= 0 || f.c1 <= 0 || f.c2 <= 0 || f.r3 <= 0 || f.c3 <= 0)
                reader.fail(line, "filter values must be positive");
        } else if (key == "vco") {
            const int band = reader.index(line, tokens[1], Parameters::kBands, "band");
            const double v = reader.number(line, tokens[2]);
            const double hz = reader.number(line, tokens[3]);
            auto& rows = vco_rows[band];
            if (!rows.empty() && !(v > rows.back().first))
                reader.fail(line, "vco rows of band " + tokens[1] + " not sorted by vctrl");
            if (hz <= 0) reader.fail(line, "oscillator frequency must be positive");
            if (rows.empty()) vco_first_line[band] = line;
            rows.emplace_back(v, hz);
        } else if (key == "pump") {
            const int code = reader.index(line, tokens[1], 32, "pump code");
            if (code == 0) reader.fail(line, "pump code 0 carries no current and takes no rows");
            PumpPoint point{reader.number(line, tokens[2]), reader.number(line, tokens[3]),
                            reader.number(line, tokens[4])};
            auto& rows = params.pump[code];
            if (!rows.empty() && !(point.vout > rows.back().vout))
                reader.fail(line, "pump rows of code " + tokens[1] + " not sorted by vout");
            if (rows.empty()) pump_first_line[code] = line;
            rows.push_back(point);
        } else if (key == "force") {
            const int code = reader.index(line, tokens[1], 32, "pump code");
            if (code == 0) reader.fail(line, "pump code 0 carries no current and takes no rows");
            ForcePoint point{reader.number(line, tokens[2]), reader.number(line, tokens[3]),
                             reader.number(line, tokens[4])};
            auto& rows = params.force[code];
            if (!rows.empty() && !(point.vout > rows.back().vout))
                reader.fail(line, "force rows of code " + tokens[1] + " not sorted by vout");
            if (rows.empty()) force_first_line[code] = line;
            rows.push_back(point);
        } else if (key == "leak") {
            LeakPoint point{reader.number(line, tokens[1]), reader.number(line, tokens[2]),
                            reader.number(line, tokens[3]), reader.number(line, tokens[4])};
            if (!params.leak.empty() && !(point.vout > params.leak.back().vout))
                reader.fail(line, "leak rows not sorted by vout");
            if (params.leak.empty()) leak_first_line = line;
            params.leak.push_back(point);
        } else if (key == "vpre") {
            const int level = reader.index(line, tokens[1], Parameters::kPresetLevels, "vpre level");
            if (vpre_line[level]) reader.fail(line, "vpre level " + tokens[1] + " given twice");
            vpre_line[level] = line;
            params.vpre[level] = reader.number(line, tokens[2]);
        }
    }

    // Completeness
    for (const auto& [key, count] : fields_of_key())
        if (!seen.count(key)) reader.fail(0, "missing key '" + key + "'");
    for (int code = 0; code < Parameters::kTrimCodes; code++)
        if (!filter_line[code]) reader.fail(0, "missing filter row for trim code " + std::to_string(code));
    for (int level = 0; level < Parameters::kPresetLevels; level++)
        if (!vpre_line[level]) reader.fail(0, "missing vpre level " + std::to_string(level));
    for (int band = 0; band < Parameters::kBands; band++) {
        const auto& rows = vco_rows[band];
        if (rows.size() < 2)
            reader.fail(vco_first_line[band], "band " + std::to_string(band) + " needs two or more vco rows");
        std::vector<double> v, hz;
        for (const auto& [x, y] : rows) {
            v.push_back(x);
            hz.push_back(y);
        }
        for (std::size_t i = 1; i < hz.size(); i++)
            if (!(hz[i] > hz[i - 1]))
                reader.fail(vco_first_line[band], "band " + std::to_string(band) +
                                                      " frequency does not rise with vctrl");
        params.vco[band] = MonotoneTable(v, hz);
    }

    if (params.vdd <= 0) reader.fail(0, "vdd must be positive");
    if (params.ref_hz <= 0) reader.fail(0, "ref_hz must be positive");
    if (params.preset_ohms <= 0) reader.fail(0, "preset_ohms must be positive");
    for (const auto& [code, rows] : params.pump) {
        const double tolerance = 1e-3 * params.vdd;
        if (rows.size() < 2 || rows.front().vout > tolerance ||
            rows.back().vout < params.vdd - tolerance)
            reader.fail(pump_first_line[code], "pump rows of code " + std::to_string(code) +
                                                   " must run from 0 V to vdd");
    }
    for (const auto& [code, rows] : params.force)
        if (rows.size() < 2)
            reader.fail(force_first_line[code], "force rows of code " + std::to_string(code) + " need two or more levels");
    if (params.leak.size() < 2) reader.fail(leak_first_line, "leak rows need two or more levels");
    if (!(params.law_vout > 0 && params.law_vout < params.vdd)) reader.fail(0, "law_vout must lie inside the supply");
    for (const auto& [code, rows] : params.law) {
        const std::string name = "law of code " + std::to_string(code);
        const double span = Parameters::kLawSpan;
        if (rows.size() < 3 || rows.front().offset > -span || rows.back().offset < span)
            reader.fail(law_first_line[code], name + " must span " + std::to_string(std::lround(span * 1e12)) +
                                                  " ps either side of zero");
        if (!(rows.front().charge < 0 && rows.back().charge > 0))
            reader.fail(law_first_line[code], name + " does not change sign");
    }
    return params;
}

}  // namespace pllmodel
