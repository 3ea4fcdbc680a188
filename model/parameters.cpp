// Parameter file
#include "loop_parts.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace pllmodel {

namespace {

struct Scalar {
    const char* key;
    double Parameters::*field;
    bool positive;
};

const Scalar scalars[] = {
    {"temperature_c", &Parameters::temperature_c, false},
    {"filter_r1_ohm", &Parameters::filter_r1_ohm, true},
    {"filter_c1_f", &Parameters::filter_c1_f, true},
    {"filter_c2_f", &Parameters::filter_c2_f, true},
    {"filter_r3_ohm", &Parameters::filter_r3_ohm, true},
    {"filter_c3_f", &Parameters::filter_c3_f, true},
    {"tune_load_f", &Parameters::tune_load_f, false},
    {"pump_gain_a", &Parameters::pump_gain_a, true},
    {"pump_offset_s", &Parameters::pump_offset_s, false},
    {"pfd_overlap_s", &Parameters::pfd_overlap_s, false},
    {"pfd_blind_s", &Parameters::pfd_blind_s, false},
    {"divider_delay_s", &Parameters::divider_delay_s, false},
    {"vpreset_v", &Parameters::vpreset_v, true},
    {"window_low_v", &Parameters::window_low_v, true},
    {"window_high_v", &Parameters::window_high_v, true},
    {"window_hysteresis_v", &Parameters::window_hysteresis_v, false},
    {"vtune_min_v", &Parameters::vtune_min_v, false},
    {"vtune_max_v", &Parameters::vtune_max_v, true},
};

class Reader {
public:
    Reader(const std::string& path, int line) : path_(path), line_(line) {}

    [[noreturn]] void fail(const std::string& message) const
    {
        throw ModelError(path_ + ":" + std::to_string(line_) + ": " + message);
    }

    double number(const std::string& key, const std::string& word) const
    {
        double value = 0.0;
        const char* begin = word.data();
        const char* end = begin + word.size();
        if (begin != end && *begin == '+')
            ++begin;
        auto [next, error] = std::from_chars(begin, end, value);
        if (begin == end || error != std::errc() || next != end || !std::isfinite(value))
            fail("'" + word + "' is not a number for " + key);
        return value;
    }

    void expect_count(const std::string& key, const std::vector<std::string>& words, std::size_t count) const
    {
        if (words.size() != count + 1)
            fail(key + " takes " + std::to_string(count) + (count == 1 ? " value" : " values") + ", not " +
                 std::to_string(words.size() - 1));
    }

private:
    const std::string& path_;
    int line_;
};

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

void check_consistency(const std::string& path, const Parameters& p)
{
    auto fail = [&](const std::string& message) { throw ModelError(path + ": " + message); };

    if (p.window_given && p.window_low_v >= p.window_high_v)
        fail("window_low_v must lie below window_high_v");
    if (p.vtune_min_v >= p.vtune_max_v)
        fail("vtune_min_v must lie below vtune_max_v");
    if (p.vco.empty())
        fail("no vco rows");
    if (p.pump_current.size() < 2)
        fail("at least two pump_current rows are needed");

    // Same point given twice
    std::set<std::tuple<double, int, double>> vco_points;
    for (const VcoPoint& point : p.vco)
        if (!vco_points.insert({point.temperature_c, point.code, point.vtune}).second)
            fail("vco row repeated at " + std::to_string(point.temperature_c) + " C, code " +
                 std::to_string(point.code) + ", " + std::to_string(point.vtune) + " V");
    // Each voltage's charge rows, which follow each other in the file
    for (std::size_t first = 0; first < p.pump_charge.size();) {
        std::size_t end = first + 1;
        auto same = [&](const ChargePoint& a, const ChargePoint& b) {
            return a.volts == b.volts || (std::isnan(a.volts) && std::isnan(b.volts));
        };
        while (end < p.pump_charge.size() && same(p.pump_charge[end], p.pump_charge[first]))
            ++end;
        std::string where = std::isnan(p.pump_charge[first].volts)
                                ? std::string()
                                : " at " + std::to_string(p.pump_charge[first].volts) + " V";
        if (end - first < 3)
            fail("pump_charge needs at least three rows" + where + ", not " + std::to_string(end - first));
        if (!(p.pump_charge[first].net_charge < 0 && p.pump_charge[end - 1].net_charge > 0))
            fail("pump_charge rows" + where + " do not span the null, where the net charge is zero");
        first = end;
    }
    if (!p.pump_charge.empty() && !(p.pfd_overlap_s > 0))
        fail("pump_charge needs a pfd_overlap_s above zero, which carries each comparison's balance");

    std::set<double> pump_points;
    for (const PumpPoint& point : p.pump_current)
        if (!pump_points.insert(point.vtune).second)
            fail("pump_current row repeated at " + std::to_string(point.vtune) + " V");
}

}  // namespace

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot open parameter file " + path);

    Parameters parameters;
    std::set<std::string> seen;
    std::array<bool, 4> trim_seen{};
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        Reader reader(path, number);
        const std::string& key = words[0];

        // Table rows
        if (key == "vco") {
            reader.expect_count(key, words, 4);
            double code = reader.number(key, words[2]);
            if (code != std::floor(code) || code < 0 || code >= band_count)
                reader.fail("vco code '" + words[2] + "' is not an integer from 0 to 31");
            double frequency = reader.number(key, words[4]);
            if (frequency <= 0)
                reader.fail("vco frequency must be positive");
            parameters.vco.push_back({reader.number(key, words[1]), static_cast<int>(code),
                                      reader.number(key, words[3]), frequency});
            seen.insert(key);
            continue;
        }
        if (key == "pump_current") {
            reader.expect_count(key, words, 3);
            parameters.pump_current.push_back(
                {reader.number(key, words[1]), reader.number(key, words[2]), reader.number(key, words[3])});
            seen.insert(key);
            continue;
        }
        if (key == "pump_duty") {
            reader.expect_count(key, words, 3);
            if (words[1] != "up" && words[1] != "down")
                reader.fail("pump_duty needs up or down, not '" + words[1] + "'");
            parameters.pump_duty.push_back(
                {words[1] == "up", reader.number(key, words[2]), reader.number(key, words[3])});
            continue;
        }
        if (key == "pump_charge") {
            if (words.size() != 3 && words.size() != 4)
                reader.fail("pump_charge takes 2 or 3 values, not " + std::to_string(words.size() - 1));
            bool held = words.size() == 4;
            if (!parameters.pump_charge.empty() && held != !std::isnan(parameters.pump_charge.front().volts))
                reader.fail("pump_charge rows must all give their voltage or none of them");
            double volts = held ? reader.number(key, words[1]) : std::numeric_limits<double>::quiet_NaN();
            const std::string& phase_word = words[held ? 2 : 1];
            const std::string& charge_word = words[held ? 3 : 2];
            double phase = reader.number(key, phase_word);
            double charge = reader.number(key, charge_word);

            // Rows of one voltage follow each other, rising in phase and in charge
            const ChargePoint* last = nullptr;
            for (const ChargePoint& point : parameters.pump_charge)
                if (point.volts == volts || (!held && std::isnan(point.volts)))
                    last = &point;
            if (last && !parameters.pump_charge.empty() && last != &parameters.pump_charge.back())
                reader.fail("pump_charge rows at " + words[1] + " V must follow each other");
            if (last) {
                if (phase <= last->phase) {
                    char previous[40];
                    std::snprintf(previous, sizeof previous, "%g", last->phase);
                    reader.fail("pump_charge rows must rise in phase, and " + phase_word + " s follows " + previous +
                                " s");
                }
                if (charge <= last->net_charge)
                    reader.fail("pump_charge must rise with phase, and " + charge_word + " C at " + phase_word +
                                " s is not above the row before");
            }
            parameters.pump_charge.push_back({phase, charge, volts});
            continue;
        }
        if (key == "pump_trim") {
            reader.expect_count(key, words, 2);
            double code = reader.number(key, words[1]);
            if (code != std::floor(code) || code < 0 || code >= static_cast<double>(parameters.pump_trim.size()))
                reader.fail("pump_trim code '" + words[1] + "' is not an integer from 0 to 3");
            double ratio = reader.number(key, words[2]);
            if (ratio <= 0)
                reader.fail("pump_trim ratio must be positive");
            if (code == 0 && ratio != 1.0)
                reader.fail("pump_trim ratio of code 0 must be 1, since the other codes are given against it");
            std::size_t index = static_cast<std::size_t>(code);
            if (trim_seen[index])
                reader.fail("pump_trim row repeated for code " + words[1]);
            trim_seen[index] = true;
            parameters.pump_trim[index] = ratio;
            continue;
        }
        if (key == "pump_gain") {
            reader.expect_count(key, words, 2);
            double volts = reader.number(key, words[1]);
            double gain = reader.number(key, words[2]);
            if (gain <= 0)
                reader.fail("pump_gain must be positive");
            for (const GainPoint& point : parameters.pump_gain)
                if (point.volts == volts)
                    reader.fail("pump_gain row repeated at " + words[1] + " V");
            parameters.pump_gain.push_back({volts, gain});
            continue;
        }

        // Single items
        if (!seen.insert(key).second)
            reader.fail(key + " is given twice");
        if (key == "corner") {
            reader.expect_count(key, words, 1);
            parameters.corner = words[1];
            continue;
        }
        if (key == "pump_sense_r_ohm" || key == "pump_sense_c_f") {
            reader.expect_count(key, words, 1);
            double value = reader.number(key, words[1]);
            if (value <= 0)
                reader.fail(key + " must be positive");
            (key == "pump_sense_r_ohm" ? parameters.pump_sense_r_ohm : parameters.pump_sense_c_f) = value;
            continue;
        }
        auto scalar = std::find_if(std::begin(scalars), std::end(scalars),
                                   [&](const Scalar& s) { return key == s.key; });
        if (scalar == std::end(scalars))
            reader.fail("unknown key '" + key + "'");
        reader.expect_count(key, words, 1);
        double value = reader.number(key, words[1]);
        if (scalar->positive && value <= 0)
            reader.fail(key + " must be positive");
        if (!scalar->positive && key != "temperature_c" && key != "pump_offset_s" && value < 0)
            reader.fail(key + " must not be negative");
        parameters.*(scalar->field) = value;
    }
    if (file.bad())
        throw ModelError("cannot read parameter file " + path);

    if ((parameters.pump_sense_r_ohm > 0) != (parameters.pump_sense_c_f > 0))
        throw ModelError(path + ": pump_sense_r_ohm and pump_sense_c_f go together");

    // Window items, all three or none
    const std::vector<std::string> window_keys = {"window_low_v", "window_high_v", "window_hysteresis_v"};
    std::size_t window_count = 0;
    for (const std::string& key : window_keys)
        window_count += seen.count(key);
    if (window_count != 0 && window_count != window_keys.size())
        throw ModelError(path + ": window_low_v, window_high_v and window_hysteresis_v go together");
    parameters.window_given = window_count != 0;

    // Every item is needed except pump_duty, which the model does not use, pump_charge, the sense branch
    // and the window, and pump_trim is checked by code below
    std::vector<std::string> needed = {"corner", "vco", "pump_current"};
    for (const Scalar& s : scalars)
        if (std::find(window_keys.begin(), window_keys.end(), s.key) == window_keys.end())
            needed.push_back(s.key);
    for (const std::string& key : needed)
        if (!seen.count(key))
            throw ModelError(path + ": missing key '" + key + "'");

    // Every trim code, because a user may set any of them
    for (std::size_t code = 0; code < trim_seen.size(); ++code)
        if (!trim_seen[code])
            throw ModelError(path + ": missing pump_trim row for code " + std::to_string(code));

    check_consistency(path, parameters);
    return parameters;
}

void write_parameters(std::ostream& out, const Parameters& p)
{
    // Shortest text that reads back to the same double
    auto text = [](double value) {
        char buffer[40];
        auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
        return std::string(buffer, result.ptr);
    };

    out << "corner " << p.corner << "\n";
    for (const Scalar& s : scalars)
        if (p.window_given || std::string(s.key).rfind("window_", 0) != 0)
            out << s.key << " " << text(p.*(s.field)) << "\n";
    if (p.pump_sense_r_ohm > 0)
        out << "pump_sense_r_ohm " << text(p.pump_sense_r_ohm) << "\npump_sense_c_f " << text(p.pump_sense_c_f) << "\n";
    for (const PumpPoint& point : p.pump_current)
        out << "pump_current " << text(point.vtune) << " " << text(point.up) << " " << text(point.down) << "\n";
    for (const DutyPoint& point : p.pump_duty)
        out << "pump_duty " << (point.up ? "up " : "down ") << text(point.duty) << " " << text(point.net_charge)
            << "\n";
    for (const ChargePoint& point : p.pump_charge)
        out << "pump_charge " << (std::isnan(point.volts) ? "" : text(point.volts) + " ") << text(point.phase) << " "
            << text(point.net_charge) << "\n";
    for (const GainPoint& point : p.pump_gain)
        out << "pump_gain " << text(point.volts) << " " << text(point.gain) << "\n";
    for (std::size_t code = 0; code < p.pump_trim.size(); ++code)
        out << "pump_trim " << code << " " << text(p.pump_trim[code]) << "\n";
    for (const VcoPoint& point : p.vco)
        out << "vco " << text(point.temperature_c) << " " << point.code << " " << text(point.vtune) << " "
            << text(point.frequency) << "\n";
}

Parameters nominal_parameters()
{
    Parameters p;
    p.corner = "nominal";
    p.temperature_c = 27.0;

    // Filter
    p.filter_r1_ohm = 13.5e3;
    p.filter_c1_f = 21e-12;
    p.filter_c2_f = 0.45e-12;
    p.filter_r3_ohm = 4e3;
    p.filter_c3_f = 0.2e-12;
    p.tune_load_f = 20e-15;

    // Detector, pump, divider
    p.pump_gain_a = 300e-6;
    p.pump_offset_s = 0.0;

    // Mirror diode fingers left by cp_trim codes 0 to 3: 12, 11, 13, 10
    p.pump_trim = {1.0, 12.0 / 11.0, 12.0 / 13.0, 12.0 / 10.0};
    p.pfd_overlap_s = 200e-12;
    p.pfd_blind_s = 400e-12;
    p.divider_delay_s = 150e-12;

    // Window and ranges
    p.vpreset_v = 1.15;
    p.window_low_v = 0.70;
    p.window_high_v = 1.60;
    p.window_hysteresis_v = 0.015;
    p.vtune_min_v = 0.3;
    p.vtune_max_v = 2.0;

    // Pump compliance: down falls off below 0.3 V and up above 2.0 V
    const double full = 300e-6;
    const double pump_volts[] = {0.0, 0.1, 0.2, 0.3, 0.5, 1.0, 1.15, 1.5, 2.0, 2.2, 2.4, 2.5};
    for (double v : pump_volts) {
        double down = full * std::clamp(v / 0.3, 0.0, 1.0);
        double up = full * std::clamp((2.4 - v) / 0.4, 0.0, 1.0);
        p.pump_current.push_back({v, up, down});
    }
    for (double duty : {0.1, 0.5, 0.9}) {
        p.pump_duty.push_back({true, duty, full * duty * reference_period});
        p.pump_duty.push_back({false, duty, -full * duty * reference_period});
    }

    // Oscillator: a 0.5 nH tank whose bank adds 1.979 fF a code and whose varactor takes 3.958 fF/V
    // away, which gives 80 MHz a code and 160 MHz/V at 16.0 GHz in every band, -50 ppm/C
    const double inductance = 0.5e-9;
    const double code_zero_f = 170.7e-15;
    const double bank_step_f = 1.979e-15;
    const double varactor_f_per_v = 3.958e-15;
    const double drift_per_c = -50e-6;
    for (double temperature : {-40.0, 27.0, 125.0})
        for (int code = 0; code < band_count; ++code)
            for (int step = 0; step <= 17; ++step) {
                double vtune = 0.3 + 0.1 * step;
                double capacitance = code_zero_f + code * bank_step_f - varactor_f_per_v * (vtune - 1.15);
                double frequency = 1.0 / (2 * pi * std::sqrt(inductance * capacitance));
                frequency *= 1.0 + drift_per_c * (temperature - 27.0);
                p.vco.push_back({temperature, code, vtune, frequency});
            }
    return p;
}

double oscillator_frequency(const Parameters& parameters, int code, double vtune, double temperature_c)
{
    return Oscillator(parameters).frequency(code, vtune, temperature_c);
}

// Monotone cubic (Fritsch and Carlson)
MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    std::size_t n = x_.size();
    std::vector<double> secant(n - 1);
    for (std::size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

    d_.assign(n, 0.0);
    d_.front() = secant.front();
    d_.back() = secant.back();
    for (std::size_t i = 1; i + 1 < n; ++i) {
        double h0 = x_[i] - x_[i - 1];
        double h1 = x_[i + 1] - x_[i];
        if (secant[i - 1] * secant[i] <= 0)
            continue;
        double w1 = 2 * h1 + h0;
        double w2 = h1 + 2 * h0;
        d_[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
}

std::size_t MonotoneCurve::segment(double x) const
{
    auto upper = std::upper_bound(x_.begin() + 1, x_.end() - 1, x);
    return static_cast<std::size_t>(upper - x_.begin()) - 1;
}

MonotoneCurve::Basis MonotoneCurve::basis(double x) const
{
    std::size_t last = x_.size() - 1;
    if (x <= x_.front())
        return {0, {1.0, x - x_.front(), 0.0, 0.0}};
    if (x >= x_.back())
        return {last - 1, {0.0, 0.0, 1.0, x - x_.back()}};

    std::size_t i = segment(x);
    double h = x_[i + 1] - x_[i];
    double t = (x - x_[i]) / h;
    double t2 = t * t;
    double t3 = t2 * t;
    return {i, {2 * t3 - 3 * t2 + 1, (t3 - 2 * t2 + t) * h, -2 * t3 + 3 * t2, (t3 - t2) * h}};
}

double MonotoneCurve::combine(const Basis& b) const
{
    std::size_t i = b.index;
    return b.weight[0] * y_[i] + b.weight[1] * d_[i] + b.weight[2] * y_[i + 1] + b.weight[3] * d_[i + 1];
}

double MonotoneCurve::slope(double x) const
{
    if (x <= x_.front())
        return d_.front();
    if (x >= x_.back())
        return d_.back();

    std::size_t i = segment(x);
    double h = x_[i + 1] - x_[i];
    double t = (x - x_[i]) / h;
    double t2 = t * t;
    return (6 * t2 - 6 * t) * y_[i] / h + (3 * t2 - 4 * t + 1) * d_[i] + (-6 * t2 + 6 * t) * y_[i + 1] / h +
           (3 * t2 - 2 * t) * d_[i + 1];
}

// Oscillator curves
Oscillator::Oscillator(const Parameters& parameters)
{
    for (const VcoPoint& point : parameters.vco)
        if (std::find(temperatures_.begin(), temperatures_.end(), point.temperature_c) == temperatures_.end())
            temperatures_.push_back(point.temperature_c);
    std::sort(temperatures_.begin(), temperatures_.end());
    if (temperatures_.empty() || temperatures_.size() > 3)
        throw ModelError("vco rows need one, two or three temperatures, not " + std::to_string(temperatures_.size()));

    // Group the rows by code and temperature
    std::map<std::pair<int, std::size_t>, std::map<double, double>> groups;
    for (const VcoPoint& point : parameters.vco) {
        std::size_t t = static_cast<std::size_t>(
            std::find(temperatures_.begin(), temperatures_.end(), point.temperature_c) - temperatures_.begin());
        groups[{point.code, t}][point.vtune] = point.frequency;
    }

    curves_.resize(band_count);
    for (int code = 0; code < band_count; ++code) {
        std::size_t present = 0;
        for (std::size_t t = 0; t < temperatures_.size(); ++t)
            present += groups.count({code, t});
        if (present == 0)
            continue;
        if (present != temperatures_.size())
            throw ModelError("vco code " + std::to_string(code) + " lacks rows at some temperature");

        for (std::size_t t = 0; t < temperatures_.size(); ++t) {
            const auto& rows = groups[{code, t}];
            if (rows.size() < 2)
                throw ModelError("vco code " + std::to_string(code) + " needs at least two vtune points at " +
                                 std::to_string(temperatures_[t]) + " C");
            std::vector<double> vtune;
            std::vector<double> frequency;
            for (const auto& [v, f] : rows) {
                vtune.push_back(v);
                frequency.push_back(f);
            }
            curves_[static_cast<std::size_t>(code)].emplace_back(vtune, frequency);
        }
    }

    // Curves on the same knots share one segment search and one basis
    shared_knots_.assign(band_count, false);
    for (std::size_t code = 0; code < curves_.size(); ++code) {
        const auto& curves = curves_[code];
        shared_knots_[code] = !curves.empty() && std::all_of(curves.begin(), curves.end(), [&](const MonotoneCurve& c) {
            return c.same_knots(curves.front());
        });
    }
}

bool Oscillator::has_code(int code) const
{
    return code >= 0 && code < band_count && !curves_[static_cast<std::size_t>(code)].empty();
}

Oscillator::Tuning Oscillator::tuning(int code, double temperature_c) const
{
    if (!has_code(code))
        throw ModelError("the parameters hold no vco rows for code " + std::to_string(code));
    const auto& curves = curves_[static_cast<std::size_t>(code)];

    // Rows at one temperature hold at that temperature alone
    if (curves.size() == 1 && temperature_c != temperatures_.front())
        throw ModelError("the vco rows are at " + std::to_string(temperatures_.front()) + " C only, not at " +
                         std::to_string(temperature_c) + " C");

    // Lagrange weights through the row temperatures, a straight line when there are two
    Tuning tuning;
    tuning.count = static_cast<int>(curves.size());
    tuning.shared_knots = shared_knots_[static_cast<std::size_t>(code)];
    for (std::size_t i = 0; i < curves.size(); ++i) {
        double weight = 1.0;
        for (std::size_t j = 0; j < curves.size(); ++j)
            if (j != i)
                weight *= (temperature_c - temperatures_[j]) / (temperatures_[i] - temperatures_[j]);
        tuning.curves[i] = &curves[i];
        tuning.weights[i] = weight;
    }
    return tuning;
}

double Oscillator::Tuning::value(double vtune) const
{
    double sum = 0.0;
    if (shared_knots) {
        MonotoneCurve::Basis basis = curves[0]->basis(vtune);
        for (int i = 0; i < count; ++i)
            sum += weights[static_cast<std::size_t>(i)] * curves[static_cast<std::size_t>(i)]->combine(basis);
        return sum;
    }
    for (int i = 0; i < count; ++i)
        sum += weights[static_cast<std::size_t>(i)] * curves[static_cast<std::size_t>(i)]->value(vtune);
    return sum;
}

double Oscillator::frequency(int code, double vtune, double temperature_c) const
{
    return tuning(code, temperature_c).value(vtune);
}

double Oscillator::slope(int code, double vtune, double temperature_c) const
{
    Tuning t = tuning(code, temperature_c);
    double sum = 0.0;
    for (int i = 0; i < t.count; ++i)
        sum += t.weights[static_cast<std::size_t>(i)] * t.curves[static_cast<std::size_t>(i)]->slope(vtune);
    return sum;
}

// Pump table
PumpTable::PumpTable(const Parameters& parameters)
{
    std::vector<PumpPoint> rows = parameters.pump_current;
    std::sort(rows.begin(), rows.end(), [](const PumpPoint& a, const PumpPoint& b) { return a.vtune < b.vtune; });
    for (const PumpPoint& row : rows) {
        volts_.push_back(row.vtune);
        up_.push_back(row.up);
        down_.push_back(row.down);
    }
}

double PumpTable::interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    double fraction = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + fraction * (y[i] - y[i - 1]);
}

// Charge curve
ChargeCurve::ChargeCurve(const std::vector<ChargePoint>& points)
{
    for (const ChargePoint& point : points) {
        phases_.push_back(point.phase);
        charges_.push_back(point.net_charge);
    }
    if (phases_.size() >= 2)
        curve_ = MonotoneCurve(phases_, charges_);
}

double ChargeCurve::net_charge(double phase, double up_current, double down_current) const
{
    if (phase > phases_.back())
        return charges_.back() + up_current * (phase - phases_.back());
    if (phase < phases_.front())
        return charges_.front() + down_current * (phase - phases_.front());
    return curve_.value(phase);
}

// Charge curves over voltage
ChargeCurves::ChargeCurves(const std::vector<ChargePoint>& points, double default_volts)
{
    std::map<double, std::vector<ChargePoint>> groups;
    for (const ChargePoint& point : points)
        groups[std::isnan(point.volts) ? default_volts : point.volts].push_back(point);
    for (const auto& [volts, rows] : groups) {
        volts_.push_back(volts);
        curves_.emplace_back(rows);
    }
}

double ChargeCurves::net_charge(double phase, double volts, double up_current, double down_current) const
{
    if (curves_.size() == 1 || volts <= volts_.front())
        return curves_.front().net_charge(phase, up_current, down_current);
    if (volts >= volts_.back())
        return curves_.back().net_charge(phase, up_current, down_current);
    std::size_t i = static_cast<std::size_t>(std::upper_bound(volts_.begin(), volts_.end(), volts) - volts_.begin());
    double fraction = (volts - volts_[i - 1]) / (volts_[i] - volts_[i - 1]);
    return (1 - fraction) * curves_[i - 1].net_charge(phase, up_current, down_current) +
           fraction * curves_[i].net_charge(phase, up_current, down_current);
}

double pump_gain_at(const Parameters& parameters, double volts)
{
    std::vector<GainPoint> rows = parameters.pump_gain;
    if (rows.empty())
        return parameters.pump_gain_a;
    std::sort(rows.begin(), rows.end(), [](const GainPoint& a, const GainPoint& b) { return a.volts < b.volts; });
    if (volts <= rows.front().volts)
        return rows.front().gain;
    if (volts >= rows.back().volts)
        return rows.back().gain;
    std::size_t i = 1;
    while (rows[i].volts < volts)
        ++i;
    double fraction = (volts - rows[i - 1].volts) / (rows[i].volts - rows[i - 1].volts);
    return rows[i - 1].gain + fraction * (rows[i].gain - rows[i - 1].gain);
}

double PumpTable::up(double volts) const { return interpolate(volts_, up_, volts); }

double PumpTable::down(double volts) const { return interpolate(volts_, down_, volts); }

}  // namespace pllmodel
