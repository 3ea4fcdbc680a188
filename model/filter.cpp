// Loop filter and linearised loop
#include "loop_parts.h"

#include <algorithm>
#include <cmath>
#include <complex>

namespace pllmodel {

namespace {

constexpr int nodes = LoopFilter::node_count;
using Matrix = std::array<std::array<double, nodes>, nodes>;

// Diagonalise a symmetric matrix by cyclic Jacobi rotations
void symmetric_eigen(Matrix a, std::array<double, nodes>& values, Matrix& vectors)
{
    vectors = {};
    for (int i = 0; i < nodes; ++i)
        vectors[i][i] = 1.0;

    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = 0.0;
        double scale = 0.0;
        for (int p = 0; p < nodes; ++p) {
            scale += std::fabs(a[p][p]);
            for (int q = p + 1; q < nodes; ++q)
                off += std::fabs(a[p][q]);
        }
        if (off <= 1e-18 * scale)
            break;
        for (int p = 0; p < nodes - 1; ++p)
            for (int q = p + 1; q < nodes; ++q) {
                if (a[p][q] == 0.0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (theta >= 0 ? 1.0 : -1.0) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                double c = 1 / std::sqrt(t * t + 1);
                double s = t * c;
                for (int k = 0; k < nodes; ++k) {
                    double akp = a[k][p];
                    double akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < nodes; ++k) {
                    double apk = a[p][k];
                    double aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < nodes; ++k) {
                    double vkp = vectors[k][p];
                    double vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
    }
    for (int i = 0; i < nodes; ++i)
        values[i] = a[i][i];
}

// (1 - exp(-rate tau)) / rate, which tends to tau
double step_integral(double rate, double tau)
{
    if (rate == 0.0)
        return tau;
    return -std::expm1(-rate * tau) / rate;
}

// Transimpedance from the filter input current to vtune, with the pump's sense branch on the input
std::complex<double> filter_impedance(const Parameters& p, double hz)
{
    std::complex<double> s(0.0, 2 * pi * hz);
    double g1 = 1.0 / p.filter_r1_ohm;
    double g3 = 1.0 / p.filter_r3_ohm;
    std::complex<double> c1 = s * p.filter_c1_f;
    std::complex<double> c2 = s * p.filter_c2_f;
    std::complex<double> c3 = s * (p.filter_c3_f + p.tune_load_f);

    std::complex<double> input_admittance = g1 + g3 + c2 - g1 * g1 / (g1 + c1) - g3 * g3 / (g3 + c3);
    if (p.pump_sense_r_ohm > 0)
        input_admittance += 1.0 / (p.pump_sense_r_ohm + 1.0 / (s * p.pump_sense_c_f));
    return g3 / (g3 + c3) / input_admittance;
}

}  // namespace

LoopFilter::LoopFilter(const Parameters& p, double preset_ohm)
    : preset_conductance_(1.0 / preset_ohm), vpreset_(p.vpreset_v)
{
    // Leave the sense node on its own when the pump has no sense branch
    bool branch = p.pump_sense_r_ohm > 0;
    std::array<double, nodes> capacitance = {p.filter_c2_f, p.filter_c1_f, p.filter_c3_f + p.tune_load_f,
                                             branch ? p.pump_sense_c_f : 1e-12};
    for (int i = 0; i < nodes; ++i)
        root_capacitance_[i] = std::sqrt(capacitance[i]);
    double g1 = 1.0 / p.filter_r1_ohm;
    double g3 = 1.0 / p.filter_r3_ohm;
    double gs = branch ? 1.0 / p.pump_sense_r_ohm : 0.0;

    // Nodal conductance, then C^-1/2 G C^-1/2, which is symmetric
    auto build = [&](double preset_g, Mode& mode) {
        Matrix g = {{{g1 + g3 + gs + preset_g, -g1, -g3, -gs},
                     {-g1, g1, 0.0, 0.0},
                     {-g3, 0.0, g3, 0.0},
                     {-gs, 0.0, 0.0, gs}}};
        Matrix s{};
        for (int r = 0; r < nodes; ++r)
            for (int c = 0; c < nodes; ++c)
                s[r][c] = g[r][c] / (root_capacitance_[r] * root_capacitance_[c]);
        symmetric_eigen(s, mode.rate, mode.vectors);

        // The open filter has no path to ground, so one rate is zero, and a lone sense node gives another
        double largest = *std::max_element(mode.rate.begin(), mode.rate.end());
        for (double& rate : mode.rate)
            if (std::fabs(rate) < 1e-9 * largest)
                rate = 0.0;
        for (int i = 0; i < nodes; ++i)
            mode.input_weight[i] = mode.vectors[input][i] / root_capacitance_[input];
    };
    build(0.0, open_);
    build(preset_conductance_, preset_);
}

void LoopFilter::set_all(double volts) { voltages_.fill(volts); }

std::array<double, LoopFilter::node_count> LoopFilter::modal_start(const Mode& mode) const
{
    std::array<double, nodes> z{};
    for (int i = 0; i < nodes; ++i)
        for (int r = 0; r < nodes; ++r)
            z[i] += mode.vectors[r][i] * root_capacitance_[r] * voltages_[r];
    return z;
}

double LoopFilter::source(double current, bool preset) const
{
    return preset ? current + preset_conductance_ * vpreset_ : current;
}

LoopFilter::Trajectory LoopFilter::trajectory(double current, bool preset) const
{
    const Mode& mode = preset ? preset_ : open_;
    std::array<double, nodes> z = modal_start(mode);
    double u = source(current, preset);

    Trajectory path;
    for (int i = 0; i < nodes; ++i) {
        double weight = mode.vectors[tune][i] / root_capacitance_[tune];
        double drive = mode.input_weight[i] * u;
        if (mode.rate[i] == 0.0) {
            path.constant += weight * z[i];
            path.linear += weight * drive;
            continue;
        }
        double settled = drive / mode.rate[i];
        path.constant += weight * settled;
        path.amplitude[i] = weight * (z[i] - settled);
        path.rate[i] = mode.rate[i];
    }
    return path;
}

double LoopFilter::Trajectory::vtune(double tau) const
{
    double sum = constant + linear * tau;
    for (int i = 0; i < nodes; ++i)
        if (amplitude[i] != 0.0)
            sum += amplitude[i] * std::exp(-rate[i] * tau);
    return sum;
}

void LoopFilter::advance(double tau, double current, bool preset)
{
    const Mode& mode = preset ? preset_ : open_;
    std::array<double, nodes> z = modal_start(mode);
    double u = source(current, preset);

    // Advance each mode exactly
    for (int i = 0; i < nodes; ++i)
        z[i] = z[i] * std::exp(-mode.rate[i] * tau) + mode.input_weight[i] * u * step_integral(mode.rate[i], tau);

    // Return to node voltages
    for (int r = 0; r < nodes; ++r) {
        double y = 0.0;
        for (int i = 0; i < nodes; ++i)
            y += mode.vectors[r][i] * z[i];
        voltages_[r] = y / root_capacitance_[r];
    }
}

ClosedLoop closed_loop(const Parameters& p, double kvco, double pump_gain)
{
    // H = G / (1 + G), G = (Ip / 2 pi) Z 2 pi Kvco / (s N)
    auto open_gain = [&](double hz) {
        std::complex<double> s(0.0, 2 * pi * hz);
        return pump_gain * filter_impedance(p, hz) * kvco / (s * divide_ratio);
    };
    auto gain = [&](double hz) {
        std::complex<double> open = open_gain(hz);
        return std::abs(open / (1.0 + open));
    };

    // Sweep 10 kHz to 1 GHz
    const int per_decade = 400;
    const int points = 5 * per_decade + 1;
    auto grid = [&](int i) { return 1e4 * std::pow(10.0, static_cast<double>(i) / per_decade); };
    int peak_index = 0;
    double peak = 0.0;
    int last_above = -1;
    int last_open_above = -1;
    const double half_power = 1.0 / std::sqrt(2.0);
    for (int i = 0; i < points; ++i) {
        double hz = grid(i);
        double magnitude = gain(hz);
        if (magnitude > peak) {
            peak = magnitude;
            peak_index = i;
        }
        if (magnitude >= half_power)
            last_above = i;
        if (std::abs(open_gain(hz)) >= 1.0)
            last_open_above = i;
    }
    if (last_above < 0 || last_above == points - 1)
        throw ModelError("the closed-loop response has no -3 dB point between 10 kHz and 1 GHz");
    if (last_open_above < 0 || last_open_above == points - 1)
        throw ModelError("the open-loop gain does not cross 1 between 10 kHz and 1 GHz");

    // Refine the -3 dB point by bisection
    double low = grid(last_above);
    double high = grid(last_above + 1);
    for (int i = 0; i < 60; ++i) {
        double middle = std::sqrt(low * high);
        if (gain(middle) >= half_power)
            low = middle;
        else
            high = middle;
    }

    // Refine the peak by golden section
    double left = grid(std::max(peak_index - 1, 0));
    double right = grid(std::min(peak_index + 1, points - 1));
    const double golden = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int i = 0; i < 80; ++i) {
        double a = right - golden * (right - left);
        double b = left + golden * (right - left);
        if (gain(a) > gain(b))
            right = b;
        else
            left = a;
    }
    peak = std::max(peak, gain(0.5 * (left + right)));

    // Phase margin at the unity-gain crossover, the open-loop phase taken in (-360, 0] degrees
    double cross_low = grid(last_open_above);
    double cross_high = grid(last_open_above + 1);
    for (int i = 0; i < 60; ++i) {
        double middle = std::sqrt(cross_low * cross_high);
        if (std::abs(open_gain(middle)) >= 1.0)
            cross_low = middle;
        else
            cross_high = middle;
    }
    double phase = std::arg(open_gain(std::sqrt(cross_low * cross_high))) * 180.0 / pi;
    if (phase > 0)
        phase -= 360.0;

    return {0.5 * (low + high), std::max(0.0, 20 * std::log10(peak)), 180.0 + phase};
}

BandRows band_rows(const Parameters& p, const Oscillator& oscillator, double frequency, const std::vector<int>& trims)
{
    if (trims.empty())
        throw ModelError("band_rows needs at least one trim code");
    double span = p.vtune_max_v - p.vtune_min_v;
    double low = p.vtune_min_v + 0.15 * span;
    double high = p.vtune_max_v - 0.15 * span;

    BandRows rows;
    for (double temperature : {-40.0, 125.0}) {
        std::vector<LoopPoint> points = loop_points(oscillator, frequency, temperature, low, high);
        if (points.empty())
            throw ModelError("no band holds the frequency inside the middle 70% of vtune at " +
                             std::to_string(temperature) + " C");
        for (int trim : trims) {
            if (trim < 0 || trim >= static_cast<int>(p.pump_trim.size()))
                throw ModelError("trim code " + std::to_string(trim) + " is not from 0 to 3");
            for (const LoopPoint& point : points) {
                double gain = pump_gain_at(p, point.vtune) * p.pump_trim[static_cast<std::size_t>(trim)];
                rows.loops.push_back({point, trim, gain, closed_loop(p, point.kvco, gain)});
            }
        }
    }

    // Pick the narrowest and widest loops and the largest peaking
    rows.narrowest = rows.loops.front();
    rows.widest = rows.loops.front();
    for (const BandLoop& loop : rows.loops) {
        if (loop.response.bandwidth_hz < rows.narrowest.response.bandwidth_hz)
            rows.narrowest = loop;
        if (loop.response.bandwidth_hz > rows.widest.response.bandwidth_hz)
            rows.widest = loop;
        rows.peaking_db = std::max(rows.peaking_db, loop.response.peaking_db);
    }
    return rows;
}

std::vector<LoopPoint> loop_points(const Oscillator& oscillator, double frequency, double temperature_c, double low,
                                   double high)
{
    std::vector<LoopPoint> points;
    for (int code = 0; code < band_count; ++code) {
        if (!oscillator.has_code(code))
            continue;
        double f_low = oscillator.frequency(code, low, temperature_c) - frequency;
        double f_high = oscillator.frequency(code, high, temperature_c) - frequency;
        if (f_low * f_high > 0)
            continue;

        // Bisect on the tuning curve
        double a = low;
        double b = high;
        for (int i = 0; i < 80 && b - a > 1e-12; ++i) {
            double middle = 0.5 * (a + b);
            double f_middle = oscillator.frequency(code, middle, temperature_c) - frequency;
            if ((f_middle > 0) == (f_high > 0))
                b = middle;
            else
                a = middle;
        }
        double vtune = 0.5 * (a + b);
        points.push_back({code, temperature_c, vtune, oscillator.slope(code, vtune, temperature_c)});
    }
    return points;
}

std::vector<double> linear_step(const Parameters& p, double kvco, double pump_gain, double lag_s, int cycles)
{
    constexpr int states = 5;
    using Matrix5 = std::array<std::array<double, states>, states>;

    // States: filter input, zero node, vtune, sense node (from lock), phase error in seconds
    bool branch = p.pump_sense_r_ohm > 0;
    double g1 = 1.0 / p.filter_r1_ohm;
    double g3 = 1.0 / p.filter_r3_ohm;
    double gs = branch ? 1.0 / p.pump_sense_r_ohm : 0.0;
    double c1 = p.filter_c1_f;
    double c2 = p.filter_c2_f;
    double c3 = p.filter_c3_f + p.tune_load_f;
    double cs = branch ? p.pump_sense_c_f : 1e-12;
    double pump = pump_gain / reference_period;
    double oscillator = kvco / (divide_ratio * reference_hz);
    Matrix5 a = {{{-(g1 + g3 + gs) / c2, g1 / c2, g3 / c2, gs / c2, pump / c2},
                  {g1 / c1, -g1 / c1, 0.0, 0.0, 0.0},
                  {g3 / c3, 0.0, -g3 / c3, 0.0, 0.0},
                  {gs / cs, 0.0, 0.0, -gs / cs, 0.0},
                  {0.0, 0.0, -oscillator, 0.0, 0.0}}};

    auto multiply = [](const Matrix5& x, const Matrix5& y) {
        Matrix5 product{};
        for (int i = 0; i < states; ++i)
            for (int j = 0; j < states; ++j)
                for (int k = 0; k < states; ++k)
                    product[i][j] += x[i][k] * y[k][j];
        return product;
    };

    // Transition over one reference period by scaling and squaring of a Taylor series
    double norm = 0.0;
    for (const auto& row : a)
        for (double value : row)
            norm = std::max(norm, std::fabs(value) * reference_period);
    int squarings = std::max(0, static_cast<int>(std::ceil(std::log2(norm * states / 0.5))));
    double h = reference_period / std::pow(2.0, squarings);
    Matrix5 scaled{};
    Matrix5 term{};
    Matrix5 transition{};
    for (int i = 0; i < states; ++i) {
        term[i][i] = 1.0;
        transition[i][i] = 1.0;
        for (int j = 0; j < states; ++j)
            scaled[i][j] = a[i][j] * h;
    }
    for (int order = 1; order <= 18; ++order) {
        term = multiply(term, scaled);
        for (auto& row : term)
            for (double& value : row)
                value /= order;
        for (int i = 0; i < states; ++i)
            for (int j = 0; j < states; ++j)
                transition[i][j] += term[i][j];
    }
    for (int i = 0; i < squarings; ++i)
        transition = multiply(transition, transition);

    // Step through the cycles
    std::array<double, states> x = {0.0, 0.0, 0.0, 0.0, lag_s};
    std::vector<double> error;
    for (int k = 0; k <= cycles; ++k) {
        error.push_back(x[4]);
        std::array<double, states> next{};
        for (int i = 0; i < states; ++i)
            for (int j = 0; j < states; ++j)
                next[i] += transition[i][j] * x[j];
        x = next;
    }
    return error;
}

}  // namespace pllmodel
